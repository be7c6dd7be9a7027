import pytest

from benches import bbpd
from model import spice

PS = 1e-12


def latch(flip, window=0.001 * PS):
    """A decision that goes high for advances past flip and is unsettled within window of it."""
    def decision(advance, index, vdd, pump_delay):
        return advance > flip, abs(advance - flip) > window / 2
    return decision


@pytest.mark.parametrize("flip", [-8.03 * PS, 4.97 * PS])
@pytest.mark.parametrize("steps", [bbpd.BENCH_BISECTION_STEPS, bbpd.BISECTION_STEPS])
def test_threshold_finds_a_known_flip(monkeypatch, flip, steps):
    monkeypatch.setattr(bbpd, "decision", latch(flip))
    resolution = 2 * bbpd.BISECTION_SPAN / 2 ** steps
    offset, window = bbpd.threshold(1.2, 240 * PS, steps)
    assert offset == pytest.approx(flip, abs=resolution / 2)
    assert window == pytest.approx(resolution, rel=1e-6)


def test_bench_bisection_reads_the_flip_to_a_tenth_of_a_ps(monkeypatch):
    monkeypatch.setattr(bbpd, "decision", latch(-5.0 * PS))
    offset, _ = bbpd.threshold(1.2, 240 * PS, bbpd.BENCH_BISECTION_STEPS)
    assert abs(offset + 5.0 * PS) < 0.1 * PS


def test_threshold_keeps_fourteen_steps_by_default(monkeypatch):
    runs = []

    def decision(advance, index, vdd, pump_delay):
        runs.append(advance)
        return advance > 1 * PS, True
    monkeypatch.setattr(bbpd, "decision", decision)
    bbpd.threshold(1.2, 240 * PS)
    assert len(runs) == 2 + 14


def test_threshold_fails_on_a_reversed_or_missing_flip(monkeypatch):
    monkeypatch.setattr(bbpd, "decision", lambda advance, index, vdd, pump_delay: (advance < 0, True))
    with pytest.raises(spice.SimulationError):
        bbpd.threshold(1.2, 240 * PS, bbpd.BENCH_BISECTION_STEPS)
    monkeypatch.setattr(bbpd, "decision", latch(80 * PS))
    with pytest.raises(spice.SimulationError):
        bbpd.threshold(1.2, 240 * PS, bbpd.BENCH_BISECTION_STEPS)
