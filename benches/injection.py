#!/usr/bin/env python3
"""Injection generator: the pulse at the switch gate, then beta and the pulse's own disturbance on the real tank."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import amplitude_code, spice  # noqa: E402
from model.measure import MeasureError, crossings  # noqa: E402

ROOT = Path.cwd()
REF_PERIOD = 5e-9
REF_EDGE = 100e-12
STEP = 6.25e-12
PULSE_FALL = 0.5e-9
PULSE_AT = 10.5e-9
AFTER = REF_PERIOD + 0.4e-9
OFFSET = 10e-12
BAND = 4
TANK_BLOCKS = ("osc_core", "osc_bank", "coil")
NEEDED = ("injgen", "bias", "div_cml", "outbuf") + TANK_BLOCKS
UNDRAWN = ("cp", "amplitude")
DAC_BITS = 6
PS = 1e-12

# The tank starts off balance near the target swing, the kick scaled down by the fifth that the
# core adds in the first cycle, and it settles at the band's calibrated amplitude code.
KICK_SCALE = 0.8


def present_blocks(netlist_text):
    """Subcircuits of the netlist that hold devices, so that an empty placeholder counts as absent."""
    found = set()
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", netlist_text, re.M | re.S | re.I):
        if re.search(r"^\s*[xXlLrRcC]\w*\s", match.group(2), re.M):
            found.add(match.group(1).lower())
    return found


def grounded_caps(netlist_text, cell):
    """Nodes of cell that carry a cap_cmim to vss: the loop capacitor and every capacitor that follows it."""
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError(f"{cell} is not in the netlist")
    nodes = []
    for line in match.group(2).splitlines():
        words = line.split(";")[0].split()
        if len(words) >= 4 and words[0][0] in "xX" and words[3].lower() == "cap_cmim" and words[2].lower() == "vss":
            nodes.append(words[1].lower())
    if not nodes:
        raise spice.SimulationError(f"{cell} has no capacitor to vss")
    return nodes


def reference(corner, present, fall, period=1.0):
    """ref for injgen: refbuf from a 50 ohm source when it exists, else the source alone with refbuf's edges.

    ref_in starts high and falls at fall, so that inj_en is retimed on that edge before the first
    rising edge, half a ref period later. A period of a second gives exactly one rising edge.
    """
    vdd = corner["vdd"]
    low = REF_PERIOD / 2 - REF_EDGE
    source = f"vrefin refs 0 pulse({vdd} 0 {fall:.6g} {REF_EDGE:.3g} {REF_EDGE:.3g} {low:.6g} {period:.6g})"
    if "refbuf" in present:
        return [
            "* reference through refbuf, with refdel's input and the logic's clock pins as its other loads",
            source,
            "rrefin refs ref_in 50",
            "xrefbuf vdd 0 ref_in ref refb clk_ctl refbuf",
            "xrefdel_in refdel_in ref vdd 0 sg13g2_inv_2",
            "cload_refb refb 0 3f",
            "cload_clk_ctl clk_ctl 0 90f",
        ]
    edge = 60e-12
    return [
        "* reference as refbuf drives it, 60 ps edges behind 50 ohm",
        f"vrefin refs 0 pulse({vdd} 0 {fall:.6g} {edge:.3g} {edge:.3g} {low + REF_EDGE - edge:.6g} {period:.6g})",
        "rrefin refs ref 50",
        "xrefdel_in refdel_in ref vdd 0 sg13g2_inv_2",
    ]


def title_and_models(title, present):
    """Title, models and netlist, and the blocks that are never drawn when the cell list leaves them out."""
    header, netlist = spice.header()
    lines = [title, f".include {header}", f".include {netlist}"]
    return lines + [f".include {ROOT / 'blocks' / (block + '.spice')}" for block in UNDRAWN if block not in present]


# pulse alone

def pulse_deck(corner, present):
    vdd = corner["vdd"]
    lines = title_and_models(f"* injection pulse at {corner['name']}", present)
    lines += [
        ".options method=trap",
        f"vsup vdd 0 {vdd}",
        "vinj vdd vdd_inj 0",
        "",
        *reference(corner, present, PULSE_FALL, REF_PERIOD),
        "",
        "* tank at rest, both sides at vdd through the coil",
        f"vtank tank 0 {vdd}",
        "vtp tank outp 0",
        "vtn tank outn 0",
        f"ven inj_en 0 {vdd}",
        "xinj vdd_inj 0 ref inj_en outp outn injgen",
        "",
        ".control",
        f"tran {STEP:.3g} {PULSE_FALL + 1.6 * REF_PERIOD:.6g} 0 {STEP:.3g}",
        *spice.wrdata_lines("pulse.dat", ["v(ref)", "v(xinj.gate)", "i(vinj)"]),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def edge_time(time, wave, vdd, edge, after):
    """10 to 90 % time of the first edge of wave after the time after."""
    low = crossings(time, wave, 0.1 * vdd, edge)
    high = crossings(time, wave, 0.9 * vdd, edge)
    first, last = (low, high) if edge == "rise" else (high, low)
    first, last = first[first > after], last[last > after]
    if first.size < 1 or last.size < 1 or last[0] < first[0]:
        raise MeasureError(f"no whole {edge} edge after {after:.4g} s")
    return float(last[0] - first[0])


def pulse_figures(columns, vdd):
    """Width at vdd/2, the 10 to 90 % fall and rise of the switch gate, delay from ref, power and bottom.

    Also the time from ref_in's falling edge to the pulse centre, with which the tank runs place the pulse.
    """
    time = columns["time"]
    level = vdd / 2
    ref_rise = crossings(time, columns["ref"], level, "rise")
    gate_fall = crossings(time, columns["gate"], level, "fall")
    gate_rise = crossings(time, columns["gate"], level, "rise")
    if ref_rise.size < 1 or gate_fall.size < 1 or gate_rise.size < 1 or gate_rise[0] < gate_fall[0]:
        raise spice.SimulationError(f"no whole pulse from the first ref edge ({gate_fall.size} falling and "
                                    f"{gate_rise.size} rising gate edges)")
    width = gate_rise[0] - gate_fall[0]
    centre = (gate_rise[0] + gate_fall[0]) / 2
    fall = edge_time(time, columns["gate"], vdd, "fall", ref_rise[0])
    rise = edge_time(time, columns["gate"], vdd, "rise", gate_fall[0])

    # one whole ref period from just before the rising edge
    start = ref_rise[0] - 0.2e-9
    inside = (time >= start) & (time <= start + REF_PERIOD)
    if time[inside][-1] - time[inside][0] < 0.99 * REF_PERIOD:
        raise spice.SimulationError("the pulse run is shorter than one ref period after the edge")
    current = np.trapezoid(columns["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    bottom = float(np.min(columns["gate"][(time > gate_fall[0]) & (time < gate_rise[0])]))
    return {"width": width, "fall": fall, "rise": rise, "delay": centre - ref_rise[0], "power": vdd * current,
            "bottom": bottom, "lag": centre - PULSE_FALL}


# oscillator runs

def tank_lines(corner, netlist_text, enable):
    vdd = corner["vdd"]
    vctl = vdd / 2
    kick = KICK_SCALE * amplitude_code.WINDOW_V[1] / corner["coil_q"]
    lines = [
        ".options method=trap",
        f"vsup vdd 0 {vdd}",
        "",
        f"* band {BAND}, vctl on the pump's loop capacitor with the pump off, at the band plan's centre",
        *[f"vb{bit} b{bit} 0 {vdd if BAND >> bit & 1 else 0}" for bit in range(3)],
        "xcp vdd 0 0 0 0 0 0 vmid i_cp vctl win_lo win_hi edge cp",
        *[f".ic v(xcp.{node})={vctl:.4f}" for node in grounded_caps(netlist_text, "cp") if node != "vctl"],
        f".ic v(vctl)={vctl:.4f}",
        "",
        "* bias, and the amplitude DAC at the band's calibrated code",
        "xbias vdd 0 vdd vmid i_osc i_cml i_cp i_buf bias",
        *[f"va{bit} a{bit} 0 {level}" for bit, level in enumerate(dac_levels(corner))],
        "xamp vdd 0 outp outn i_osc tail a0 a1 a2 a3 a4 a5 swing_lo swing_mid swing_hi amplitude",
        *[f"c{flag} {flag} 0 5f" for flag in ("swing_lo", "swing_mid", "swing_hi")],
        "",
        "* tank and its loads",
        "xosc vdd 0 outp outn vctl tail b0 b1 b2 osc",
        "xdiv vdd 0 outp outn i_cml clk1g6 div_cml",
        "cdivload clk1g6 0 10f",
        "xbuf vdd 0 outp outn clk_out i_buf outbuf",
        "cbufload clk_out 0 50f",
        "cw_outp outp 0 25f",
        "cw_outn outn 0 25f",
        f"ven inj_en 0 {vdd if enable else 0}",
        "xinj vdd 0 ref inj_en outp outn injgen",
        "",
        "* start near the swing",
        f".ic v(outp)={vdd + kick:.4f} v(outn)={vdd - kick:.4f}",
    ]
    return lines


def dac_levels(corner):
    """Levels of a0 to a5 for band BAND's calibrated amplitude code at the corner, least significant first."""
    try:
        value = amplitude_code.code(corner["name"], BAND)
    except KeyError as error:
        raise spice.SimulationError(f"no amplitude code: {error}") from None
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << DAC_BITS:
        raise spice.SimulationError(f"amplitude code {value!r} does not fit in {DAC_BITS} bits")
    return [corner["vdd"] if value >> bit & 1 else 0 for bit in range(DAC_BITS)]


def tank_deck(corner, present, netlist_text, name, fall, stop, enable):
    lines = title_and_models(f"* injection into the tank, {name}, at {corner['name']}", present)
    lines += [f".include {ROOT / 'blocks' / 'osc.spice'}"]
    lines += tank_lines(corner, netlist_text, enable)
    lines += ["", *reference(corner, present, fall)]
    lines += [
        "",
        ".control",
        "save v(outp) v(outn) v(ref) v(xinj.gate)",
        f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
        *spice.wrdata_lines(f"{name}.dat", ["v(outp)", "v(outn)", "v(ref)", "v(xinj.gate)"]),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def tank_run(corner, present, netlist_text, folder, name, fall, stop, enable):
    spice.run(tank_deck(corner, present, netlist_text, name, fall, stop, enable), name, folder)
    columns = spice.read_wrdata(folder / f"{name}.dat", ["outp", "outn", "ref", "gate"])
    keep = np.concatenate(([True], np.diff(columns["time"]) > 0))
    return {key: value[keep] for key, value in columns.items()}


# what the pulse does to the tank

def zero_crossings(columns):
    return crossings(columns["time"], columns["outp"] - columns["outn"], 0.0, "both")


def gate_pulse(columns, vdd):
    """Start and end of the one pulse at the switch gate, at vdd/2."""
    time, gate = columns["time"], columns["gate"]
    fall = crossings(time, gate, vdd / 2, "fall")
    rise = crossings(time, gate, vdd / 2, "rise")
    if fall.size != 1 or rise.size != 1 or rise[0] < fall[0]:
        raise MeasureError(f"{fall.size} falling and {rise.size} rising edges at the switch gate, not one pulse")
    return float(fall[0]), float(rise[0])


def displacement(free_edges, pulsed_edges, pulse_start, period):
    """Each zero crossing of the pulsed run minus the same crossing of the free run, in s.

    The runs differ only from the pulse on, so the crossings before it pair up one to one. Returns
    the crossing times of the free run, the displacements, and the largest displacement before the
    pulse, which is the floor that the time step leaves.
    """
    free_edges = np.asarray(free_edges, dtype=float)
    pulsed_edges = np.asarray(pulsed_edges, dtype=float)
    count = min(free_edges.size, pulsed_edges.size)
    before = free_edges[:count] < pulse_start - period
    if before.sum() < 4:
        raise MeasureError(f"{int(before.sum())} crossings before the pulse, fewer than 4")
    difference = pulsed_edges[:count] - free_edges[:count]
    if np.max(np.abs(difference)) > period / 4:
        raise MeasureError("the pulsed run lost track of the free run's crossings")
    return free_edges[:count], difference, float(np.max(np.abs(difference[before])))


def at_time(times, values, when, period):
    """Mean of the values of the two crossings (one tank period) nearest to when; never past the record."""
    times = np.asarray(times, dtype=float)
    if times.size < 2 or when > times[-1] or when < times[0]:
        raise MeasureError(f"no crossings around {when:.4g} s")
    nearest = np.argsort(np.abs(times - when))[:2]
    if np.ptp(times[nearest]) > 0.75 * period:
        raise MeasureError(f"the crossings around {when:.4g} s are not one tank period")
    return float(np.mean(np.asarray(values)[nearest]))


def half_cycle_peaks(time, diff):
    """Largest |diff| between each pair of neighbouring zero crossings."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    edges = crossings(time, diff, 0.0, "both")
    if edges.size < 3:
        raise MeasureError(f"{edges.size} zero crossings, too few for half-cycle peaks")
    index = np.searchsorted(time, edges)
    peaks = [np.max(np.abs(diff[first:last])) if last > first else 0.0 for first, last in zip(index[:-1], index[1:])]
    return edges[:-1], np.array(peaks)


def swing_dip(free, pulsed, pulse_centre):
    """Largest fall of the pulsed run's half-cycle peaks below the free run's, within one reference period
    of the pulse, in % of the free run's. Each half cycle is compared with the same one of the free run,
    so a swing that still drifts in both runs drops out.
    """
    free_starts, free_peaks = half_cycle_peaks(*free)
    pulsed_starts, pulsed_peaks = half_cycle_peaks(*pulsed)
    count = min(free_peaks.size, pulsed_peaks.size)
    window = (free_starts[:count] > pulse_centre - 0.5e-9) & (free_starts[:count] < pulse_centre + REF_PERIOD)
    if window.sum() < 4:
        raise MeasureError("too few half cycles after the pulse for the swing")
    ratio = pulsed_peaks[:count][window] / free_peaks[:count][window]
    return 100.0 * float(1.0 - np.min(ratio))


def beta_line(errors, displacements):
    """beta and the pulse's own displacement at zero error, from a line through displacement against error.

    A pulse late on the crossing (error > 0) pulls the crossing later, so the displacement a reference
    period on is about beta x error plus what the pulse does at zero error.
    """
    errors = np.asarray(errors, dtype=float)
    displacements = np.asarray(displacements, dtype=float)
    if errors.size < 2 or errors.size != displacements.size or np.ptp(errors) <= 0:
        raise MeasureError("beta needs displacements at two or more distinct errors")
    slope, intercept = np.polyfit(errors, displacements, 1)
    if not 0 < slope < 1:
        raise MeasureError(f"beta {slope:.3g} is outside 0 to 1")
    return float(slope), float(intercept)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.run_folder()
    netlist_text = Path(spice.header()[1]).read_text()
    present = present_blocks(netlist_text)
    for block in UNDRAWN:
        if block not in present:
            netlist_text += (ROOT / "blocks" / f"{block}.spice").read_text()
    for block in NEEDED:
        if block not in present:
            raise spice.SimulationError(f"{block} is not in the netlist")

    # pulse alone
    spice.run(pulse_deck(corner, present), "pulse", folder)
    pulse = pulse_figures(spice.read_wrdata(folder / "pulse.dat", ["ref", "gate", "supply"]), vdd)
    spice.figure("pulse_width_ps", pulse["width"] / PS)
    spice.figure("gate_fall_ps", pulse["fall"] / PS)
    spice.figure("gate_rise_ps", pulse["rise"] / PS)
    spice.figure("pulse_delay_ps", pulse["delay"] / PS)
    spice.figure("pulse_bottom_v", pulse["bottom"])
    spice.figure("injgen_power_mw", pulse["power"] * 1e3)

    # free run, the same deck with inj_en low
    stop = PULSE_AT + AFTER + 0.5e-9
    free = tank_run(corner, present, netlist_text, folder, "free", PULSE_AT - pulse["lag"], stop + 0.3e-9, False)
    free_edges = zero_crossings(free)
    period = 2 * float(np.median(np.diff(free_edges[free_edges > PULSE_AT - 3e-9])))
    target = free_edges[free_edges > PULSE_AT][0]

    def shot(name, centre):
        columns = tank_run(corner, present, netlist_text, folder, name, centre - pulse["lag"], stop, True)
        start, end = gate_pulse(columns, vdd)
        times, shift, floor = displacement(free_edges, zero_crossings(columns), start, period)
        middle = (start + end) / 2
        nearest = int(np.argmin(np.abs(times - middle)))
        return {"columns": columns, "start": start, "end": end, "middle": middle, "times": times, "shift": shift,
                "floor": floor, "error": middle - times[nearest], "under": nearest,
                "later": at_time(times, shift, middle + REF_PERIOD, period)}

    # beta from pulses early and late of a crossing
    early = shot("early", target - OFFSET)
    late = shot("late", target + OFFSET)
    beta, zero = beta_line([early["error"], late["error"]], [early["later"], late["later"]])

    # the lock point: where a pulse leaves the phase one reference period on where it found it
    first = shot("lock0", target - zero / beta)
    beta, zero = beta_line([early["error"], late["error"], first["error"]],
                           [early["later"], late["later"], first["later"]])

    # The displacement bends with the error, so one secant step from the first try finds the point.
    lock = shot("lock", target + first["error"] - first["later"] / beta)
    spice.figure("beta", beta)
    spice.figure("inj_bw_mhz", -np.log(1 - beta) / REF_PERIOD / (2 * np.pi) / 1e6)
    spice.figure("lock_offset_ps", lock["error"] / PS)

    # the pulse's own disturbance in lock
    shift = lock["shift"]
    under = lock["under"]
    cycle = (lock["times"] > lock["middle"]) & (lock["times"] < lock["middle"] + REF_PERIOD)
    cycle[under] = False
    spice.figure("crossing_shift_ps", abs(shift[under]) / PS)
    spice.figure("recovery_pp_ps", np.ptp(shift[cycle]) / PS)
    spice.figure("displacement_lock_ps", lock["later"] / PS)
    spice.figure("displacement_zero_ps", zero / PS)
    waves = [(run["time"], run["outp"] - run["outn"]) for run in (free, lock["columns"])]
    spice.figure("swing_dip_pct", swing_dip(*waves, lock["middle"]))
    spice.figure("tank_period_ps", period / PS)
    spice.figure("numeric_floor_ps", max(run["floor"] for run in (early, late, first, lock)) / PS)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
