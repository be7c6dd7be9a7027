import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc_op  # noqa: E402

F0 = 3.2e9
STEP = 1e-12


def tank(amplitude, cycles=20, offset=1.2):
    time = np.arange(0, cycles / F0, STEP)
    wave = amplitude * np.sin(2 * np.pi * F0 * time)
    return time, offset + wave, offset - wave


def growing(start, stop, cycles=40):
    """A tank whose swing a side steps from start to stop halfway."""
    time = np.arange(0, cycles / F0, STEP)
    amplitude = np.where(time < cycles / 2 / F0, start, stop)
    wave = amplitude * np.sin(2 * np.pi * F0 * time)
    return time, 1.2 + wave, 1.2 - wave


# swing

def test_cycle_swing_reads_the_side_amplitude():
    time, outp, outn = tank(0.17)
    ends, swings = osc_op.cycle_swing(time, outp, outn)
    assert swings == pytest.approx(0.17, rel=2e-3)
    assert ends.size == pytest.approx(19, abs=1)


def test_mean_swing_reads_only_the_cycles_inside_the_window():
    time, outp, outn = growing(0.1, 0.2)
    half = 20 / F0
    assert osc_op.mean_swing(time, outp, outn, half + 1 / F0) == pytest.approx(0.2, rel=2e-3)
    assert osc_op.mean_swing(time, outp, outn, 0, half - 1 / F0) == pytest.approx(0.1, rel=2e-3)
    assert osc_op.mean_swing(time, outp, outn, 0) == pytest.approx(0.15, rel=0.05)
    with pytest.raises(osc_op.MeasureError):
        osc_op.mean_swing(time, outp, outn, half, half + 2 / F0)


def test_cycle_swing_fails_without_oscillation_or_on_garbled_input():
    time = np.arange(0, 5e-9, STEP)
    with pytest.raises(osc_op.MeasureError):
        osc_op.cycle_swing(time, 1.2 + 0 * time, 1.2 + 0 * time)
    time, outp, outn = tank(0.17)
    with pytest.raises(osc_op.MeasureError):
        osc_op.cycle_swing(time, outp[:-5], outn)
    outp[10] = np.nan
    with pytest.raises(osc_op.MeasureError):
        osc_op.cycle_swing(time, outp, outn)
    with pytest.raises(osc_op.MeasureError):
        osc_op.cycle_swing(time[::-1], outn, outn)


def test_envelope_reads_a_dead_tank_and_a_running_one():
    time = np.arange(0, 10e-9, 10e-12)
    wave = np.where(time < 5e-9, 0.0, 0.12) * np.sin(2 * np.pi * F0 * time)
    starts, swings = osc_op.envelope(time, 1.2 + wave, 1.2 - wave, 1e-9)
    assert starts.size == 10
    assert swings[:5] == pytest.approx(0.0, abs=1e-12)
    assert swings[5:] == pytest.approx(0.12, rel=0.01)
    with pytest.raises(osc_op.MeasureError):
        osc_op.envelope(time, 1.2 + wave, 1.2 - wave, 0)
    with pytest.raises(osc_op.MeasureError):
        osc_op.envelope(time, 1.2 + wave, 1.2 - wave, 20e-9)


def test_first_reach_takes_the_first_cycle_at_the_level():
    time, outp, outn = growing(0.1, 0.2)
    assert osc_op.first_reach(time, outp, outn, 0.153) == pytest.approx(21 / F0, abs=0.05 / F0)
    assert osc_op.first_reach(time, outp, outn, 0.09) == pytest.approx(2 / F0, abs=0.05 / F0)
    with pytest.raises(osc_op.MeasureError):
        osc_op.first_reach(time, outp, outn, 0.25)


# swing_lo against a dead tank

def test_flag_misses_counts_windows_of_a_small_swing_with_the_flag_low():
    time = np.arange(0, 10e-9, 10e-12)
    wave = np.where(time < 6e-9, 0.05, 0.15) * np.sin(2 * np.pi * F0 * time)
    flag = np.where((time >= 2e-9) & (time < 4e-9), 0.0, 1.2)
    assert osc_op.flag_misses(time, 1.2 + wave, 1.2 - wave, flag, 0.6, 0.1, 0.0) == pytest.approx(2e-9)
    assert osc_op.flag_misses(time, 1.2 + wave, 1.2 - wave, flag, 0.6, 0.1, 3e-9) == pytest.approx(1e-9)
    # a low flag while the swing is large is no miss
    late = np.where(time >= 7e-9, 0.0, 1.2)
    assert osc_op.flag_misses(time, 1.2 + wave, 1.2 - wave, late, 0.6, 0.1, 0.0) == 0.0
    with pytest.raises(osc_op.MeasureError):
        osc_op.flag_misses(time, 1.2 + wave, 1.2 - wave, flag[:-1], 0.6, 0.1, 0.0)


# margins and steps

def test_least_margin_picks_the_lowest_point_inside_the_window():
    time = np.arange(6.0)
    vds = np.array([0.1, 0.5, 0.4, 0.3, 0.5, 0.6])
    vdsat = np.array([0.2, 0.1, 0.1, 0.25, 0.1, 0.1])
    assert osc_op.least_margin(time, vds, vdsat, 1.0) == pytest.approx(0.05)
    assert osc_op.least_margin(time, vds, vdsat, 0.0) == pytest.approx(-0.1)
    assert osc_op.least_margin(time, vds, vdsat, 4.0, 5.0) == pytest.approx(0.4)
    with pytest.raises(osc_op.MeasureError):
        osc_op.least_margin(time, vds, vdsat[:3], 0.0)
    with pytest.raises(osc_op.MeasureError):
        osc_op.least_margin(time, vds, vdsat, 10.0)


def test_largest_step_in_either_order():
    assert osc_op.largest_step([(10, 0.160), (11, 0.175), (12, 0.182)]) == pytest.approx(0.015)
    assert osc_op.largest_step([(12, 0.190), (11, 0.172), (10, 0.165)]) == pytest.approx(0.018)
    with pytest.raises(osc_op.MeasureError):
        osc_op.largest_step([(10, 0.16), (12, 0.18)])
    with pytest.raises(osc_op.MeasureError):
        osc_op.largest_step([(10, 0.17), (11, 0.16)])
    with pytest.raises(osc_op.MeasureError):
        osc_op.largest_step([(10, 0.17), (10, 0.18)])


# code search

def test_nearest_code_needs_both_neighbours():
    points = [(16, 0.158), (17, 0.168), (18, 0.177)]
    assert osc_op.nearest_code(points, 0.170) == 17
    assert osc_op.nearest_code(points[::-1], 0.170) == 17
    for target in (0.160, 0.176):
        with pytest.raises(osc_op.MeasureError):
            osc_op.nearest_code(points, target)
    with pytest.raises(osc_op.MeasureError):
        osc_op.nearest_code([(16, 0.17), (17, 0.16), (18, 0.18)], 0.17)
    # at the DAC's end only the neighbour inside it is needed
    assert osc_op.nearest_code([(62, 0.15), (63, 0.16)], 0.170) == 63
    with pytest.raises(osc_op.MeasureError):
        osc_op.nearest_code([(64, 0.17), (63, 0.16)], 0.170)


def test_next_codes_starts_at_the_guess_and_follows_the_line():
    assert osc_op.next_codes([], 0.17, 20) == [19, 20, 21]
    # 10 mV a code, 0.150 V at 21: the target lies two codes above it
    points = [(19, 0.130), (20, 0.140), (21, 0.150)]
    assert osc_op.next_codes(points, 0.17, 20) == [22, 23, 24]
    assert osc_op.next_codes([(20, 0.160), (21, 0.1699)], 0.17, 20) == [22]
    points = [(30, 0.200), (31, 0.210), (32, 0.220)]
    assert osc_op.next_codes(points, 0.17, 31) == [26, 27, 28]
    assert osc_op.next_codes([(0, 0.2), (1, 0.21)], 0.17, 0) == []
    with pytest.raises(osc_op.MeasureError):
        osc_op.next_codes([(19, 0.17), (20, 0.16)], 0.165, 20)


def test_stress_code_is_the_first_over_the_limit():
    points = [(10, 1.47), (11, 1.495), (12, 1.52)]
    assert osc_op.stress_code(points) == 12
    assert osc_op.stress_code(points[::-1]) == 12
    assert osc_op.stress_code([(61, 1.3), (62, 1.31), (63, 1.32)]) is None
    with pytest.raises(osc_op.MeasureError):
        osc_op.stress_code([(10, 1.40), (12, 1.52)])
    with pytest.raises(osc_op.MeasureError):
        osc_op.stress_code([(10, 1.51), (11, 1.49), (12, 1.52)])


def over_at(code):
    return [(code - 1, 1.49), (code, 1.51)]


def test_reset_code_takes_the_strongest_corner_in_either_order():
    stresses = {"tt": over_at(24), "fh": over_at(10), "ff": over_at(12), "sc": [(44, 1.49), (45, 1.495)]}
    assert osc_op.reset_code(stresses) == (7, "fh")
    assert osc_op.reset_code(dict(reversed(stresses.items()))) == (7, "fh")
    assert osc_op.reset_code({"ff": over_at(11), "fh": over_at(12)}) == (8, "ff")
    # a corner under the limit only at codes below the strongest one's cannot be judged
    with pytest.raises(osc_op.MeasureError):
        osc_op.reset_code({"fh": over_at(10), "sc": [(7, 1.3), (8, 1.31)]})
    with pytest.raises(osc_op.MeasureError):
        osc_op.reset_code({"ss": [(62, 1.4), (63, 1.41)]})
    with pytest.raises(osc_op.MeasureError):
        osc_op.reset_code({"fh": over_at(2)})
    with pytest.raises(osc_op.MeasureError):
        osc_op.reset_code({})


def test_climb_bound_adds_a_dwell_a_code_to_the_start_up():
    assert osc_op.climb_bound(30, 9, 100e-9, 15e-9) == pytest.approx(2.115e-6)
    assert osc_op.climb_bound(9, 9, 100e-9, 15e-9) == pytest.approx(15e-9)
    assert osc_op.climb_bound(8, 9, 100e-9, 15e-9) == pytest.approx(15e-9)
    with pytest.raises(osc_op.MeasureError):
        osc_op.climb_bound(20, 9, 0, 15e-9)


# decks

def test_code_levels_are_least_significant_first():
    assert osc_op.code_levels(5, 1.2) == [1.2, 0.0, 1.2, 0.0, 0.0, 0.0]
    assert osc_op.code_levels(32, 1.14) == [0.0] * 5 + [1.14]
    for bad in (-1, 64, True, 3.0):
        with pytest.raises(osc_op.MeasureError):
            osc_op.code_levels(bad, 1.2)


def test_code_sources_set_each_bit():
    assert osc_op.code_sources(6, 1.2) == ["va0 a0 0 0", "va1 a1 0 1.2", "va2 a2 0 1.2", "va3 a3 0 0",
                                           "va4 a4 0 0", "va5 a5 0 0"]
    assert osc_op.code_sources(63, 1.26)[5] == "va5 a5 0 1.26"
    with pytest.raises(osc_op.MeasureError):
        osc_op.code_sources(64, 1.2)


def tune_body(*_, **__):
    return [
        ".include cells.spice",
        "vctlsrc vset 0 0.6",
        "rset vset vset_cp 10k",
        "vpre pre_src 0 pwl(0 1.2 20p 1.2 40p 0)",
        "xcp vdd 0 0 0 0 0 pre vset_cp i_cp vctl win_lo win_hi edge cp",
        "* amplitude DAC at the band's calibrated code",
        "va0 a0 0 1.2",
        "va5 a5 0 0",
        "xamp vdd 0 outp outn i_osc tail a0 a1 a2 a3 a4 a5 swing_lo swing_mid swing_hi amplitude",
        "cswing_lo swing_lo 0 2f",
        "xosc vdd_osc 0 outp outn vctl tail b0 b1 b2 osc",
    ]


def test_bench_body_puts_its_own_code_sources_in_place_of_the_tune_deck_ones(monkeypatch):
    monkeypatch.setattr(osc_op, "deck_body", tune_body)
    body = osc_op.bench_body({"vdd": 1.2}, "cells.spice", {"bias", "amplitude"}, 3)
    assert "rset vset vloop 10k" in body
    assert not any(line.startswith(("vpre", "xcp")) for line in body)
    assert sum(line.startswith("cswing_lo ") for line in body) == 1
    assert [line for line in body if line.startswith("va")] == osc_op.code_sources(3, 1.2)
    assert sum(line.startswith("xamp ") for line in body) == 1
    assert "xosc vdd_osc 0 outp outn vctl tail b0 b1 b2 osc" in body

    # an older deck without the block, its tail pin on the floor
    def older(*_, **__):
        return [line.replace(" tail b0", " i_osc b0") for line in tune_body() if not line.startswith(("va", "xamp", "cswing"))]

    monkeypatch.setattr(osc_op, "deck_body", older)
    body = osc_op.bench_body({"vdd": 1.2}, "cells.spice", {"bias", "amplitude"}, 3)
    assert "xosc vdd_osc 0 outp outn vctl tail b0 b1 b2 osc" in body
    assert sum(line.startswith("xamp ") for line in body) == 1
    with pytest.raises(osc_op.spice.SimulationError):
        osc_op.bench_body({"vdd": 1.2}, "cells.spice", {"amplitude"}, 3)


def test_key_of_names_the_temperature_end():
    own = {"tt": 27.0, "ss": 105.0, "fh": 105.0}
    assert osc_op.key_of("tt", 27, own) == "tt"
    assert osc_op.key_of("tt", -40, own) == "tt_cold"
    assert osc_op.key_of("ss", -40, own) == "ss_cold"
    assert osc_op.key_of("tt", 105, own) == "tt_hot"
    with pytest.raises(osc_op.MeasureError):
        osc_op.key_of("tt", 60, own)
    with pytest.raises(osc_op.MeasureError):
        osc_op.key_of("sf", 27, own)


def test_signoff_command_moves_the_temperature_for_an_end():
    assert osc_op.signoff_command("ss", "out")[-4:] == ["-j", "1", "--out", "out"]
    assert osc_op.signoff_command("fh_cold", "out")[-2:] == ["--at", "temp=-40"]
    assert osc_op.signoff_command("tt_hot", "out")[5] == "tt"
    with pytest.raises(osc_op.MeasureError):
        osc_op.signoff_command("tt_warm", "out")


# full climbs

def test_climb_steps_reads_each_dwell_in_order():
    log = "noise\nclimb dwell 1 code 10 mid 0 done 0\nclimb dwell 2 code 11 mid 1 done 0\nclimb dwell 3 code 11 mid 1 done 1\n"
    assert osc_op.climb_steps(log) == [(1, 10, 0, 0), (2, 11, 1, 0), (3, 11, 1, 1)]
    with pytest.raises(osc_op.MeasureError):
        osc_op.climb_steps("no climb here\n")
    with pytest.raises(osc_op.MeasureError):
        osc_op.climb_steps("climb dwell 1 code 10 mid 0 done 0\nclimb dwell 3 code 11 mid 0 done 0\n")


def test_settled_dwell_is_the_dwell_that_ends_the_climb():
    assert osc_op.settled_dwell([(1, 9, 0, 0), (2, 10, 1, 0), (3, 10, 1, 1), (4, 10, 1, 1)]) == 3
    with pytest.raises(osc_op.MeasureError):
        osc_op.settled_dwell([(1, 9, 0, 0), (2, 10, 0, 0)])


RTL_WEIGHTS = """
    function automatic logic [8:0] weight(input logic [2:0] index);
        case (index)
            3'd0: weight = 9'd256;
            3'd1: weight = 9'd275;
            3'd2: weight = 9'd292;
            3'd3: weight = 9'd310;
            3'd4: weight = 9'd331;
            3'd5: weight = 9'd346;
            3'd6: weight = 9'd367;
            default: weight = 9'd383;
        endcase
"""


def test_ctrl_weights_and_the_start_code_of_a_band():
    weights = osc_op.ctrl_weights(RTL_WEIGHTS)
    assert weights == [256, 275, 292, 310, 331, 346, 367, 383]
    # (10 + 7) x 383 / 256 = 25.4 units, scaled down to 25, code 15
    assert osc_op.start_code(7, 7, weights) == 15
    assert osc_op.start_code(7, 0, weights) == 7
    assert osc_op.start_code(0, 3, weights) == 2
    with pytest.raises(osc_op.MeasureError):
        osc_op.ctrl_weights(RTL_WEIGHTS.replace("default", "3'd7").replace("3'd1:", "3'd9:"))
    with pytest.raises(osc_op.MeasureError):
        osc_op.ctrl_weights(RTL_WEIGHTS.replace("9'd256", "9'd255"))


def test_climb_control_stops_at_every_dwell_and_sets_every_bit():
    lines = osc_op.climb_control(9, 100e-9, 5, 1.2, "climb.dat", ["v(outp)"])
    assert lines[0] == "let code = 9"
    assert [line for line in lines if line.startswith("stop when")] == [
        f"stop when time = {time:.4g}" for time in (1e-7, 2e-7, 3e-7, 4e-7)]
    assert "tran 2.5e-11 5e-07 0 2.5e-11" in lines
    assert sum(line.strip().startswith("alter va") for line in lines) == 6
    assert "  if v(swing_hi)[last] > 0.6000" in lines
    # a let on a flag's own name would replace the node's vector after the first dwell
    assert not any(line.strip().startswith(f"let {flag} ") for flag in osc_op.FLAGS for line in lines)
    assert "    let level = (1.2) * (floor(code / 32) - 2 * floor(code / 64))" in lines
    assert lines[-1] == "wrdata climb.dat v(outp)"


def test_simulate_retries_a_collapsed_step_at_the_finer_step(monkeypatch):
    steps = []

    def run(deck, name, folder):
        steps.append(deck)
        if deck == osc_op.STEP:
            raise osc_op.spice.SimulationError(f"{name}: ngspice failed (Timestep too small)")
        return "log"

    monkeypatch.setattr(osc_op.spice, "run", run)
    tank = osc_op.Tank.__new__(osc_op.Tank)
    tank.folder = Path(".")
    assert tank.simulate("band0", lambda step: step) == "log"
    assert steps == [osc_op.STEP, osc_op.RETRY_STEP]


def test_simulate_passes_other_failures_on(monkeypatch):
    def run(deck, name, folder):
        raise osc_op.spice.SimulationError(f"{name}: ngspice failed (exit code 1)")

    monkeypatch.setattr(osc_op.spice, "run", run)
    tank = osc_op.Tank.__new__(osc_op.Tank)
    tank.folder = Path(".")
    with pytest.raises(osc_op.spice.SimulationError):
        tank.simulate("band0", lambda step: step)
