import re
import shutil
import subprocess
import types

import numpy as np
import pytest

from model import bench, measure
from tb.cosim import build as cosim_build

PS = 1e-12
T0 = 312.5 * PS


def test_after_each_gives_the_first_later_edge():
    references = np.array([0.0, 5e-9, 10e-9])
    edges = np.array([-1e-9, 0.2e-9, 0.3e-9, 5.25e-9, 10.1e-9])
    assert bench.after_each(edges, references) == pytest.approx([0.2e-9, 0.25e-9, 0.1e-9])


def test_after_each_fails_without_a_later_edge():
    with pytest.raises(measure.MeasureError):
        bench.after_each(np.array([0.1e-9]), np.array([0.0, 5e-9]))


def test_levels_put_each_code_on_its_own_bits():
    levels = bench.Setup(band=5, coarse=6, fine=0b1000001, amp_code=0b100110).levels()
    assert [levels[f"b{bit}"] for bit in range(3)] == [1, 0, 1]
    assert [levels[f"c{bit}"] for bit in range(3)] == [0, 1, 1]
    assert [levels[f"f{bit}"] for bit in range(7)] == [1, 0, 0, 0, 0, 0, 1]
    assert [levels[f"a{bit}"] for bit in range(6)] == [0, 1, 1, 0, 0, 1]
    assert set(levels) == set(bench.LEVELS)


@pytest.mark.parametrize("code", [None, -1, 64, 17.0, True])
def test_levels_need_an_amplitude_code(code):
    with pytest.raises(ValueError, match="amplitude code"):
        bench.Setup(amp_code=code).levels()


def test_detuned_reference_is_short_by_the_detune():
    setup = bench.Setup(start=5e-9, cycles=3, detune=3e-4)
    assert np.diff(setup.reference_edges()) == pytest.approx([4.9985e-9] * 3)
    assert setup.stop == pytest.approx(5e-9 + 3 * 4.9985e-9 + 2.5e-9)


def test_reference_falls_before_its_first_rising_edge():
    setup = bench.Setup(start=5e-9, cycles=2)
    words = bench.reference_pwl(setup, 1.2).split()
    times = np.array([float(word[:-1]) * PS for word in words[0::2]])
    values = np.array([float(word) for word in words[1::2]])
    assert values[0] == 1.2
    rises = measure.crossings(times, values, 0.6, "rise")
    falls = measure.crossings(times, values, 0.6, "fall")
    assert rises[0] == pytest.approx(5e-9 + bench.REF_EDGE / 2)
    assert np.diff(rises) == pytest.approx([5e-9, 5e-9])
    assert falls[0] == pytest.approx(2.5e-9 + bench.REF_EDGE / 2)


# ports

SUBCKT = """* top
.subckt other a b
.subckt reuvix vdda vddd vss ref_in clk_out clk_ctl en b0 b1 b2 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6
+ inj_en pump_en track ifine prop pre a0 a1 a2 a3 a4 a5 dec dec_prev win_lo win_hi edge div32
+ swing_lo swing_mid swing_hi
xbias vdda vss en vmid bias
.ends reuvix
"""
IP = bench.subckt_ports(SUBCKT, "reuvix")
GOOD = types.SimpleNamespace(
    INPUTS=["clk_ctl", "swing_lo", "swing_mid", "swing_hi", "dec", "dec_prev", "win_lo", "win_hi", "edge", "div32"],
    OUTPUTS=["en", "b2", "b1", "b0", "c2", "c1", "c0", "f6", "f5", "f4", "f3", "f2", "f1", "f0",
             "a5", "a4", "a3", "a2", "a1", "a0",
             "inj_en", "pump_en", "track", "ifine", "prop", "pre", "lock", "lol", "cal_fail"])


def test_subckt_ports_follow_continuation_lines():
    assert IP[:6] == ["vdda", "vddd", "vss", "ref_in", "clk_out", "clk_ctl"]
    assert IP[26:32] == ["a0", "a1", "a2", "a3", "a4", "a5"]
    assert IP[-3:] == ["swing_lo", "swing_mid", "swing_hi"]
    assert len(IP) == 41
    with pytest.raises(bench.spice.SimulationError):
        bench.subckt_ports(SUBCKT, "missing")


def test_cosim_ports_keep_the_order_of_ports_py():
    inputs, outputs = bench.cosim_ports(GOOD, IP)
    assert inputs == GOOD.INPUTS
    assert outputs == GOOD.OUTPUTS


def test_cosim_ports_fail_on_a_name_the_ip_lacks():
    renamed = types.SimpleNamespace(INPUTS=[name if name != "edge" else "vctl_edge" for name in GOOD.INPUTS],
                                    OUTPUTS=GOOD.OUTPUTS)
    with pytest.raises(bench.spice.SimulationError, match="vctl_edge"):
        bench.cosim_ports(renamed, IP)
    stranger = types.SimpleNamespace(INPUTS=GOOD.INPUTS, OUTPUTS=GOOD.OUTPUTS + ["spare"])
    with pytest.raises(bench.spice.SimulationError, match="spare"):
        bench.cosim_ports(stranger, IP)


def test_cosim_ports_fail_on_an_ip_port_without_a_bit():
    short = types.SimpleNamespace(INPUTS=GOOD.INPUTS[:-1], OUTPUTS=GOOD.OUTPUTS)
    with pytest.raises(bench.spice.SimulationError, match="div32"):
        bench.cosim_ports(short, IP)
    without = bench.subckt_ports(SUBCKT.replace(" swing_hi\n", "\n"), "reuvix")
    with pytest.raises(bench.spice.SimulationError, match="swing_hi"):
        bench.cosim_ports(GOOD, without)
    uncoded = types.SimpleNamespace(INPUTS=GOOD.INPUTS, OUTPUTS=[name for name in GOOD.OUTPUTS if name != "a3"])
    with pytest.raises(bench.spice.SimulationError, match="a3"):
        bench.cosim_ports(uncoded, IP)


def test_cosim_ports_fail_on_an_ip_without_ctrl_outputs():
    with pytest.raises(bench.spice.SimulationError, match="prop"):
        bench.cosim_ports(GOOD, [name for name in IP if name != "prop"])


def test_ip_instance_follows_the_subckt_line():
    driven, sensed = bench.ctrl_facing(IP)
    nodes = dict(bench.OWN_PORTS, **{name: name for name in driven + sensed})
    words = bench.ip_instance(IP, nodes).split()
    assert words[0] == "xdut" and words[-1] == "reuvix"
    assert words[1:4] == ["vdda", "vddd", "0"]
    assert words[-4:-1] == ["swing_lo", "swing_mid", "swing_hi"]
    assert len(words) == len(IP) + 2


def test_held_lines_set_the_code_on_dc_sources_and_the_rest_on_tie_cells():
    levels = bench.Setup(band=1, amp_code=0b000101).levels()
    lines = bench.held_lines(bench.LEVELS, levels, 1.14)
    assert "va0 a0 0 1.14" in lines and "va1 a1 0 0" in lines and "va2 a2 0 1.14" in lines
    assert "xtie_b0 b0 vlogic 0 sg13g2_tiehi" in lines and "xtie_b1 b1 vlogic 0 sg13g2_tielo" in lines
    assert len(lines) == len(bench.LEVELS) + 1


def test_cosim_preset_needs_an_amplitude_code():
    text = cosim_build.preset_text({"band": 5, "coarse": 2, "fine": 70, "gate_phase": 15, "amp_code": 63})
    assert "localparam int PRESET_AMP_CODE = 63;" in text
    for code in (64, -1, True, 17.0):
        with pytest.raises(ValueError, match="amp_code"):
            cosim_build.preset_text({"band": 5, "coarse": 2, "fine": 70, "gate_phase": 15, "amp_code": code})
    with pytest.raises(ValueError, match="lacks amp_code"):
        cosim_build.preset_text({"band": 5, "coarse": 2, "fine": 70, "gate_phase": 15})


WRAPPER_TB = """`timescale 1ps/1ps
module wrapper_tb;
    reg [{inputs}:0] in_bits = '0;
    wire [{outputs}:0] out_bits;
    ctrl_cosim wrapper (.in_bits(in_bits), .out_bits(out_bits));
    always #5000 in_bits[{inputs}] = ~in_bits[{inputs}];
    initial begin
        in_bits[{middle}] = 1'b1;
        #500000 $display("bits %b", out_bits);
        $finish;
    end
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_the_wrappers_preset_reaches_ctrls_outputs(tmp_path):
    # with its flags inside the window ctrl holds the preset code and band for 50 clk_ctl cycles; the
    # alignment moves refdel on the constant dec, so fine is not read
    ports = bench.file_module(bench.ROOT / "tb" / "cosim" / "ports.py", "cosim_ports")
    preset = {"band": 3, "coarse": 5, "fine": 103, "gate_phase": 15, "amp_code": 0b100110}
    vvp = cosim_build.build(preset, tmp_path)
    bench_text = WRAPPER_TB.format(inputs=len(ports.INPUTS) - 1, outputs=len(ports.OUTPUTS) - 1,
                                   middle=len(ports.INPUTS) - 1 - ports.INPUTS.index("swing_mid"))
    (tmp_path / "wrapper_tb.sv").write_text(bench_text)
    sources = [bench.ROOT / "tb/cosim/ctrl_cosim.sv", *sorted((bench.ROOT / "rtl").glob("*.sv"))]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "wrapper_tb", "-o",
                               str(tmp_path / "tb.vvp"), str(tmp_path / "wrapper_tb.sv"), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert vvp.is_file()
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    found = re.search(r"bits ([01]+)", run.stdout)
    assert found, run.stdout + run.stderr
    bits = dict(zip(ports.OUTPUTS, map(int, found.group(1))))
    value = lambda prefix, width: sum(bits[f"{prefix}{index}"] << index for index in range(width))
    assert (value("a", 6), value("b", 3)) == (0b100110, 3)
    assert (bits["en"], bits["pre"], bits["cal_fail"], bits["lol"]) == (1, 0, 0, 0)


def test_the_wrapper_the_ports_and_the_ip_agree():
    # the real files: every bit of ctrl_cosim's vectors names a port of blocks/reuvix.spice
    ports = bench.file_module(bench.ROOT / "tb" / "cosim" / "ports.py", "cosim_ports")
    inputs, outputs = bench.cosim_ports(ports, bench.ip_ports())
    wrapper = (bench.ROOT / "tb" / "cosim" / "ctrl_cosim.sv").read_text()
    widths = {name: int(high) + 1 for high, name in re.findall(r"wire \[(\d+):0\]\s+(in_bits|out_bits)", wrapper)}
    assert widths == {"in_bits": len(inputs), "out_bits": len(outputs)}
    assert "dut.amp.code = 6'(PRESET_AMP_CODE);" in wrapper
    # amp_code[5:0] follows fine in the output vector, most significant bit first
    assert outputs[outputs.index("f0") + 1:outputs.index("f0") + 7] == ["a5", "a4", "a3", "a2", "a1", "a0"]
    assert re.search(r"\{en, band, coarse, fine, amp_code, inj_en", wrapper)


# lock-point measurements

def test_between_pulses_reads_the_spacing_away_from_the_pulse():
    references = np.array([0.0, 5e-9, 10e-9])
    period = 1 / 3.201e9
    edges = []
    for reference in references[:-1]:
        # a pulse pulls the first edge of each cycle 9 ps late, the rest run at 3.201 GHz
        edges += list(reference + 100 * PS + 9 * PS + period * np.arange(16))
    frequency = bench.between_pulses(np.array(edges), references)
    assert frequency == pytest.approx(3.201e9, rel=1e-7)


def test_between_pulses_fails_on_a_missing_tank():
    with pytest.raises(measure.MeasureError):
        bench.between_pulses(np.array([1e-9, 2e-9]), np.array([0.0, 5e-9]))


def test_free_period_fits_the_edges_in_its_window():
    edges = 1e-9 + 313 * PS * np.arange(40)
    assert bench.free_period(edges, 2e-9, 8e-9) == pytest.approx(313 * PS)
    with pytest.raises(measure.MeasureError):
        bench.free_period(edges, 2e-9, 2.5e-9)


def test_band_step_moves_toward_the_middle():
    # a higher band code is a slower tank; vctl that must go high on a rising gain asks for a faster band
    assert bench.band_step(0.84, 0.6, 400e6) == 0
    assert bench.band_step(0.86, 0.6, 400e6) == -1
    assert bench.band_step(0.34, 0.6, 400e6) == 1
    assert bench.band_step(0.86, 0.6, -400e6) == 1


def test_divider_position_counts_tank_edges_from_the_start():
    tank = 0.25e-9 + T0 * np.arange(200)
    divided = tank[5::16] + 100 * PS
    early, late = bench.divider_position(tank, divided)
    assert early == pytest.approx(5 + 100 / 312.5)
    assert late == pytest.approx(early)
    slipped = np.concatenate([divided[:4], divided[4:] + T0])
    assert bench.divider_position(tank, slipped)[1] == pytest.approx(6 + 100 / 312.5)


# refdel codes: coarse steps of 50 ps from 400 ps, fine steps of 0.75 ps
TABLE = 400 * PS + 50 * PS * np.arange(8)
FINE = 0.75 * PS


def true_delay(code, offset=7 * PS):
    return TABLE[code[0]] + code[1] * FINE + offset


def test_refdel_code_reaches_a_wanted_delay():
    coarse, fine, delay = bench.refdel_code(560 * PS, 400 * PS, (0, 0), TABLE, FINE)
    assert delay == pytest.approx(560 * PS, abs=FINE / 2)
    assert 400 * PS + coarse * 50 * PS + fine * FINE == pytest.approx(delay)
    assert bench.REFDEL_MARGIN <= fine <= 127 - bench.REFDEL_MARGIN


@pytest.mark.parametrize("measured_at", [(3, 64), (3, 20), (5, 100), (1, 10)])
def test_refdel_code_is_the_same_from_any_measured_code(measured_at):
    # refd measured at different codes of one refdel must give one code for one wanted delay;
    # a wrong sign on the measured code's fine term moves the answer by up to 2 x 127 fine steps
    wanted = 612 * PS
    code = bench.refdel_code(wanted, true_delay(measured_at), measured_at, TABLE, FINE)
    assert true_delay(code[:2]) == pytest.approx(wanted, abs=FINE / 2)


def test_refdel_code_follows_the_measured_offset():
    # refd measured 20 ps later at the same code needs 20 ps less of code for the same wanted delay
    reference = bench.refdel_code(600 * PS, true_delay((3, 64)), (3, 64), TABLE, FINE)
    later = bench.refdel_code(600 * PS, true_delay((3, 64)) + 20 * PS, (3, 64), TABLE, FINE)
    code_delay = lambda code: code[0] * 50 * PS + code[1] * FINE
    assert code_delay(reference) - code_delay(later) == pytest.approx(20 * PS, abs=FINE)


def test_refdel_code_out_of_range_is_none():
    assert bench.refdel_code(300 * PS, 400 * PS, (0, 0), TABLE, FINE) is None
    assert bench.refdel_code(900 * PS, 400 * PS, (0, 0), TABLE, FINE) is None


FREE_PERIOD = 312.2 * PS


def lock_point(final=1200 * PS, offset=0.0):
    return {"start": 10e-9, "free_period": FREE_PERIOD, "offset": offset, "final": final, "held": final,
            "refd": true_delay((3, 64)), "code": (3, 64)}


def test_aligned_starts_whole_free_periods_from_the_lock_point():
    start, coarse, fine, wanted = bench.aligned(lock_point(), TABLE, FINE)
    move = round((start - 10e-9) / FREE_PERIOD)
    assert start == pytest.approx(10e-9 + move * FREE_PERIOD)
    # each free period later puts div16 one tank period earlier against the reference
    assert wanted == pytest.approx((1200 * PS - move * T0) % (16 * T0))
    assert true_delay((coarse, fine)) == pytest.approx(wanted, abs=FINE)
    # the smallest move that refdel reaches: 1200 ps less two periods is 575 ps
    assert move == 2


def test_aligned_starts_later_by_the_first_pulse_error():
    # a lock point whose error fell by 30 ps met its first pulse 30 ps early, so the next start is later
    plain = bench.aligned(lock_point(), TABLE, FINE)
    late = bench.aligned(lock_point(offset=30 * PS), TABLE, FINE)
    assert late[0] - plain[0] == pytest.approx(30 * PS)
    assert late[3] == pytest.approx(plain[3])


def test_aligned_moves_refd_with_div16():
    # div16 a quarter tank period later must put refd a quarter period later, never earlier
    first = bench.aligned(lock_point(1200 * PS), TABLE, FINE)
    later = bench.aligned(lock_point(1200 * PS + 0.25 * T0), TABLE, FINE)
    assert first[0] == pytest.approx(later[0])
    moved = true_delay(later[1:3]) - true_delay(first[1:3])
    assert moved == pytest.approx(0.25 * T0, abs=FINE)


def test_aligned_puts_refd_the_detector_advance_after_div16():
    # bbpd flips with div16 5 ps after refd (an advance of -5 ps), so refd goes 5 ps before div16
    plain = bench.aligned(lock_point(), TABLE, FINE)
    led = bench.aligned(lock_point(), TABLE, FINE, advance=-5 * PS)
    assert led[0] == pytest.approx(plain[0])
    assert led[3] - plain[3] == pytest.approx(-5 * PS)
    assert true_delay(led[1:3]) - true_delay(plain[1:3]) == pytest.approx(-5 * PS, abs=FINE)


def test_aligned_reads_refd_at_the_lock_points_own_code():
    point = lock_point()
    point["code"], point["refd"] = (5, 20), true_delay((5, 20))
    assert bench.aligned(point, TABLE, FINE)[1:3] == bench.aligned(lock_point(), TABLE, FINE)[1:3]


def test_code_holds_only_near_the_codes_the_run_had():
    point = lock_point(final=575 * PS)
    _, coarse, fine, _ = bench.aligned(point, TABLE, FINE, reach=0)
    point["code"], point["refd"] = (coarse, fine + 2), true_delay((coarse, fine + 2))
    assert bench.code_holds(point, TABLE, FINE, 0.0)
    point["code"], point["refd"] = (coarse, fine + 4), true_delay((coarse, fine + 4))
    assert not bench.code_holds(point, TABLE, FINE, 0.0)


def test_code_holds_reads_the_held_error_not_the_fit():
    # a flat run fits badly, so its final may lie ps away from where div16 held
    point = dict(lock_point(final=575 * PS), final=585 * PS)
    _, coarse, fine, _ = bench.aligned(lock_point(final=575 * PS), TABLE, FINE, reach=0)
    point["code"], point["refd"] = (coarse, fine), true_delay((coarse, fine))
    assert bench.code_holds(point, TABLE, FINE, 0.0)
    assert not bench.code_holds(dict(point, held=585 * PS), TABLE, FINE, 0.0)


def test_aligned_fails_without_a_start_in_range():
    with pytest.raises(bench.spice.SimulationError):
        bench.aligned(lock_point(), TABLE, FINE, reach=0)


# settling of a lock-point run

def test_settling_fit_recovers_a_falling_and_a_rising_settling():
    index = np.arange(22)
    final, amount, ratio = bench.settling_fit(1460 * PS + 57 * PS * 0.9 ** index)
    assert final == pytest.approx(1460 * PS, abs=0.2 * PS)
    assert amount == pytest.approx(57 * PS, abs=1 * PS)
    assert ratio == pytest.approx(0.9, abs=0.011)
    final, amount, ratio = bench.settling_fit(1660 * PS - 140 * PS * 0.8 ** index)
    assert final == pytest.approx(1660 * PS, abs=0.2 * PS)
    assert amount == pytest.approx(-140 * PS, abs=2 * PS)


def test_settling_fit_fails_on_short_or_garbled_errors():
    with pytest.raises(bench.measure.MeasureError):
        bench.settling_fit([1e-9, 1e-9, 1e-9])
    with pytest.raises(bench.measure.MeasureError):
        bench.settling_fit([1e-9, np.nan, 1e-9, 1e-9, 1e-9])


# stored lock points

def lock_point_json(folder, corner, **changes):
    point = {"corner": corner, "band": 4, "vctl": 0.70558, "start_ns": 10.10433, "cycles": 16, "coarse": 6, "fine": 40,
             "gain_mhz_per_v": 511.0, "detune_mhz": 0.12, "span_ps": 0.31, "amp_code": 17, "swing_v": 0.1712}
    point.update(changes)
    where = folder / corner / "spec" / "loop_search" / corner
    where.mkdir(parents=True)
    (where / "lock_point.json").write_text(bench.json.dumps(point))
    return folder / corner


def test_write_presets_reads_back_every_corner(tmp_path, monkeypatch):
    folders = [lock_point_json(tmp_path, "tt"), lock_point_json(tmp_path, "ss", band=3, vctl=0.68)]
    path = tmp_path / "loop_preset.py"
    bench.write_presets(folders, path)
    monkeypatch.setattr(bench, "PRESET_FILE", path)
    assert bench.stored_preset({"name": "ss"})["band"] == 3
    assert bench.stored_preset({"name": "tt"})["start_ns"] == pytest.approx(10.10433)
    assert bench.stored_preset({"name": "tt"})["amp_code"] == 17
    assert isinstance(bench.stored_preset({"name": "tt"})["amp_code"], int)
    assert bench.stored_preset({"name": "tt"})["swing_v"] == pytest.approx(0.1712)
    with pytest.raises(bench.spice.SimulationError):
        bench.stored_preset({"name": "ff"})


def test_a_lock_point_without_a_code_serves_only_as_the_searchs_start(tmp_path, monkeypatch):
    path = tmp_path / "loop_preset.py"
    path.write_text('LOCK_POINTS = {"tt": {"band": 4, "vctl": 0.7, "start_ns": 10.4, "cycles": 22, "coarse": 5, '
                    '"fine": 103, "gain_mhz_per_v": 423, "vint": 0.5124}}\n')
    monkeypatch.setattr(bench, "PRESET_FILE", path)
    with pytest.raises(bench.spice.SimulationError, match="amp_code"):
        bench.stored_preset({"name": "tt"})
    assert bench.stored_preset({"name": "tt"}, bench.SEARCH_START_KEYS)["band"] == 4


def test_write_presets_fails_on_a_missing_figure_or_folder(tmp_path):
    with pytest.raises(bench.spice.SimulationError):
        bench.write_presets([lock_point_json(tmp_path, "tt", span_ps=None) and tmp_path / "nothing"],
                            tmp_path / "out.py")
    broken = lock_point_json(tmp_path, "ss")
    point = bench.json.loads((broken / "spec/loop_search/ss/lock_point.json").read_text())
    del point["start_ns"]
    (broken / "spec/loop_search/ss/lock_point.json").write_text(bench.json.dumps(point))
    with pytest.raises(bench.spice.SimulationError):
        bench.write_presets([broken], tmp_path / "out.py")


def test_stored_preset_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "PRESET_FILE", tmp_path / "none.py")
    with pytest.raises(bench.spice.SimulationError):
        bench.stored_preset({"name": "tt"})


# ctrl and sign runs

def test_gated_preset_places_the_gate_from_the_first_pulse():
    build = types.SimpleNamespace(gate_phase=lambda since: since // 2)
    preset = bench.gated_preset(build, bench.Setup(band=3, coarse=2, fine=70, amp_code=21), 34)
    assert preset == {"band": 3, "coarse": 2, "fine": 70, "gate_period": 32, "gate_phase": 15, "amp_code": 21}
    assert bench.gated_preset(build, bench.Setup(amp_code=9), 8)["gate_phase"] == 28


def test_sign_check_passes_opposite_moves_the_right_way():
    fast = {"phase": 5 * PS, "vctl": 0.4e-3, "way": 1}
    slow = {"phase": -5 * PS, "vctl": -0.4e-3, "way": -1}
    phase, split = bench.sign_check(fast, slow, 500e6)
    assert phase == pytest.approx(10 * PS)
    assert split == pytest.approx(0.8e-3)
    # a varactor whose frequency falls with vctl asks for the other way
    bench.sign_check(fast | {"vctl": -0.4e-3, "way": -1}, slow | {"vctl": 0.4e-3, "way": 1}, -500e6)


def test_sign_check_fails_a_reversed_pump_or_phase():
    fast = {"phase": 5 * PS, "vctl": 0.4e-3, "way": 1}
    slow = {"phase": -5 * PS, "vctl": -0.4e-3, "way": -1}
    with pytest.raises(bench.spice.SimulationError, match="vctl"):
        bench.sign_check(fast, slow, -500e6)
    with pytest.raises(bench.spice.SimulationError, match="phase"):
        bench.sign_check(slow | {"vctl": 0.4e-3, "way": 1}, fast | {"vctl": -0.4e-3, "way": -1}, 500e6)
    with pytest.raises(bench.spice.SimulationError, match="slow reference the gated decision pumped up"):
        bench.sign_check(fast, slow | {"way": 1}, 500e6)
    with pytest.raises(bench.spice.SimulationError, match="fast reference the gated decision pumped not"):
        bench.sign_check(fast | {"way": 0}, slow, 500e6)
    with pytest.raises(bench.spice.SimulationError, match="apart"):
        bench.sign_check(fast | {"vctl": 0.0}, slow | {"vctl": 0.0}, 500e6)


def ctrl_wave(references, gated, pumped, vdd=1.2):
    time = np.arange(0, references[-1] + 2.5e-9, 10 * PS)
    inj_en = np.full_like(time, vdd)
    up = np.zeros_like(time)
    for cycle in gated:
        inj_en[(time > references[cycle] - 3e-9) & (time < references[cycle] - 1e-9)] = 0
    for cycle in pumped:
        up[(time > references[cycle] + 2.6e-9) & (time < references[cycle] + 2.8e-9)] = vdd
    return {"time": time, "inj_en": inj_en, "up": up, "dn": np.zeros_like(time)}


def test_gate_and_pump_cycles_are_read_from_the_waves():
    references = 1e-9 + 5e-9 * np.arange(12)
    wave = ctrl_wave(references, [7, 8], [9])
    assert bench.gate_cycles(wave, references, 1.2).tolist() == [7, 8]
    assert bench.pumped_cycles(wave, references, 1.2).tolist() == [9]
    assert bench.pump_ways(wave, references, 1.2)[9] == 1
    down = wave | {"up": wave["dn"], "dn": wave["up"]}
    assert bench.pump_ways(down, references, 1.2)[9] == -1


# amplitude code

def flags(low, middle, high):
    return {"swing_lo": low, "swing_mid": middle, "swing_hi": high}


def test_amplitude_step_climbs_on_swing_lo_and_falls_on_swing_hi():
    assert bench.amplitude_step(17, flags(1.0, 0.0, 0.0)) == 18
    assert bench.amplitude_step(17, flags(0.0, 1.0, 1.0)) == 16
    # inside the window the code holds whichever side of the target it is on
    assert bench.amplitude_step(17, flags(0.0, 1.0, 0.0)) == 17
    assert bench.amplitude_step(17, flags(0.0, 0.0, 0.0)) == 17
    # a flag high over more than half of the cycles counts as high
    assert bench.amplitude_step(17, flags(0.6, 0.1, 0.0)) == 18
    assert bench.amplitude_step(17, flags(0.4, 0.1, 0.0)) == 17


def test_amplitude_step_fails_at_either_end_with_its_flag_high():
    with pytest.raises(bench.spice.SimulationError, match="63 with swing_lo"):
        bench.amplitude_step(63, flags(1.0, 0.0, 0.0))
    with pytest.raises(bench.spice.SimulationError, match="0 with swing_hi"):
        bench.amplitude_step(0, flags(0.0, 1.0, 1.0))
    assert bench.amplitude_step(0, flags(1.0, 0.0, 0.0)) == 1
    assert bench.amplitude_step(63, flags(0.0, 1.0, 1.0)) == 62


@pytest.mark.parametrize("reading", [flags(1.0, 1.0, 0.0), flags(1.0, 0.0, 1.0), flags(0.0, 0.0, 1.0)])
def test_amplitude_step_fails_on_flags_that_disagree(reading):
    # swapped swing_lo and swing_hi, or a target comparator of the wrong sign, read this way
    with pytest.raises(bench.spice.SimulationError, match="disagree"):
        bench.amplitude_step(17, reading)


@pytest.mark.parametrize("reading", [flags(1.3, 0.0, 0.0), flags(np.nan, 0.0, 0.0),
                                     {"swing_lo": 0.0, "swing_hi": 0.0}])
def test_amplitude_step_fails_on_a_garbled_or_missing_flag(reading):
    with pytest.raises(measure.MeasureError):
        bench.amplitude_step(17, reading)


def flag_wave(references, high_cycles, vdd=1.2, swing=0.17):
    time = np.arange(references[0], references[-1] + 1e-12, 5 * PS)
    low = np.zeros_like(time)
    for cycle in high_cycles:
        low[(time >= references[cycle]) & (time < references[cycle + 1])] = vdd
    tank = swing * np.sin(2 * np.pi * 3.2e9 * time)
    wave = {"time": time, "swing_lo": low, "swing_mid": vdd - low, "swing_hi": np.zeros_like(time),
            "outp": vdd + tank, "outn": vdd - tank}
    for index, bit in enumerate(bench.CODE_BITS):
        wave[bit] = np.full_like(time, vdd * ((19 >> index) & 1))
    return wave


def test_swing_flags_are_shares_of_the_cycles_read():
    references = 5e-9 * np.arange(11)
    shares = bench.swing_flags(flag_wave(references, [0, 1, 2]), references, 1.2)
    assert shares["swing_lo"] == pytest.approx(0.3, abs=0.01)
    assert shares["swing_mid"] == pytest.approx(0.7, abs=0.01)
    assert shares["swing_hi"] == pytest.approx(0.0, abs=1e-9)
    assert bench.swing_flags(flag_wave(references, [0, 1, 2]), references[5:], 1.2)["swing_lo"] == pytest.approx(0.0)


def test_tank_swing_reads_a_side_from_the_differential():
    references = 5e-9 * np.arange(4)
    assert bench.tank_swing(flag_wave(references, [], swing=0.17), references) == pytest.approx(0.17, rel=2e-3)
    assert bench.tank_swing(flag_wave(references, [], swing=0.085), references) == pytest.approx(0.085, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        bench.tank_swing(flag_wave(references, []), np.array([0.0, 1e-15, 2e-15]))


def test_code_series_reads_a0_as_the_least_significant_bit():
    references = 5e-9 * np.arange(4)
    wave = flag_wave(references, [])
    assert bench.code_series(wave, references[:2], 1.2).tolist() == [19, 19]
    wave["a5"] = np.where(wave["time"] > 7e-9, 1.2, 0.0)
    assert bench.code_series(wave, references, 1.2).tolist() == [19, 19, 51, 51]


def amplitude_file(tmp_path, monkeypatch, text):
    path = tmp_path / "amplitude_code.py"
    path.write_text(text)
    monkeypatch.setattr(bench, "AMPLITUDE_FILE", path)


CODES = """
CODES = {"tt": {3: 17, 4: 18}, "ss": {3: 70}}
def code(corner, band, end=None):
    if corner not in CODES or band not in CODES[corner]:
        raise KeyError(f"no amplitude code for band {band!r} at {corner}")
    return CODES[corner][band]
"""


def test_start_code_comes_from_the_amplitude_file(tmp_path, monkeypatch):
    amplitude_file(tmp_path, monkeypatch, CODES)
    assert bench.start_code({"name": "tt"}, 4) == 18
    assert bench.start_code({"name": "tt"}, 3) == 17
    with pytest.raises(bench.spice.SimulationError, match="band 5 at tt"):
        bench.start_code({"name": "tt"}, 5)
    with pytest.raises(bench.spice.SimulationError, match="code 70"):
        bench.start_code({"name": "ss"}, 3)


def test_start_code_fails_without_the_amplitude_file(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "AMPLITUDE_FILE", tmp_path / "none.py")
    with pytest.raises(bench.spice.SimulationError, match="missing"):
        bench.start_code({"name": "tt"}, 4)


def test_start_code_reads_the_projects_file():
    assert 0 <= bench.start_code({"name": "tt"}, 4) <= 63


# refdel code from the lock point's own coarse tap

def test_refdel_code_keeps_the_measured_coarse_tap():
    # 640 ps is fine 111 at tap 3 and fine 44 at tap 4; each measured tap keeps itself
    coarse, fine, delay = bench.refdel_code(640 * PS, true_delay((3, 64)), (3, 64), TABLE, FINE)
    assert (coarse, fine) == (3, 111)
    assert delay == pytest.approx(640 * PS, abs=FINE / 2)
    assert bench.refdel_code(640 * PS, true_delay((4, 20)), (4, 20), TABLE, FINE)[:2] == (4, 44)


def test_refdel_code_moves_to_the_nearest_tap_only_out_of_range():
    # measured at tap 1, 640 ps is out of its reach; taps 3 and 4 reach it and 3 is nearer
    coarse, fine, delay = bench.refdel_code(640 * PS, true_delay((1, 64)), (1, 64), TABLE, FINE)
    assert (coarse, fine) == (3, 111)
    assert bench.refdel_code(640 * PS, true_delay((6, 64)), (6, 64), TABLE, FINE)[:2] == (4, 44)
    assert bench.refdel_code(552 * PS, true_delay((3, 64)), (3, 64), TABLE, FINE)[0] == 2


# bbpd's flip in place

def square_wave(time, rises, width, vdd=1.2, edge=30 * PS):
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, vdd * np.clip((time - rise + edge / 2) / edge, 0, 1)
                           * np.clip((rise + width + edge / 2 - time) / edge, 0, 1))
    return value


def flip_wave(div16_late):
    time = np.arange(0, 9.5e-9, 1 * PS)
    refd = 1.6e-9 + 5e-9 * np.arange(2)
    return {"time": time, "refd": square_wave(time, refd, 2.5e-9),
            "div16": square_wave(time, refd + div16_late, 2.5e-9), "dec": np.full(time.size, 1.2)}


def test_recorded_pwl_moves_the_record_later_by_the_shift():
    time = np.linspace(0, 10e-9, 1001)
    value = time / 10e-9
    times, values = bench.recorded_pwl(time, value, 2e-9, 5e-9, shift=0.5e-9)
    assert times[0] == 0 and times[-1] == pytest.approx(3e-9)
    # on the deck's axis t the record reads value(start + t - shift)
    assert np.interp(1e-9, times, values) == pytest.approx(0.25)
    earlier = bench.recorded_pwl(time, value, 2e-9, 5e-9, shift=-0.5e-9)
    assert np.interp(1e-9, *earlier) == pytest.approx(0.35)


def test_recorded_pwl_drops_repeated_times():
    time = np.array([0.0, 1e-9, 1e-9, 2e-9, 3e-9])
    times, values = bench.recorded_pwl(time, np.array([0, 1, 1, 0, 1.0]), 0.5e-9, 2.5e-9)
    assert np.all(np.diff(times) > 0)
    assert values == pytest.approx([0.5, 1, 0, 0.5])


def test_simplified_keeps_the_edge_and_drops_the_flat_parts():
    time = np.arange(0, 1e-9, 1 * PS)
    value = 1.2 * np.clip((time - 0.5e-9) / (30 * PS), 0, 1) + 1e-3 * np.sin(time / 37e-12)
    kept = bench.simplified(time, value, 2e-3)
    assert kept.size < 20
    assert np.max(np.abs(np.interp(time, time[kept], value[kept]) - value)) <= 2e-3
    # the edge's corners stay, within a step of the record
    assert np.min(np.abs(time[kept] - 0.5e-9)) <= 1 * PS
    assert np.min(np.abs(time[kept] - 0.53e-9)) <= 1 * PS


def test_recorded_pwl_fails_on_a_short_or_garbled_record():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(bench.measure.MeasureError):
        bench.recorded_pwl(time, time, 2e-9, 9.8e-9, shift=-0.5e-9)
    with pytest.raises(bench.measure.MeasureError):
        bench.recorded_pwl(time, time[:-1], 2e-9, 5e-9)
    with pytest.raises(bench.measure.MeasureError):
        bench.recorded_pwl(time, np.where(time > 3e-9, np.nan, time), 2e-9, 5e-9)


@pytest.mark.parametrize("late", [8.1 * PS, -4.1 * PS])
def test_flip_window_reads_div16_against_refd(late):
    rise, fall, advance = bench.flip_window(flip_wave(late), 1.2, 235 * PS)
    # the second cycle's fall lies too close to the run's end, so the first serves
    assert rise == pytest.approx(1.6e-9, abs=0.5 * PS)
    assert fall - rise == pytest.approx(2.5e-9, abs=0.5 * PS)
    assert advance == pytest.approx(-late, abs=0.1 * PS)


def test_flip_window_fails_without_div16_near_refd():
    wave = flip_wave(0.0)
    with pytest.raises(bench.measure.MeasureError):
        bench.flip_window(wave | {"div16": np.zeros_like(wave["time"])}, 1.2, 235 * PS)
    with pytest.raises(bench.measure.MeasureError):
        bench.flip_window(flip_wave(1.2e-9), 1.2, 235 * PS)


def test_decision_advance_takes_the_nearest_div16_edge():
    wave = flip_wave(-3 * PS)
    assert bench.decision_advance(wave, 1e-9, 1.2) == pytest.approx(3 * PS, abs=0.1 * PS)
    assert bench.decision_advance(flip_wave(6 * PS), 1e-9, 1.2) == pytest.approx(-6 * PS, abs=0.1 * PS)
    with pytest.raises(bench.measure.MeasureError):
        bench.decision_advance(wave, 11e-9, 1.2)


def latch(flip, window=0.01 * PS):
    return lambda advance: (advance > flip, abs(advance - flip) > window / 2)


@pytest.mark.parametrize("flip", [-8.1 * PS, 5.0 * PS])
def test_bisect_flip_finds_a_known_flip(flip):
    advance, window = bench.bisect_flip(latch(flip), -60 * PS, 60 * PS, 12)
    assert advance == pytest.approx(flip, abs=120 * PS / 2 ** 12)
    assert 0 < window < 120 * PS / 2 ** 11


def test_bisect_flip_fails_on_a_reversed_or_missing_flip():
    with pytest.raises(bench.measure.MeasureError):
        bench.bisect_flip(lambda advance: (advance < 0, True), -60 * PS, 60 * PS, 12)
    with pytest.raises(bench.measure.MeasureError):
        bench.bisect_flip(latch(80 * PS), -60 * PS, 60 * PS, 12)


def placement_json(folder, corner, **changes):
    placement = {"corner": corner, "start_ns": 10.10433, "coarse": 6, "fine": 43, "lock_coarse": 6, "lock_fine": 40,
                 "phase_ps": 71.5, "advance_ps": -9.8, "window_ps": 0.12, "div16_ps": 1150.2, "refd_ps": 1160.0,
                 "div16_rise_ps": 31.0, "bench_advance_ps": -5.0, "fine_step_ps": 0.75, "run": "lock_point"}
    placement.update(changes)
    where = folder / f"place_{corner}" / "spec" / "loop_place" / corner
    where.mkdir(parents=True)
    (where / "placement.json").write_text(bench.json.dumps(placement))
    return folder / f"place_{corner}"


def test_a_placement_updates_its_corners_code_and_keeps_the_others(tmp_path, monkeypatch):
    path = tmp_path / "loop_preset.py"
    bench.write_presets([lock_point_json(tmp_path, "tt"), lock_point_json(tmp_path, "ss", band=3)], path)
    bench.write_presets([placement_json(tmp_path, "tt", advance_ps=-11.25)], path)
    monkeypatch.setattr(bench, "PRESET_FILE", path)
    tt, ss = bench.placed_preset({"name": "tt"}), bench.stored_preset({"name": "ss"})
    assert (tt["coarse"], tt["fine"], tt["lock_fine"]) == (6, 43, 40)
    assert tt["advance_ps"] == pytest.approx(-11.25)
    assert tt["amp_code"] == 17
    assert (ss["band"], ss["fine"]) == (3, 40)
    with pytest.raises(bench.spice.SimulationError):
        bench.placed_preset({"name": "ss"})


def test_a_placement_needs_its_lock_point_and_every_figure(tmp_path):
    path = tmp_path / "loop_preset.py"
    with pytest.raises(bench.spice.SimulationError):
        bench.write_presets([placement_json(tmp_path, "tt")], path)
    bench.write_presets([lock_point_json(tmp_path, "ff")], path)
    with pytest.raises(bench.spice.SimulationError):
        bench.write_presets([placement_json(tmp_path, "ff", phase_ps=None)], path)


def test_rise_time_reads_each_edge_from_low_to_high():
    time = np.linspace(0, 4e-9, 4001)
    # 100 ps ramps from 0 to 1 V at 1 and 3 ns, so 20 to 80 % takes 60 ps
    value = np.clip((time - 1e-9) / 100e-12, 0, 1) - np.clip((time - 2e-9) / 100e-12, 0, 1) \
        + np.clip((time - 3e-9) / 100e-12, 0, 1)
    assert bench.rise_time(time, value, 0.2, 0.8, 0, 4e-9) == pytest.approx(60e-12, rel=1e-3)
    assert bench.rise_time(time, value, 0.2, 0.8, 2.5e-9, 4e-9) == pytest.approx(60e-12, rel=1e-3)
    with pytest.raises(bench.measure.MeasureError):
        bench.rise_time(time, value, 0.2, 0.8, 1.5e-9, 2.5e-9)


def test_wrapped_keeps_an_offset_within_half_a_period():
    assert bench.wrapped(0.3 * T0, T0) == pytest.approx(0.3 * T0)
    assert bench.wrapped(0.7 * T0, T0) == pytest.approx(-0.3 * T0)
    assert bench.wrapped(-0.7 * T0, T0) == pytest.approx(0.3 * T0)


# the code ctrl ends on, where the swing of one code is known

def test_amplitude_step_jumps_to_the_lowest_code_at_the_target():
    # 0.150 V at code 17, 8 mV a code: 0.170 V needs 2.5 codes, so ctrl ends on 20
    assert bench.amplitude_step(17, flags(1.0, 0.0, 0.0), 0.150, 0.008, 0.170) == 20
    # 0.190 V: code 15 is expected at 0.174 V, the lowest at or above the target
    assert bench.amplitude_step(17, flags(0.0, 1.0, 1.0), 0.190, 0.008, 0.170) == 15
    # inside the window nothing moves, whatever the estimate
    assert bench.amplitude_step(17, flags(0.0, 0.0, 0.0), 0.160, 0.008, 0.170) == 17
    # an estimate that points the other way, or not past one code, takes the single step
    assert bench.amplitude_step(17, flags(1.0, 0.0, 0.0), 0.175, 0.008, 0.170) == 18
    assert bench.amplitude_step(17, flags(1.0, 0.0, 0.0), 0.150, -0.008, 0.170) == 18
    # the jump stops at the top code
    assert bench.amplitude_step(60, flags(1.0, 0.0, 0.0), 0.100, 0.005, 0.170) == 63
    with pytest.raises(bench.spice.SimulationError):
        bench.amplitude_step(63, flags(1.0, 0.0, 0.0), 0.100, 0.005, 0.170)


def test_swing_slope_takes_the_secant_of_the_latest_runs_at_two_codes(tmp_path, monkeypatch):
    amplitude_file(tmp_path, monkeypatch, CODES + "SWING = {'tt': {4: ((17, 0.1612), (18, 0.1700), (19, 0.1788))}}\n")
    runs = [{"amp_code": 17, "swing": 0.150}, {"amp_code": 20, "swing": 0.171}, {"amp_code": 20, "swing": 0.172}]
    assert bench.swing_slope({"name": "tt"}, 4, runs) == pytest.approx(0.022 / 3)
    assert bench.swing_slope({"name": "tt"}, 4, runs[:1]) == pytest.approx(0.0088)
    # a secant of the wrong sign falls back on the table, and no table gives None
    falling = [{"amp_code": 17, "swing": 0.160}, {"amp_code": 18, "swing": 0.150}]
    assert bench.swing_slope({"name": "tt"}, 4, falling) == pytest.approx(0.0088)
    assert bench.swing_slope({"name": "ss"}, 3, falling) is None


# planning the next search run

def search_run(start, errors, **changes):
    run = {"start": start, "errors": np.asarray(errors, dtype=float), "clock_errors": None, "vctl": 0.7,
           "amp_code": 20, "slipped": False, "amount": 0.0, "ratio": 0.99, "wave": "search_0"}
    run.update(changes)
    return run


def test_a_pair_of_runs_gives_the_start_that_flattens_the_slow_settling():
    cycles = np.arange(22)
    slow = 0.78 ** np.maximum(cycles - 1, 0)
    first = search_run(10e-9, 1300 * PS + 9 * PS * (cycles == 0) - 10.9 * PS * slow)
    # 30.5 ps earlier raises every error by 30.5 ps times the same slow settling
    second = search_run(10e-9 - 30.5 * PS, first["errors"] + 30.5 * PS * slow)
    for runs in ([first, second], [second, first]):
        response, ratio, source = bench.start_response(runs, 22)
        assert response == pytest.approx(slow, abs=1e-6)
        assert ratio == pytest.approx(0.78, abs=0.05)
        start, held = bench.planned_start(runs[-1], response, ratio, 0.0)
        assert start == pytest.approx(10e-9 - 10.9 * PS, abs=0.05 * PS)
        assert held == pytest.approx(1300 * PS, abs=0.05 * PS)


def test_a_late_ramp_after_the_cycles_read_moves_no_start():
    cycles = np.arange(22)
    slow = 0.8 ** (cycles + 1)
    ramp = np.where(cycles > bench.SETTLE_IN + bench.SETTLED_CYCLES - 1, 0.3 * PS * (cycles - 17), 0.0)
    run = search_run(10e-9, 1300 * PS - 40 * PS * slow + ramp)
    start, _ = bench.planned_start(run, slow, 0.8, 0.0)
    assert start == pytest.approx(10e-9 - 40 * PS, abs=0.05 * PS)


def test_start_response_falls_back_to_a_trusted_settling_ratio():
    cycles = np.arange(22)
    fitted = search_run(10e-9, np.zeros(22), amount=10 * PS, ratio=0.8, wave="search_0")
    flat = search_run(10.01e-9, np.zeros(22), vctl=0.71, amount=0.5 * PS, ratio=0.99, wave="search_1")
    response, ratio, source = bench.start_response([fitted, flat], 22)
    assert ratio == 0.8 and "search_0" in source
    assert response == pytest.approx(0.8 ** (cycles + 1))
    # a run that slipped or fitted a ratio out of trust gives no ratio
    slipped = dict(fitted, slipped=True)
    loose = dict(fitted, ratio=0.99)
    for runs in ([slipped, flat], [loose, flat]):
        assert bench.start_response(runs, 22)[1] == bench.RESPONSE_RATIO


def test_a_pair_needs_one_vctl_one_code_and_starts_apart():
    cycles = np.arange(22)
    first = search_run(10e-9, 1300 * PS - 20 * PS * 0.7 ** (cycles + 1), amount=-20 * PS, ratio=0.7)
    for changes in ({"vctl": 0.701}, {"amp_code": 21}, {"start": 10e-9 + 1 * PS}, {"slipped": True}):
        second = dict(search_run(10e-9 + 10 * PS, first["errors"]), **changes)
        assert bench.start_response([first, second], 22)[1] == pytest.approx(0.7)


def test_planned_start_takes_back_a_faster_free_tank_and_an_earlier_lock():
    run = search_run(10.05e-9, np.full(22, 1460 * PS))
    response = 0.9 ** (np.arange(22) + 1.0)
    start, held = bench.planned_start(run, response, 0.9, 2e6)
    # 2 MHz faster brings div16 6.28 ps earlier at the first pulse and locks it 3.125 ps / 0.1 earlier
    earlier, locked = 10.05e-9 * 2e6 / 3.2e9, 31.25 * PS
    assert start - 10.05e-9 == pytest.approx(locked - earlier, rel=1e-6)
    assert held == pytest.approx(1460 * PS - locked, rel=1e-9)
    slower = bench.planned_start(run, response, 0.9, -2e6)
    assert slower[0] - 10.05e-9 == pytest.approx(earlier - locked, rel=1e-6)


def test_a_slipped_run_plans_only_the_free_tanks_move():
    run = search_run(10.05e-9, 1000 * PS + 20 * PS * np.arange(22), slipped=True)
    start, _ = bench.planned_start(run, 0.9 ** (np.arange(22) + 1.0), 0.9, 2e6)
    assert start - 10.05e-9 == pytest.approx(-10.05e-9 * 2e6 / 3.2e9, rel=1e-6)


def test_flattest_shift_is_held_within_its_reach_and_fails_on_garbled_errors():
    response = 0.8 ** (np.arange(22) + 1.0)
    assert bench.flattest_shift(-400 * PS * response, response) == pytest.approx(-bench.FLATTEN_REACH)
    with pytest.raises(bench.measure.MeasureError):
        bench.flattest_shift(np.zeros(12), response[:12])
    with pytest.raises(bench.measure.MeasureError):
        bench.flattest_shift(np.full(22, np.nan), response)
    with pytest.raises(bench.measure.MeasureError):
        bench.flattest_shift(np.zeros(22), np.zeros(22))


def test_free_detune_reads_the_last_edges_before_the_first_pulse():
    period = 1 / (3.2e9 + 2e6)
    edges = 2e-9 + period * np.arange(40)
    start = edges[30] + period / 2
    # a slower tank after the first pulse changes nothing
    edges = np.concatenate([edges[:31], edges[30] + 1.1 * period * np.arange(1, 10)])
    assert bench.free_detune(edges, start) == pytest.approx(2e6, abs=1e3)
    with pytest.raises(bench.measure.MeasureError):
        bench.free_detune(edges, edges[10])


def test_free_secant_takes_the_latest_readings_at_two_vctl():
    readings = [(0.70, 1e6), (0.71, 5e6), (0.705, 3.5e6)]
    # the latest reading against the latest one at another vctl: 1.5 MHz over 5 mV
    assert bench.free_secant(readings, 400e6) == pytest.approx(300e6)
    assert bench.free_secant(readings[:1], 400e6) is None
    assert bench.free_secant([(0.7, 1e6), (0.70001, 3e6)], 400e6) is None
    # a secant of the wrong sign or far off the reference gain serves not
    assert bench.free_secant([(0.70, 1e6), (0.71, -1e6)], 400e6) is None
    assert bench.free_secant([(0.70, 1e6), (0.71, 30e6)], 400e6) is None


def test_retarget_finds_the_vctl_of_a_linear_free_tank():
    tank = lambda vctl: 480e6 * (vctl - 0.7) + 2.4e6
    calls = []
    free_at = lambda vctl: calls.append(vctl) or tank(vctl)
    vctl, detune, gain, readings = bench.retarget(free_at, [(0.7, tank(0.7))], 0.3e6, 400e6)
    assert tank(vctl) == pytest.approx(0.3e6, abs=bench.FREE_TOLERANCE)
    assert gain == pytest.approx(480e6) and len(calls) == 2 and readings[-1][0] == calls[-1]
    # with no run left the secant's vctl is given, not read
    vctl, detune, _, _ = bench.retarget(free_at, [(0.7, tank(0.7)), (0.705, tank(0.705))], 0.3e6, 400e6, runs=0)
    assert tank(vctl) == pytest.approx(0.3e6, abs=1e3) and detune == 0.3e6
    with pytest.raises(bench.measure.MeasureError):
        bench.retarget(free_at, [], 0.0, 400e6)


def placing(monkeypatch, failures):
    """lock_point_in_place on stand-ins: each run at a code, and the deck failing to repeat the first failures."""
    ran, placed_at = [], []

    def presets(corner, code=None, name="lock_point"):
        code = code or (5, 117)
        ran.append(code)
        return {"code": code, "drift_ps": 0.5, "detune": 0.2e6, "phase": 70 * PS, "amp_next": 20, "amp_code": 20,
                "swing": 0.176, "log": [], "wave": name}

    def placed(point, *arguments):
        placed_at.append(point["code"])
        if len(placed_at) <= failures:
            raise bench.RepeatError("the bbpd deck decided 1 on the run's own edges, where the run decided 0")
        return -10 * PS, 0.12 * PS, -11 * PS, 10.37e-9, point["code"][0], point["code"][1] + 1

    monkeypatch.setattr(bench, "presets", presets)
    monkeypatch.setattr(bench, "placed", placed)
    monkeypatch.setattr(bench, "refdel_table", lambda corner: (TABLE, FINE))
    monkeypatch.setattr(bench, "detector_threshold", lambda corner: (-5 * PS, 0.2e-9))
    return ran, placed_at


def test_a_deck_that_misses_the_runs_decision_places_from_refd_moved_once(monkeypatch):
    ran, placed_at = placing(monkeypatch, 1)
    point, place = bench.lock_point_in_place({"name": "tt", "vdd": 1.2})
    assert ran == [(5, 117), (5, 117 - bench.REPEAT_MOVE)]
    assert point["code"] == (5, 110) and (place["coarse"], place["fine"]) == (5, 111)


def test_a_deck_that_misses_twice_stops_the_placement(monkeypatch):
    placing(monkeypatch, 2)
    with pytest.raises(bench.RepeatError):
        bench.lock_point_in_place({"name": "tt", "vdd": 1.2})
