import numpy as np
import pytest

from benches import dividers
from model.measure import MeasureError

TANK_HZ = 3.2e9


def latch_record(swing, cycles=8, samples=100):
    """Sides of a latch toggling at half the tank's frequency, each swinging swing peak to peak."""
    period = 2 / TANK_HZ
    time = np.arange(cycles * samples) * period / samples
    phase = np.sin(2 * np.pi * time / period)
    return time, 1.2 - swing / 2 + swing / 2 * phase, 1.2 - swing / 2 - swing / 2 * phase


def test_latch_swing_is_one_side_peak_to_peak():
    time, positive, negative = latch_record(0.36)
    assert dividers.latch_swing(time, positive, negative, 2 / TANK_HZ) == pytest.approx(0.36, rel=0.01)


def test_latch_swing_ignores_the_sign_and_the_common_mode():
    time, positive, negative = latch_record(0.2)
    assert dividers.latch_swing(time, negative - 0.3, positive - 0.3, 2 / TANK_HZ) == pytest.approx(0.2, rel=0.01)


def test_latch_swing_of_one_stuck_side_is_half():
    time, positive, _ = latch_record(0.4)
    stuck = np.full_like(time, 1.0)
    assert dividers.latch_swing(time, positive, stuck, 2 / TANK_HZ) == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("master, slave", [(0.25, 0.4), (0.4, 0.25)])
def test_latch_swings_take_the_least_of_master_and_slave(master, slave):
    time, mp, mn = latch_record(master)
    _, sp, sn = latch_record(slave)
    waves = {"time": time, "v(xcml.mp)": mp, "v(xcml.mn)": mn, "v(xcml.sp)": sp, "v(xcml.sn)": sn}
    swings = dividers.latch_swings(waves, TANK_HZ)
    assert swings["master"] == pytest.approx(master, rel=0.01)
    assert swings["slave"] == pytest.approx(slave, rel=0.01)
    assert swings["latch"] == pytest.approx(0.25, rel=0.01)


def test_latch_swing_fails_on_a_short_or_garbled_record():
    time, positive, negative = latch_record(0.36, cycles=1)
    with pytest.raises(MeasureError):
        dividers.latch_swing(time, positive, negative, 2 / TANK_HZ)
    time, positive, negative = latch_record(0.36)
    positive[10] = np.nan
    with pytest.raises(MeasureError):
        dividers.latch_swing(time, positive, negative, 2 / TANK_HZ)
    with pytest.raises(MeasureError):
        dividers.latch_swing(time, positive[:-1], negative, 2 / TANK_HZ)
    with pytest.raises(MeasureError):
        dividers.latch_swing(time[::-1], positive, negative, 2 / TANK_HZ)


def test_latch_swings_fail_without_the_master():
    time, positive, negative = latch_record(0.36)
    with pytest.raises(KeyError):
        dividers.latch_swings({"time": time, "v(xcml.sp)": positive, "v(xcml.sn)": negative}, TANK_HZ)
