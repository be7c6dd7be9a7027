#!/usr/bin/env python3
"""Charge pump bench at vmid: pump steps, their size at the varactor, kicks on vctl."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import spice  # noqa: E402
from model.measure import MeasureError, crossings, mean_between  # noqa: E402
import osc_tune  # noqa: E402

# The kicks need a 5 ps step, and every deck of a bench runs at one step, so the pump trains
# here are short. cp_ends.py and cp_window.py hold the decks that need a long record.
STEP = 5e-12

BENCH_CURRENT = 10e-6
VMID_SOURCE_OHM = 600e3
EDGE = 60e-12
WIDTH = 2.5e-9
PERIOD = 5e-9
STEP_VECTORS = ["v(xcp.vloop)", "v(xcp.vcap)", "i(vvddcp)"]

# pump trains, fine deck with a quiet window for the leak, track deck without
# The steps of a train shrink over its first pulses while the vctl filter shares the charge,
# and a dn train that starts at once after an up train carries the rest of that sharing, so
# the trains are two periods apart.
PULSES = 3
GAP = 2 * PERIOD
QUIET = (10e-9, 20e-9)
TRAIN_UP = 20e-9
TRAIN_DN = TRAIN_UP + PULSES * PERIOD + GAP
STEP_STOP = TRAIN_DN + PULSES * PERIOD
TRACK_UP = 5e-9
TRACK_DN = TRACK_UP + PULSES * PERIOD + GAP
TRACK_STOP = TRACK_DN + PULSES * PERIOD

# tank runs for the local gain and the kicks
TARGET = 3.2e9
OUT_PERIOD = 1 / TARGET
KICK_BAND = 3
KICK_SETTLE = 4e-9
GAIN_SPAN = 0.1
REF_PERIOD = 5e-9
REF_START = 2.6e-9
INJ_EN_AT = 3e-9
FIRST_PULSE = REF_START + REF_PERIOD
GAIN_STOP = FIRST_PULSE + 1e-9
KICK_STOP = FIRST_PULSE + REF_PERIOD + 3.6e-9
KICK_AFTER = 2.5e-9
KICK_BEFORE = 4
PUMP_TAIL = 0.1e-9
KICK_VECTORS = ["v(outp)", "v(outn)", "v(vctl)", "v(xcp.vloop)", "v(xinj.gate)"]
KICK_NAMES = ["outp", "outn", "vctl", "vloop", "gate"]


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
    if ".subckt osc_core " not in netlist.lower():
        raise spice.SimulationError("osc_core not in the netlist: the pump decks need its varactor on vctl")
    return """
* oscillator core as the load on vctl: tank nodes at vdd as through the coil, no tail current
xosc vddload 0 vddload vddload vctl 0 osc_core
"""


def source(name, node, value):
    """A control input behind 50 ohm: a level, or a PULSE/PWL specification."""
    return [f"v{name} {node}_src 0 {value}", f"r{name} {node}_src {node} 50"]


def pulse_train(vdd, start, count):
    return f"pulse(0 {vdd} {start:.6g} {EDGE:.3g} {EDGE:.3g} {WIDTH - EDGE:.6g} {PERIOD:.3g} {count})"


def deck(title, header, netlist, vdd, controls, initial, analysis):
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
        lines.append(f".ic v(vctl)={initial:.6g} v(xcp.vloop)={initial:.6g} v(xcp.vcap)={initial:.6g}")
    lines += [".control", *analysis, ".endc", ".end", ""]
    return "\n".join(lines)


def transient(step, stop, vectors, data):
    return [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", *spice.wrdata_lines(data, vectors)]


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
    return float(np.polyfit(waves["time"][window], waves["v(xcp.vloop)"][window], 1)[0])


def train_step(waves, start, leak, pulses=PULSES):
    """Mean vctl change per pulse, leak removed.

    The first pulse of a train is left out, because the dump node has not yet reached its
    ripple. The mean runs from just before the second pulse to the same point one period after
    the last one.
    """
    if pulses < 2:
        raise MeasureError(f"a train of {pulses} pulses has no step after its first")
    first = start + PERIOD - 0.2e-9
    last = start + pulses * PERIOD - 0.2e-9
    if first < waves["time"][0] or last > waves["time"][-1]:
        raise MeasureError(f"the train at {start:.4g} s runs outside the record")
    change = at(waves, "v(xcp.vloop)", last) - at(waves, "v(xcp.vloop)", first)
    return (change - leak * (last - first)) / (pulses - 1)


def mismatch_pct(up, dn):
    return 100 * (up - dn) / ((up + dn) / 2)


def prop_step(waves, start):
    """Mean largest voltage across the proportional resistor during the up pulses of a train."""
    across = waves["v(xcp.vloop)"] - waves["v(xcp.vcap)"]
    peaks = []
    for pulse in range(PULSES):
        window = (waves["time"] >= start + pulse * PERIOD) & (waves["time"] <= start + pulse * PERIOD + WIDTH)
        peaks.append(np.max(across[window]))
    return float(np.mean(peaks))


def running_mean(time, value, period):
    """Mean of value over the one period that ends at each sample, NaN within the first period."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or value.shape != time.shape:
        raise MeasureError(f"{time.size} time samples against {value.size} values")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(value)):
        raise MeasureError("time does not increase or value is not finite")
    if not 0 < period < time[-1] - time[0]:
        raise MeasureError(f"period {period:.3g} s does not fit the record")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    start = time - period
    valid = start >= time[0]
    result = np.full(time.size, np.nan)
    result[valid] = (integral[valid] - np.interp(start[valid], time, integral)) / period
    return result


def excursion(time, value, period, event, before=KICK_BEFORE, after=KICK_AFTER):
    """Largest deviation, with its sign, of the one-period mean of value from event to event + after.

    The deviation is taken from the mean over the whole periods just before event.
    """
    if event - before * period < time[0] or event + after > time[-1]:
        raise MeasureError(f"the window around {event:.4g} s runs outside the record")
    base = mean_between(time, value, event - before * period, event)
    smooth = running_mean(time, value, period)
    window = (time >= event) & (time <= event + after)
    deviation = smooth[window] - base
    return float(deviation[np.argmax(np.abs(deviation))])


def excursion_area(time, value, period, event, before=KICK_BEFORE, after=KICK_AFTER):
    """Integral of value less its mean over the whole periods before event, from event to event + after, in V s."""
    if event - before * period < time[0] or event + after > time[-1]:
        raise MeasureError(f"the window around {event:.4g} s runs outside the record")
    base = mean_between(time, value, event - before * period, event)
    return (mean_between(time, value, event, event + after) - base) * after


def local_gain(vctl, freq, target=TARGET):
    """Steepest df/dvctl between adjacent runs, in Hz/V with its sign.

    Each slope is scaled by (target / f)^3 to the target frequency, because a varactor's share of
    a tank tuned to f goes as f^3 for the same capacitance slope.
    """
    vctl = np.asarray(vctl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctl.ndim != 1 or vctl.size < 2 or freq.shape != vctl.shape:
        raise MeasureError(f"{vctl.size} vctl values against {freq.size} frequencies")
    if not (np.all(np.isfinite(vctl)) and np.all(np.isfinite(freq)) and np.all(freq > 0)):
        raise MeasureError("vctl or frequency holds values that are not finite or positive")
    order = np.argsort(vctl)
    vctl, freq = vctl[order], freq[order]
    if np.any(np.diff(vctl) <= 0):
        raise MeasureError("two runs ended at the same vctl")
    slopes = np.diff(freq) / np.diff(vctl) * (target / ((freq[1:] + freq[:-1]) / 2)) ** 3
    return float(slopes[np.argmax(np.abs(slopes))])


def pulse_centre(time, gate, vdd, after):
    """Midpoint of the first low-going pulse on the switch gate after a time, at vdd/2."""
    falls = crossings(time, gate, vdd / 2, "fall")
    falls = falls[falls > after]
    if falls.size == 0:
        raise MeasureError(f"no injection pulse after {after:.4g} s")
    rises = crossings(time, gate, vdd / 2, "rise")
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise MeasureError(f"the injection pulse at {falls[0]:.4g} s never ends")
    return float((falls[0] + rises[0]) / 2)


def crossing_delay(edges, when, spacing):
    """Time from when to the next tank zero crossing, from a line through earlier crossings."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 4:
        raise MeasureError(f"{edges.size} tank crossings before the pulse")
    index = np.round((edges - edges[0]) / spacing)
    slope, intercept = np.polyfit(index, edges, 1)
    return float((intercept - when) % slope)


# runs

def fine_run(header, netlist, vdd, step, start_v, label):
    """Fine up and dn train steps from start_v, with the leak from a quiet window removed."""
    controls = {"up": pulse_train(vdd, TRAIN_UP, PULSES), "dn": pulse_train(vdd, TRAIN_DN, PULSES), "ifine": vdd}
    name = f"cp_fine_{label}"
    text = deck(f"fine current from {start_v:.3f} V", header, netlist, vdd, controls, start_v,
                transient(step, STEP_STOP, STEP_VECTORS, f"{name}.data"))
    waves = simulate(name, text, STEP_VECTORS)
    leak = drift(waves, *QUIET)
    return leak, train_step(waves, TRAIN_UP, leak), -train_step(waves, TRAIN_DN, leak)


def track_run(header, netlist, vdd, step, start_v, leak):
    """Track up and dn steps through the proportional path, as in TRACK, with the fine run's leak."""
    controls = {"up": pulse_train(vdd, TRACK_UP, PULSES), "dn": pulse_train(vdd, TRACK_DN, PULSES), "prop": vdd}
    text = deck(f"track current from {start_v:.3f} V", header, netlist, vdd, controls, start_v,
                transient(step, TRACK_STOP, STEP_VECTORS, "cp_track.data"))
    waves = simulate("cp_track", text, STEP_VECTORS)
    up = train_step(waves, TRACK_UP, leak)
    dn = -train_step(waves, TRACK_DN, leak)
    window = (waves["time"] >= TRACK_UP) & (waves["time"] <= TRACK_STOP)
    supply = -np.trapezoid(waves["i(vvddcp)"][window], waves["time"][window]) / (
        waves["time"][window][-1] - waves["time"][window][0])
    return up, dn, prop_step(waves, TRACK_UP), supply


def require_tank(netlist):
    missing = {"osc_core", "osc_bank", "coil", "injgen"} - set(osc_tune.parse(Path(netlist).read_text()))
    if missing:
        raise spice.SimulationError(f"{', '.join(sorted(missing))} not in the netlist: the tank runs need the real tank")


def tank_runs(corner, header, netlist, present, folder):
    """Local gain above vmid and the kicks on vctl, with the real tank on the varactor.

    The first deck runs the tank at vmid and 0.1 V above, where the gain is steeper, and injects
    once after the frequency has been read. The second one moves the reference so that the first
    pulse falls on a zero crossing, as in lock, and pumps one fine up pulse across the next
    injection, as bbpd's pump window does.
    """
    vdd = corner["vdd"]
    levels = [vdd / 2, vdd / 2 + GAIN_SPAN]
    inj_en = f"pwl(0 0 {INJ_EN_AT:.4g} 0 {INJ_EN_AT + EDGE:.4g} {vdd})"

    # The reference starts high and falls once before inj_en rises, so injgen's flip-flop holds 0 until
    # FIRST_PULSE whatever state the operating point left it in.
    def deck(name, ref_delay, up, runs):
        body = osc_tune.deck_body(corner, netlist, present, inj_en="inj_en", pump="up 0 fine 0", band=KICK_BAND)
        body = [line if not line.startswith("vref ") else
                f"vref refs 0 pulse({vdd} 0 {REF_START - REF_PERIOD / 2 + ref_delay:.6g} 100p 100p "
                f"{REF_PERIOD / 2 - 100e-12:.4g} {REF_PERIOD:.4g})" for line in body]
        lines = [f"* cp bench: {name}", f".include {header}", *body,
                 *source("inj_en", "inj_en", inj_en), *source("up", "up", up), *source("fine", "fine", vdd),
                 *osc_tune.start_lines(vdd, osc_tune.start_kick(corner)),
                 ".control", "save " + " ".join(KICK_VECTORS)]
        for index, (level, stop) in enumerate(runs):
            lines += [f"alter vctlsrc dc = {level:.4f}", f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
                      *spice.wrdata_lines(folder / f"{name}_{index}.data", KICK_VECTORS), "destroy all"]
        lines += [".endc", ".end", ""]
        spice.run("\n".join(lines), name, folder)
        return [spice.read_wrdata(folder / f"{name}_{index}.data", KICK_NAMES) for index in range(len(runs))]

    # local gain, then where the first pulse falls against the tank
    vctl, freq = [], []
    # Only the run at vmid goes on past the first pulse, to place it against the tank.
    for waves in deck("cp_gain", 0.0, 0, [(levels[0], GAIN_STOP), (levels[1], FIRST_PULSE)]):
        time = waves["time"]
        edges = osc_tune.cycle_window(time, waves["outp"] - waves["outn"], KICK_SETTLE)
        edges = edges[edges < FIRST_PULSE]
        freq.append((edges.size - 1) / (edges[-1] - edges[0]))
        vctl.append(mean_between(time, waves["vctl"], edges[0], edges[-1]))
    gain = local_gain(vctl, freq)

    middle = spice.read_wrdata(folder / "cp_gain_0.data", KICK_NAMES)
    time = middle["time"]
    diff = middle["outp"] - middle["outn"]
    centre = pulse_centre(time, middle["gate"], vdd, FIRST_PULSE - 1e-9)
    both = crossings(time, diff, 0.0, "both")
    both = both[(both > KICK_SETTLE) & (both < centre - 0.1e-9)]
    half = 0.5 / freq[0]
    shift = crossing_delay(both, centre, half)
    swing = float(np.max(np.abs(diff[(time >= KICK_SETTLE) & (time < centre - 0.1e-9)]))) / 2

    # kick alone at the first pulse, then a fine up pulse that holds the second one
    second = centre + shift + REF_PERIOD
    pump = f"pwl(0 0 {second - REF_PERIOD / 2:.6g} 0 {second - REF_PERIOD / 2 + EDGE:.6g} {vdd} " \
           f"{second + PUMP_TAIL:.6g} {vdd} {second + PUMP_TAIL + EDGE:.6g} 0)"
    (waves,) = deck("cp_kick", shift, pump, [(vdd / 2, KICK_STOP)])
    time = waves["time"]
    first = pulse_centre(time, waves["gate"], vdd, FIRST_PULSE - 1e-9)
    pumped = pulse_centre(time, waves["gate"], vdd, first + REF_PERIOD / 2)
    edges = crossings(time, waves["outp"] - waves["outn"], 0.0, "both")
    before = edges[(edges > KICK_SETTLE) & (edges < first - 0.1e-9)]
    miss = crossing_delay(before, first, half)
    period = 1 / freq[0]
    start = second - REF_PERIOD / 2
    return {
        "gain": gain, "swing": swing, "pulse_phase": min(miss, half - miss),
        "kick_vctl": excursion(time, waves["vctl"], period, first - period / 2),
        "kick_loop": excursion(time, waves["vloop"], period, first - period / 2),
        "kick_area": excursion_area(time, waves["vctl"], period, first - period / 2),
        "inpulse_vctl": excursion(time, waves["vctl"], period, start, after=pumped + KICK_AFTER - start),
        "inpulse_loop": excursion(time, waves["vloop"], period, start, after=pumped + KICK_AFTER - start),
    }


def main():
    header, netlist = (as_file(text, name) for text, name in zip(spice.header(), ["header.sp", "cells.sp"]))
    corner = spice.corner()
    vdd = corner["vdd"]
    present = osc_tune.netlist_blocks(Path(netlist).read_text())
    require_tank(netlist)

    # fine and track steps at vmid
    # vmid is taken as vdd/2, as in the tank runs. The bias block holds it there within 0.1 mV
    # (cp_window's vmid_v), and an operating point of its own would cost a deck.
    vmid = vdd / 2
    leak, up, dn = fine_run(header, netlist, vdd, STEP, vmid, "mid")
    track_up, track_dn, prop, supply = track_run(header, netlist, vdd, STEP, vmid, leak)

    spice.figure("step_fine_up_mv", up * 1e3)
    spice.figure("step_fine_dn_mv", dn * 1e3)
    spice.figure("step_track_up_mv", track_up * 1e3)
    spice.figure("step_track_dn_mv", track_dn * 1e3)
    spice.figure("mismatch_fine_pct", mismatch_pct(up, dn))
    spice.figure("prop_step_mv", prop * 1e3)
    spice.figure("cp_power_mw", vdd * supply * 1e3)
    spice.figure("leak_mv_per_us", leak * 1e-3)

    # the pump's own figures above stand even where the tank runs below fail
    tank = tank_runs(corner, header, netlist, present, spice.run_folder())
    gain = tank["gain"]
    spice.figure("kvco_mhz_per_v", gain / 1e6)
    spice.figure("step_fine_up_mhz", up * gain / 1e6)
    spice.figure("step_fine_dn_mhz", dn * gain / 1e6)
    spice.figure("step_fine_mhz", max(abs(up), abs(dn)) * abs(gain) / 1e6)
    spice.figure("step_track_mhz", max(abs(track_up), abs(track_dn)) * abs(gain) / 1e6)
    spice.figure("tank_swing_v", tank["swing"])
    spice.figure("pulse_phase_ps", tank["pulse_phase"] * 1e12)
    spice.figure("kick_vctl_mv", tank["kick_vctl"] * 1e3)
    spice.figure("kick_loop_mv", tank["kick_loop"] * 1e3)
    spice.figure("kick_shift_ps", tank["kick_area"] * gain / TARGET * 1e12)
    spice.figure("inpulse_peak_mv", tank["inpulse_vctl"] * 1e3)
    spice.figure("inpulse_loop_mv", tank["inpulse_loop"] * 1e3)

if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"cp bench: {error}", file=sys.stderr)
        sys.exit(1)
