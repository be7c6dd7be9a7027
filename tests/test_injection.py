import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import injection  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.spice import SimulationError  # noqa: E402

PS = 1e-12
VDD = 1.2
T0 = 312.5 * PS
STEP = 0.25 * PS


def trapezoid(corners, step=STEP):
    time, value = np.array(corners).T
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def gate_wave(fall_mid, rise_mid, fall_edge, rise_edge, stop):
    """Gate from VDD to 0 and back, linear edges of the given 0 to 100 % times centred on the vdd/2 crossings."""
    return trapezoid([(0.0, VDD), (fall_mid - fall_edge / 2, VDD), (fall_mid + fall_edge / 2, 0.0),
                      (rise_mid - rise_edge / 2, 0.0), (rise_mid + rise_edge / 2, VDD), (stop, VDD)])


def tank(time, shift=lambda t: 0.0 * t, amplitude=lambda t: 0.3 + 0.0 * t):
    """Differential tank voltage whose zero crossings are moved later by shift(t)."""
    return amplitude(time) * np.sin(2 * np.pi * (time - shift(time)) / T0)


# pulse at the switch gate

def test_pulse_figures_known_pulse():
    time, gate = gate_wave(3.2e-9, 3.2e-9 + 30 * PS, 10 * PS, 20 * PS, 9e-9)
    ref = np.where(time > 3.0e-9, VDD, 0.0)
    supply = np.full_like(time, 1e-4)
    figures = injection.pulse_figures({"time": time, "ref": ref, "gate": gate, "supply": supply}, VDD)
    assert figures["width"] == pytest.approx(30 * PS, abs=0.3 * PS)
    assert figures["fall"] == pytest.approx(8 * PS, abs=0.3 * PS)
    assert figures["rise"] == pytest.approx(16 * PS, abs=0.3 * PS)
    assert figures["delay"] == pytest.approx(215 * PS, abs=1 * PS)
    assert figures["power"] == pytest.approx(1.2e-4, rel=1e-3)
    assert figures["bottom"] == pytest.approx(0.0, abs=1e-6)
    assert figures["lag"] == pytest.approx(3.215e-9 - injection.PULSE_FALL, abs=1 * PS)


def test_pulse_figures_rejects_a_runt():
    time, gate = trapezoid([(0.0, VDD), (3.2e-9, VDD), (3.21e-9, 0.8), (3.22e-9, VDD), (9e-9, VDD)])
    columns = {"time": time, "ref": np.where(time > 3.0e-9, VDD, 0.0), "gate": gate, "supply": np.zeros_like(time)}
    with pytest.raises(SimulationError):
        injection.pulse_figures(columns, VDD)


def test_edge_time_picks_the_edge_asked_for():
    time, gate = gate_wave(1e-9, 1.1e-9, 10 * PS, 40 * PS, 2e-9)
    assert injection.edge_time(time, gate, VDD, "fall", 0.0) == pytest.approx(8 * PS, abs=0.3 * PS)
    assert injection.edge_time(time, gate, VDD, "rise", 0.0) == pytest.approx(32 * PS, abs=0.3 * PS)
    with pytest.raises(MeasureError):
        injection.edge_time(time, gate, VDD, "rise", 1.5e-9)


def test_gate_pulse_wants_exactly_one_pulse():
    time, gate = gate_wave(1e-9, 1.03e-9, 10 * PS, 10 * PS, 2e-9)
    start, end = injection.gate_pulse({"time": time, "gate": gate}, VDD)
    assert (start, end) == (pytest.approx(1e-9, abs=0.1 * PS), pytest.approx(1.03e-9, abs=0.1 * PS))
    with pytest.raises(MeasureError):
        injection.gate_pulse({"time": time, "gate": np.full_like(time, VDD)}, VDD)


# the tank against its free run

def test_displacement_pairs_crossings_and_reports_the_floor():
    free = np.arange(40) * T0 / 2
    pulsed = free + np.where(free > 10e-9, 0.7 * PS, 0.0)
    pulsed[3] += 0.01 * PS
    times, shift, floor = injection.displacement(free, pulsed, 10e-9, T0)
    assert shift[-1] == pytest.approx(0.7 * PS)
    assert shift[0] == 0.0
    assert floor == pytest.approx(0.01 * PS)
    assert times.size == 40


def test_displacement_rejects_lost_crossings_and_short_records():
    free = np.arange(40) * T0 / 2
    with pytest.raises(MeasureError):
        injection.displacement(free, free + np.where(free > 4e-9, T0 / 2, 0.0), 4e-9, T0)
    with pytest.raises(MeasureError):
        injection.displacement(free[:3], free[:3], 1e-9, T0)


def test_at_time_means_one_tank_period_and_never_extrapolates():
    times = np.arange(40) * T0 / 2
    values = np.where(np.arange(40) % 2, 2.0, 1.0)
    assert injection.at_time(times, values, 5e-9, T0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        injection.at_time(times, values, times[-1] + 1e-9, T0)


def test_swing_dip_against_the_free_run():
    time = np.arange(0, 8e-9, 0.5 * PS)
    drift = lambda t: 0.3 + 0.01 * t / 1e-9  # noqa: E731  both runs grow alike
    dip = lambda t: drift(t) * (1 - 0.05 * ((t > 2e-9) & (t < 3e-9)))  # noqa: E731
    free = (time, tank(time, amplitude=drift))
    pulsed = (time, tank(time, amplitude=dip))
    assert injection.swing_dip(free, pulsed, 2e-9) == pytest.approx(5.0, abs=0.1)
    assert injection.swing_dip(free, free, 2e-9) == pytest.approx(0.0, abs=1e-9)


def test_swing_dip_needs_half_cycles_after_the_pulse():
    time = np.arange(0, 3e-9, 0.5 * PS)
    run = (time, tank(time))
    with pytest.raises(MeasureError):
        injection.swing_dip(run, run, 2.9e-9)


def test_half_cycle_peaks():
    time = np.arange(0, 2e-9, 0.25 * PS)
    starts, peaks = injection.half_cycle_peaks(time, tank(time))
    assert np.allclose(peaks[1:], 0.3, atol=1e-4)
    assert np.allclose(np.diff(starts), T0 / 2, atol=0.01 * PS)


def test_beta_line_slope_and_offset():
    errors = np.array([-10, 10, 1.5]) * PS
    beta, zero = injection.beta_line(errors, 0.18 * errors + 0.2 * PS)
    assert beta == pytest.approx(0.18)
    assert zero == pytest.approx(0.2 * PS)


def test_beta_line_rejects_a_reversed_sign_and_one_point():
    errors = np.array([-10, 10]) * PS
    with pytest.raises(MeasureError):
        injection.beta_line(errors, -0.18 * errors)
    with pytest.raises(MeasureError):
        injection.beta_line(errors[:1], errors[:1])


# netlist reading

NETLIST = """.subckt cp vdd vss up vctl
XCL vcap vss cap_cmim w=52u l=52u ; loop
XRZ vcap vctl vss rppd w=1u l=11u
XCF vctl vss cap_cmim w=36u l=36u
XCD dump vdd cap_cmim w=1u l=1u
.ends cp
.subckt empty a b
* nothing yet
.ends empty
"""


def test_grounded_caps_of_cp():
    assert injection.grounded_caps(NETLIST, "cp") == ["vcap", "vctl"]
    with pytest.raises(SimulationError):
        injection.grounded_caps(NETLIST, "bias")
    with pytest.raises(SimulationError):
        injection.grounded_caps(NETLIST, "empty")


def test_present_blocks_skips_placeholders():
    assert injection.present_blocks(NETLIST) == {"cp"}


@pytest.mark.parametrize("first, second", [(0.03, 0.08), (0.08, 0.03)])
def test_swing_dip_takes_the_deepest_half_cycle(first, second):
    time = np.arange(0, 8e-9, 0.5 * PS)
    dips = lambda t: 0.3 * (1 - first * ((t > 2.1e-9) & (t < 2.5e-9)) - second * ((t > 4e-9) & (t < 4.4e-9)))  # noqa: E731
    free = (time, tank(time))
    pulsed = (time, tank(time, amplitude=dips))
    assert injection.swing_dip(free, pulsed, 2e-9) == pytest.approx(8.0, abs=0.1)


@pytest.mark.parametrize("early, late", [(0.02, -0.05), (-0.05, 0.02)])
def test_displacement_floor_is_the_largest_either_sign(early, late):
    free = np.arange(40) * T0 / 2
    pulsed = free.copy()
    pulsed[2] += early * PS
    pulsed[5] += late * PS
    assert injection.displacement(free, pulsed, 10e-9, T0)[2] == pytest.approx(0.05 * PS)


# amplitude code and start of the tank runs

def test_dac_levels_follow_the_table_least_significant_first():
    from model import amplitude_code
    corner = {"name": "ss", "vdd": 1.14, "temp": 105, "coil_q": 10}
    value = amplitude_code.code("ss", injection.BAND)
    levels = injection.dac_levels(corner)
    assert len(levels) == 6
    assert sum(1 << bit for bit, level in enumerate(levels) if level == 1.14) == value
    assert all(level in (0, 1.14) for level in levels)


def test_dac_levels_refuse_an_unknown_corner():
    with pytest.raises(SimulationError):
        injection.dac_levels({"name": "xx", "vdd": 1.2, "temp": 27, "coil_q": 11})


def test_tank_lines_hold_the_code_and_start_near_the_swing():
    corner = {"name": "tt", "vdd": 1.2, "temp": 27, "coil_q": 10}
    lines = injection.tank_lines(corner, NETLIST, True)
    assert "xamp vdd 0 outp outn i_osc tail a0 a1 a2 a3 a4 a5 swing_lo swing_mid swing_hi amplitude" in lines
    assert sum(line.startswith("va") for line in lines) == 6
    kick = 0.8 * 0.170 / 10
    assert f".ic v(outp)={1.2 + kick:.4f} v(outn)={1.2 - kick:.4f}" in lines
    assert not any("vint" in line or "ikick" in line for line in lines)
