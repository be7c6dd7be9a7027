#!/usr/bin/env python3
"""Injection generator: the pulse at the switch gate, then beta and the lock point on the real tank."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402
from model.measure import crossings  # noqa: E402

ROOT = Path.cwd()
REF_PERIOD = 5e-9
REF_EDGE = 100e-12
STEP = 1.5e-12
PULSE_STEP = 2e-12
SETTLE = 4.5e-9
AFTER = 2e-9
SKIP = 3
BAND = 4
SEARCH_STEPS = 3
SEARCH_TOLERANCE = 0.3e-12
BETA_GUESS = 0.25
LOCK_GUESS = -10e-12
OFFSETS = {"early20": -20e-12, "early10": -10e-12, "late10": 10e-12, "late20": 20e-12}
TANK_BLOCKS = ("osc_core", "osc_bank", "coil")
PULSE_FALL = 0.5e-9
PS = 1e-12


def present_blocks(netlist_text):
    """Subcircuits of the netlist that hold devices, so that an empty placeholder counts as absent."""
    found = set()
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", netlist_text, re.M | re.S | re.I):
        if re.search(r"^\s*[xXlLrRcC]\w*\s", match.group(2), re.M):
            found.add(match.group(1).lower())
    return found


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


def title_and_models(title):
    header, netlist = spice.header()
    return [title, f".include {header}", f".include {netlist}"]


# pulse alone

def pulse_deck(corner, present):
    vdd = corner["vdd"]
    lines = title_and_models(f"* injection pulse at {corner['name']}")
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
        f"tran {PULSE_STEP:.3g} {PULSE_FALL + 1.6 * REF_PERIOD:.6g} 0 {PULSE_STEP:.3g}",
        *spice.wrdata_lines("pulse.dat", ["v(ref)", "v(xinj.gate)", "i(vinj)"]),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pulse_figures(columns, vdd):
    """Width at vdd/2 and delay from the ref edge to the centre of the first pulse, and power.

    Also the time from ref_in's falling edge to that centre, with which the tank runs place the pulse.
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
    delay = centre - ref_rise[0]

    # one whole ref period from just before the rising edge
    start = ref_rise[0] - 0.2e-9
    inside = (time >= start) & (time <= start + REF_PERIOD)
    if time[inside][-1] - time[inside][0] < 0.99 * REF_PERIOD:
        raise spice.SimulationError("the pulse run is shorter than one ref period after the edge")
    current = np.trapezoid(columns["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    bottom = float(np.min(columns["gate"][(time > gate_fall[0]) & (time < gate_rise[0])]))
    return width, delay, vdd * current, bottom, centre - PULSE_FALL


# oscillator runs

def tank_lines(corner, present, enable):
    vdd = corner["vdd"]
    lines = [
        ".options method=trap",
        f"vsup vdd 0 {vdd}",
        "",
        f"* band {BAND}, vctl at vdd/2 through the pump's loop capacitor",
        *[f"vb{bit} b{bit} 0 {vdd if BAND >> bit & 1 else 0}" for bit in range(3)],
        f"vctlsrc vctls 0 {vdd / 2}",
        "rctl vctls vctl 10k",
        "cctl vctl 0 4p",
        "",
    ]
    if "bias" in present:
        lines += [
            "* bias block feeds every consumer",
            "xbias vdd 0 vdd vmid i_osc i_cml i_cp i_buf bias",
            "xcpload i_cp i_cp 0 0 sg13_lv_nmos w=2u l=0.5u",
        ]
    else:
        # Constant-gm current goes as T^1.5 (1/(mu R^2)), about 70 uA at -40 C and 140 uA at 105 C.
        current = 100e-6 * ((corner["temp"] + 273.15) / 300.15) ** 1.5
        lines += [
            f"* bench currents through a kit PMOS mirror, {current * 1e6:.1f} uA for the tank",
            f"iref pref 0 {current:.4g}",
            "xmpr pref pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=4",
            "xmpo i_osc pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=4",
            "xmpc i_cml pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=2",
            "xmpb i_buf pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=2",
        ]
    lines += [
        "",
        "* tank and its loads",
        "xosc vdd 0 outp outn vctl i_osc b0 b1 b2 osc",
        "xdiv vdd 0 outp outn i_cml clk1g6 div_cml",
        "cdivload clk1g6 0 10f",
        "xbuf vdd 0 outp outn clk_out i_buf outbuf",
        "cbufload clk_out 0 50f",
        "cw_outp outp 0 25f",
        "cw_outn outn 0 25f",
        f"ven inj_en 0 {vdd if enable else 0}",
        "xinj vdd 0 ref inj_en outp outn injgen",
        "",
        "* start-up kick",
        "ikick outp outn pulse(0 1m 0.1n 20p 20p 100p 1)",
    ]
    return lines


def tank_deck(corner, present, name, fall, stop, enable):
    lines = title_and_models(f"* injection into the tank, {name}, at {corner['name']}")
    lines += [f".include {ROOT / 'blocks' / 'osc.spice'}"]
    lines += tank_lines(corner, present, enable)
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


def tank_run(corner, present, folder, name, fall, stop, enable):
    spice.run(tank_deck(corner, present, name, fall, stop, enable), name, folder)
    columns = spice.read_wrdata(folder / f"{name}.dat", ["outp", "outn", "ref", "gate"])
    keep = np.concatenate(([True], np.diff(columns["time"]) > 0))
    return {key: value[keep] for key, value in columns.items()}


def zero_crossings(columns, edge="both"):
    return crossings(columns["time"], columns["outp"] - columns["outn"], 0.0, edge)


def phase_shift(free, pulsed, pulse_start, pulse_end, period):
    """What a pulse does to the tank's zero crossings against the free run, in s.

    A pulse pulls the crossings at once and then, while the amplitude recovers, moves them on
    slowly. A line through the displacement of the crossings from SKIP tank periods after the pulse
    to the end of the run separates the two: its value at the pulse centre is the shift, and its
    slope is the drift. Also returned are the largest displacement of any crossing from the pulse
    on, and the spread of the displacement before the pulse, which is what the runs' different time
    steps leave. Every displacement is taken against its mean before the pulse.
    """
    free_edges = zero_crossings(free)
    pulsed_edges = zero_crossings(pulsed)
    count = min(free_edges.size, pulsed_edges.size)
    if count < 40 or np.max(np.abs(free_edges[:count] - pulsed_edges[:count])) > period / 4:
        raise spice.SimulationError("the pulsed run lost track of the free run's crossings")
    difference = pulsed_edges[:count] - free_edges[:count]
    times = free_edges[:count]
    before = (times > SETTLE - 2e-9) & (times < pulse_start - 0.2e-9)
    after = times > pulse_end + SKIP * period
    near = times > pulse_start - 0.2e-9
    if before.sum() < 4 or after.sum() < 8:
        raise spice.SimulationError("too few crossings before or after the pulse")
    difference = difference - np.mean(difference[before])
    slope, intercept = np.polyfit(times[after] - (pulse_start + pulse_end) / 2, difference[after], 1)
    largest = difference[near][np.argmax(np.abs(difference[near]))]
    return intercept, slope, largest, np.ptp(difference[before])


def gate_pulse(columns, vdd):
    time, gate = columns["time"], columns["gate"]
    fall = crossings(time, gate, vdd / 2, "fall")
    rise = crossings(time, gate, vdd / 2, "rise")
    if fall.size != 1 or rise.size != 1:
        raise spice.SimulationError(f"{fall.size} pulses at the switch gate, not one")
    ref_rise = crossings(time, columns["ref"], vdd / 2, "rise")
    if ref_rise.size != 1:
        raise spice.SimulationError(f"{ref_rise.size} rising ref edges, not one")
    return fall[0], rise[0], ref_rise[0]


def stress(columns, vdd):
    """Largest voltage between two terminals of the switch (drain, source, gate, n-well at vdd)."""
    waves = [columns["outp"], columns["outn"], columns["gate"], np.full_like(columns["outp"], vdd)]
    return max(float(np.max(np.abs(a - b))) for i, a in enumerate(waves) for b in waves[i + 1:])


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.run_folder()
    netlist_text = Path(spice.header()[1]).read_text()
    present = present_blocks(netlist_text)
    for block in ("injgen",) + TANK_BLOCKS + ("div_cml", "outbuf"):
        if block not in present:
            raise spice.SimulationError(f"{block} is not in the netlist")

    # pulse alone
    spice.run(pulse_deck(corner, present), "pulse", folder)
    pulse = spice.read_wrdata(folder / "pulse.dat", ["ref", "gate", "supply"])
    width, delay, power, bottom, lag = pulse_figures(pulse, vdd)
    spice.figure("pulse_width_ps", width / PS)
    spice.figure("pulse_delay_ps", delay / PS)
    spice.figure("pulse_bottom_v", bottom)
    spice.figure("injgen_power_mw", power * 1e3)

    # free run, long enough for the latest pulse run
    # The pulsed runs stop short of the free run so that every one of their crossings has a partner.
    horizon = SETTLE + 1e-9 + AFTER
    free = tank_run(corner, present, folder, "free", SETTLE - REF_PERIOD / 2, horizon + 0.4e-9, False)
    rising = zero_crossings(free, "rise")
    late = rising[rising > SETTLE - 2e-9]
    period = float(np.mean(np.diff(late)))

    # first guess: pulse centre LOCK_GUESS from the first rising crossing after SETTLE
    target = late[late > SETTLE + 0.4e-9][0]
    runs = {}

    def shot(centre, name):
        fall = centre - lag
        columns = tank_run(corner, present, folder, name, fall, horizon, True)
        start, end, ref_edge = gate_pulse(columns, vdd)
        settled, drift, largest, noise = phase_shift(free, columns, start, end, period)
        runs[name] = dict(start=start, end=end, ref=ref_edge, settled=settled, drift=drift, largest=largest,
                          noise=noise, columns=columns)
        return start, settled

    # lock point: a Newton step from a guessed beta, then secant steps, bounded by SEARCH_STEPS runs
    aim = target + LOCK_GUESS
    points = [shot(aim, "search0")]
    points.append(shot(aim - points[0][1] / BETA_GUESS, "search1"))
    for step in range(2, SEARCH_STEPS):
        (t1, s1), (t2, s2) = points[-2], points[-1]
        if abs(s2) < SEARCH_TOLERANCE:
            break
        if s2 == s1:
            raise spice.SimulationError("the shift does not change with the pulse time")
        points.append(shot(aim + (t2 - s2 * (t2 - t1) / (s2 - s1) - points[0][0]), f"search{step}"))
    estimate = points[-1][0]

    # pulses early and late of the estimate, then t0 refined from a parabola through every run
    for label, offset in OFFSETS.items():
        points.append(shot(aim + (estimate - points[0][0]) + offset, label))
    starts = np.array([point[0] for point in points])
    shifts = np.array([point[1] for point in points])
    roots = np.roots(np.polyfit((starts - estimate) / PS, shifts / PS, 2))
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise spice.SimulationError("the shift has no zero near the estimate")
    t0 = estimate + roots[np.argmin(np.abs(roots))] * PS
    if abs(t0 - estimate) > 3 * PS:
        raise spice.SimulationError(f"the lock point moved {(t0 - estimate) / PS:.1f} ps from its estimate")
    betas = {}
    for label in OFFSETS:
        run = runs[label]
        betas[label] = run["settled"] / (run["start"] - t0)
    locked = min((run for name, run in runs.items() if name.startswith("search")),
                 key=lambda run: abs(run["start"] - t0))

    beta = float(np.mean(list(betas.values())))
    for label in ("early10", "early20", "late10", "late20"):
        spice.figure(f"beta_{label}", betas[label])
    spice.figure("beta", beta)
    spice.figure("inj_bw_mhz", -np.log(1 - beta) / REF_PERIOD / (2 * np.pi) / 1e6)
    spice.figure("pulse_shift_ps", locked["largest"] / PS)
    # a linear extrapolation of the first AFTER seconds, so an upper bound: the drift decays
    spice.figure("pulse_drift_ps", locked["drift"] * REF_PERIOD / PS)

    # lock phase: the free tank's rising zero crossing (outp - outn) under a pulse at t0, after the ref edge
    # A differential short pulls both directions alike. The search aims at a rising crossing, so the
    # figure names that one; the falling crossing half a tank period later is an equal lock point.
    centre = t0 + (locked["end"] - locked["start"]) / 2
    ref_edge = t0 - (locked["start"] - locked["ref"])
    nearest = rising[np.argmin(np.abs(rising - centre))]
    spice.figure("lock_phase_ps", ((nearest - ref_edge) % period) / PS)
    spice.figure("tank_period_ps", period / PS)
    spice.figure("switch_vstress_v", max(stress(run["columns"], vdd) for run in runs.values()))
    spice.figure("numeric_floor_ps", max(run["noise"] for run in runs.values()) / PS)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
