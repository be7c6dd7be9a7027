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


def detector_wave(phases, directions):
    """refd edges every 5 ns, div16 edges at the given phases, and one pump pulse per decision."""
    time = np.arange(0, 5e-9 * (len(phases) + 1), 0.25e-12)
    refd = 1e-9 + 5e-9 * np.arange(len(phases))
    up = [edge + 2.7e-9 for edge, sign in zip(refd, directions) if sign > 0]
    dn = [edge + 2.7e-9 for edge, sign in zip(refd, directions) if sign < 0]
    return {"time": time, "refd": pulses(time, refd, 2.5e-9), "div16": pulses(time, refd + np.array(phases), 2.5e-9),
            "up": pulses(time, up, 2.4e-9), "dn": pulses(time, dn, 2.4e-9)}


def test_detector_threshold_is_where_the_pump_turns():
    phases = np.array([-20, -14, -8, -2, 4, 10, 12]) * PS
    wave = detector_wave(phases, [-1, -1, -1, -1, -1, 1, 1])
    assert bench.detector_threshold(wave, 1.2) == pytest.approx(7 * PS, abs=0.2 * PS)


def test_detector_threshold_turning_the_other_way():
    phases = np.array([20, 14, 8, -2, -4]) * PS
    wave = detector_wave(phases, [1, 1, 1, -1, -1])
    assert bench.detector_threshold(wave, 1.2) == pytest.approx(3 * PS, abs=0.2 * PS)


def test_detector_threshold_fails_when_the_pump_never_turns():
    wave = detector_wave(np.array([-20, -14, -8]) * PS, [-1, -1, -1])
    with pytest.raises(measure.MeasureError):
        bench.detector_threshold(wave, 1.2)
