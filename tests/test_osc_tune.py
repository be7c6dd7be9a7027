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
