#!/usr/bin/env python3
"""Charge pump bench: pump steps, balance, proportional step, precharge, window trip points and power."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402
from model.measure import MeasureError, crossings  # noqa: E402

BENCH_CURRENT = 10e-6
VMID_SOURCE_OHM = 600e3
EDGE = 60e-12
WIDTH = 2.5e-9
PERIOD = 5e-9
PULSES = 6
QUIET = (30e-9, 130e-9)
TRAIN_UP = 140e-9
TRAIN_DN = 180e-9
STEP_STOP = 215e-9
PRE_AT = 50e-9
PRE_STOP = 1.0e-6
PRE_BAND = 5e-3
RAMP_MARGIN = 0.25
RAMP_TIME = 10e-6
RAMP_HOLD = 2e-6
RAMP_OHM = 100e3
STEP_VECTORS = ["v(vctl)", "v(xcp.vcap)", "i(vvddcp)"]


def as_file(text, name):
    """signoff hands over a file name or the text itself: return a file name either way."""
    if "\n" not in text and Path(text).is_file():
        return str(Path(text).resolve())
    path = spice.run_folder() / name
    path.write_text(text)
    return str(path)


def bias_lines(netlist):
    if ".subckt bias " in netlist.lower():
        return """
* bias block, unused outputs into kit diodes
xbias vddbias 0 vddbias vmid i_osc i_cml i_cp i_buf bias
xdosc i_osc i_osc 0 0 sg13_lv_nmos w=2u l=1u
xdcml i_cml i_cml 0 0 sg13_lv_nmos w=2u l=1u
xdbuf i_buf i_buf 0 0 sg13_lv_nmos w=2u l=1u
"""
    return f"""
* bench current through a kit PMOS mirror, vmid from a divider of the bias block's impedance
iref pref 0 {BENCH_CURRENT}
xmref pref pref vddbias vddbias sg13_lv_pmos w=4u l=2u
xmout i_cp pref vddbias vddbias sg13_lv_pmos w=4u l=2u
rmid1 vddbias vmid {VMID_SOURCE_OHM:.4g}
rmid2 vmid 0 {VMID_SOURCE_OHM:.4g}
"""


def load_lines(netlist):
    if ".subckt osc_core " in netlist.lower():
        return """
* oscillator core as the load on vctl: tank nodes at vdd as through the coil, no tail current
xosc vddload 0 vddload vddload vctl 0 osc_core
"""
    return """
* varactor estimate: two kit MOS varactors with their gates on the tank at vdd
xvar1 vctl vddload vctl 0 sg13_lv_nmos w=2u l=0.2u ng=2 m=60 rfmode=1
xvar2 vctl vddload vctl 0 sg13_lv_nmos w=2u l=0.2u ng=2 m=60 rfmode=1
"""


def source(name, node, value):
    """A control input behind 50 ohm: a level, or a PULSE/PWL specification."""
    return [f"v{name} {node}_src 0 {value}", f"r{name} {node}_src {node} 50"]


def pulse_train(vdd, start, count):
    return f"pulse(0 {vdd} {start:.6g} {EDGE:.3g} {EDGE:.3g} {WIDTH - EDGE:.6g} {PERIOD:.3g} {count})"


def deck(title, header, netlist, vdd, controls, initial, stop, step, vectors, data):
    lines = [
        f"* cp bench: {title}",
        f".include {header}",
        f".include {netlist}",
        ".options method=trap",
        "",
        "* supplies, one a block",
        "vvddcp vddcp 0 {vdd}",
        "vvddbias vddbias 0 {vdd}",
        "vvddload vddload 0 {vdd}",
        bias_lines(Path(netlist).read_text()),
        "* controls",
    ]
    for name in ["up", "dn", "ifine", "prop", "pre"]:
        lines += source(name, name, controls.get(name, 0))
    lines += controls.get("extra", [])
    lines += [
        "",
        "* charge pump and its loads",
        "xcp vddcp 0 up dn ifine prop pre vmid i_cp vctl win_lo win_hi edge cp",
        load_lines(Path(netlist).read_text()),
        "* flag inputs of ctrl's synchronisers: one kit flip-flop D pin each",
        "cwin_lo win_lo 0 2f",
        "cwin_hi win_hi 0 2f",
        "cedge edge 0 2f",
        "",
    ]
    if initial is not None:
        lines.append(f".ic v(vctl)={initial:.6g} v(xcp.vcap)={initial:.6g}")
    lines += [
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        ".control",
        "run",
    ]
    lines += spice.wrdata_lines(data, vectors)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(name, text, vectors):
    spice.run(text, name)
    return spice.read_wrdata(spice.run_folder() / f"{name}.data", vectors)


# measurements

def at(waves, vector, time):
    return float(np.interp(time, waves["time"], waves[vector]))


def drift(waves, start, stop):
    """Slope of vctl in V/s over a quiet window, from a least-squares line."""
    window = (waves["time"] >= start) & (waves["time"] <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError(f"{np.count_nonzero(window)} samples in the quiet window")
    return float(np.polyfit(waves["time"][window], waves["v(vctl)"][window], 1)[0])


def train_step(waves, start, leak):
    """Mean vctl change per pulse, leak removed.

    The first pulse of a train is left out, because the dump node has not yet reached its
    ripple; the mean is taken from just before the second pulse to just before the last one.
    """
    first = start + PERIOD - 0.2e-9
    last = start + (PULSES - 1) * PERIOD + PERIOD - 0.2e-9
    change = at(waves, "v(vctl)", last) - at(waves, "v(vctl)", first)
    return (change - leak * (last - first)) / (PULSES - 1)


def mismatch_pct(up, dn):
    return 100 * (up - dn) / ((up + dn) / 2)


def prop_step(waves, start):
    """Mean largest voltage across the proportional resistor during the up pulses of a train."""
    across = waves["v(vctl)"] - waves["v(xcp.vcap)"]
    peaks = []
    for pulse in range(PULSES):
        window = (waves["time"] >= start + pulse * PERIOD) & (waves["time"] <= start + pulse * PERIOD + WIDTH)
        peaks.append(np.max(across[window]))
    return float(np.mean(peaks))


def settle_time(waves, start, target, band):
    """Time from start until vctl enters target +- band for good."""
    outside = np.abs(waves["v(vctl)"] - target) > band
    after = waves["time"] >= start
    late = np.flatnonzero(outside & after)
    if late.size == 0:
        return 0.0
    if late[-1] == waves["time"].size - 1:
        raise MeasureError("vctl never settles within the band")
    return float(waves["time"][late[-1] + 1] - start)


def trip(waves, flag, vdd, edge, after, before):
    times = crossings(waves["time"], waves[f"v({flag})"], vdd / 2, edge)
    times = times[(times > after) & (times < before)]
    if times.size != 1:
        raise MeasureError(f"{flag}: {times.size} {edge} crossings between {after:.3g} and {before:.3g} s")
    return at(waves, "v(vctl)", times[0])


# runs

def step_run(header, netlist, vdd, mode, start_v, label):
    fine = vdd if mode == "fine" else 0
    prop = vdd if mode == "prop" else 0
    controls = {"up": pulse_train(vdd, TRAIN_UP, PULSES), "dn": pulse_train(vdd, TRAIN_DN, PULSES),
                "ifine": fine, "prop": prop}
    name = f"cp_{mode}_{label}"
    text = deck(f"{mode} current from {start_v:.3f} V", header, netlist, vdd, controls, start_v,
                STEP_STOP, 50e-12, STEP_VECTORS, f"{name}.data")
    waves = simulate(name, text, STEP_VECTORS)
    leak = drift(waves, *QUIET)
    up = train_step(waves, TRAIN_UP, leak)
    dn = -train_step(waves, TRAIN_DN, leak)
    return waves, leak, up, dn


def pre_run(header, netlist, vdd):
    controls = {"pre": f"pwl(0 0 {PRE_AT:.4g} 0 {PRE_AT + EDGE:.4g} {vdd})", "ifine": vdd}
    vectors = ["v(vctl)", "v(vmid)"]
    text = deck("precharge from 0.3 V", header, netlist, vdd, controls, 0.3, PRE_STOP, 0.5e-9, vectors,
                "cp_pre.data")
    waves = simulate("cp_pre", text, vectors)
    vmid = at(waves, "v(vmid)", PRE_STOP)
    return vmid, settle_time(waves, PRE_AT + EDGE / 2, vmid, PRE_BAND)


def ramp_run(header, netlist, vdd):
    low, high = RAMP_MARGIN, vdd - RAMP_MARGIN
    top = RAMP_HOLD + RAMP_TIME
    fall = top + RAMP_HOLD
    stop = fall + RAMP_TIME + RAMP_HOLD
    ramp = f"pwl(0 {low} {RAMP_HOLD:.4g} {low} {top:.4g} {high:.4g} {fall:.4g} {high:.4g} {fall + RAMP_TIME:.4g} {low})"
    controls = {"ifine": vdd, "extra": [f"vramp ramp 0 {ramp}", f"rramp ramp vctl {RAMP_OHM:.4g}"]}
    vectors = ["v(vctl)", "v(win_lo)", "v(win_hi)", "v(edge)"]
    text = deck("vctl ramp for the window trip points", header, netlist, vdd, controls, low, stop, 20e-9, vectors,
                "cp_ramp.data")
    waves = simulate("cp_ramp", text, vectors)
    rise, fall_window = (RAMP_HOLD, top + RAMP_HOLD / 2), (fall, stop)
    trips = {}
    for direction, window, sense in [("rise", rise, 1), ("fall", fall_window, -1)]:
        up, down = ("rise", "fall") if sense > 0 else ("fall", "rise")
        trips[f"trip_win_lo_v_{direction}"] = trip(waves, "win_lo", vdd, down, *window)
        trips[f"trip_win_hi_v_{direction}"] = trip(waves, "win_hi", vdd, up, *window)
        middle = window[0] + RAMP_TIME / 2
        first, second = (window[0], middle), (middle, window[1])
        low_window, high_window = (first, second) if sense > 0 else (second, first)
        trips[f"trip_edge_lo_v_{direction}"] = trip(waves, "edge", vdd, down, *low_window)
        trips[f"trip_edge_hi_v_{direction}"] = trip(waves, "edge", vdd, up, *high_window)
    return trips


def main():
    header, netlist = (as_file(text, name) for text, name in zip(spice.header(), ["header.sp", "cells.sp"]))
    vdd = spice.corner()["vdd"]

    # precharge and vmid
    vmid, pre_settle = pre_run(header, netlist, vdd)

    # fine steps and balance at vmid and both ends
    leaks = []
    fine = {}
    for label, start_v in [("mid", vmid), ("low", 0.35), ("high", vdd - 0.35)]:
        _, leak, up, dn = step_run(header, netlist, vdd, "fine", start_v, label)
        leaks.append(leak)
        fine[label] = (up, dn)

    # track steps and supply power
    waves, leak, track_up, track_dn = step_run(header, netlist, vdd, "track", vmid, "mid")
    leaks.append(leak)
    window = (waves["time"] >= TRAIN_UP) & (waves["time"] <= TRAIN_DN + PULSES * PERIOD)
    supply = -np.trapezoid(waves["i(vvddcp)"][window], waves["time"][window]) / (
        waves["time"][window][-1] - waves["time"][window][0])

    # proportional path
    waves, _, _, _ = step_run(header, netlist, vdd, "prop", vmid, "mid")
    prop = prop_step(waves, TRAIN_UP)

    trips = ramp_run(header, netlist, vdd)

    up, dn = fine["mid"]
    spice.figure("step_fine_up_mv", up * 1e3)
    spice.figure("step_fine_dn_mv", dn * 1e3)
    spice.figure("step_track_up_mv", track_up * 1e3)
    spice.figure("step_track_dn_mv", track_dn * 1e3)
    spice.figure("mismatch_fine_pct", mismatch_pct(up, dn))
    spice.figure("mismatch_fine_low_pct", mismatch_pct(*fine["low"]))
    spice.figure("mismatch_fine_high_pct", mismatch_pct(*fine["high"]))
    spice.figure("prop_step_mv", prop * 1e3)
    spice.figure("pre_settle_ns", pre_settle * 1e9)
    for flag in ["win_lo", "win_hi", "edge_lo", "edge_hi"]:
        rise, fall = trips[f"trip_{flag}_v_rise"], trips[f"trip_{flag}_v_fall"]
        spice.figure(f"trip_{flag}_v", (rise + fall) / 2)
        spice.figure(f"trip_{flag}_v_rise", rise)
        spice.figure(f"trip_{flag}_v_fall", fall)
    spice.figure("vmid_v", vmid)
    spice.figure("cp_power_mw", vdd * supply * 1e3)
    spice.figure("leak_mv_per_us", max(leaks, key=abs) * 1e-3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"cp bench: {error}", file=sys.stderr)
        sys.exit(1)
