#!/usr/bin/env python3
"""Charge pump bench on slow records: precharge to vmid and the trip points of the vctl flags."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import spice  # noqa: E402
from model.measure import MeasureError, crossings, mean_between  # noqa: E402
import cp  # noqa: E402

STEP = 20e-9

PRE_START = 0.3
PRE_AT = 50e-9
PRE_STOP = 1.0e-6
PRE_BAND = 5e-3
VMID_WINDOW = 100e-9
RAMP_MARGIN = 0.25
RAMP_TIME = 10e-6
RAMP_HOLD = 2e-6
RAMP_OHM = 100e3


def settle_time(time, vctl, start, target, band):
    """Time from start until vctl enters target +- band for good.

    The entry is interpolated between the last sample outside the band and the next one, so
    that the figure does not move with the time step.
    """
    time = np.asarray(time, dtype=float)
    vctl = np.asarray(vctl, dtype=float)
    if time.ndim != 1 or time.size < 2 or vctl.shape != time.shape or not np.all(np.isfinite(vctl)):
        raise MeasureError(f"{time.size} time samples against {vctl.size} vctl values")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.4g} s is outside the record")
    error = np.abs(vctl - target)
    late = np.flatnonzero((error > band) & (time >= start))
    if late.size == 0:
        return 0.0
    last = late[-1]
    if last == time.size - 1:
        raise MeasureError("vctl never settles within the band")
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def trip(time, vctl, flag, vdd, edge, after, before, name="flag"):
    """vctl at the one crossing of a flag through vdd/2 in the given direction between two times."""
    times = crossings(time, flag, vdd / 2, edge)
    times = times[(times > after) & (times < before)]
    if times.size != 1:
        raise MeasureError(f"{name}: {times.size} {edge} crossings between {after:.3g} and {before:.3g} s")
    return float(np.interp(times[0], time, vctl))


def pre_run(header, netlist, vdd, start, name):
    """vmid, and the precharge's settling time, or the MeasureError of a vctl that never settles."""
    controls = {"pre": f"pwl(0 0 {PRE_AT:.4g} 0 {PRE_AT + cp.EDGE:.4g} {vdd})", "ifine": vdd}
    vectors = ["v(vctl)", "v(vmid)"]
    text = cp.deck(f"precharge from {start:.3g} V", header, netlist, vdd, controls, start,
                   cp.transient(STEP, PRE_STOP, vectors, f"{name}.data"))
    waves = cp.simulate(name, text, vectors)

    # vmid rings by a few tenths of a mV on a high-impedance node, so it is read as a mean
    vmid = mean_between(waves["time"], waves["v(vmid)"], PRE_STOP - VMID_WINDOW, PRE_STOP)
    try:
        return vmid, settle_time(waves["time"], waves["v(vctl)"], PRE_AT + cp.EDGE / 2, vmid, PRE_BAND)
    except MeasureError as error:
        return vmid, MeasureError(f"{error}, {1e3 * (waves['v(vctl)'][-1] - vmid):+.1f} mV from vmid at "
                                  f"{PRE_STOP * 1e9:.0f} ns")


def ramp_run(header, netlist, vdd):
    low, high = RAMP_MARGIN, vdd - RAMP_MARGIN
    top = RAMP_HOLD + RAMP_TIME
    fall = top + RAMP_HOLD
    stop = fall + RAMP_TIME + RAMP_HOLD
    ramp = f"pwl(0 {low} {RAMP_HOLD:.4g} {low} {top:.4g} {high:.4g} {fall:.4g} {high:.4g} {fall + RAMP_TIME:.4g} {low})"
    controls = {"ifine": vdd, "extra": [f"vramp ramp 0 {ramp}", f"rramp ramp vctl {RAMP_OHM:.4g}"]}
    vectors = ["v(vctl)", "v(win_lo)", "v(win_hi)", "v(edge)"]
    text = cp.deck("vctl ramp for the window trip points", header, netlist, vdd, controls, low,
                   cp.transient(STEP, stop, vectors, "cp_ramp.data"))
    waves = cp.simulate("cp_ramp", text, vectors)

    def at_flag(flag, edge, window):
        return trip(waves["time"], waves["v(vctl)"], waves[f"v({flag})"], vdd, edge, *window, name=flag)

    rise, fall_window = (RAMP_HOLD, top + RAMP_HOLD / 2), (fall, stop)
    trips = {}
    for direction, window, sense in [("rise", rise, 1), ("fall", fall_window, -1)]:
        up, down = ("rise", "fall") if sense > 0 else ("fall", "rise")
        trips[f"trip_win_lo_v_{direction}"] = at_flag("win_lo", down, window)
        trips[f"trip_win_hi_v_{direction}"] = at_flag("win_hi", up, window)
        middle = window[0] + RAMP_TIME / 2
        first, second = (window[0], middle), (middle, window[1])
        low_window, high_window = (first, second) if sense > 0 else (second, first)
        trips[f"trip_edge_lo_v_{direction}"] = at_flag("edge", down, low_window)
        trips[f"trip_edge_hi_v_{direction}"] = at_flag("edge", up, high_window)
    return trips


def main():
    header, netlist = (cp.as_file(text, name) for text, name in zip(spice.header(), ["header.sp", "cells.sp"]))
    vdd = spice.corner()["vdd"]

    # REFINE can step the band either way, so vctl may start at either compliance end
    vmid, pre_settle = pre_run(header, netlist, vdd, PRE_START, "cp_pre")
    _, pre_settle_high = pre_run(header, netlist, vdd, vdd - PRE_START, "cp_pre_high")
    trips = ramp_run(header, netlist, vdd)

    spice.figure("vmid_v", vmid)
    settled = {"pre_settle_ns": pre_settle, "pre_settle_high_ns": pre_settle_high}
    for name, value in settled.items():
        if not isinstance(value, MeasureError):
            spice.figure(name, value * 1e9)
    for flag in ["win_lo", "win_hi", "edge_lo", "edge_hi"]:
        rise, fall = trips[f"trip_{flag}_v_rise"], trips[f"trip_{flag}_v_fall"]
        spice.figure(f"trip_{flag}_v", (rise + fall) / 2)
        spice.figure(f"trip_{flag}_v_rise", rise)
        spice.figure(f"trip_{flag}_v_fall", fall)
    failed = [f"{name}: {value}" for name, value in settled.items() if isinstance(value, MeasureError)]
    if failed:
        raise MeasureError(f"precharge: {'; '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"cp_window bench: {error}", file=sys.stderr)
        sys.exit(1)
