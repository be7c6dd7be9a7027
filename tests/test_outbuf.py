import re
from pathlib import Path

import numpy as np
import pytest

from benches import outbuf
from model.measure import MeasureError

PS = 1e-12
FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
VDD = 1.2


def tank(cycles=12, swing=0.15, step=PERIOD / 1000):
    time = np.arange(0, cycles * PERIOD, step)
    return time, 2 * swing * np.sin(2 * np.pi * FREQUENCY * time)


def clock(time, rise_delay, fall_delay, edge=10 * PS):
    """A clock that rises rise_delay after each rising tank crossing and falls fall_delay after each falling one."""
    phase = np.mod(time, PERIOD)
    high = (phase >= rise_delay) & (phase < PERIOD / 2 + fall_delay)
    level = high.astype(float) * VDD
    kernel = np.ones(max(int(edge / (time[1] - time[0])), 1))
    return np.convolve(level, kernel / kernel.size, mode="same")


# swing

def test_cycle_swing_is_half_the_differential_peak():
    time, diff = tank(swing=0.137)
    assert outbuf.cycle_swing(time, diff, 2 * PERIOD, 10 * PERIOD) == pytest.approx(0.137, rel=1e-3)


def test_cycle_swing_fails_without_cycles():
    time, diff = tank()
    with pytest.raises(MeasureError):
        outbuf.cycle_swing(time, np.full_like(diff, 0.1), 0, time[-1])


def test_cycle_peak_to_peak_reads_a_node_over_whole_cycles():
    time, diff = tank()
    node = 0.9 + 0.2 * np.sin(2 * np.pi * FREQUENCY * time + 1.0)
    assert outbuf.cycle_peak_to_peak(time, diff, node, 2 * PERIOD, 10 * PERIOD) == pytest.approx(0.4, rel=1e-3)


def test_cycle_peak_to_peak_ignores_what_lies_outside_the_window():
    time, diff = tank()
    node = np.where(time < PERIOD, 1.0, 0.0) + 0.05 * np.sin(2 * np.pi * FREQUENCY * time)
    assert outbuf.cycle_peak_to_peak(time, diff, node, 2 * PERIOD, 10 * PERIOD) == pytest.approx(0.1, rel=1e-3)


def test_cycle_peak_to_peak_fails_on_garbled_input():
    time, diff = tank()
    with pytest.raises(MeasureError):
        outbuf.cycle_peak_to_peak(time, diff, diff[:-5], 2 * PERIOD, 10 * PERIOD)
    node = diff.copy()
    node[100] = np.nan
    with pytest.raises(MeasureError):
        outbuf.cycle_peak_to_peak(time, diff, node, 2 * PERIOD, 10 * PERIOD)
    with pytest.raises(MeasureError):
        outbuf.cycle_peak_to_peak(time, np.full_like(diff, 0.1), diff, 0, time[-1])


# input capacitance

def pin(time, farads, ohms=None):
    """A tank pin at 0.9 V with 0.15 V a side, and the current into farads (and ohms, if given) to ground."""
    voltage = 0.9 + 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    current = farads * 0.15 * 2 * np.pi * FREQUENCY * np.cos(2 * np.pi * FREQUENCY * time)
    if ohms:
        current = current + (voltage - 0.9) / ohms
    return voltage, current


def test_input_capacitance_of_a_capacitor():
    time, diff = tank()
    voltage, current = pin(time, 70e-15)
    assert outbuf.input_capacitance(time, diff, current, voltage, 2 * PERIOD, 10 * PERIOD) == \
        pytest.approx(70e-15, rel=1e-3)


def test_input_capacitance_leaves_the_resistive_part_out():
    time, diff = tank()
    voltage, current = pin(time, 35e-15, ohms=2e3)
    assert outbuf.input_capacitance(time, diff, current, voltage, 2 * PERIOD, 10 * PERIOD) == \
        pytest.approx(35e-15, rel=1e-3)


def test_input_capacitance_keeps_the_sign_of_the_current():
    time, diff = tank()
    voltage, current = pin(time, 70e-15)
    assert outbuf.input_capacitance(time, diff, -current, voltage, 2 * PERIOD, 10 * PERIOD) == \
        pytest.approx(-70e-15, rel=1e-3)


def test_input_capacitance_fails_on_a_still_pin_or_no_cycles():
    time, diff = tank()
    voltage, current = pin(time, 70e-15)
    with pytest.raises(MeasureError):
        outbuf.input_capacitance(time, diff, current, np.full_like(time, 0.9), 2 * PERIOD, 10 * PERIOD)
    with pytest.raises(MeasureError):
        outbuf.input_capacitance(time, np.full_like(diff, 0.1), current, voltage, 0, time[-1])


# delays

def test_edge_delays_keep_rising_and_falling_apart():
    time, diff = tank()
    out = clock(time, 40 * PS, 55 * PS)
    rising, falling = outbuf.edge_delays(time, diff, out, VDD / 2, 2 * PERIOD, 11 * PERIOD)
    assert rising == pytest.approx(40 * PS, abs=1 * PS)
    assert falling == pytest.approx(55 * PS, abs=1 * PS)


def test_edge_delays_of_an_inverted_clock_are_half_a_period_longer():
    time, diff = tank()
    out = clock(time, 40 * PS, 40 * PS)
    rising, falling = outbuf.edge_delays(time, -diff, out, VDD / 2, 2 * PERIOD, 11 * PERIOD)
    assert rising == pytest.approx(40 * PS + PERIOD / 2, abs=1 * PS)
    assert falling == pytest.approx(40 * PS + PERIOD / 2, abs=1 * PS)


def test_edge_delays_fail_on_a_stuck_output():
    time, diff = tank()
    with pytest.raises(MeasureError):
        outbuf.edge_delays(time, diff, np.full_like(time, VDD), VDD / 2, 2 * PERIOD, 11 * PERIOD)


# toggling

def test_toggles_on_a_clock_that_follows_every_cycle():
    time, diff = tank()
    assert outbuf.toggles(time, diff, clock(time, 40 * PS, 40 * PS), VDD / 2, 2 * PERIOD, 11 * PERIOD) == 1


def test_toggles_is_zero_for_a_stuck_or_halved_clock():
    time, diff = tank()
    assert outbuf.toggles(time, diff, np.zeros_like(time), VDD / 2, 2 * PERIOD, 11 * PERIOD) == 0
    halved = VDD * (np.mod(time, 2 * PERIOD) < PERIOD)
    assert outbuf.toggles(time, diff, halved, VDD / 2, 2 * PERIOD, 11 * PERIOD) == 0


# slope

def test_delay_slope_reads_ps_per_percent_of_the_middle_swing():
    swings = [0.09, 0.10, 0.11]
    delays = [50.2 * PS, 50.0 * PS, 49.8 * PS]
    assert outbuf.delay_slope(swings, delays) == pytest.approx(-0.02 * PS)


def test_delay_slope_keeps_its_sign():
    assert outbuf.delay_slope([0.09, 0.10, 0.11], [49.0 * PS, 50.0 * PS, 51.0 * PS]) == pytest.approx(0.1 * PS)


def test_delay_slope_fails_on_missing_or_flat_input():
    with pytest.raises(MeasureError):
        outbuf.delay_slope([0.1, 0.11], [1 * PS, 2 * PS])
    with pytest.raises(MeasureError):
        outbuf.delay_slope([0.1, 0.1, 0.1], [1 * PS, 2 * PS, 3 * PS])
    with pytest.raises(MeasureError):
        outbuf.delay_slope([0.09, 0.1, 0.11], [1 * PS, np.nan, 3 * PS])


def test_worst_slope_takes_the_larger_magnitude_in_either_order():
    assert outbuf.worst_slope(0.01, -0.04) == pytest.approx(0.04)
    assert outbuf.worst_slope(-0.04, 0.01) == pytest.approx(0.04)
    assert outbuf.worst_slope(0.03, 0.02) == pytest.approx(0.03)
    assert outbuf.worst_slope(0.02, 0.03) == pytest.approx(0.03)


# the smallest swing against the corner-table runs it was copied from

def recorded_least_swings():
    """swing_min_v and the exit code of each corner in doc/runs/corner-tables.txt."""
    text = (Path(__file__).resolve().parent.parent / "doc" / "runs" / "corner-tables.txt").read_text()
    found = {}
    for corner, body in re.findall(r"^(\w+):\n((?:  .*\n)+)", text, re.M):
        swing = re.search(r"^  swing_min_v = (\S+)$", body, re.M)
        ended = re.search(r"^  exit (\d+)\b", body, re.M)
        found[corner] = (float(swing.group(1)) if swing else None, int(ended.group(1)) if ended else None)
    return found


def test_smallest_swing_is_the_recorded_least_swing_rounded_down():
    recorded = recorded_least_swings()
    assert sorted(outbuf.SMALLEST_SWING) == ["ff", "fh", "sc", "ss", "tt"]
    for corner, swing in outbuf.SMALLEST_SWING.items():
        least, ended = recorded[corner]
        assert ended == 0
        assert 0 <= least - swing < 1e-3


# probes

def test_every_probe_is_a_node_of_the_buffer():
    text = (Path(__file__).resolve().parent.parent / "blocks" / "outbuf.spice").read_text()
    body = text[text.index(".subckt outbuf"):text.index(".ends outbuf")]
    nodes = {word for line in body.splitlines() if line[:1].upper() in "XRCM" for word in line.split(";")[0].split()[1:]}
    assert set(outbuf.PROBES.values()) <= nodes
