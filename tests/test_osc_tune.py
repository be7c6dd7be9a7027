import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import spice
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_osc_tune", ROOT / "benches" / "osc_tune.py")
tune = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tune)


# range ends

def test_ends_are_interpolated_at_the_compliance_limits():
    vctl = [0.29, 0.6, 0.91]
    freq = [3.10e9, 3.16e9, 3.30e9]
    low, high = tune.range_ends(vctl, freq, 0.3, 0.9)
    assert low == pytest.approx(3.10e9 + 0.06e9 * 0.01 / 0.31)
    assert high == pytest.approx(3.16e9 + 0.14e9 * 0.30 / 0.31)


def test_ends_extrapolate_a_little_and_no_further():
    low, high = tune.range_ends([0.31, 0.6, 0.89], [3.1e9, 3.2e9, 3.3e9], 0.3, 0.9)
    assert low < 3.1e9 and high > 3.3e9
    with pytest.raises(MeasureError):
        tune.range_ends([0.35, 0.6, 0.89], [3.1e9, 3.2e9, 3.3e9], 0.3, 0.9)
    with pytest.raises(MeasureError):
        tune.range_ends([0.29, 0.6, 0.85], [3.1e9, 3.2e9, 3.3e9], 0.3, 0.9)


def test_ends_take_an_inner_extreme_and_any_order():
    vctl = [0.9, 0.29, 0.6, 0.91]
    freq = [3.30e9, 3.10e9, 3.35e9, 3.31e9]
    low, high = tune.range_ends(vctl, freq, 0.3, 0.9)
    assert high == pytest.approx(3.35e9)
    assert low == pytest.approx(3.10e9 + 0.25e9 * 0.01 / 0.31)


def test_falling_curve_swaps_the_ends():
    low, high = tune.range_ends([0.3, 0.9], [3.3e9, 3.1e9], 0.3, 0.9)
    assert (low, high) == (pytest.approx(3.1e9), pytest.approx(3.3e9))


@pytest.mark.parametrize("vctl, freq", [([0.3], [3.2e9]), ([0.3, 0.9], [3.2e9]), ([0.3, 0.3], [3.1e9, 3.2e9]),
                                        ([0.3, 0.9], [3.2e9, np.inf])])
def test_ends_refuse_garbled_input(vctl, freq):
    with pytest.raises(MeasureError):
        tune.range_ends(vctl, freq, 0.3, 0.9)


# overlap

def test_overlap_of_the_narrower_band():
    low = {0: 3.20e9, 1: 3.10e9}
    high = {0: 3.40e9, 1: 3.25e9}
    assert tune.overlap_pct(low, high) == pytest.approx(100 * 0.05 / 0.15)


def test_a_gap_is_negative():
    assert tune.overlap_pct({0: 3.3e9, 1: 3.1e9}, {0: 3.5e9, 1: 3.2e9}) == pytest.approx(-100)


def test_overlap_is_the_least_over_codes_either_way():
    low = {0: 3.30e9, 1: 3.20e9, 2: 3.10e9}
    high = {0: 3.50e9, 1: 3.40e9, 2: 3.25e9}
    assert tune.overlap_pct(low, high) == pytest.approx(100 * 0.05 / 0.15)
    low = {0: 3.30e9, 1: 3.25e9, 2: 3.10e9}
    high = {0: 3.50e9, 1: 3.35e9, 2: 3.30e9}
    assert tune.overlap_pct(low, high) == pytest.approx(100 * 0.05 / 0.10)


def test_overlap_needs_two_codes_with_width():
    with pytest.raises(MeasureError):
        tune.overlap_pct({0: 3.1e9}, {0: 3.2e9})
    with pytest.raises(MeasureError):
        tune.overlap_pct({0: 3.2e9, 1: 3.1e9}, {0: 3.2e9, 1: 3.3e9})


# frequency

def test_frequency_over_whole_cycles_after_settling():
    time = np.arange(0, 10e-9, 1e-12)
    period = 1 / 3.2e9
    diff = 0.3 * np.sin(2 * np.pi * time / period) * np.where(time < 5e-9, 0.5, 1.0)
    assert tune.frequency(time, diff, 5e-9) == pytest.approx(3.2e9, rel=1e-6)


def test_a_dead_tank_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(spice.SimulationError):
        tune.frequency(time, 1e-3 * np.sin(2 * np.pi * time / 2e-9), 5e-9)


# vctl for 3.2 GHz

def lines(vdd, at_vmid, gain=250e6, span=0.35):
    """Straight tuning curves through (vmid, at_vmid[code]) sampled at three runs."""
    vctl = np.array([vdd / 2 - span, vdd / 2, vdd / 2 + span])
    return {code: tune.tuning_curve(vctl, f + gain * (vctl - vdd / 2)) for code, f in at_vmid.items()}


def test_vctl_for_a_known_line():
    curve = tune.tuning_curve([0.3, 0.6, 0.9], [3.1e9, 3.2e9, 3.3e9])
    assert tune.vctl_for(curve, 3.15e9) == pytest.approx(0.45, abs=1e-6)
    assert tune.vctl_for(curve, 3.25e9) == pytest.approx(0.75, abs=1e-6)


def test_vctl_for_outside_the_curve():
    curve = tune.tuning_curve([0.3, 0.6, 0.9], [3.1e9, 3.2e9, 3.3e9])
    assert tune.vctl_for(curve, 3.0e9) == -np.inf
    assert tune.vctl_for(curve, 3.4e9) == np.inf


def test_curve_follows_a_flat_low_end_without_a_dip():
    curve = tune.tuning_curve([0.277, 0.600, 0.914], [3.17696e9, 3.21565e9, 3.33621e9])
    span = np.linspace(0.277, 0.914, 50)
    assert np.all(np.diff(curve(span)) > 0)
    assert 0.277 < tune.vctl_for(curve, 3.2e9) < 0.600


@pytest.mark.parametrize("vctl, freq", [([0.3, 0.6], [3.1e9, 3.2e9]), ([0.3, 0.6, 0.9], [3.1e9, 3.2e9]),
                                        ([0.3, 0.3, 0.9], [3.1e9, 3.2e9, 3.3e9]),
                                        ([0.3, 0.6, 0.9], [3.1e9, np.nan, 3.3e9]),
                                        ([0.3, 0.6, 0.9], [3.3e9, 3.2e9, 3.1e9])])
def test_curve_refuses_garbled_input(vctl, freq):
    with pytest.raises(MeasureError):
        tune.tuning_curve(vctl, freq)


# band choice

def test_search_keeps_the_last_band_faster_than_the_target():
    vdd = 1.2
    curves = lines(vdd, {code: 3.40e9 - 0.05e9 * code for code in range(8)})
    # band 3 runs at 3.25 GHz at vmid, so 3.2 GHz is 0.2 V lower, past win_lo, and band 4 holds it
    assert tune.chosen_band(curves, vdd) == 4
    curves = lines(vdd, {code: 3.40e9 - 0.06e9 * code for code in range(8)})
    assert tune.chosen_band(curves, vdd) == 3


def test_refine_steps_back_down_on_win_hi():
    vdd = 1.2
    at_vmid = {code: 3.40e9 - 0.05e9 * code for code in range(8)}
    at_vmid[3] = 3.22e9
    at_vmid[4] = 3.15e9
    curves = lines(vdd, at_vmid, gain=100e6)
    # 3.2 GHz sits 0.2 V under vmid in band 3: win_lo takes it to band 4, 0.5 V over, and win_hi back
    assert tune.chosen_band(curves, vdd) == 3


def test_refine_stops_after_two_steps():
    vdd = 1.14
    curves = lines(vdd, {code: 3.4088e9 - 0.06e9 * code for code in range(8)}, gain=240e6)
    # bands 0.25 V apart against a 0.19 V window: band 3 lies under it and band 4 over it
    assert tune.vctl_for(curves[3], 3.2e9) < 10 / 24 * vdd
    assert tune.vctl_for(curves[4], 3.2e9) > 14 / 24 * vdd
    assert tune.chosen_band(curves, vdd) == 3


def test_band_range_ends_in_cal_fail():
    vdd = 1.2
    assert tune.chosen_band(lines(vdd, {code: 3.0e9 - 0.01e9 * code for code in range(8)}), vdd) is None
    assert tune.chosen_band(lines(vdd, {code: 3.6e9 - 0.01e9 * code for code in range(8)}), vdd) is None


def test_band_choice_needs_every_code():
    with pytest.raises(MeasureError):
        tune.chosen_band(lines(1.2, {code: 3.2e9 for code in range(7)}), 1.2)


# other temperature end

def test_retarget_follows_a_shifted_curve():
    curve = tune.tuning_curve([0.3, 0.6, 0.9], [3.1e9, 3.2e9, 3.3e9])
    # the same line moved 0.15 V up: a run at 0.70 V gives 3.1833 GHz
    assert tune.retarget(curve, 0.70, 3.2e9 - 0.05e9 / 3) == pytest.approx(0.75, abs=1e-6)
    assert tune.retarget(curve, 0.80, 3.2e9 + 0.05e9 / 3) == pytest.approx(0.75, abs=1e-6)


def test_retarget_refuses_a_curve_short_of_the_target():
    curve = tune.tuning_curve([0.3, 0.6, 0.9], [3.3e9, 3.4e9, 3.5e9])
    with pytest.raises(MeasureError):
        tune.retarget(curve, 0.5, 3.2e9)
    with pytest.raises(MeasureError):
        tune.retarget(tune.tuning_curve([0.3, 0.6, 0.9], [3.1e9, 3.2e9, 3.3e9]), np.nan, 3.2e9)


def test_margin_to_the_nearer_end_either_way():
    assert tune.margin(0.35, 0.3, 0.84) == pytest.approx(0.05)
    assert tune.margin(0.82, 0.3, 0.84) == pytest.approx(0.02)
    assert tune.margin(0.86, 0.3, 0.84) == pytest.approx(-0.02)


def test_header_at_another_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.lib models mos_ss\n.temp 105\n.param vdd=1.14\n")
    text = tune.header_at(header, -40, tmp_path).read_text()
    assert ".temp -40\n" in text and ".temp 105" not in text and ".param vdd=1.14" in text
    header.write_text("* ss\n.lib models mos_ss\n")
    with pytest.raises(spice.SimulationError):
        tune.header_at(header, -40, tmp_path)


def test_log_must_show_the_temperature():
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n" * 2
    tune.check_temperature(log, -40)
    with pytest.raises(spice.SimulationError):
        tune.check_temperature(log, 105)
    with pytest.raises(spice.SimulationError):
        tune.check_temperature(log + "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\n", -40)
    with pytest.raises(spice.SimulationError):
        tune.check_temperature("no analysis\n", -40)


def test_secant_through_two_runs_either_order():
    assert tune.secant([(0.5, 3.19e9), (0.6, 3.23e9)]) == pytest.approx(0.525)
    assert tune.secant([(0.6, 3.23e9), (0.5, 3.19e9)]) == pytest.approx(0.525)
    assert tune.secant([(0.5, 3.17e9), (0.6, 3.19e9)]) == pytest.approx(0.65)


@pytest.mark.parametrize("points", [[(0.5, 3.19e9)], [(0.5, 3.19e9), (0.5, 3.21e9)],
                                    [(0.5, 3.21e9), (0.6, 3.19e9)], [(0.5, np.nan), (0.6, 3.21e9)]])
def test_secant_refuses_garbled_runs(points):
    with pytest.raises(MeasureError):
        tune.secant(points)


def test_bracket_takes_the_runs_either_side_in_any_order():
    points = [(0.40, 3.185e9), (0.45, 3.195e9), (0.52, 3.210e9), (0.60, 3.240e9)]
    assert tune.bracket(points) == [(0.45, 3.195e9), (0.52, 3.210e9)]
    assert tune.bracket(points[::-1]) == [(0.45, 3.195e9), (0.52, 3.210e9)]


def test_bracket_falls_back_to_the_two_nearest():
    assert tune.bracket([(0.35, 3.188e9), (0.41, 3.195e9), (0.30, 3.180e9)]) == [(0.41, 3.195e9), (0.35, 3.188e9)]
    with pytest.raises(MeasureError):
        tune.bracket([(0.41, 3.195e9)])


# swing a side

def sine(amplitude, cycles=12, frequency=3.2e9, step=1e-12):
    time = np.arange(0, cycles / frequency, step)
    return time, 2 * amplitude(time) * np.sin(2 * np.pi * frequency * time)


def test_cycle_swings_are_half_the_differential_peak():
    time, diff = sine(lambda t: 0.17 + 0 * t)
    edges = tune.cycle_window(time, diff, 0.0)
    swings = tune.cycle_swings(time, diff, edges)
    assert swings.size == edges.size - 1
    assert swings == pytest.approx(0.17, rel=1e-3)


def test_swing_drift_follows_a_growing_or_falling_tank():
    growing = np.linspace(0.15, 0.17, 10)
    assert tune.swing_drift_pct(growing) == pytest.approx(100 * 0.0111 / 0.16, rel=0.01)
    assert tune.swing_drift_pct(growing[::-1]) == pytest.approx(-100 * 0.0111 / 0.16, rel=0.01)
    assert tune.swing_drift_pct(np.full(6, 0.17)) == pytest.approx(0.0)


@pytest.mark.parametrize("swings", [[0.17, 0.17, 0.17], [0.17, 0.17, np.nan, 0.17], [0.17, 0.0, 0.17, 0.17]])
def test_swing_drift_refuses_garbled_input(swings):
    with pytest.raises(MeasureError):
        tune.swing_drift_pct(swings)


def test_cycle_swings_refuse_crossings_outside_the_record():
    time, diff = sine(lambda t: 0.17 + 0 * t)
    with pytest.raises(MeasureError):
        tune.cycle_swings(time, diff, [time[-1] - 1e-10, time[-1] + 1e-10])
    with pytest.raises(MeasureError):
        tune.cycle_swings(time, diff[:-1], [1e-9, 2e-9])
    with pytest.raises(MeasureError):
        tune.cycle_swings(time, diff, [2e-9, 1e-9])


# amplitude and band codes in the deck

def test_code_levels_least_significant_first():
    assert tune.code_levels(1.2, 5, 3) == [1.2, 0, 1.2]
    assert tune.code_levels(1.2, 32, 6) == [0, 0, 0, 0, 0, 1.2]
    assert tune.code_levels(1.14, 1, 6) == [1.14, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("value", [8, -1, True, 2.0])
def test_code_levels_refuse_a_code_that_does_not_fit(value):
    with pytest.raises(spice.SimulationError):
        tune.code_levels(1.2, value, 3)


def test_band_lines_set_band_and_amplitude_code():
    lines = tune.band_lines(1.2, 6, 33)
    assert lines[:3] == ["alter vb0 dc = 0", "alter vb1 dc = 1.2", "alter vb2 dc = 1.2"]
    assert lines[3:] == ["alter va0 dc = 1.2", *[f"alter va{bit} dc = 0" for bit in range(1, 5)], "alter va5 dc = 1.2"]
    assert tune.band_lines(1.2, 1) == ["alter vb0 dc = 1.2", "alter vb1 dc = 0", "alter vb2 dc = 0"]


def test_dac_code_reads_the_table_at_either_end():
    from model import amplitude_code
    assert tune.dac_code("ss", 7) == amplitude_code.CODES["ss"][7]
    assert tune.dac_code("tt", 3, "cold") == amplitude_code.CODES["tt_cold"][3]
    assert tune.dac_code("tt", 3, "hot") == amplitude_code.CODES["tt_hot"][3]
    with pytest.raises(spice.SimulationError):
        tune.dac_code("xx", 3)
    with pytest.raises(spice.SimulationError):
        tune.dac_code("ss", 8)
    with pytest.raises(spice.SimulationError):
        tune.dac_code("ss", 3, "warm")


def test_every_corner_has_codes_at_its_other_temperature_ends():
    for name, ends in tune.OPPOSITE.items():
        for _, end in ends:
            assert all(isinstance(tune.dac_code(name, band, end), int) for band in tune.CODES)


def test_deck_drives_the_dac_at_the_band_code(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt amplitude vdd vss outp outn floor tail a0 a1 a2 a3 a4 a5 swing_lo swing_mid swing_hi\n"
                       "XM1 tail floor vdd vdd sg13_lv_pmos w=4u l=1u\n.ends amplitude\n")
    corner = {"name": "ff", "vdd": 1.26, "temp": -40, "coil_q": 12}
    present = tune.netlist_blocks(netlist.read_text())
    body = tune.deck_body(corner, netlist, present, band=5)
    value = tune.dac_code("ff", 5)
    for bit in range(6):
        assert f"va{bit} a{bit} 0 {1.26 if value >> bit & 1 else 0}" in body
    assert [f"vb{bit} b{bit} 0 {level}" for bit, level in enumerate([1.26, 0, 1.26])] == \
        [line for line in body if line.startswith("vb")]
    assert "xamp vdd 0 outp outn i_osc tail a0 a1 a2 a3 a4 a5 swing_lo swing_mid swing_hi amplitude" in body
    assert any(line.startswith("xosc vdd_osc 0 outp outn vctl tail ") for line in body)
    assert not any("vint" in line or "swing_ok" in line for line in body)


def test_start_kick_puts_the_tank_near_its_target():
    corner = {"name": "tt", "vdd": 1.2, "temp": 27, "coil_q": 10}
    kick = tune.start_kick(corner)
    assert kick == pytest.approx(0.8 * 0.170 / 10)
    assert tune.start_lines(1.2, kick) == [f".ic v(outp)={1.2 + kick:.4f} v(outn)={1.2 - kick:.4f}"]


def test_estimated_bands_come_from_the_table(monkeypatch):
    monkeypatch.setattr(tune.amplitude_code, "PROVISIONAL", {"tt": (0, 5, 7), "ss": ()}, raising=False)
    assert tune.estimated_bands("tt", range(8)) == [0, 5, 7]
    assert tune.estimated_bands("tt", [3, 4, 5]) == [5]
    assert tune.estimated_bands("ss", range(8)) == []
    assert tune.estimated_bands("fh_cold", range(8)) == []


def test_across_runs_keep_the_far_side_at_a_usable_distance():
    first = (0.5725, 3.19937e9)
    known = [(0.5718, 3.20044e9), (0.62, 3.212e9), (0.75, 3.25e9), (0.50, 3.18e9)]
    assert tune.across_runs(first, known) == [(0.62, 3.212e9)]
    assert tune.across_runs((0.62, 3.212e9), known) == [(0.50, 3.18e9)]
    assert tune.across_runs(first, [(0.5718, 3.20044e9)]) == []


def test_widened_keeps_the_sign_and_a_least_span():
    assert tune.widened(0.002) == pytest.approx(0.03)
    assert tune.widened(-0.002) == pytest.approx(-0.03)
    assert tune.widened(0.0) == pytest.approx(0.03)
    assert tune.widened(-0.08) == pytest.approx(-0.08)
    with pytest.raises(MeasureError):
        tune.widened(np.nan)
