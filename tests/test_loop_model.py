"""Tests of the loop plant, its drift measures and the d_cosim preset."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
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
    text = cosim_build.preset_text({"band": 5, "coarse": 2, "fine": 70, "gate_phase": 15})
    assert "localparam int PRESET_BAND = 5;" in text
    assert "localparam int PRESET_FINE = 70;" in text
    assert "localparam int PRESET_GATE_PERIOD = 32;" in text
    assert cosim_build.gate_phase(30) == 15


@pytest.mark.parametrize("preset", [
    {"band": 5, "coarse": 2, "fine": 70},
    {"band": 8, "coarse": 2, "fine": 70, "gate_phase": 1},
    {"band": 5, "coarse": 2, "fine": 128, "gate_phase": 1},
    {"band": 5, "coarse": 2, "fine": 70, "gate_phase": 32},
    {"band": 5, "coarse": 2, "fine": 70, "gate_phase": 1, "tone": 3},
    {"band": "5", "coarse": 2, "fine": 70, "gate_phase": 1},
])
def test_preset_rejects_bad_fields(preset):
    with pytest.raises(ValueError):
        cosim_build.preset_text(preset)


def test_gate_phase_needs_whole_logic_cycles():
    with pytest.raises(ValueError):
        cosim_build.gate_phase(31)
