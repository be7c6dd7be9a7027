"""Edge, jitter and step-response measurements on simulated waveforms."""

import numpy as np

PS = 1e-12
EDGES = ("rise", "fall", "both")
SENSES = ("max", "min")


class MeasureError(ValueError):
    pass


# input checks

def _series(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a series of numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} holds {array.size} values, fewer than {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds values that are not finite")
    return array


def _increasing(values, name, minimum=1):
    array = _series(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _count(value, name, minimum):
    try:
        whole = int(value) == value and value >= minimum
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole:
        raise MeasureError(f"{name} must be a whole number of at least {minimum}, not {value!r}")
    return int(value)


def _stepped(e, step_index, before=0):
    """e and the index of its first sample after the step, with at least before samples ahead of it."""
    e = _series(e, "e", before + 1)
    step_index = _count(step_index, "step_index", before)
    if step_index >= e.size:
        raise MeasureError(f"step_index {step_index} leaves no sample after the step in {e.size}")
    return e, step_index


# edges

def _window(edges, start, stop):
    low = -np.inf if start is None else start
    high = np.inf if stop is None else stop
    return edges[(edges >= low) & (edges <= high)]


def _nearest(edges, times):
    """The edge nearest each of times."""
    index = np.searchsorted(edges, times)
    below = edges[np.maximum(index - 1, 0)]
    above = edges[np.minimum(index, edges.size - 1)]
    return np.where(np.abs(times - below) <= np.abs(above - times), below, above)


def _line(edges):
    """Slope and intercept of the least-squares line of edge times against their index."""
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges - edges[0], 1)
    return slope, edges[0] + intercept


def _circular_mean(offsets, period):
    angle = 2 * np.pi * offsets / period
    return np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi)


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, interpolated linearly between samples."""
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    time = _increasing(time, "time", 2)
    value = _series(value, "value", 2)
    if value.size != time.size:
        raise MeasureError(f"{time.size} time samples against {value.size} values")
    level = _series([level], "level")[0]

    high = value >= level
    rising = ~high[:-1] & high[1:]
    falling = high[:-1] & ~high[1:]
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]

    index = np.flatnonzero(chosen)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency in Hz of the rising crossings within start to stop."""
    edges = _window(crossings(time, value, level, "rise"), start, stop)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings in the window, fewer than 3")
    return 1.0 / _line(edges)[0]


def duty_cycle(time, value, level, start, stop):
    """Duty cycle in percent, the mean over the whole periods within start to stop."""
    rises = _window(crossings(time, value, level, "rise"), start, stop)
    if rises.size < 3:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole periods in the window, fewer than 2")
    falls = crossings(time, value, level, "fall")

    # high and low alternate, so exactly one fall follows each rise before the next
    after = falls[np.searchsorted(falls, rises[:-1], side="right")]
    return 100.0 * float(np.mean((after - rises[:-1]) / np.diff(rises)))


def mean_between(time, value, start, stop):
    """Time-weighted mean of value from start to stop, the ends interpolated.

    A node that ripples is read over whole cycles of its ripple, never as one sample.
    """
    time = _increasing(time, "time", 2)
    value = _series(value, "value", 2)
    if value.size != time.size:
        raise MeasureError(f"{time.size} time samples against {value.size} values")
    start, stop = _series([start, stop], "start and stop", 2)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s is empty or outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


def carrier_capacitance(time, current, pin, frequency):
    """Capacitance in F that a pin shows at frequency, from the fundamentals of its voltage and of the current into it."""
    time = _increasing(time, "time", 2)
    current = _series(current, "current", 2)
    pin = _series(pin, "pin", 2)
    if not current.size == pin.size == time.size:
        raise MeasureError(f"{time.size} time samples against {current.size} currents and {pin.size} voltages")
    if not frequency > 0:
        raise MeasureError(f"frequency {frequency} is not positive")
    phasor = np.exp(-2j * np.pi * frequency * time)
    weight = np.gradient(time)
    voltage = np.sum((pin - pin.mean()) * phasor * weight)
    if not abs(voltage) > 1e-6 * (time[-1] - time[0]):
        raise MeasureError("the pin does not swing at the carrier, so no capacitance can be read")
    admittance = np.sum((current - current.mean()) * phasor * weight) / voltage
    return float(admittance.imag / (2 * np.pi * frequency))


def divides_by(edges, frequency, ratio, tolerance=0.1):
    """True when there are at least two edges and each lies ratio input periods after the last.

    A divider that stops or skips gives False, not an error.
    """
    edges = _series(edges, "edges", 0)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not strictly increasing")
    frequency, ratio, tolerance = _series([frequency, ratio, tolerance], "frequency, ratio and tolerance", 3)
    if min(frequency, ratio, tolerance) <= 0:
        raise MeasureError("frequency, ratio and tolerance must be positive")
    spacing = np.diff(edges) * frequency
    return bool(spacing.size >= 1 and np.all(np.abs(spacing - ratio) < tolerance))


# locked loop

def edge_difference(ref_edges, div_edges, window_cycles=10):
    """div16's rising edge nearest each of the last window_cycles reference edges, less that edge, in s."""
    window_cycles = _count(window_cycles, "window_cycles", 2)
    ref = _increasing(ref_edges, "ref_edges", window_cycles)[-window_cycles:]
    div = _increasing(div_edges, "div_edges", 1)

    difference = _nearest(div, ref) - ref
    half = np.median(np.diff(ref)) / 2
    lost = np.flatnonzero(np.abs(difference) > half)
    if lost.size:
        raise MeasureError(f"no div16 edge within half a reference period of the reference edge at "
                           f"{ref[lost[0]]:.6g} s")
    return difference


def lock_drift_ps(ref_edges, div_edges, window_cycles=10):
    """Peak-to-peak of div16's edge minus the reference edge over the window, in ps."""
    return float(np.ptp(edge_difference(ref_edges, div_edges, window_cycles))) / PS


def _cycle_errors(ref, clk, window_cycles, per_cycle, kind):
    """Time-interval error of one kind of clk_out edge, in s, a row for each reference cycle of the window.

    The error is taken against one line fitted to every edge of that kind in the window.
    """
    # Cycle bounds are moved from the reference edges to midway between clk_out edges. An edge
    # that sits close to a reference edge would otherwise change cycles with a fraction of a ps.
    spacing = np.mean(np.diff(ref)) / per_cycle
    inside = clk[(clk >= ref[0]) & (clk < ref[-1])]
    if inside.size == 0:
        raise MeasureError(f"no {kind} clk_out edge in the window")
    owner = np.searchsorted(ref, inside, side="right") - 1
    bounds = ref + _circular_mean(inside - ref[owner], spacing) - spacing / 2

    counts = np.diff(np.searchsorted(clk, bounds))
    if np.any(counts != per_cycle):
        raise MeasureError(f"{kind} clk_out edges per reference cycle are {counts.tolist()}, not {per_cycle}")

    first = np.searchsorted(clk, bounds[0])
    edges = clk[first:first + per_cycle * window_cycles]
    slope, intercept = _line(edges)
    error = edges - (intercept + slope * np.arange(edges.size))
    return error.reshape(window_cycles, per_cycle)


def tie_dj_pp_ps(ref_edges, clk_edges, window_cycles=10, per_cycle=16, falling_edges=None):
    """Largest peak-to-peak time-interval error of one reference cycle's clk_out edges, in ps.

    clk_edges are the rising edges. With falling_edges, each cycle's peak-to-peak is taken over
    its rising and falling edges together, each kind against its own line, so that a steady
    duty-cycle offset is left to the duty row. Without them, rising edges alone are judged.
    """
    window_cycles = _count(window_cycles, "window_cycles", 1)
    per_cycle = _count(per_cycle, "per_cycle", 2)
    ref = _increasing(ref_edges, "ref_edges", window_cycles + 1)[-window_cycles - 1:]
    errors = [_cycle_errors(ref, _increasing(clk_edges, "clk_edges", 1), window_cycles, per_cycle, "rising")]
    if falling_edges is not None:
        falling = _increasing(falling_edges, "falling_edges", 1)
        errors.append(_cycle_errors(ref, falling, window_cycles, per_cycle, "falling"))
    spans = np.ptp(np.hstack(errors), axis=1)
    return worst(spans, "max") / PS


# step response

def _mid_cycle_offsets(starts, period, clk, per_cycle):
    """The clk_out edge nearest the middle of each cycle, less that cycle's start on the grid, in s.

    A clk_out locked near half a spacing off the grid has its nearest edge a little more than half
    a spacing from the middle whenever the tank's own spacing varies within the cycle, so an edge
    counts as missing only beyond three quarters of a spacing.
    """
    spacing = period / per_cycle
    middle = starts + period / 2
    edge = _nearest(clk, middle)
    lost = np.flatnonzero(np.abs(edge - middle) > 0.75 * spacing)
    if lost.size:
        raise MeasureError(f"no clk_out edge near the middle of reference cycle {lost[0]}")
    return edge - starts


def _off_grid(offsets, phase, spacing):
    """Offsets less the grid point nearest the held phase, so that an error up to half a spacing keeps its sign."""
    return offsets - phase - np.round((offsets - phase) / spacing) * spacing


def locked_phase(ref_edges, clk_edges, window_cycles=10, per_cycle=16):
    """clk_out's phase against the reference grid in lock, in s within one clk_out period.

    It is the circular mean, over the last window_cycles reference cycles, of the clk_out edge
    nearest each cycle's middle less that cycle's reference edge.
    """
    window_cycles = _count(window_cycles, "window_cycles", 2)
    per_cycle = _count(per_cycle, "per_cycle", 1)
    ref = _increasing(ref_edges, "ref_edges", window_cycles + 1)[-window_cycles - 1:]
    clk = _increasing(clk_edges, "clk_edges", 1)
    period = np.median(np.diff(ref))
    offsets = _mid_cycle_offsets(ref[:-1], period, clk, per_cycle)
    return float(_circular_mean(offsets, period / per_cycle))


def grid_errors_ps(ref_edges, clk_edges, phase, per_cycle=16):
    """e[n] in ps for every whole reference cycle n of the record.

    e[n] is the clk_out edge nearest the middle of cycle n minus its ideal time, the reference
    edge of cycle n plus phase plus whole clk_out periods. ref_edges are the edges as driven, so
    a reference that steps carries the grid with it. phase comes from a run in lock (locked_phase),
    never from the record itself, so a clk_out that stops short of the stepped grid keeps its error.
    """
    ref = _increasing(ref_edges, "ref_edges", 2)
    clk = _increasing(clk_edges, "clk_edges", 1)
    per_cycle = _count(per_cycle, "per_cycle", 1)
    phase = _series([phase], "phase")[0]
    period = np.median(np.diff(ref))
    offsets = _mid_cycle_offsets(ref[:-1], period, clk, per_cycle)
    return _off_grid(offsets, phase, period / per_cycle) / PS


def phase_error_series(ref_edges, clk_edges, step_index, step_ps, per_cycle=16):
    """e[n] in ps for every whole reference cycle n of a record whose step falls inside it.

    e[n] is the clk_out edge nearest the middle of cycle n minus its ideal time on the stepped
    grid, less the mean before the step. The grid is the line through the reference edges before
    step_index, divided by per_cycle and moved by step_ps from cycle step_index on, so the edges
    passed from step_index on may be the stepped ones or the nominal ones.
    """
    ref = _increasing(ref_edges, "ref_edges", 4)
    clk = _increasing(clk_edges, "clk_edges", 1)
    step_index = _count(step_index, "step_index", 2)
    per_cycle = _count(per_cycle, "per_cycle", 1)
    cycles = ref.size - 1
    if step_index >= cycles:
        raise MeasureError(f"step_index {step_index} leaves no whole cycle after the step in {cycles}")
    step = _series([step_ps], "step_ps")[0] * PS

    period, origin = _line(ref[:step_index])
    n = np.arange(cycles)
    start = origin + period * n + np.where(n >= step_index, step, 0.0)
    spacing = period / per_cycle
    offset = _mid_cycle_offsets(start, period, clk, per_cycle)

    # Grid points are counted from the phase held before the step, not taken as the nearest one.
    # A clk_out phase near half a spacing off the grid would otherwise wrap by a whole spacing.
    error = _off_grid(offset, _circular_mean(offset[:step_index], spacing), spacing)
    return (error - error[:step_index].mean()) / PS


def peak_error_ps(e, step_index):
    """Largest |e| after the step."""
    e, step_index = _stepped(e, step_index)
    return worst(np.abs(e[step_index:]), "max")


def settling_time(e, times, step_index, band_ps=2.0):
    """Time from the step until |e| stays within band_ps, in the units of times.

    The last sample outside the band and the first one inside are joined by a straight line.
    """
    e, step_index = _stepped(e, step_index)
    times = _increasing(times, "times", e.size)
    if times.size != e.size:
        raise MeasureError(f"{times.size} times against {e.size} samples of e")
    band = _series([band_ps], "band_ps")[0]
    if band <= 0:
        raise MeasureError(f"band_ps must be positive, not {band}")

    outside = step_index + np.flatnonzero(np.abs(e[step_index:]) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == e.size - 1:
        raise MeasureError(f"e is still outside +-{band} ps at the end of the record")

    target = np.copysign(band, e[last])
    fraction = (e[last] - target) / (e[last] - e[last + 1])
    settled = times[last] + fraction * (times[last + 1] - times[last])
    return float(settled - times[step_index])


def is_void(e, step_index, span_ps=0.5):
    """True when e spans more than span_ps over its samples before step_index.

    For a record that starts with the step, those are the lock-point run's last cycles, taken
    against the same locked phase and placed ahead of the step record's samples.
    """
    e, step_index = _stepped(e, step_index, 2)
    return bool(np.ptp(e[:step_index]) > span_ps)


def gate_excursion_ps(e, gate_index, gated=1, before=5, after=2):
    """Largest |e - e0| over the gated cycles (gated of them from gate_index) and the after cycles that follow.

    e0 is the mean e of the before cycles ahead of the first gated one, so an offset of the
    locked phase does not count, only what the missing pulses and the pump after them move.
    """
    e = _series(e, "e")
    gated = _count(gated, "gated", 1)
    before, after = _count(before, "before", 1), _count(after, "after", 0)
    last = gate_index + gated - 1 + after if int(gate_index) == gate_index else None
    if last is None or not before <= gate_index or last >= e.size:
        raise MeasureError(f"a gate at cycle {gate_index} needs {before} cycles before it and {gated - 1 + after} "
                           f"after within the {e.size} cycles of e")
    gate_index = int(gate_index)
    e0 = e[gate_index - before:gate_index].mean()
    return float(np.max(np.abs(e[gate_index:last + 1] - e0)))


# comparisons

def agreement_pct(model, transistors):
    """100 x |model - transistors| / |transistors|."""
    model, transistors = _series([model, transistors], "model and transistors")
    if transistors == 0:
        raise MeasureError("the transistor figure is zero, so no relative agreement exists")
    return float(100.0 * abs(model - transistors) / abs(transistors))


def worst(values, sense):
    """The largest ("max") or least ("min") of values."""
    if sense not in SENSES:
        raise MeasureError(f"sense must be one of {', '.join(SENSES)}, not {sense!r}")
    array = _series(values, "values")
    return float(array.max() if sense == "max" else array.min())
