import numpy as np
import pytest

from model import bench, measure

PS = 1e-12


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


# refdel: coarse steps of 50 ps from 400 ps, fine steps of 0.75 ps
TABLE = 400 * PS + 50 * PS * np.arange(8)
FINE = 0.75 * PS


def test_refdel_code_reaches_a_wanted_delay():
    coarse, fine, delay = bench.refdel_code(560 * PS, 400 * PS, (0, 0), TABLE, FINE)
    assert delay == pytest.approx(560 * PS, abs=FINE / 2)
    assert 400 * PS + coarse * 50 * PS + fine * FINE == pytest.approx(delay)
    assert bench.REFDEL_MARGIN <= fine <= 127 - bench.REFDEL_MARGIN


def test_refdel_code_follows_the_measured_offset():
    # the same wanted delay with refd measured 20 ps later at code (3, 64) needs 20 ps less of code
    reference = bench.refdel_code(600 * PS, 550 * PS + 64 * FINE, (3, 64), TABLE, FINE)
    later = bench.refdel_code(600 * PS, 570 * PS + 64 * FINE, (3, 64), TABLE, FINE)
    code_delay = lambda code: code[0] * 50 * PS + code[1] * FINE
    assert code_delay(reference) - code_delay(later) == pytest.approx(20 * PS, abs=FINE)


def test_refdel_code_out_of_range_is_none():
    assert bench.refdel_code(300 * PS, 400 * PS, (0, 0), TABLE, FINE) is None
    assert bench.refdel_code(900 * PS, 400 * PS, (0, 0), TABLE, FINE) is None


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


def pulses(time, starts, width):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = 1.2
    return wave


def detector_wave(phases, decisions):
    """refd edges every 5 ns, div16 edges at the given phases, and dec settled 0.4 ns after each refd edge."""
    time = np.arange(0, 5e-9 * (len(phases) + 1), 0.25e-12)
    refd = 1e-9 + 5e-9 * np.arange(len(phases))
    dec = np.zeros_like(time)
    for edge, decision in zip(refd, decisions):
        dec[time >= edge + 0.4e-9] = 1.2 * decision
    return {"time": time, "refd": pulses(time, refd, 2.5e-9), "div16": pulses(time, refd + np.array(phases), 2.5e-9),
            "dec": dec}


def test_detector_threshold_is_where_the_decision_flips():
    phases = np.array([-20, -14, -8, -2, 4, 10, 12]) * PS
    wave = detector_wave(phases, [1, 1, 1, 1, 1, 0, 0])
    assert bench.detector_threshold(wave, 1.2) == pytest.approx(7 * PS, abs=0.2 * PS)


def test_detector_threshold_sweeping_the_other_way():
    phases = np.array([20, 14, 8, -2, -4]) * PS
    wave = detector_wave(phases, [0, 0, 0, 1, 1])
    assert bench.detector_threshold(wave, 1.2) == pytest.approx(3 * PS, abs=0.2 * PS)


def test_detector_threshold_takes_the_mean_of_agreeing_flips():
    phases = np.array([-6, -2, 2, 6, 2, -2]) * PS
    wave = detector_wave(phases, [1, 1, 0, 0, 0, 1])
    assert bench.detector_threshold(wave, 1.2) == pytest.approx(0.0, abs=0.2 * PS)


def test_detector_threshold_fails_when_the_decision_never_flips():
    wave = detector_wave(np.array([-20, -14, -8]) * PS, [1, 1, 1])
    with pytest.raises(measure.MeasureError):
        bench.detector_threshold(wave, 1.2)


def test_detector_threshold_is_what_every_flip_shares():
    # the flips bracket 4 to 13.25 ps and 2.25 to 6 ps, which share 4 to 6 ps
    phases = np.array([4, 13.25, 20, 6, 2.25]) * PS
    wave = detector_wave(phases, [1, 0, 0, 0, 1])
    assert bench.detector_threshold(wave, 1.2) == pytest.approx(5 * PS, abs=0.1 * PS)


def test_detector_threshold_splits_a_small_gap_between_flips():
    # rising through 11.5 to 13.75 ps and falling through 7 to 5.25 ps leave a gap from 7 to 11.5 ps
    phases = np.array([-20, 11.5, 13.75, 15, 7, 5.25]) * PS
    wave = detector_wave(phases, [1, 1, 0, 0, 0, 1])
    assert bench.detector_threshold(wave, 1.2) == pytest.approx(9.25 * PS, abs=0.1 * PS)


def test_detector_threshold_fails_on_flips_far_apart():
    wave = detector_wave(np.array([-20, -14, 8, 14]) * PS, [1, 0, 0, 1])
    with pytest.raises(measure.MeasureError):
        bench.detector_threshold(wave, 1.2)


# calibration and sign runs

def code_delay(setup):
    return 400 * PS + setup.coarse * 50 * PS + setup.fine * FINE


def test_calibration_puts_refd_the_threshold_ahead_of_div16():
    setup = bench.Setup(coarse=3, fine=64)
    here = code_delay(setup)
    later = bench.calibrated(setup, 10 * PS, here, here, TABLE, FINE)
    earlier = bench.calibrated(setup, -10 * PS, here, here, TABLE, FINE)
    assert code_delay(later) - here == pytest.approx(-10 * PS, abs=FINE)
    assert code_delay(earlier) - here == pytest.approx(10 * PS, abs=FINE)


def test_calibration_aims_at_the_locked_div16_edge():
    setup = bench.Setup(coarse=3, fine=64)
    here = code_delay(setup)
    moved = bench.calibrated(setup, 0.0, here, here + 30 * PS, TABLE, FINE)
    assert code_delay(moved) - here == pytest.approx(30 * PS, abs=FINE)


def test_calibration_out_of_range_fails():
    setup = bench.Setup(coarse=0, fine=10)
    with pytest.raises(bench.spice.SimulationError):
        bench.calibrated(setup, 200 * PS, code_delay(setup), code_delay(setup), TABLE, FINE)


def test_chirped_reference_sweeps_its_period():
    setup = bench.Setup(start=5e-9, cycles=5, chirp=1e-3)
    periods = np.diff(setup.reference_edges())
    assert periods == pytest.approx(5e-9 * (1 + 1e-3 * np.array([-1, -0.5, 0, 0.5, 1])))
    detuned = bench.Setup(start=5e-9, cycles=3, detune=3e-4)
    assert np.diff(detuned.reference_edges()) == pytest.approx([4.9985e-9] * 3)
    assert detuned.stop == pytest.approx(5e-9 + 3 * 4.9985e-9 + 2.5e-9)


def test_detuned_reference_changes_its_period_from_one_cycle_on():
    setup = bench.Setup(start=5e-9, cycles=4, detune=1e-3, detune_from=2, track_from=2)
    assert np.diff(setup.reference_edges()) == pytest.approx([5e-9, 5e-9, 4.995e-9, 4.995e-9])
    assert setup.track_rise() == pytest.approx(10e-9 + 5e-9 / 3)


def test_late_track_reaches_the_ip_through_a_kit_buffer(monkeypatch):
    monkeypatch.setattr(bench.spice, "header", lambda: ("header.sp", "cells.sp"))
    corner = {"name": "tt", "vdd": 1.2}
    held = bench.ip_deck(bench.Setup(track=1, cycles=4), corner, "held")
    late = bench.ip_deck(bench.Setup(track=1, cycles=4, track_from=2), corner, "late")
    ports = lambda deck: next(line for line in deck.splitlines() if line.startswith("xdut")).split()
    track = 7 + bench.LEVELS.index("track")
    assert ports(held)[track] == "tie_hi"
    assert ports(late)[track] == "track_late"
    assert "xbuftrack track_late track_src vddd 0 sg13g2_buf_1" in late


def test_unwrapped_offsets_keep_their_steps():
    offsets = np.array([4.99e-9, 4.998e-9, 0.004e-9, 0.012e-9])
    assert bench.unwrapped(offsets, 5e-9) == pytest.approx([4.99e-9, 4.998e-9, 5.004e-9, 5.012e-9])


def test_sign_check_passes_opposite_moves_the_right_way():
    fast = {"phase": 5 * PS, "vctl": 0.603}
    slow = {"phase": -5 * PS, "vctl": 0.597}
    phase, vctl = bench.sign_check(fast, slow, 500e6)
    assert phase == pytest.approx(10 * PS)
    assert vctl == pytest.approx(6e-3)
    # a varactor whose frequency falls with vctl asks for the other way
    bench.sign_check({"phase": 5 * PS, "vctl": 0.597}, {"phase": -5 * PS, "vctl": 0.603}, -500e6)


def test_sign_check_fails_a_reversed_pump_or_phase():
    fast = {"phase": 5 * PS, "vctl": 0.603}
    slow = {"phase": -5 * PS, "vctl": 0.597}
    with pytest.raises(bench.spice.SimulationError, match="vctl"):
        bench.sign_check(fast, slow, -500e6)
    with pytest.raises(bench.spice.SimulationError, match="phase"):
        bench.sign_check(slow | {"vctl": 0.603}, fast | {"vctl": 0.597}, 500e6)
    with pytest.raises(bench.spice.SimulationError):
        bench.sign_check({"phase": 0.0, "vctl": 0.6}, {"phase": 0.0, "vctl": 0.6}, 500e6)


def test_aligned_starts_on_a_free_edge_with_div16_on_refd():
    free = 4.0e-9 + 312.5 * PS * np.arange(20)
    point = {"free": free, "tank": 190 * PS, "first": 10.05e-9, "div16": 338 * PS, "pull": 69 * PS,
             "refd": 400 * PS + 150 * PS + 64 * FINE, "period": 312.5 * PS}
    setup, shift, wanted = bench.aligned(bench.Setup(start=5e-9), point, TABLE, FINE)
    assert 5e-9 <= setup.start < 10.05e-9
    assert np.min(np.abs(free - point["tank"] - setup.start)) == pytest.approx(0, abs=1e-15)
    assert wanted == pytest.approx((10.05e-9 + 338 * PS - 69 * PS - setup.start) % 5e-9)
    assert code_delay(setup) == pytest.approx(wanted, abs=FINE)
    assert shift == round((10.05e-9 - setup.start) / (312.5 * PS))
