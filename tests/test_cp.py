import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_cp", ROOT / "benches" / "cp.py")
cp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cp)

T0 = 312.5e-12


def ripple(level=0.6, amplitude=0.02, stop=20e-9, step=1e-12):
    """vctl with a ripple at twice the tank frequency, as the varactor leaves it."""
    time = np.arange(0, stop, step)
    return time, level + amplitude * np.sin(4 * np.pi * time / T0)


# running mean

def test_running_mean_removes_the_ripple():
    time, value = ripple()
    smooth = cp.running_mean(time, value, T0)
    assert np.all(np.isnan(smooth[time < T0 - 2e-12]))
    assert smooth[time > T0] == pytest.approx(0.6, abs=1e-6)


def test_running_mean_of_a_step_ramps_over_one_period():
    time = np.arange(0, 5e-9, 1e-12)
    value = np.where(time >= 2e-9, 1.0, 0.0)
    smooth = cp.running_mean(time, value, T0)
    assert smooth[np.searchsorted(time, 2e-9 + T0 / 2)] == pytest.approx(0.5, abs=0.01)
    assert smooth[np.searchsorted(time, 2e-9 + 1.1 * T0)] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("time, value, period", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 2.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 3.0),
])
def test_running_mean_refuses_garbled_input(time, value, period):
    with pytest.raises(MeasureError):
        cp.running_mean(np.array(time), np.array(value), period)


# kicks

def dip(depth, at=10e-9, width=0.75e-9):
    time, value = ripple()
    return time, value - depth * ((time >= at) & (time < at + width))


def test_kick_gives_depth_and_sign():
    time, value = dip(4.4e-3)
    assert cp.excursion(time, value, T0, 9.5e-9) == pytest.approx(-4.4e-3, rel=0.02)
    time, value = dip(-2e-3)
    assert cp.excursion(time, value, T0, 9.5e-9) == pytest.approx(2e-3, rel=0.02)


def test_kick_picks_the_larger_of_two_excursions_either_way():
    for first, second in [(1e-3, -3e-3), (-3e-3, 1e-3)]:
        time, value = ripple()
        value = value + first * ((time >= 10e-9) & (time < 10.5e-9)) + second * ((time >= 11e-9) & (time < 11.5e-9))
        assert cp.excursion(time, value, T0, 9.5e-9) == pytest.approx(-3e-3, rel=0.02)


def test_kick_area_is_depth_times_width():
    time, value = dip(4e-3)
    assert cp.excursion_area(time, value, T0, 9.5e-9) == pytest.approx(-4e-3 * 0.75e-9, rel=0.01)


def test_kick_outside_the_record_fails():
    time, value = ripple()
    with pytest.raises(MeasureError):
        cp.excursion(time, value, T0, 19e-9)
    with pytest.raises(MeasureError):
        cp.excursion_area(time, value, T0, 0.5e-9)


# local gain

def test_local_gain_is_the_steeper_slope_in_either_order():
    vctl = np.array([0.5, 0.6, 0.7])
    for lower, upper in [(300e6, 500e6), (500e6, 300e6)]:
        freq = np.array([3.2e9 - 0.1 * lower, 3.2e9, 3.2e9 + 0.1 * upper])
        scaled = [lower * (3.2e9 / (3.2e9 - 0.05 * lower)) ** 3, upper * (3.2e9 / (3.2e9 + 0.05 * upper)) ** 3]
        assert cp.local_gain(vctl, freq) == pytest.approx(max(scaled), rel=1e-9)
        assert cp.local_gain(vctl[::-1], freq[::-1]) == pytest.approx(max(scaled), rel=1e-9)


def test_local_gain_keeps_its_sign_and_scales_to_the_target():
    assert cp.local_gain([0.5, 0.7], [3.2e9, 3.2e9 - 80e6]) < 0
    low = cp.local_gain([0.5, 0.7], [1.6e9 - 10e6, 1.6e9 + 10e6])
    assert low == pytest.approx(100e6 * 8, rel=1e-6)


@pytest.mark.parametrize("vctl, freq", [([0.5], [3.2e9]), ([0.5, 0.5], [3.2e9, 3.3e9]),
                                        ([0.5, 0.6], [3.2e9]), ([0.5, 0.6], [3.2e9, np.nan])])
def test_local_gain_refuses_garbled_input(vctl, freq):
    with pytest.raises(MeasureError):
        cp.local_gain(vctl, freq)


# pulse and crossings

def test_pulse_centre_is_the_middle_of_the_low_gate():
    time = np.arange(0, 10e-9, 1e-12)
    gate = np.where((time >= 6e-9) & (time < 6.04e-9), 0.0, 1.2)
    assert cp.pulse_centre(time, gate, 1.2, 5e-9) == pytest.approx(6.02e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        cp.pulse_centre(time, gate, 1.2, 7e-9)


def test_crossing_delay_counts_forward_to_the_next_crossing():
    half = T0 / 2
    edges = 1e-9 + half * np.arange(20)
    assert cp.crossing_delay(edges, 1e-9 + 20.25 * half, half) == pytest.approx(0.75 * half)
    assert cp.crossing_delay(edges, 1e-9 + 20.75 * half, half) == pytest.approx(0.25 * half)
    with pytest.raises(MeasureError):
        cp.crossing_delay(edges[:3], 2e-9, half)


# balance

def test_mismatch_sign_follows_the_larger_step():
    assert cp.mismatch_pct(1.1, 1.0) == pytest.approx(100 * 0.1 / 1.05)
    assert cp.mismatch_pct(1.0, 1.1) == pytest.approx(-100 * 0.1 / 1.05)


# pump trains

def staircase(start, step, leak=0.0, pulses=cp.PULSES, stop=80e-9, sample=5e-12):
    """vloop that moves by step at the end of each pulse of a train, on a leak ramp."""
    time = np.arange(0, stop, sample)
    ends = start + np.arange(pulses) * cp.PERIOD + cp.WIDTH
    level = 0.6 + leak * time + step * np.searchsorted(ends, time, side="right")
    return {"time": time, "v(xcp.vloop)": level}


def test_train_step_gives_the_step_with_its_sign():
    assert cp.train_step(staircase(20e-9, 0.26e-3), 20e-9, 0.0) == pytest.approx(0.26e-3, rel=1e-6)
    assert cp.train_step(staircase(20e-9, -0.26e-3), 20e-9, 0.0) == pytest.approx(-0.26e-3, rel=1e-6)


def test_train_step_removes_the_leak_and_leaves_out_the_first_pulse():
    waves = staircase(20e-9, 0.26e-3, leak=2e3)
    waves["v(xcp.vloop)"] = waves["v(xcp.vloop)"] + 1e-3 * (waves["time"] >= 20e-9 + cp.WIDTH)
    assert cp.train_step(waves, 20e-9, 2e3) == pytest.approx(0.26e-3, rel=1e-6)
    assert cp.train_step(waves, 20e-9, 0.0) == pytest.approx(0.26e-3 + 2e3 * cp.PERIOD, rel=1e-6)


def test_train_step_counts_the_pulses_it_is_given():
    waves = staircase(10e-9, 0.5e-3, pulses=6)
    assert cp.train_step(waves, 10e-9, 0.0, pulses=6) == pytest.approx(0.5e-3, rel=1e-6)


def test_train_step_refuses_a_train_outside_the_record_or_too_short():
    with pytest.raises(MeasureError):
        cp.train_step(staircase(20e-9, 0.26e-3), 70e-9, 0.0)
    with pytest.raises(MeasureError):
        cp.train_step(staircase(20e-9, 0.26e-3), 20e-9, 0.0, pulses=1)


def test_drift_is_the_slope_of_vloop():
    waves = staircase(60e-9, 0.0, leak=-1.5e3)
    assert cp.drift(waves, 10e-9, 20e-9) == pytest.approx(-1.5e3, rel=1e-6)
    with pytest.raises(MeasureError):
        cp.drift(waves, 10e-9, 10.02e-9)


def test_pump_schedule_keeps_trains_apart_and_inside_the_decks():
    assert cp.QUIET[1] <= cp.TRAIN_UP
    assert cp.TRAIN_DN - (cp.TRAIN_UP + cp.PULSES * cp.PERIOD) >= 2 * cp.PERIOD
    assert cp.TRACK_DN - (cp.TRACK_UP + cp.PULSES * cp.PERIOD) >= 2 * cp.PERIOD
    assert cp.STEP_STOP >= cp.TRAIN_DN + cp.PULSES * cp.PERIOD
    assert cp.TRACK_STOP >= cp.TRACK_DN + cp.PULSES * cp.PERIOD
