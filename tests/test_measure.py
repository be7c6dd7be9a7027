import math

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError

PS = 1e-12
VDD = 1.2
T_REF = 5e-9
SPACING = T_REF / 16


def pulses(rises, falls, edge=20 * PS):
    """Trapezoid from 0 to VDD whose vdd/2 crossings fall exactly on rises and falls."""
    corners = [(rises[0] - 2 * edge, 0.0)]
    for rise, fall in zip(rises, falls):
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    corners.append((falls[-1] + 2 * edge, 0.0))
    time, value = np.array(corners).T
    return time, value


def reference(cycles, start=1e-9):
    return start + T_REF * np.arange(cycles + 1)


def clk_train(ref, phase, error=None):
    """16 clk_out edges per reference cycle at phase from its edge, plus error[n][j] in ps."""
    edges = []
    for n, start in enumerate(ref):
        extra = np.zeros(16) if error is None else np.asarray(error[n]) * PS
        edges.append(start + phase + SPACING * np.arange(16) + extra)
    return np.concatenate(edges)


# crossings

def test_sine_crossings_land_on_the_analytic_times():
    f, phi = 3.2e9, 0.7
    time = np.sort(np.random.default_rng(1).uniform(0, 4 / f, 900))
    value = VDD / 2 + 0.5 * np.sin(2 * np.pi * f * time + phi)
    m = np.arange(1, 5)
    rise = (m - phi / (2 * np.pi)) / f
    fall = (m - 0.5 - phi / (2 * np.pi)) / f

    assert np.allclose(measure.crossings(time, value, VDD / 2, "rise"), rise, atol=0.1 * PS, rtol=0)
    assert np.allclose(measure.crossings(time, value, VDD / 2, "fall"), fall, atol=0.1 * PS, rtol=0)
    both = measure.crossings(time, value, VDD / 2, "both")
    assert np.allclose(both, np.sort(np.concatenate([rise, fall])), atol=0.1 * PS, rtol=0)


def test_sample_on_the_level_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.6, 1.2, 0.6, 0.0])
    assert measure.crossings(time, value, 0.6, "rise").tolist() == [1.0]
    assert measure.crossings(time, value, 0.6, "fall").tolist() == [3.0]


@pytest.mark.parametrize("time, value, edge", [
    ([], [], "rise"),
    ([0.0], [0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "rise"),
    ([0.0, np.inf, 2.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [1.0, 0.0]], "rise"),
    (["0", "x"], [0.0, 1.0], "rise"),
])
def test_garbled_waveforms_fail(time, value, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5, edge)


def test_errors_are_measure_errors():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)


# frequency and duty cycle

def test_frequency_of_the_window_only():
    slow = 1e-9 + 400 * PS * np.arange(10)
    fast = slow[-1] + 400 * PS + 312.5 * PS * np.arange(12)
    rises = np.concatenate([slow, fast])
    time, value = pulses(rises, rises + 150 * PS)

    assert measure.frequency(time, value, VDD / 2) == pytest.approx(2.9e9, rel=0.1)
    assert measure.frequency(time, value, VDD / 2, start=fast[0]) == pytest.approx(3.2e9, rel=1e-9)
    assert measure.frequency(time, value, VDD / 2, stop=slow[-1]) == pytest.approx(2.5e9, rel=1e-9)


def test_frequency_is_not_pulled_by_one_late_edge():
    rises = 312.5 * PS * np.arange(20)
    rises[0] += 10 * PS
    time, value = pulses(rises, rises + 150 * PS)
    period = 1 / measure.frequency(time, value, VDD / 2)
    assert abs(period - 312.5 * PS) < 0.2 * PS


def test_frequency_needs_three_edges():
    rises = np.array([0.0, 312.5 * PS])
    time, value = pulses(rises, rises + 150 * PS)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, VDD / 2)


def test_duty_cycle_of_a_40_percent_wave():
    period = 312.5 * PS
    rises = period * np.arange(1, 12)
    time, value = pulses(rises, rises + 0.4 * period)

    assert measure.duty_cycle(time, value, VDD / 2, None, None) == pytest.approx(40.0, abs=0.05)
    inverted = VDD - value
    assert measure.duty_cycle(time, inverted, VDD / 2, None, None) == pytest.approx(60.0, abs=0.05)


def test_duty_cycle_uses_whole_periods_only():
    period = 312.5 * PS
    rises = period * np.arange(1, 12)
    falls = rises + 0.4 * period
    falls[0] = rises[0] + 0.8 * period
    falls[-1] = rises[-1] + 0.9 * period
    time, value = pulses(rises, falls)

    assert measure.duty_cycle(time, value, VDD / 2, rises[1], rises[-1]) == pytest.approx(40.0, abs=0.05)


def test_duty_cycle_needs_two_whole_periods():
    period = 312.5 * PS
    rises = period * np.arange(1, 12)
    time, value = pulses(rises, rises + 0.4 * period)
    with pytest.raises(MeasureError):
        measure.duty_cycle(time, value, VDD / 2, rises[3], rises[4] + 0.5 * period)


# divider count

def test_divider_count_of_a_known_train():
    f = 3.2e9
    div16 = 1e-9 + 16 / f * np.arange(6)
    assert measure.divides_by(div16, f, 16)
    assert not measure.divides_by(div16, f, 32)
    assert not measure.divides_by(div16, f, 8)
    assert measure.divides_by(1e-9 + 32 / f * np.arange(3), f, 32)
    assert not measure.divides_by(1e-9 + 15 / f * np.arange(6), f, 16)


def test_divider_that_skips_or_stops_fails_the_count():
    f = 3.2e9
    div16 = 1e-9 + 16 / f * np.arange(6)
    assert not measure.divides_by(np.delete(div16, 3), f, 16)
    assert not measure.divides_by(div16[:1], f, 16)
    assert not measure.divides_by([], f, 16)
    late = div16.copy()
    late[2] += 0.15 / f
    assert not measure.divides_by(late, f, 16)
    assert measure.divides_by(late, f, 16, 0.2)


def test_divider_count_fails_on_garbled_input():
    f = 3.2e9
    div16 = 1e-9 + 16 / f * np.arange(6)
    with pytest.raises(MeasureError):
        measure.divides_by(div16[::-1], f, 16)
    with pytest.raises(MeasureError):
        measure.divides_by(np.append(div16, np.nan), f, 16)
    for frequency, ratio in ((0.0, 16), (f, -16), (np.nan, 16), (f, None)):
        with pytest.raises(MeasureError):
            measure.divides_by(div16, frequency, ratio)


# lock drift

@pytest.mark.parametrize("late", [-10, -5, -1])
def test_one_late_div_edge_gives_its_drift(late):
    ref = reference(20)
    div = ref + 40 * PS
    div[late] += 3 * PS

    assert measure.lock_drift_ps(ref, div) == pytest.approx(3.0, abs=1e-3)
    difference = measure.edge_difference(ref, div)
    assert difference[late] / PS == pytest.approx(43.0, abs=1e-3)


def test_drift_outside_the_window_is_ignored():
    ref = reference(20)
    div = ref - 25 * PS
    div[-11] += 3 * PS
    assert measure.lock_drift_ps(ref, div) == pytest.approx(0.0, abs=1e-3)


def test_drift_fails_on_missing_edges():
    ref = reference(20)
    div = ref + 40 * PS
    with pytest.raises(MeasureError):
        measure.lock_drift_ps(ref[-9:], div)
    with pytest.raises(MeasureError):
        measure.lock_drift_ps(ref, np.delete(div, -4))
    with pytest.raises(MeasureError):
        measure.lock_drift_ps(ref, [])
    for window in (1, 2.5, None, np.nan):
        with pytest.raises(MeasureError):
            measure.lock_drift_ps(ref, div, window)


# deterministic jitter

def sawtooth(span_ps):
    return span_ps * (np.arange(16) / 15 - 0.5)


@pytest.mark.parametrize("cycle", [0, 4, 9])
def test_sawtooth_in_one_cycle_gives_its_span(cycle):
    ref = reference(14)
    error = np.zeros((15, 16))
    error[4 + cycle] = sawtooth(1.5)
    clk = clk_train(ref, 80 * PS, error)
    assert measure.tie_dj_pp_ps(ref[4:], clk) == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("order", [(1.5, 0.9), (0.9, 1.5)])
def test_largest_cycle_wins_in_either_order(order):
    ref = reference(14)
    error = np.zeros((15, 16))
    error[4], error[13] = sawtooth(order[0]), sawtooth(order[1])
    clk = clk_train(ref, 80 * PS, error)
    assert measure.tie_dj_pp_ps(ref[4:], clk) == pytest.approx(1.5, abs=0.01)


def test_edges_astride_the_reference_edge_stay_in_their_cycle():
    ref = reference(14)
    error = np.zeros((15, 16))
    error[:, 0] = np.where(np.arange(15) % 2, -0.7, 0.7)
    clk = clk_train(ref, 0.2 * PS, error)
    assert measure.tie_dj_pp_ps(ref, clk) == pytest.approx(0.7, abs=0.01)


def test_a_clean_train_has_no_jitter_even_off_frequency():
    ref = reference(14)
    clk = clk_train(ref, 100 * PS) + 1e-4 * (clk_train(ref, 100 * PS) - ref[0])
    assert measure.tie_dj_pp_ps(ref, clk) == pytest.approx(0.0, abs=1e-3)


def test_wrong_edge_count_fails():
    ref = reference(14)
    clk = clk_train(ref, 80 * PS)
    with pytest.raises(MeasureError):
        measure.tie_dj_pp_ps(ref, np.delete(clk, 16 * 10 + 3))
    with pytest.raises(MeasureError):
        measure.tie_dj_pp_ps(ref, np.sort(np.append(clk, ref[9] + 1.3 * SPACING)))
    fifteen = ref[0] + T_REF / 15 * np.arange(15 * 15)
    with pytest.raises(MeasureError):
        measure.tie_dj_pp_ps(ref, fifteen)
    with pytest.raises(MeasureError):
        measure.tie_dj_pp_ps(ref[-10:], clk)


def falling_train(ref, duty=0.5, error=None):
    """Falling clk_out edges a duty fraction of a spacing after rising edges at -80 ps, plus error[n][j] in ps."""
    return clk_train(ref, -80 * PS + duty * SPACING, error)


def test_falling_edges_are_judged_against_their_own_line():
    ref = reference(14)
    rising = clk_train(ref, -80 * PS)
    error = np.zeros((15, 16))
    error[9] = sawtooth(1.2)
    falling = falling_train(ref, 0.47, error)
    assert measure.tie_dj_pp_ps(ref, rising, 10) == pytest.approx(0.0, abs=1e-3)
    assert measure.tie_dj_pp_ps(ref, rising, 10, falling_edges=falling) == pytest.approx(1.2, abs=0.01)
    assert measure.tie_dj_pp_ps(ref, rising, 10, falling_edges=falling_train(ref, 0.47)) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("rise_ps, fall_ps", [(1.5, 0.9), (0.9, 1.5)])
def test_larger_kind_wins_in_either_order(rise_ps, fall_ps):
    ref = reference(14)
    rise_error, fall_error = np.zeros((15, 16)), np.zeros((15, 16))
    rise_error[7], fall_error[11] = sawtooth(rise_ps), sawtooth(fall_ps)
    dj = measure.tie_dj_pp_ps(ref, clk_train(ref, -80 * PS, rise_error), 10, 16, falling_train(ref, 0.5, fall_error))
    assert dj == pytest.approx(1.5, abs=0.01)


def test_rising_and_falling_errors_of_one_cycle_add():
    ref = reference(14)
    rise_error, fall_error = np.zeros((15, 16)), np.zeros((15, 16))
    rise_error[8, 5], fall_error[8, 5] = 0.6, -0.6
    dj = measure.tie_dj_pp_ps(ref, clk_train(ref, -80 * PS, rise_error), 10,
                              falling_edges=falling_train(ref, 0.5, fall_error))
    assert dj == pytest.approx(1.2, abs=0.02)


def test_bad_falling_edges_fail():
    ref = reference(14)
    rising = clk_train(ref, -80 * PS)
    falling = falling_train(ref)
    for bad in (np.delete(falling, 16 * 9 + 4), [], falling[:16 * 10], np.where(np.arange(falling.size) == 50, np.nan, falling)):
        with pytest.raises(MeasureError):
            measure.tie_dj_pp_ps(ref, rising, 10, falling_edges=bad)


# step response

def stepped_run(phase, decay=None, step_index=30, cycles=60):
    """Reference with a 20 ps late step at step_index, and clk_out relaxing onto it."""
    nominal = reference(cycles)
    stepped = nominal + np.where(np.arange(cycles + 1) >= step_index, 20 * PS, 0.0)
    lag = np.zeros(cycles + 1)
    m = np.arange(cycles + 1 - step_index)
    lag[step_index:] = -20 * 0.8 ** m if decay is None else decay(m)
    clk = clk_train(stepped, phase, np.tile(lag[:, None], (1, 16)))
    return nominal, stepped, clk, lag[:cycles]


@pytest.mark.parametrize("phase", [100 * PS, -145 * PS, 150 * PS])
def test_phase_error_follows_the_stepped_grid(phase):
    nominal, stepped, clk, lag = stepped_run(phase)
    for ref in (nominal, stepped):
        e = measure.phase_error_series(ref, clk, 30, 20.0)
        assert e.size == 60
        assert np.allclose(e, lag, atol=1e-3)
        assert e[30] == pytest.approx(-20.0, abs=1e-3)


def test_phase_error_keeps_a_step_that_clk_out_never_follows():
    nominal, stepped, clk, lag = stepped_run(60 * PS, decay=lambda m: 0.0 * m)
    e = measure.phase_error_series(stepped, clk - np.where(np.arange(clk.size) >= 16 * 30, 20 * PS, 0.0), 30, 20.0)
    assert np.allclose(e[:30], 0.0, atol=1e-3)
    assert np.allclose(e[30:], -20.0, atol=1e-3)
    with pytest.raises(MeasureError):
        measure.settling_time(e, np.arange(e.size, dtype=float), 30)


def test_phase_error_removes_the_mean_before_the_step():
    nominal, stepped, clk, lag = stepped_run(60 * PS)
    e = measure.phase_error_series(nominal, clk + 7 * PS, 30, 20.0)
    assert np.allclose(e, lag, atol=1e-3)


def test_phase_error_takes_the_edge_nearest_the_middle():
    nominal, stepped, clk, lag = stepped_run(60 * PS)
    clk[16 * 40 + 8] += 1.0 * PS
    clk[16 * 41] += 5.0 * PS
    e = measure.phase_error_series(nominal, clk, 30, 20.0)
    assert e[40] - lag[40] == pytest.approx(1.0, abs=1e-3)
    assert e[41] == pytest.approx(lag[41], abs=1e-3)


def test_phase_error_fails_on_bad_input():
    nominal, stepped, clk, lag = stepped_run(60 * PS)
    with pytest.raises(MeasureError):
        measure.phase_error_series(nominal, clk, 60, 20.0)
    with pytest.raises(MeasureError):
        measure.phase_error_series(nominal, clk, 1, 20.0)
    with pytest.raises(MeasureError):
        measure.phase_error_series(nominal, clk[: 16 * 40], 30, 20.0)
    with pytest.raises(MeasureError):
        measure.phase_error_series(nominal, np.delete(clk, 16 * 45 + 8), 30, 20.0)
    with pytest.raises(MeasureError):
        measure.phase_error_series(nominal, clk, 30, np.nan)


# step on the stepped reference grid

def lock_and_step(phase, follow=None, square_ps=0.0, lock_cycles=20, step_cycles=40):
    """A lock-point record, and a record that starts with the reference 20 ps late.

    clk_out sits follow(n) ps off the stepped grid in cycle n of the step record (by default
    -20 x 0.8^n, injection pulling it in), and both records carry a gating square wave of
    square_ps peak-to-peak.
    """
    lock_ref = reference(lock_cycles)
    lock_error = gating_square(np.arange(lock_cycles + 1), square_ps) if square_ps else np.zeros(lock_cycles + 1)
    lock_clk = clk_train(lock_ref, phase, np.tile(lock_error[:, None], (1, 16)))

    step_ref = reference(step_cycles, start=1e-9 + 37 * T_REF + 20 * PS)
    n = np.arange(step_cycles + 1)
    lag = -20 * 0.8 ** n if follow is None else follow(n)
    if square_ps:
        lag = lag + gating_square(n + lock_cycles, square_ps)
    step_clk = clk_train(step_ref, phase, np.tile(lag[:, None], (1, 16)))
    return lock_ref, lock_clk, step_ref, step_clk, lag[:step_cycles]


@pytest.mark.parametrize("phase", [100 * PS, -145 * PS, 150 * PS, 290 * PS])
def test_grid_error_follows_the_stepped_reference(phase):
    lock_ref, lock_clk, step_ref, step_clk, lag = lock_and_step(phase)
    held = measure.locked_phase(lock_ref, lock_clk)
    e = measure.grid_errors_ps(step_ref, step_clk, held)
    assert e.size == step_ref.size - 1
    assert e[0] == pytest.approx(-20.0, abs=1e-3)
    assert np.allclose(e, lag, atol=1e-3)


def test_locked_phase_is_within_one_clk_out_period():
    ref = reference(12)
    assert measure.locked_phase(ref, clk_train(ref, 100 * PS)) == pytest.approx(100 * PS, abs=1e-15)
    assert measure.locked_phase(ref, clk_train(ref, 200 * PS)) == pytest.approx(200 * PS - SPACING, abs=1e-15)
    late = clk_train(ref, 100 * PS, np.where(np.arange(13) >= 7, 1.0, 0.0)[:, None] * np.ones(16))
    assert measure.locked_phase(ref, late, 5) == pytest.approx(101 * PS, abs=1e-15)


def test_a_clk_out_that_misses_the_step_keeps_its_error():
    lock_ref, lock_clk, step_ref, step_clk, lag = lock_and_step(60 * PS, follow=lambda n: -20.0 + 0 * n)
    held = measure.locked_phase(lock_ref, lock_clk)
    e = measure.grid_errors_ps(step_ref, step_clk, held)
    assert np.allclose(e, -20.0, atol=1e-3)
    with pytest.raises(MeasureError):
        measure.settling_time(e, np.arange(e.size, dtype=float), 0)

    short = lambda n: -5.0 - 15.0 * 0.8 ** n
    lock_ref, lock_clk, step_ref, step_clk, lag = lock_and_step(60 * PS, follow=short)
    e = measure.grid_errors_ps(step_ref, step_clk, measure.locked_phase(lock_ref, lock_clk))
    assert np.allclose(e, lag, atol=1e-3)
    assert e[-1] == pytest.approx(-5.0, abs=0.01)
    with pytest.raises(MeasureError):
        measure.settling_time(e, np.arange(e.size, dtype=float), 0)


def test_settling_runs_from_the_first_stepped_cycle():
    lock_ref, lock_clk, step_ref, step_clk, lag = lock_and_step(60 * PS)
    held = measure.locked_phase(lock_ref, lock_clk)
    e = measure.grid_errors_ps(step_ref, step_clk, held)
    linear = 10 + (20 * 0.8 ** 10 - 2) / (20 * 0.8 ** 10 - 20 * 0.8 ** 11)
    assert measure.settling_time(e, step_ref[:-1], 0) == pytest.approx(linear * T_REF, rel=1e-4)
    assert measure.peak_error_ps(e, 0) == pytest.approx(20.0, abs=1e-3)


def test_grid_error_takes_the_edge_nearest_the_middle():
    lock_ref, lock_clk, step_ref, step_clk, lag = lock_and_step(60 * PS)
    step_clk[16 * 12 + 8] += 1.0 * PS
    step_clk[16 * 13] += 5.0 * PS
    e = measure.grid_errors_ps(step_ref, step_clk, measure.locked_phase(lock_ref, lock_clk))
    assert e[12] - lag[12] == pytest.approx(1.0, abs=1e-3)
    assert e[13] == pytest.approx(lag[13], abs=1e-3)


def test_grid_error_keeps_a_clk_out_half_a_spacing_off_and_fails_a_missing_edge():
    ref = reference(12)
    # locked half a spacing off the middle, with the edges around the middle 3 ps further apart
    clk = clk_train(ref, SPACING / 2)
    for cycle in range(12):
        clk[16 * cycle + 7] -= 3 * PS
        clk[16 * cycle + 8] += 3 * PS
    e = measure.grid_errors_ps(ref, clk, SPACING / 2)
    assert np.allclose(np.abs(e), 3.0, atol=1e-3)
    gap = np.delete(clk_train(ref, 0.0), [16 * 5 + 7, 16 * 5 + 8, 16 * 5 + 9])
    with pytest.raises(MeasureError):
        measure.grid_errors_ps(ref, gap, 0.0)


def test_lock_point_gating_voids_the_step_run():
    for square, void in ((1.56, True), (0.0, False)):
        lock_ref, lock_clk, step_ref, step_clk, lag = lock_and_step(60 * PS, square_ps=square)
        held = measure.locked_phase(lock_ref, lock_clk)
        before = measure.grid_errors_ps(lock_ref, lock_clk, held)[-10:]
        e = np.concatenate([before, measure.grid_errors_ps(step_ref, step_clk, held)])
        assert measure.is_void(e, 10) is void


def test_grid_error_fails_on_bad_input():
    lock_ref, lock_clk, step_ref, step_clk, lag = lock_and_step(60 * PS)
    held = measure.locked_phase(lock_ref, lock_clk)
    with pytest.raises(MeasureError):
        measure.grid_errors_ps(step_ref, np.delete(step_clk, 16 * 20 + 8), held)
    with pytest.raises(MeasureError):
        measure.grid_errors_ps(step_ref, step_clk[:16 * 30], held)
    with pytest.raises(MeasureError):
        measure.grid_errors_ps(step_ref[:1], step_clk, held)
    for bad in (np.nan, None, "late"):
        with pytest.raises(MeasureError):
            measure.grid_errors_ps(step_ref, step_clk, bad)
    with pytest.raises(MeasureError):
        measure.grid_errors_ps(step_ref, step_clk, held, 0)
    with pytest.raises(MeasureError):
        measure.locked_phase(lock_ref[:5], lock_clk)
    with pytest.raises(MeasureError):
        measure.locked_phase(lock_ref, [])


def step_response(square_ps=0.0):
    before = square_ps * (np.arange(30) // 4 % 2)
    after = 20 * 0.8 ** np.arange(50)
    return np.concatenate([before - before.mean(), after])


def gating_square(n, span_ps=1.56):
    """A square wave of span_ps peak-to-peak, four cycles high and four low, as a wrong-way gated pump leaves."""
    return span_ps * (np.asarray(n) // 4 % 2 - 0.5)


def test_a_gating_square_wave_before_the_step_voids_the_run():
    assert measure.is_void(step_response(1.56), 30)
    assert not measure.is_void(step_response(0.0), 30)
    assert measure.is_void(step_response(0.6), 30)
    assert not measure.is_void(step_response(0.45), 30)


def test_a_decay_on_a_gating_square_wave_is_void():
    n = np.arange(-10, 40)
    decay = np.where(n >= 0, 20 * 0.8 ** np.clip(n, 0, None), 0.0)
    assert measure.is_void(decay + gating_square(n), 10)
    assert not measure.is_void(decay, 10)


def test_peak_and_settling_of_a_clean_step():
    e = step_response()
    times = np.arange(e.size, dtype=float)
    linear = 10 + (20 * 0.8 ** 10 - 2) / (20 * 0.8 ** 10 - 20 * 0.8 ** 11)

    assert measure.peak_error_ps(e, 30) == pytest.approx(20.0)
    assert measure.settling_time(e, times, 30) == pytest.approx(linear, abs=1e-9)
    assert measure.settling_time(e, times, 30) == pytest.approx(math.log(0.1) / math.log(0.8), abs=0.03)
    assert measure.settling_time(-e, times * T_REF, 30) == pytest.approx(linear * T_REF, rel=1e-9)
    assert measure.peak_error_ps(-e, 30) == pytest.approx(20.0)


def test_settling_across_zero_and_when_already_settled():
    e = np.array([0.0, 0.0, 0.0, 3.0, -1.5, 0.5, 0.0])
    assert measure.settling_time(e, np.arange(7.0), 3) == pytest.approx(1 / 4.5)
    assert measure.settling_time(np.zeros(7), np.arange(7.0), 3) == 0.0


@pytest.mark.parametrize("after", [[20.0, 5.0, 1.0], [1.0, 5.0, -20.0]])
def test_peak_in_either_order(after):
    assert measure.peak_error_ps([0.0, 0.0, *after], 2) == 20.0


def test_step_figures_fail_on_bad_input():
    e = step_response()
    with pytest.raises(MeasureError):
        measure.settling_time(np.concatenate([e, [3.0]]), np.arange(e.size + 1.0), 30)
    with pytest.raises(MeasureError):
        measure.settling_time(e, np.arange(e.size - 1.0), 30)
    with pytest.raises(MeasureError):
        measure.peak_error_ps(e, e.size)
    with pytest.raises(MeasureError):
        measure.is_void(e, 1)
    with pytest.raises(MeasureError):
        measure.is_void([], 0)


# comparisons

@pytest.mark.parametrize("model, transistors", [(110.0, 100.0), (90.0, 100.0), (-110.0, -100.0)])
def test_agreement(model, transistors):
    assert measure.agreement_pct(model, transistors) == pytest.approx(10.0)


def test_agreement_fails_without_a_transistor_figure():
    with pytest.raises(MeasureError):
        measure.agreement_pct(1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.agreement_pct(1.0, np.nan)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0], [1.0, 3.0, 2.0]])
def test_worst_in_any_order(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == 1.0


def test_worst_fails_on_nothing_or_an_unknown_sense():
    with pytest.raises(MeasureError):
        measure.worst([], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0, np.nan], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0], "largest")


# mean over whole cycles

def test_mean_between_whole_cycles_of_a_ripple_is_its_level():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.6 + 0.02 * np.sin(2 * np.pi * time / 0.15625e-9)
    assert measure.mean_between(time, value, 1e-9, 1e-9 + 32 * 0.15625e-9) == pytest.approx(0.6, abs=1e-5)


def test_mean_between_a_ramp_is_its_midpoint():
    time = np.linspace(0, 4e-9, 401)
    value = 0.25e9 * time
    assert measure.mean_between(time, value, 1.003e-9, 3e-9) == pytest.approx(0.25e9 * 2.0015e-9)
    assert measure.mean_between(time, value, 2e-9, 3e-9) > measure.mean_between(time, value, 1e-9, 2e-9)


def test_mean_between_an_empty_or_outside_window_fails():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(measure.MeasureError):
        measure.mean_between(time, time, 3e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_between(time, time, 3e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_between(time, np.full(400, 0.6), 1e-9, 2e-9)


# gating excursion

def test_gate_excursion_is_taken_from_the_mean_before_the_gate():
    e = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.8, 2.4, 1.2, 5.0])
    # e0 = 1.0 over cycles 2 to 6; cycles 7 to 9 move by 0.8, 1.4 and 0.2
    assert measure.gate_excursion_ps(e, 7) == pytest.approx(1.4)
    assert measure.gate_excursion_ps(-e, 7) == pytest.approx(1.4)


def test_gate_excursion_ignores_cycles_outside_its_span():
    e = np.array([9.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.5, 1.0, 1.0, -7.0])
    assert measure.gate_excursion_ps(e, 6) == pytest.approx(0.5)
    # one cycle more after the gate reaches the -7 ps
    assert measure.gate_excursion_ps(e, 6, after=3) == pytest.approx(8.0)
    # two gated cycles reach one cycle further
    assert measure.gate_excursion_ps(e, 6, gated=2) == pytest.approx(8.0)


def test_gate_excursion_picks_the_largest_either_way():
    up = np.array([0.0] * 5 + [0.3, -2.0, 0.1])
    down = np.array([0.0] * 5 + [-2.0, 0.3, 0.1])
    assert measure.gate_excursion_ps(up, 5) == measure.gate_excursion_ps(down, 5) == pytest.approx(2.0)


@pytest.mark.parametrize("e, gate, gated", [(np.zeros(8), 4, 1), (np.zeros(8), 6, 1), (np.zeros(8), 5, 2),
                                            (np.zeros(8), 2.5, 1), ([], 0, 1), (np.zeros(8), 5, 0),
                                            ([0.0] * 5 + [np.nan, 0.0, 0.0], 5, 1)])
def test_gate_excursion_needs_its_cycles(e, gate, gated):
    with pytest.raises(MeasureError):
        measure.gate_excursion_ps(e, gate, gated)


# capacitance at the carrier

CARRIER = 3.2e9


def carrier_record(farads, ohms=None, cycles=8, samples=64):
    time = np.arange(cycles * samples) / (samples * CARRIER)
    pin = 1.2 + 0.15 * np.sin(2 * np.pi * CARRIER * time)
    current = farads * 0.15 * 2 * np.pi * CARRIER * np.cos(2 * np.pi * CARRIER * time)
    if ohms is not None:
        current = current + (pin - 1.2) / ohms
    return time, current, pin


def test_carrier_capacitance_of_a_capacitor():
    time, current, pin = carrier_record(70e-15)
    assert measure.carrier_capacitance(time, current, pin, CARRIER) == pytest.approx(70e-15, rel=1e-3)


def test_carrier_capacitance_leaves_a_parallel_resistor_out_and_keeps_the_sign():
    time, current, pin = carrier_record(25e-15, ohms=2e3)
    assert measure.carrier_capacitance(time, current, pin, CARRIER) == pytest.approx(25e-15, rel=1e-3)
    assert measure.carrier_capacitance(time, -current, pin, CARRIER) == pytest.approx(-25e-15, rel=1e-3)


def test_carrier_capacitance_fails_on_a_still_pin_or_a_garbled_record():
    time, current, pin = carrier_record(70e-15)
    with pytest.raises(MeasureError):
        measure.carrier_capacitance(time, current, np.full_like(pin, 1.2), CARRIER)
    with pytest.raises(MeasureError):
        measure.carrier_capacitance(time, current[:-1], pin, CARRIER)
    with pytest.raises(MeasureError):
        measure.carrier_capacitance(time[::-1], current, pin, CARRIER)
    with pytest.raises(MeasureError):
        measure.carrier_capacitance(time, current, pin, 0.0)
