import types

import numpy as np
import pytest

from model import bench, measure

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
    levels = bench.Setup(band=5, coarse=6, fine=0b1000001).levels()
    assert [levels[f"b{bit}"] for bit in range(3)] == [1, 0, 1]
    assert [levels[f"c{bit}"] for bit in range(3)] == [0, 1, 1]
    assert [levels[f"f{bit}"] for bit in range(7)] == [1, 0, 0, 0, 0, 0, 1]
    assert set(levels) == set(bench.LEVELS)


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
+ inj_en pump_en track ifine prop pre dec dec_prev win_lo win_hi edge div32
+ swing_ok
xbias vdda vss en vmid bias
.ends reuvix
"""
IP = bench.subckt_ports(SUBCKT, "reuvix")
GOOD = types.SimpleNamespace(
    INPUTS=["clk_ctl", "swing_ok", "dec", "dec_prev", "win_lo", "win_hi", "edge", "div32"],
    OUTPUTS=["en", "b2", "b1", "b0", "c2", "c1", "c0", "f6", "f5", "f4", "f3", "f2", "f1", "f0",
             "inj_en", "pump_en", "track", "ifine", "prop", "pre", "lock", "lol", "cal_fail"])


def test_subckt_ports_follow_continuation_lines():
    assert IP[:6] == ["vdda", "vddd", "vss", "ref_in", "clk_out", "clk_ctl"]
    assert IP[-2:] == ["div32", "swing_ok"]
    assert len(IP) == 33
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
    without = bench.subckt_ports(SUBCKT.replace("+ swing_ok\n", ""), "reuvix")
    with pytest.raises(bench.spice.SimulationError, match="swing_ok"):
        bench.cosim_ports(GOOD, without)


def test_cosim_ports_fail_on_an_ip_without_ctrl_outputs():
    with pytest.raises(bench.spice.SimulationError, match="prop"):
        bench.cosim_ports(GOOD, [name for name in IP if name != "prop"])


def test_ip_instance_follows_the_subckt_line():
    driven, sensed = bench.ctrl_facing(IP)
    nodes = dict(bench.OWN_PORTS, **{name: name for name in driven + sensed})
    words = bench.ip_instance(IP, nodes).split()
    assert words[0] == "xdut" and words[-1] == "reuvix"
    assert words[1:4] == ["vdda", "vddd", "0"]
    assert words[-2] == "swing_ok"
    assert len(words) == len(IP) + 2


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
    return {"start": 10e-9, "free_period": FREE_PERIOD, "offset": offset, "final": final,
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


def search_point(**changes):
    point = {"slipped": False, "start": 10.05e-9, "final": 1460 * PS, "offset": 0.0, "ratio": 0.9,
             "vctl": 0.7, "detune": 0.0, "free_period": T0}
    point.update(changes)
    return point


def test_next_start_moves_by_the_first_pulse_error_at_the_same_vctl():
    assert bench.next_start(search_point(), 0.7, 400e6) == pytest.approx(10.05e-9)
    # errors that fell by 60 ps: the first pulse came 60 ps early on the tank, so start later
    assert bench.next_start(search_point(offset=60 * PS), 0.7, 400e6) == pytest.approx(10.11e-9)
    assert bench.next_start(search_point(offset=-60 * PS), 0.7, 400e6) == pytest.approx(9.99e-9)


def test_next_start_follows_a_faster_free_tank_and_a_later_lock():
    # 5 mV at 400 MHz/V makes the free tank 2 MHz faster: div16 comes 6.3 ps earlier at 10 ns
    faster = bench.next_start(search_point(), 0.705, 400e6)
    assert faster - 10.05e-9 == pytest.approx(-10.05e-9 * 2e6 / 3.2e9, rel=1e-6)
    # a tank 1 MHz fast locks 1.5625 ps / 0.1 earlier; at zero detune it locks later, so start earlier
    detuned = bench.next_start(search_point(detune=1e6), 0.7, 400e6)
    assert detuned - 10.05e-9 == pytest.approx(-15.625 * PS, rel=1e-3)


def test_next_start_stays_within_half_a_tank_period_of_the_usual_start():
    start = bench.next_start(search_point(offset=400 * PS), 0.7, 400e6)
    assert abs(start - bench.LOCK_START) <= T0 / 2
    assert (start - (10.05e-9 + 400 * PS)) / T0 == pytest.approx(round((start - 10.45e-9) / T0), abs=1e-6)
    assert bench.next_start(search_point(slipped=True, offset=400 * PS), 0.7, 400e6) == bench.LOCK_START


# stored lock points

def lock_point_json(folder, corner, **changes):
    point = {"corner": corner, "band": 4, "vctl": 0.70558, "start_ns": 10.10433, "cycles": 16, "coarse": 6, "fine": 40,
             "gain_mhz_per_v": 511.0, "detune_mhz": 0.12, "span_ps": 0.31, "vint": 0.5432}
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
    assert bench.stored_preset({"name": "tt"})["vint"] == pytest.approx(0.5432)
    with pytest.raises(bench.spice.SimulationError):
        bench.stored_preset({"name": "ff"})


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
    preset = bench.gated_preset(build, bench.Setup(band=3, coarse=2, fine=70), 34)
    assert preset == {"band": 3, "coarse": 2, "fine": 70, "gate_period": 32, "gate_phase": 15}
    assert bench.gated_preset(build, bench.Setup(), 8)["gate_phase"] == 28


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


def test_next_integrator_moves_the_start_by_what_the_slow_part_still_has_to_go():
    cycles = np.arange(22)
    # fast rise of 5 mV over the first cycles, then a slow fall of 10 mV toward 0.516
    fast = 0.521 + 0.005 * (1 - 0.5 ** cycles)
    slow = -0.010 * (1 - 0.9 ** np.maximum(cycles - 6, 0))
    vint = fast + slow
    nudged = bench.next_integrator(vint, 0.540, {"name": "tt"})
    # the slow part settles at 0.516, 9.9 mV below cycle 6, so the next start is that much lower
    assert nudged == pytest.approx(0.540 + 0.516 - vint[6], abs=0.5e-3)
    assert nudged < 0.540
    rising = bench.next_integrator(0.5 + 0.0005 * cycles, 0.5, {"name": "tt"})
    assert rising > 0.5


def test_next_integrator_fails_on_too_few_cycles():
    with pytest.raises(bench.measure.MeasureError):
        bench.next_integrator(np.full(5, 0.5), 0.5, {"name": "tt"})


def test_interpolated_start_flattens_the_slow_settling():
    cycles = np.arange(22)
    slow = 0.78 ** np.maximum(cycles - 1, 0)
    first = {"start": 10e-9, "errors": 1300 * PS + 9 * PS * (cycles == 0) - 10.9 * PS * slow}
    # 30.5 ps earlier raises every error by 30.5 ps times the same slow settling
    second = {"start": 10e-9 - 30.5 * PS, "errors": first["errors"] + 30.5 * PS * slow}
    start = bench.interpolated_start(first, second)
    assert start == pytest.approx(10e-9 - 10.9 * PS, abs=0.05 * PS)
    assert bench.interpolated_start(second, first) == pytest.approx(start, abs=0.05 * PS)


def test_interpolated_start_fails_on_runs_that_start_together_or_differ_in_length():
    errors = 1300 * PS + np.zeros(22)
    with pytest.raises(bench.measure.MeasureError):
        bench.interpolated_start({"start": 1e-8, "errors": errors}, {"start": 1e-8, "errors": errors})
    with pytest.raises(bench.measure.MeasureError):
        bench.interpolated_start({"start": 1e-8, "errors": errors}, {"start": 1.01e-8, "errors": errors[:16]})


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
    assert tt["vint"] == pytest.approx(0.5432)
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
