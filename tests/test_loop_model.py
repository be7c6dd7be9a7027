"""Tests of the loop plant, its drift measures and the d_cosim preset."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import amplitude_code, amplitude_weights, loop  # noqa: E402
from model.amplitude_weights import measured, scaled  # noqa: E402
from tb.cosim import build as cosim_build  # noqa: E402

PS = 1e-12
TT = loop.CORNERS["tt"]


def plant_at(frequency, **options):
    """A plant whose band 4 runs at frequency with vctl at vmid."""
    plant = loop.Plant(TT, noise=0.0, **options)
    plant.detune = frequency - TT.frequency(4, TT.vmid)
    return plant


def idle(**changes):
    controls = loop.Controls(band=4, pre=False)
    for name, value in changes.items():
        setattr(controls, name, value)
    return controls


def test_drift_of_a_fast_tank_is_negative_and_sized():
    plant = plant_at(3.2e9 * 1.0005)
    cycle = plant.step(idle())
    assert cycle.drift == pytest.approx(16 / (3.2e9 * 1.0005) - 5e-9, rel=1e-6)
    assert cycle.drift == pytest.approx(-2.4988 * PS, rel=1e-3)
    assert plant_at(3.2e9 * 0.9995).step(idle()).drift > 0


def test_injection_takes_beta_of_the_error():
    plant = plant_at(3.2e9)
    plant.error = plant.lock_phase + 10 * PS
    plant.step(idle(inj_en=True))
    assert plant.error == pytest.approx(plant.lock_phase + 10 * PS * (1 - TT.beta), abs=1e-15)


def test_injection_pulls_to_the_nearest_lock_point():
    plant = plant_at(3.2e9)
    plant.error = plant.lock_phase + 100 * PS
    plant.step(idle(inj_en=True))
    # the next lock point is half a tank period (156.25 ps) on, 56.25 ps away
    assert plant.error == pytest.approx(plant.lock_phase + 100 * PS + TT.beta * 56.25 * PS, abs=1e-15)


def test_decision_follows_div16_against_refd():
    early = plant_at(3.2e9)
    early.error = early.threshold(3, 64) - 3 * PS
    assert early.step(idle()).dec == 1
    late = plant_at(3.2e9)
    late.error = late.threshold(3, 64) + 3 * PS
    assert late.step(idle()).dec == 0


def test_refdel_codes_move_the_threshold():
    plant = plant_at(3.2e9)
    assert plant.threshold(4, 64) - plant.threshold(3, 64) == pytest.approx(TT.coarse_delay)
    assert plant.threshold(3, 65) - plant.threshold(3, 64) == pytest.approx(TT.fine_delay)


def test_pump_direction_and_current():
    plant = plant_at(3.2e9)
    plant.error = plant.threshold(3, 64) - 3 * PS
    start = plant.vctl
    plant.step(idle(track=True, ifine=False))
    assert plant.vctl == pytest.approx(start - TT.track_step)
    plant.error = plant.threshold(3, 64) + 3 * PS
    start = plant.vctl
    plant.step(idle(track=True, ifine=True))
    assert plant.vctl == pytest.approx(start + TT.fine_step)


def test_pump_enable_pumps_its_first_decision_only():
    plant = plant_at(3.2e9)
    pumped = [plant.step(idle(pump_en=True)).pumped for _ in range(4)]
    assert pumped == [True, False, False, False]
    plant.step(idle())
    assert plant.step(idle(pump_en=True)).pumped


@pytest.mark.parametrize("ratio, periods", [(1.013, 101), (0.993, 99)])
def test_div32_counts_the_tank(ratio, periods):
    plant = plant_at(3.2e9 * ratio)
    edges = [level for _ in range(200) for _, level in plant.step(idle()).div32]
    # 200 reference cycles hold 3200 x ratio tank cycles, one div32 period in 32
    assert sum(edges) == periods
    assert len(edges) - sum(edges) in (periods, periods + 1)


def test_bands_fall_with_code_and_rise_with_vctl():
    frequencies = [TT.frequency(band, TT.vmid) for band in range(8)]
    assert np.all(np.diff(frequencies) < 0)
    assert TT.frequency(4, TT.vmid + 0.01) > TT.frequency(4, TT.vmid)
    gain = (TT.frequency(4, TT.vmid + 1e-4) - TT.frequency(4, TT.vmid - 1e-4)) / 2e-4
    assert gain == pytest.approx(TT.gain, rel=1e-4)
    assert 500e6 < TT.gain < 540e6
    # the range and overlap the table came from
    assert TT.frequency(7, TT.vmid - TT.span) == pytest.approx(TT.range_low, rel=1e-9)
    assert TT.frequency(0, TT.vmid + TT.span) == pytest.approx(TT.range_high, rel=1e-9)


def test_wrap_folds_into_half_periods():
    assert loop.wrap(0.3, 1.0) == pytest.approx(0.3)
    assert loop.wrap(0.7, 1.0) == pytest.approx(-0.3)
    assert loop.wrap(-0.7, 1.0) == pytest.approx(0.3)


def test_drift_measures():
    drifts = [9.0, 0.1, -0.5, 0.2]
    assert loop.worst_drift(drifts, 3) == pytest.approx(0.5)
    assert loop.worst_drift(drifts[::-1][:3] + [0.0], 4) == pytest.approx(0.5)
    assert loop.worst_drift([0.2, -0.5, 0.1], 3) == pytest.approx(0.5)
    assert loop.mean_drift(drifts, 2) == pytest.approx(-0.15)
    assert loop.mean_drift([0.2, -0.5], 2) == pytest.approx(-0.15)


@pytest.mark.parametrize("bad", [([0.1, 0.2], 3), ([0.1, math.nan], 2), ([], 1), ([0.1], 0)])
def test_drift_measures_reject_bad_input(bad):
    drifts, window = bad
    with pytest.raises(ValueError):
        loop.worst_drift(drifts, window)
    with pytest.raises(ValueError):
        loop.mean_drift(drifts, window)


def test_preset_text():
    text = cosim_build.preset_text({"band": 5, "coarse": 2, "fine": 70, "gate_phase": 15, "amp_code": 17})
    assert "localparam int PRESET_BAND = 5;" in text
    assert "localparam int PRESET_FINE = 70;" in text
    assert "localparam int PRESET_AMP_CODE = 17;" in text
    assert "localparam int PRESET_GATE_PERIOD = 32;" in text
    assert cosim_build.gate_phase(30) == 15


@pytest.mark.parametrize("preset", [
    {"band": 5, "coarse": 2, "fine": 70, "amp_code": 17},
    {"band": 5, "coarse": 2, "fine": 70, "gate_phase": 1},
    {"band": 8, "coarse": 2, "fine": 70, "gate_phase": 1, "amp_code": 17},
    {"band": 5, "coarse": 2, "fine": 128, "gate_phase": 1, "amp_code": 17},
    {"band": 5, "coarse": 2, "fine": 70, "gate_phase": 32, "amp_code": 17},
    {"band": 5, "coarse": 2, "fine": 70, "gate_phase": 1, "amp_code": 64},
    {"band": 5, "coarse": 2, "fine": 70, "gate_phase": 1, "amp_code": 17, "tone": 3},
    {"band": "5", "coarse": 2, "fine": 70, "gate_phase": 1, "amp_code": 17},
])
def test_preset_rejects_bad_fields(preset):
    with pytest.raises(ValueError):
        cosim_build.preset_text(preset)


def test_gate_phase_needs_whole_logic_cycles():
    with pytest.raises(ValueError):
        cosim_build.gate_phase(31)


# the tank's swing against the amplitude code



RTL = ROOT / "rtl"


@pytest.fixture
def table(monkeypatch):
    monkeypatch.setitem(amplitude_code.SWING, "tt", {0: ((10, 0.10), (12, 0.14), (14, 0.16))})
    return amplitude_code.SWING["tt"]


def test_swing_interpolates_and_extends_linearly(table):
    assert loop.swing("tt", 0, 11) == pytest.approx(0.12)
    assert loop.swing("tt", 0, 13) == pytest.approx(0.15)
    assert loop.swing("tt", 0, 18) == pytest.approx(0.20)
    assert loop.swing("tt", 0, 7) == pytest.approx(0.04)


def test_swing_is_zero_below_the_start(table):
    assert loop.swing("tt", 0, 5) == pytest.approx(0.0)
    assert loop.swing("tt", 0, 0) == 0.0


@pytest.mark.parametrize("points", [((10, 0.10),), ((12, 0.14), (10, 0.10)), ((10, 0.10), (10, 0.12)),
                                    ((10, math.nan), (12, 0.14)), ((10, 0.10, 1), (12, 0.14)), ()])
def test_swing_rejects_bad_points(monkeypatch, points):
    monkeypatch.setitem(amplitude_code.SWING, "tt", {0: points})
    with pytest.raises(ValueError):
        loop.swing("tt", 0, 11)


@pytest.mark.parametrize("corner, band, code, error", [("xx", 0, 10, KeyError), ("tt", 8, 10, KeyError),
                                                       ("tt", True, 10, KeyError), ("tt", 0, 64, ValueError),
                                                       ("tt", 0, -1, ValueError), ("tt", 0, 10.5, ValueError),
                                                       ("tt", 0, True, ValueError)])
def test_swing_rejects_bad_keys(corner, band, code, error):
    with pytest.raises(error):
        loop.swing(corner, band, code)


def test_swing_flags_at_the_window():
    low, middle, high = amplitude_code.WINDOW_V
    assert loop.swing_flags(low - 1e-3) == (1, 0, 0)
    assert loop.swing_flags((low + middle) / 2) == (0, 0, 0)
    assert loop.swing_flags((middle + high) / 2) == (0, 1, 0)
    assert loop.swing_flags(high + 1e-3) == (0, 1, 1)


def test_swing_settles_in_50_ns(table):
    plant = loop.Plant(TT, noise=0.0)
    settled = loop.swing("tt", 0, 12)
    first = plant.step(loop.Controls(band=0, amp_code=12)).swing
    assert first == pytest.approx(settled * (1 - math.exp(-4 * 5e-9 / 50e-9)), rel=1e-9)
    for _ in range(9):
        cycle = plant.step(loop.Controls(band=0, amp_code=12))
    assert abs(cycle.swing - settled) < 0.02 * settled
    assert abs(plant.step(loop.Controls(band=0, amp_code=12)).swing - settled) < 0.02 * settled
    assert cycle.swing_mid == int(cycle.swing > amplitude_code.WINDOW_V[1])


def test_swing_falls_with_the_bias_or_a_dead_tank(table):
    for change in ({"en": False}, {}):
        plant = loop.Plant(TT, noise=0.0)
        plant.swing = 0.17
        plant.dead = not change
        for _ in range(20):
            cycle = plant.step(loop.Controls(band=0, amp_code=12, **change))
        assert cycle.swing < 0.01 and cycle.swing_lo == 1


def test_plant_names_its_swing_runs():
    assert loop.Plant(TT).swing_corner == "tt"
    assert loop.Plant(TT, swing_corner="sc").swing_corner == "sc"
    with pytest.raises(KeyError):
        loop.Plant(TT, swing_corner="sx")


def test_swing_runs_as_a_line(monkeypatch):
    monkeypatch.setitem(amplitude_code.RUNS, "fh", ("osc_op fh band 0", "osc_op fh band 7"))
    monkeypatch.setattr(amplitude_code, "PROVISIONAL", {"fh": (3,)}, raising=False)
    assert loop.swing_run("fh") == "osc_op fh band 0, osc_op fh band 7; bands 3 provisional"
    monkeypatch.setitem(amplitude_code.RUNS, "fh", {0: "codes3/fh", 7: "codes5/fh", "stress": "codes3/fh"})
    assert loop.swing_run("fh", 7) == "codes5/fh"
    assert loop.swing_run("fh", 3) == "no run named; provisional"
    assert loop.swing_run("fh") == "codes3/fh, codes5/fh; bands 3 provisional"
    monkeypatch.setitem(amplitude_code.RUNS, "fh", ())
    monkeypatch.setattr(amplitude_code, "PROVISIONAL", {}, raising=False)
    assert loop.swing_run("fh") == "no run named"


def test_stress_swing_sources(monkeypatch, table):
    monkeypatch.delattr(amplitude_code, "STRESS_SWING", raising=False)
    monkeypatch.setattr(amplitude_code, "STRESS_CODE", {"tt": 13, "ff": None}, raising=False)
    assert loop.stress_swing("tt") == (pytest.approx(0.14), "band 0 below the stress code 13")
    assert loop.stress_swing("ff")[0] == math.inf
    assert loop.stress_swing("fh")[0] == pytest.approx(0.24)
    assert loop.stress_swing("ss")[0] == pytest.approx(0.36)
    monkeypatch.setattr(amplitude_code, "STRESS_SWING", {"fh": 0.22}, raising=False)
    assert loop.stress_swing("fh") == (0.22, "STRESS_SWING")
    with pytest.raises(KeyError):
        loop.stress_swing("sx")
    for bad in (0, 64, 12.0, True):
        monkeypatch.setattr(amplitude_code, "STRESS_CODE", {"tt": bad}, raising=False)
        with pytest.raises(ValueError):
            loop.stress_swing("tt")


# ctrl_amp's constants against model/amplitude_code.py

def rtl_constant(path, name):
    found = re.search(rf"localparam (?:logic \[\d+:0\]|int) {name} = (?:\d+'d)?(\d+);", (RTL / path).read_text())
    assert found, f"no {name} in {path}"
    return int(found.group(1))


def band_pairs():
    """(key, old, new) with both codes from runs, or every pair while no run has given one."""
    pairs = [(key, old, new) for key in amplitude_code.CODES for old in range(8) for new in range(8)]
    ran = [(key, old, new) for key, old, new in pairs if measured(key, old) and measured(key, new)]
    return ran or pairs


def test_rtl_weights_follow_the_codes():
    weights = amplitude_weights.read()
    wanted = amplitude_weights.weights()
    assert weights == wanted, f"ctrl_amp.sv weights {weights}, model/amplitude_code.py's codes give {wanted}"


def test_rtl_scaling_lands_within_the_trim_before_a_count():
    # k codes above the target take k + 2 dwells to trim and k below take k + 1, and SEARCH opens
    # its count after TRIM_DWELLS at most
    reach = rtl_constant("ctrl.sv", "TRIM_DWELLS") - 2
    weights = amplitude_weights.read()
    misses = []
    for key, old, new in band_pairs():
        codes = amplitude_code.CODES[key]
        landed = scaled(codes[old], old, new, weights)
        if abs(landed - codes[new]) > reach:
            misses.append(f"{key} band {old} to {new}: {landed} for {codes[new]}")
    assert not misses, "; ".join(misses)


def test_rtl_reset_code_and_dwell():
    assert rtl_constant("ctrl_amp.sv", "RESET_CODE") == amplitude_code.RESET_CODE
    assert rtl_constant("ctrl_regs.sv", "AMP_RESET") == amplitude_code.RESET_CODE
    assert rtl_constant("ctrl_amp.sv", "DWELL_CYCLES") == amplitude_code.DWELL_CYCLES


def test_reset_code_two_below_the_stress_code():
    weights = amplitude_weights.read()
    for corner, bands in amplitude_code.SWING.items():
        if corner not in loop.SUPPLY:
            continue
        stress, _ = loop.stress_swing(corner)
        for band in bands:
            start = scaled(amplitude_code.RESET_CODE, 0, band, weights, down=True)
            reaching = next((code for code in range(64) if loop.swing(corner, band, code) > stress), 64)
            assert start <= reaching - 2, f"{corner} band {band} starts at {start} and reaches stress at {reaching}"


# the cocotb bench's swing measures, on a made-up history

class History:
    def __init__(self, rows, corner="fh", dead=False):
        self.start = 0.0
        self.plant = loop.Plant(TT, swing_corner=corner)
        self.plant.dead = dead
        self.history = [(time, loop.Cycle(dec=0, dec_prev=0, win_lo=0, win_hi=0, edge=0, error=0.0, drift=0.0,
                                          pumped=False, swing=swing), loop.Controls(amp_code=code), state, 0)
                        for time, swing, state, code in rows]


def test_bench_swing_measures_pick_the_worst_in_either_order(monkeypatch):
    from tb import test_ctrl as bench
    monkeypatch.setattr(amplitude_code, "STRESS_SWING", {"fh": 0.24}, raising=False)
    rows = [(0.0, 0.05, bench.BIAS, 8), (1e-6, 0.25, bench.BIAS, 9), (2e-6, 0.09, bench.SEARCH, 7),
            (3e-6, 0.17, bench.SEARCH, 7)]
    for order in (rows, rows[::-1]):
        misses = bench.swing_misses(History(order))
        assert len(misses) == 2
        assert "0.250 V over the stress swing 0.240 V" in misses[0] and "code 9" in misses[0]
        assert "swing 0.090 V after BIAS" in misses[1]
    assert bench.swing_misses(History([(0.0, 0.05, bench.BIAS, 8), (1e-6, 0.17, bench.SEARCH, 7)])) == []
    assert len(bench.swing_misses(History(rows, dead=True))) == 1
    with pytest.raises(ValueError):
        bench.swing_misses(History([]))


def test_bench_bias_end():
    from tb import test_ctrl as bench
    rows = [(0.0, 0.0, bench.BIAS, 8), (1e-6, 0.1, bench.BIAS, 9), (2e-6, 0.17, bench.SEARCH, 9)]
    assert bench.bias_end(History(rows)) == pytest.approx(2e-6)
    assert bench.bias_end(History(rows), since=0.5e-6) == pytest.approx(1.5e-6)
    assert bench.bias_end(History(rows[:2])) is None


# the logic bench's lock times

def test_logic_bench_reads_and_prints_lock_times(tmp_path, capsys):
    from benches import logic
    path = tmp_path / "lock_times.txt"
    path.write_text("tt\t11.2200\nss\t12.7000\nff\t8.9600\npull +150 ps at ss\t13.4600\n")
    times = logic.lock_times(path)
    assert times["ss"] == pytest.approx(12.7)
    logic.print_locks(times)
    printed = capsys.readouterr().out
    assert "lock_tt_us = 11.22" in printed and "lock_ff_us = 8.96" in printed
    assert "lock_worst_us = 13.46" in printed
    reordered = dict(reversed(list(times.items())))
    logic.print_locks(reordered)
    assert "lock_worst_us = 13.46" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "tt 11.2\n", "tt\televen\n", "\t11.2\n", "tt\t11.2\textra\n"])
def test_logic_bench_rejects_garbled_lock_times(tmp_path, text):
    from benches import logic
    path = tmp_path / "lock_times.txt"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.lock_times(path)
    with pytest.raises(logic.BenchError):
        logic.lock_times(tmp_path / "missing.txt")


def test_logic_bench_needs_each_corner_and_a_lock(capsys):
    from benches import logic
    with pytest.raises(logic.BenchError):
        logic.print_locks({"tt": 11.2, "ss": 12.7})
    with pytest.raises(logic.BenchError):
        logic.print_locks({"tt": 11.2, "ss": None, "ff": 9.0})
    with pytest.raises(logic.BenchError):
        logic.print_locks({"tt": 11.2, "ss": 12.7, "ff": 9.0, "relock": None})


# the cocotb bench's loss-of-lock picks

def lol_history(flags):
    return [(index * 5e-9, None, None, 7, int(not flag), 0, 0, flag) for index, flag in enumerate(flags)]


def test_bench_first_lol_counts_from_the_offset():
    from tb import test_ctrl as bench
    history = lol_history([0, 0, 0, 0, 1, 1])
    assert bench.first_lol(history, 0) == 5
    assert bench.first_lol(history, 2) == 3
    assert bench.first_lol(history, 4) == 1
    assert bench.first_lol(lol_history([1, 0, 0]), 1) is None
    assert bench.first_lol(history, len(history)) is None
    for since in (-1, len(history) + 1):
        with pytest.raises(ValueError):
            bench.first_lol(history, since)


def test_bench_slowest_lol_in_either_order():
    from tb import test_ctrl as bench
    times = {"+20 MHz": 244, "-20 MHz": 308, "K 32": 164}
    for order in (times, dict(reversed(list(times.items())))):
        assert bench.slowest_lol(order) == ("-20 MHz", 308)
    missed = {"+20 MHz": 244, "-20 MHz": None, "K 32": 1200}
    for order in (missed, dict(reversed(list(missed.items())))):
        assert bench.slowest_lol(order) == ("-20 MHz", None)
    with pytest.raises(ValueError):
        bench.slowest_lol({})
