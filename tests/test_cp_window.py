import importlib.util
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from model import loop
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("bench_cp_window", ROOT / "benches" / "cp_window.py")
window = importlib.util.module_from_spec(spec)
spec.loader.exec_module(window)

TAU = 130e-9


def approach(sample, start=50e-9, stop=1e-6, level=0.6, begin=0.3):
    """vctl that rises exponentially from begin towards level after start."""
    time = np.arange(0, stop + sample / 2, sample)
    vctl = np.where(time < start, begin, level - (level - begin) * np.exp(-(time - start) / TAU))
    return time, vctl


# precharge settling

def test_settle_time_is_the_band_entry():
    expected = TAU * np.log(0.3 / 5e-3)
    time, vctl = approach(0.5e-9)
    assert window.settle_time(time, vctl, 50e-9, 0.6, 5e-3) == pytest.approx(expected, rel=1e-3)


def test_settle_time_from_the_high_end_is_the_band_entry():
    expected = TAU * np.log(0.3 / 5e-3)
    time, vctl = approach(0.5e-9, begin=0.9)
    assert window.settle_time(time, vctl, 50e-9, 0.6, 5e-3) == pytest.approx(expected, rel=1e-3)


def test_settle_time_does_not_move_with_the_sample_step():
    fine = window.settle_time(*approach(0.5e-9), 50e-9, 0.6, 5e-3)
    coarse = window.settle_time(*approach(20e-9), 50e-9, 0.6, 5e-3)
    assert coarse == pytest.approx(fine, rel=0.01)


def test_settle_time_counts_a_late_excursion_from_below_too():
    time, vctl = approach(0.5e-9)
    vctl = np.where((time > 800e-9) & (time < 820e-9), 0.59, vctl)
    assert window.settle_time(time, vctl, 50e-9, 0.6, 5e-3) == pytest.approx(770e-9, abs=1e-9)


@pytest.mark.parametrize("time, vctl, start", [
    (np.arange(5) * 1e-9, np.array([0.3, 0.4, 0.5, 0.55, 0.58]), 0.0),
    (np.arange(5) * 1e-9, np.array([0.3, 0.4, np.nan, 0.6, 0.6]), 0.0),
    (np.arange(5) * 1e-9, np.array([0.3, 0.4, 0.6]), 0.0),
    (np.arange(5) * 1e-9, np.array([0.3, 0.4, 0.6, 0.6, 0.6]), 9e-9),
])
def test_settle_time_refuses_a_record_that_never_settles_or_is_garbled(time, vctl, start):
    with pytest.raises(MeasureError):
        window.settle_time(time, vctl, start, 0.6, 5e-3)


# flag trip points

def ramp_with_flag(trip_at=0.7, vdd=1.2):
    time = np.arange(0, 10e-6, 20e-9)
    vctl = 0.25 + 0.07e6 * time
    flag = np.where(vctl > trip_at, vdd, 0.0)
    return time, vctl, flag


def test_trip_reads_vctl_where_the_flag_crosses():
    time, vctl, flag = ramp_with_flag()
    assert window.trip(time, vctl, flag, 1.2, "rise", 0, 10e-6) == pytest.approx(0.7, abs=2e-3)


def test_trip_finds_an_inverted_flag_on_its_falling_edge():
    time, vctl, flag = ramp_with_flag(trip_at=0.5)
    assert window.trip(time, vctl, 1.2 - flag, 1.2, "fall", 0, 10e-6) == pytest.approx(0.5, abs=2e-3)


def test_trip_refuses_no_crossing_or_two():
    time, vctl, flag = ramp_with_flag()
    with pytest.raises(MeasureError):
        window.trip(time, vctl, flag, 1.2, "fall", 0, 10e-6)
    twice = np.where((vctl > 0.4) & (vctl < 0.5) | (vctl > 0.7), 1.2, 0.0)
    with pytest.raises(MeasureError):
        window.trip(time, vctl, twice, 1.2, "rise", 0, 10e-6)


# the plant's precharge figures

def test_plant_precharge_covers_five_corners_within_the_row():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "reuvix.toml").read_text())["spec"]}
    limit = rows["cp_precharge"]["max"] * 1e-9
    assert set(loop.PRE_SETTLE) == {"tt", "ss", "sc", "ff", "fh"}
    assert all(0 < value <= limit for value in loop.PRE_SETTLE.values())
    assert all(corner.pre_settle == loop.PRE_SETTLE[name] for name, corner in loop.CORNERS.items())
