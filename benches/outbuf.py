#!/usr/bin/env python3
"""Output buffer on the tank's smallest swing: toggling, delay against swing, duty cycle and power."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, spice  # noqa: E402

FREQUENCY = 3.2e9
STEPS_PER_CYCLE = 64
SETTLE_CYCLES = 16
MEASURE_CYCLES = 8
CALIBRATION_CYCLES = 10

# Smallest swing a side (half the differential peak) that the whole tank gives at each corner,
# osc_tune's swing_min_v rounded down to the mV: the least over every band in the runs near either
# compliance end and at vmid, with the amplitude DAC at calibration's code for the band
# (schematic, make corner-tables, doc/runs/corner-tables.txt).
SMALLEST_SWING = {"tt": 0.163, "ss": 0.164, "ff": 0.163, "sc": 0.156, "fh": 0.170}
TOGGLE_SWING = 0.1
SLOPE_SCALES = (0.9, 1.0, 1.1)

# Each side is a sine source behind one coil winding and the capacitance that tunes it to 3.2 GHz,
# in parallel. The buffer then sees the tank's own impedance at the carrier and its harmonics.
# Only the buffer's own load settles in, over about 6 cycles, where a driven tank would take
# about 15 to build up, so a first run of CALIBRATION_CYCLES finds the source amplitude.
TANK_FARADS = 3.3e-12

# clk_out's load in the IP, the 50 fF pin and the wire cw_clkout
LOAD_FARADS = 50e-15 + 8e-15

# Nodes inside the buffer whose swing the bench prints, by figure name: the pairs' outputs, the
# gate of the first push-pull stage, the push-pull outputs and the gate of the first inverter.
PROBES = {
    "pair1": "p1",
    "pair2": "p2",
    "stage1_gate": "gn1",
    "stage1": "q1",
    "stage2": "q2",
    "stage3": "q3",
    "inverter_gate": "gi",
}


# measurements

def whole_cycles(time, diff, start, stop):
    """Rising zero crossings of the tank in the window, at least three."""
    rises = measure.crossings(time, diff, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise measure.MeasureError(f"{rises.size} rising zero crossings of the tank in the window, fewer than 3")
    return rises


def cycle_peak_to_peak(time, diff, wave, start, stop):
    """Mean over whole tank cycles of wave's peak-to-peak, in V."""
    if wave.shape != time.shape or not np.all(np.isfinite(wave)):
        raise measure.MeasureError("the wave does not match the time axis or holds values that are not finite")
    rises = whole_cycles(time, diff, start, stop)
    spans = []
    for first, last in zip(rises[:-1], rises[1:]):
        inside = (time >= first) & (time < last)
        if np.count_nonzero(inside) < 4:
            raise measure.MeasureError("fewer than 4 samples in one tank cycle")
        spans.append(np.ptp(wave[inside]))
    return float(np.mean(spans))


def cycle_swing(time, diff, start, stop):
    """Mean over whole cycles of half the differential peak-to-peak, in V (the swing a side)."""
    return cycle_peak_to_peak(time, diff, diff, start, stop) / 4


def input_capacitance(time, diff, current, pin, start, stop):
    """Capacitance in F that a pin shows at the carrier, from the fundamentals of its voltage and of
    the current into it over whole tank cycles."""
    rises = whole_cycles(time, diff, start, stop)
    inside = (time >= rises[0]) & (time <= rises[-1])
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    return measure.carrier_capacitance(time[inside], current[inside], pin[inside], 1 / period)


def edge_delays(time, diff, out, level, start, stop):
    """Mean delay in s from the tank's differential zero crossings to clk_out's next crossing of level.

    Returns (rising, falling): rising clk_out edges against rising tank crossings, and falling
    against falling.
    """
    delays = []
    for edge in ("rise", "fall"):
        causes = measure.crossings(time, diff, 0.0, edge)
        if causes.size < 3:
            raise measure.MeasureError(f"{causes.size} {edge} crossings of the tank, fewer than 3")
        period = np.median(np.diff(causes))
        causes = causes[(causes >= start) & (causes <= stop - period)]
        effects = measure.crossings(time, out, level, edge)
        if causes.size < 2:
            raise measure.MeasureError(f"{causes.size} {edge} crossings of the tank in the window, fewer than 2")
        index = np.searchsorted(effects, causes, side="right")
        if np.any(index >= effects.size):
            raise measure.MeasureError(f"no {edge} clk_out edge after the tank crossing at {causes[-1]:.6g} s")
        gaps = effects[index] - causes
        if np.any(gaps >= period):
            raise measure.MeasureError(f"a tank {edge} crossing has no clk_out edge within one period")
        delays.append(float(np.mean(gaps)))
    return tuple(delays)


def toggles(time, diff, out, level, start, stop):
    """1 where clk_out rises exactly once in every whole tank cycle of the window, else 0."""
    rises = whole_cycles(time, diff, start, stop)
    edges = measure.crossings(time, out, level, "rise")
    counts = np.diff(np.searchsorted(edges, rises))
    return int(np.all(counts == 1))


def delay_slope(swings, delays):
    """Slope in s per % of swing of the least-squares line, the % taken of the middle swing."""
    swings = np.asarray(swings, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if swings.ndim != 1 or swings.shape != delays.shape or swings.size < 3:
        raise measure.MeasureError("delay_slope takes three or more swings and as many delays")
    if not (np.all(np.isfinite(swings)) and np.all(np.isfinite(delays))) or np.any(swings <= 0):
        raise measure.MeasureError("swings must be positive and every value finite")
    if np.ptp(swings) < 0.01 * np.median(swings):
        raise measure.MeasureError("the swings span less than 1 %, so no slope can be read")
    percent = 100 * swings / np.median(swings)
    return float(np.polyfit(percent, delays, 1)[0])


def worst_slope(rising, falling):
    """The slope of larger magnitude, as a magnitude."""
    return max(abs(rising), abs(falling))


# deck

def deck(header, netlist, vdd, swing, source, stop, step, data):
    """Sources of amplitude source, or where that is None, of the amplitude that a first run finds
    for swing a side at the buffer's own input."""
    phase = {"p": 0, "n": 180}
    period = 1 / FREQUENCY
    settle = CALIBRATION_CYCLES * period
    lines = [
        "* outbuf bench",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd}",
        "",
        "* bias block, with the other outputs into kit diodes",
        f"vbias vddbias 0 {vdd}",
        "xbias vddbias 0 vddbias vmid i_osc i_cml i_cp i_buf bias",
        "xdosc i_osc i_osc 0 0 sg13_lv_nmos w=2u l=1u",
        "xdcml i_cml i_cml 0 0 sg13_lv_nmos w=2u l=1u",
        "xdcp i_cp i_cp 0 0 sg13_lv_nmos w=2u l=1u",
        "",
        "* tank sides behind the coil's windings",
    ]
    for side in "pn":
        lines += [
            f"v{side} s{side} 0 sin({vdd} {source or swing:.6g} {FREQUENCY:g} 0 0 {phase[side]})",
            f"xcoil{side} in{side} s{side} s{side} coil",
            f"ctank{side} in{side} s{side} {TANK_FARADS:g}",
        ]
    lines += [
        "",
        "vsense inp inp_dut 0",
        "xdut vdd 0 inp_dut inn clk_out i_buf outbuf",
        f"cload clk_out 0 {LOAD_FARADS:g}",
        "",
        ".options method=trap",
        ".control",
    ]
    if source is None:
        lines += [
            f"tran {step:g} {settle:g} 0 {step:g}",
            "let tank = v(inp) - v(inn)",
            f"meas tran top max tank from={settle - 2 * period:g} to={settle:g}",
            f"meas tran bottom min tank from={settle - 2 * period:g} to={settle:g}",
            f"let amplitude = {4 * swing * swing:.6g} / (top - bottom)",
            *[f"alter @v{side}[sin] = [ {vdd} $&amplitude {FREQUENCY:g} 0 0 {phase[side]} ]" for side in "pn"],
        ]
    else:
        lines.append(f"let amplitude = {source:.6g}")
    lines += [
        "print amplitude",
        f"tran {step:g} {stop:g} 0 {step:g}",
        *spice.wrdata_lines(data, ["v(inp)", "v(inn)", "v(clk_out)", "i(vsupply)", "i(vsense)",
                                   *[f"v(xdut.{node})" for node in PROBES.values()]]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(header, netlist, vdd, swing, name, source=None):
    period = 1 / FREQUENCY
    start = SETTLE_CYCLES * period
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) * period
    folder = spice.run_folder()
    log = spice.run(deck(header, netlist, vdd, swing, source, stop, period / STEPS_PER_CYCLE, f"{name}.dat"), name)
    amplitude = spice.measures(log).get("amplitude")
    if amplitude is None or not amplitude > 0:
        raise spice.SimulationError(f"{name}: no source amplitude in the log")
    data = spice.read_wrdata(folder / f"{name}.dat", ["inp", "inn", "clk_out", "isupply", "isense", *PROBES])
    data["diff"] = data["inp"] - data["inn"]
    data["start"], data["stop"] = start, min(stop, data["time"][-1])
    data["source"] = amplitude
    return data


def main():
    header, netlist = spice.header()
    corner = spice.corner()
    vdd = corner["vdd"]
    if corner["name"] not in SMALLEST_SWING:
        raise spice.SimulationError(f"no tank swing known for corner {corner['name']}")
    smallest = SMALLEST_SWING[corner["name"]]

    # duty cycle and power at the smallest swing, every mismatch sample
    # Where clk_out does not follow the tank, duty, delay and slope cannot be read. The power and
    # the toggle count still can, so the bench prints them and then fails.
    data = simulate(header, netlist, vdd, smallest, "smallest")
    time, diff, out, start, stop = (data[key] for key in ("time", "diff", "clk_out", "start", "stop"))
    spice.figure("drive_swing_mv", 1e3 * cycle_swing(time, diff, start, stop))

    # tank load and the swing along the chain
    spice.figure("cin_ff", 1e15 * input_capacitance(time, diff, data["isense"], data["inp"], start, stop))
    for probe in PROBES:
        spice.figure(f"{probe}_pp_mv", 1e3 * cycle_peak_to_peak(time, diff, data[probe], start, stop))

    supply = -measure.mean_between(time, data["isupply"], start, stop)
    spice.figure("power_mw", 1e3 * vdd * supply)
    failed = None
    try:
        spice.figure("duty_pct", measure.duty_cycle(time, out, vdd / 2, start, stop))
        rising, falling = edge_delays(time, diff, out, vdd / 2, start, stop)
        spice.figure("delay_ps", 0.5e12 * (rising + falling))
    except measure.MeasureError as error:
        failed = error
        print(f"at the smallest swing: {error}", file=sys.stderr)

    # A mismatch sample stops here. The swing runs below are deterministic and take the time of
    # every sample, so they run once, on the nominal devices.
    if not os.environ.get("SIGNOFF_SEED"):
        if not failed:
            swings, delays = [], []
            for scale in SLOPE_SCALES:
                run = data if scale == 1.0 else simulate(header, netlist, vdd, smallest * scale, f"swing_{scale:g}",
                                                         data["source"] * scale)
                swings.append(cycle_swing(run["time"], run["diff"], run["start"], run["stop"]))
                delays.append(edge_delays(run["time"], run["diff"], run["clk_out"], vdd / 2, run["start"],
                                          run["stop"]))
            rising_slope = delay_slope(swings, [pair[0] for pair in delays])
            falling_slope = delay_slope(swings, [pair[1] for pair in delays])
            spice.figure("delay_slope_ps_pct", 1e12 * worst_slope(rising_slope, falling_slope))

        low = simulate(header, netlist, vdd, TOGGLE_SWING, "toggle", data["source"] * TOGGLE_SWING / smallest)
        spice.figure("toggle_swing_mv", 1e3 * cycle_swing(low["time"], low["diff"], low["start"], low["stop"]))
        spice.figure("toggles_100mv", toggles(low["time"], low["diff"], low["clk_out"], vdd / 2, low["start"],
                                              low["stop"]))
    if failed:
        raise failed


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
