#!/usr/bin/env python3
"""Tank swing under the amplitude loop: start-up from enable, swing over the bands, stress and saturation margins."""

import ast
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import spice  # noqa: E402
from model.amplitude_preset import ic_line  # noqa: E402
from model.measure import crossings  # noqa: E402
from osc_tune import (COMPLIANCE, LOADS, OUTSIDE, STAND_IN, deck_body, netlist_blocks, parse,  # noqa: E402
                      stress, tank_devices)

DEVICES = {"m1": "xm1", "m2": "xm2", "m3": "xm3", "m4": "xm4", "tail": "xmt"}
STEP = 25e-12
ENABLE = 2e-9
START_STOP = 0.6e-6
SETTLED = 100e-9
BAND_STOP = 14e-9
BAND_WINDOW = 4e-9
TOLERANCE = 0.1
KICK = 2.5e-3
KICK_DELAY = 50e-9
START_CODE = 3
SWING_OK_LOAD = "5f"

# band code and vctl of each short run: both ends of vctl in the outer bands, the middle elsewhere
BAND_RUNS = [(0, "low"), (0, "high"), (2, "mid"), (5, "mid"), (7, "low"), (7, "high")]

# preset search: the tank at every band code and vctl column with vint held at two levels
PRESET_CODES = range(8)
PRESET_OFFSET = 0.06
PRESET_STOP = 14e-9
PRESET_WINDOW = 4e-9
PRESET_RETRY_STEP = 20e-12


class MeasureError(ValueError):
    pass


def _waves(time, *waves):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(wave, dtype=float) for wave in waves]
    if time.ndim != 1 or time.size < 3:
        raise MeasureError("time must be a series of at least three samples")
    if any(array.shape != time.shape for array in arrays):
        raise MeasureError("every wave must have one sample per time point")
    if not all(np.all(np.isfinite(array)) for array in [time, *arrays]):
        raise MeasureError("waves hold values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    keep = np.concatenate(([True], np.diff(time) > 0))
    return [time[keep]] + [array[keep] for array in arrays]


def cycle_swing(time, outp, outn):
    """Swing a side of each whole cycle, (max - min) / 4 of outp - outn between rising zero crossings.

    Returns the cycle end times and the swings.
    """
    time, outp, outn = _waves(time, outp, outn)
    diff = outp - outn
    edges = crossings(time, diff, 0.0, "rise")
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising crossings: no whole cycle to measure")
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = diff[(time >= start) & (time < stop)]
        swings.append((inside.max() - inside.min()) / 4 if inside.size else 0.0)
    return edges[1:], np.array(swings)


def mean_swing(time, outp, outn, start):
    """Mean swing a side over the whole cycles that end after start."""
    ends, swings = cycle_swing(time, outp, outn)
    chosen = swings[ends > start]
    if chosen.size < 3:
        raise MeasureError(f"{chosen.size} whole cycles after {start * 1e9:.1f} ns, too few for a mean")
    return float(np.mean(chosen))


def settling_time(ends, values, target, tolerance):
    """First cycle end after which every value stays within tolerance (relative) of target."""
    ends = np.asarray(ends, dtype=float)
    values = np.asarray(values, dtype=float)
    if ends.shape != values.shape or ends.size == 0:
        raise MeasureError("cycle ends and values must be equal, non-empty series")
    if not target > 0 or not 0 < tolerance < 1:
        raise MeasureError(f"target {target} and tolerance {tolerance} must be positive, tolerance under 1")
    outside = np.abs(values - target) > tolerance * target
    if outside[-1]:
        raise MeasureError("the last cycle is still outside the tolerance band")
    if not np.any(outside):
        return float(ends[0])
    return float(ends[np.flatnonzero(outside)[-1] + 1])


def high_since(time, wave, threshold):
    """Time from which wave stays above threshold to the end."""
    time, wave = _waves(time, wave)
    below = wave <= threshold
    if below[-1]:
        raise MeasureError("the wave ends below the threshold")
    if not np.any(below):
        return float(time[0])
    return float(time[np.flatnonzero(below)[-1] + 1])


def passing_state(time, outp, outn, vint, vpk, target):
    """Mean vint and vpk over the first whole cycle whose swing reaches target."""
    if not target > 0:
        raise MeasureError(f"target swing {target} must be positive")
    time, outp, outn, vint, vpk = _waves(time, outp, outn, vint, vpk)
    edges = crossings(time, outp - outn, 0.0, "rise")
    _, swings = cycle_swing(time, outp, outn)
    reached = np.flatnonzero(swings >= target)
    if reached.size == 0:
        raise MeasureError(f"the swing never reaches {target:.3f} V a side")
    inside = (time >= edges[reached[0]]) & (time <= edges[reached[0] + 1])
    return float(np.mean(vint[inside])), float(np.mean(vpk[inside]))


def least_margin(time, vds, vdsat, start):
    """Least V_DS - V_dsat after start, which falls at the device's current peak."""
    time, vds, vdsat = _waves(time, vds, vdsat)
    late = time >= start
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"no samples after {start * 1e9:.1f} ns")
    return float(np.min(vds[late] - vdsat[late]))


def probe(device, quantity):
    return f"@n.xosc.xcore.{device}.nsg13_lv_nmos[{quantity}]"


def loop_body(corner, netlist, present, enable):
    """osc_tune's tank and loads, with the tail from amplitude and bias enabled by en."""
    for block in ("bias", "amplitude"):
        if block not in present:
            raise spice.SimulationError(f"{block} is not in the netlist")
    body = [line for line in deck_body(corner, netlist, present)
            if not line.startswith(("ikick", ".ic ", "vpre ", "rpre ", "xcp ", "cwin_lo ", "cwin_hi ", "cedge ",
                                    "* pump, precharged"))]
    # osc_tune's deck may already hold the amplitude loop
    held = any(line.startswith("xamp ") for line in body)
    replaced = {"xbias vdd 0 vdd ": "xbias vdd 0 en ", "rset vset vset_cp ": "rset vset vloop "}
    if not held:
        replaced["xosc vdd_osc 0 outp outn vctl i_osc "] = "xosc vdd_osc 0 outp outn vctl tail "
    for old, new in replaced.items():
        hits = [index for index, line in enumerate(body) if line.startswith(old)]
        if len(hits) != 1:
            raise spice.SimulationError(f"osc_tune's deck has {len(hits)} lines starting '{old.strip()}'")
        body[hits[0]] = new + body[hits[0]][len(old):]
    if not held:
        body += [
            "",
            "* amplitude loop, swing_ok into ctrl's synchroniser",
            "xamp vdd 0 outp outn i_osc tail swing_ok amplitude",
            f"cswing swing_ok 0 {SWING_OK_LOAD}",
        ]
    # Only the pump's varactor filter is kept, held through 10 kohm, as pre holds vctl at vmid in
    # BIAS. The pump's switches would add a third to the run time and carry no current here.
    body += [
        "",
        "* the pump's varactor filter, vctl held at vctlsrc",
        "xrf vloop vctl 0 rppd w=1u l=8u",
        "xcf vctl 0 cap_cmim w=36u l=36u",
        f"ven en 0 {enable}",
    ]
    return body


def band_levels(vdd):
    return {"low": 0.3, "mid": vdd / 2, "high": vdd - 0.3}


STARTUP_NAMES = ["outp", "outn", "swing_ok", "vint", "vpk", "supply"]


def settled_state(start):
    """Mean swing a side, vint and vpk over the last SETTLED of a start-up run's columns."""
    ends, swings = cycle_swing(start["time"], start["outp"], start["outn"])
    settled = swings[ends > start["time"][-1] - SETTLED]
    if settled.size < 10:
        raise MeasureError("the tank is not oscillating at the end of the start-up run")
    late = start["time"] > start["time"][-1] - SETTLED
    return float(np.mean(settled)), float(np.mean(start["vint"][late])), float(np.mean(start["vpk"][late]))


def startup_figures(folder, vdd):
    """Figures of the start-up run from its startup.dat, those that need swing_ok last."""
    start = spice.read_wrdata(folder / "startup.dat", STARTUP_NAMES)
    final, vint, vpk = settled_state(start)
    late = start["time"] > start["time"][-1] - SETTLED
    spice.figure("swing_settled_v", final)
    spice.figure("amp_vint_v", vint)
    spice.figure("amp_vpk_v", vpk)
    spice.figure("osc_supply_ma", float(np.mean(start["supply"][late])) * 1e3)
    ends, swings = cycle_swing(start["time"], start["outp"], start["outn"])
    spice.figure("startup_us", (settling_time(ends, swings, final, TOLERANCE) - ENABLE) * 1e6)
    try:
        spice.figure("swing_ok_us", (high_since(start["time"], start["swing_ok"], vdd / 2) - ENABLE) * 1e6)
    except MeasureError as error:
        raise MeasureError(f"swing_ok: {error}") from None


def main():
    corner = spice.corner()
    header, netlist = spice.header()
    folder = spice.run_folder()
    netlist_text = Path(netlist).read_text()
    present = netlist_blocks(netlist_text)
    vdd = corner["vdd"]
    body = loop_body(corner, netlist, present, vdd)
    ramp = f"pwl(0 0 {ENABLE:.3g} 0 {ENABLE + 0.1e-9:.3g} {vdd})"

    # devices on the tank, as osc_tune finds them, with amplitude's among the loads
    instances = "\n".join(line for line in body if line.startswith("x"))
    top = parse("\n".join([netlist_text, (Path("blocks") / "osc.spice").read_text(),
                           *(STAND_IN[load] for load in LOADS if load not in present),
                           ".subckt bench_top", instances, ".ends"]))
    devices = tank_devices(top, "bench_top")
    nodes = sorted({n for _, device_nodes, _ in devices for n in device_nodes if n != "0"} | {"outp", "outn"})

    # start-up from enable, integrator at rest
    # ngspice's devices are silent, so a small kick once the bias has settled stands in for the noise that starts the tank.
    vectors = ["v(outp)", "v(outn)", "v(swing_ok)", "v(xamp.vint)", "v(xamp.vpk)", "i(vmeas)"]
    deck = "\n".join([
        f"osc_op start-up at {corner['name']}",
        f".include {header}",
        *[re.sub(r"^ven en 0 .*", f"ven en 0 {ramp}", line) for line in body],
        f"ikick outp outn pulse(0 1m {ENABLE + KICK_DELAY:.3g} 20p 20p 100p 1)",
        f".ic v(xamp.vint)={vdd:.4f}",
        ".control",
        "save " + " ".join(vectors),
        *[f"alter vb{bit} dc = {vdd if START_CODE >> bit & 1 else 0}" for bit in range(3)],
        f"alter vctlsrc dc = {vdd / 2:.4f}",
        f"tran {STEP:.3g} {START_STOP:.3g} 0 {STEP:.3g}",
        *spice.wrdata_lines(folder / "startup.dat", vectors),
        ".endc",
        ".end",
        "",
    ])
    # A failed start-up still lets the band runs below measure, because they start from the presets.
    # The bench then prints their figures and fails at the end.
    try:
        spice.run(deck, "osc_startup", folder)
        startup_figures(folder, vdd)
        failed = None
    except (spice.SimulationError, MeasureError) as error:
        failed = error
        print(f"start-up: {error}", file=sys.stderr)

    # short runs over the bands, each from its own settled preset
    margin_vectors = [probe(device, q) for device in DEVICES.values() for q in ("vds", "vdss")]
    vectors = [f"v({n})" for n in nodes] + margin_vectors + ["v(xamp.vint)"]
    names = nodes + [f"{key}_{q}" for key in DEVICES for q in ("vds", "vdss")] + ["vint"]
    levels = band_levels(vdd)
    results = []
    for index, (code, level) in enumerate(BAND_RUNS):
        deck = "\n".join([
            f"osc_op band {code} vctl {level} at {corner['name']}",
            f".include {header}",
            *body,
            f".ic v(outp)={vdd + KICK:.4f} v(outn)={vdd - KICK:.4f}",
            ic_line("xamp", corner["name"], band=code, vctl=levels[level]),
            ".control",
            "save " + " ".join(vectors),
            *[f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(3)],
            f"alter vctlsrc dc = {levels[level]:.4f}",
            f"tran {STEP:.3g} {BAND_STOP:.3g} 0 {STEP:.3g}",
            *spice.wrdata_lines(folder / f"band{index}.dat", vectors),
            ".endc",
            ".end",
            "",
        ])
        spice.run(deck, f"osc_band{index}", folder)
        columns = spice.read_wrdata(folder / f"band{index}.dat", names)
        window = BAND_STOP - BAND_WINDOW
        late = columns["time"] >= window
        results.append({
            "swing": mean_swing(columns["time"], columns["outp"], columns["outn"], window),
            "stress": stress({key: value[late] for key, value in columns.items()}, devices),
            "margins": {key: least_margin(columns["time"], columns[f"{key}_vds"], columns[f"{key}_vdss"], window)
                        for key in DEVICES},
            "drift": float(columns["vint"][-1] - columns["vint"][0]),
        })

    spice.figure("swing_min_v", min(r["swing"] for r in results))
    spice.figure("swing_max_v", max(r["swing"] for r in results))
    spice.figure("vstress_v", max(r["stress"] for r in results))
    for key in DEVICES:
        spice.figure(f"margin_{key}_v", min(r["margins"][key] for r in results))
    spice.figure("amp_vint_drift_mv", max((r["drift"] for r in results), key=abs) * 1e3)
    if failed:
        raise failed


def read_figure(log, name):
    """One figure from a bench's printed output."""
    matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(matches) != 1:
        raise MeasureError(f"{len(matches)} values of {name} in the bench's output")
    return float(matches[0])


def held_vint(vints, swings, target):
    """vint at which the swing reaches target, from the swings at two held values of vint.

    The tank is current-limited and XMad works near weak inversion, so the log of the swing is
    taken as linear in vint between and a little beyond the two points.
    """
    (first, second), (low, high) = map(float, vints), map(float, swings)
    if not (low > 0 and high > 0 and target > 0) or first == second:
        raise MeasureError(f"swings {low}, {high} at vint {first}, {second} give no slope towards {target}")
    slope = (np.log(high) - np.log(low)) / (second - first)
    if not slope < 0:
        raise MeasureError(f"the swing does not fall as vint rises ({low:.3f} V at {first:.3f}, {high:.3f} V at {second:.3f})")
    return first + (np.log(target) - np.log(low)) / slope


def run_corner(run, target=None):
    """Corner name, bench folder and start-up figures of one osc_op run folder.

    Where the bench printed no start-up figures, they come from the run's startup.dat: the settled
    state of its last SETTLED, or with target given, vint and vpk at the first cycle that reached
    target, for a start-up that never settles.
    """
    folders = sorted(Path(run).glob("spec/osc_op/*/command.log"))
    if len(folders) != 1:
        raise MeasureError(f"{run}: {len(folders)} osc_op command logs, expected one")
    folder = folders[0].parent.resolve()
    log = folders[0].read_text()
    try:
        figures = {name: read_figure(log, name) for name in ("swing_settled_v", "amp_vint_v", "amp_vpk_v")}
    except MeasureError as missing:
        if not (folder / "startup.dat").is_file():
            raise MeasureError(f"{missing}, and the run left no startup.dat") from None
        columns = spice.read_wrdata(folder / "startup.dat", STARTUP_NAMES)
        if target is None:
            swing, vint, vpk = settled_state(columns)
        else:
            swing = float(target)
            vint, vpk = passing_state(columns["time"], columns["outp"], columns["outn"], columns["vint"],
                                      columns["vpk"], target)
        figures = {"swing_settled_v": swing, "amp_vint_v": vint, "amp_vpk_v": vpk}
        print(f"{folder.name}: start-up figures from startup.dat, swing {swing:.4f}, vint {vint:.4f}, vpk {vpk:.4f}",
              file=sys.stderr)
    return folder.name, folder, figures


def corner_environment(folder):
    """The settings signoff gave the run in folder, read back from its header."""
    header = (folder / "header.spice").read_text()
    values = {}
    for key, pattern in (("SIGNOFF_VDD", r"^\.param vdd=(\S+)"), ("SIGNOFF_TEMP", r"^\.temp (\S+)"),
                         ("SIGNOFF_COIL_Q", r"^\.param coil_q=(\S+)")):
        found = re.findall(pattern, header, re.M)
        if len(found) != 1:
            raise MeasureError(f"{folder / 'header.spice'}: {len(found)} lines for {key}")
        values[key] = found[0]
    init = folder.parent.parent.parent / "spice"
    if not (init / ".spiceinit").is_file():
        raise MeasureError(f"{init} holds no .spiceinit for ngspice")
    values.update(SPICE_USERINIT_DIR=str(init), SIGNOFF_CORNER=folder.name, SIGNOFF_PROCESS=folder.name,
                  SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                  SIGNOFF_DIR=str(folder / "preset"))
    return values


def held_swings(corner, header, body, states, vints, folder, name, step=STEP):
    """Mean swing of each (code, vctl) state with vint held by a source, all in one ngspice run."""
    vdd = corner["vdd"]
    control = [".control", "save v(outp) v(outn)"]
    for index, ((code, vctl), vint) in enumerate(zip(states, vints)):
        control += [*[f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(3)],
                    f"alter vctlsrc dc = {vctl:.4f}", f"alter vhold dc = {vint:.4f}",
                    f"tran {step:.3g} {PRESET_STOP:.3g} 0 {step:.3g}",
                    *spice.wrdata_lines(folder / f"{name}_{index}.dat", ["v(outp)", "v(outn)"]), "destroy all"]
    deck = "\n".join([f"osc_op preset search at {corner['name']}", f".include {header}", *body,
                      f".ic v(outp)={vdd + KICK:.4f} v(outn)={vdd - KICK:.4f}", f"vhold xamp.vint 0 {vints[0]:.4f}",
                      *control, ".endc", ".end", ""])
    spice.run(deck, name, folder)
    swings = []
    for index in range(len(states)):
        columns = spice.read_wrdata(folder / f"{name}_{index}.dat", ["outp", "outn"])
        swings.append(mean_swing(columns["time"], columns["outp"], columns["outn"], PRESET_STOP - PRESET_WINDOW))
    return swings


def held_pass(corner, header, body, states, vints, folder, name):
    """held_swings at osc_op's step, or once more at PRESET_RETRY_STEP where ngspice's step collapses.

    At sc one held state (band 0, vmid) stopped with "Timestep too small" at 25 ps and ran through
    at 20 ps, so only a failed pass pays for the finer step.
    """
    try:
        return held_swings(corner, header, body, states, vints, folder, name)
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"{error}; again at a {PRESET_RETRY_STEP * 1e12:.0f} ps step", file=sys.stderr)
        return held_swings(corner, header, body, states, vints, folder, name, PRESET_RETRY_STEP)


def find_presets(run, target=None):
    """Preset table of one corner from the start-up figures of an osc_op run and two held-vint passes."""
    name, folder, figures = run_corner(run, target)
    os.environ.update(corner_environment(folder))
    corner = spice.corner()
    header, netlist = spice.header()
    out = spice.run_folder()
    present = netlist_blocks(Path(netlist).read_text())
    vdd = corner["vdd"]
    body = loop_body(corner, netlist, present, vdd)
    columns = (COMPLIANCE - OUTSIDE, vdd / 2, vdd - COMPLIANCE + OUTSIDE)
    states = [(code, vctl) for code in PRESET_CODES for vctl in columns]
    target, start = figures["swing_settled_v"], figures["amp_vint_v"]

    # first pass at the settled vint of the start-up run, second a step towards the target
    first = held_pass(corner, header, body, states, [start] * len(states), out, "preset_a")
    moved = [start + (PRESET_OFFSET if swing > target else -PRESET_OFFSET) for swing in first]
    second = held_pass(corner, header, body, states, moved, out, "preset_b")
    found = {}
    for (code, vctl), low, high, other in zip(states, first, second, moved):
        vint = float(np.clip(held_vint((start, other), (low, high), target), 0.0, vdd))
        found.setdefault(code, []).append(vint)
        print(f"{name} code {code} vctl {vctl:.3f}: swing {low:.4f} at {start:.4f}, {high:.4f} at {other:.4f}, "
              f"preset {vint:.4f}", file=sys.stderr)
    return name, {"vctl": columns, "vpk": figures["amp_vpk_v"], "vint": found}


def preset_text(tables):
    lines = ["PRESETS = {"]
    for name, table in tables.items():
        lines += [f'    "{name}": {{', '        "vctl": (' + ", ".join(f"{v:.4f}" for v in table["vctl"]) + "),",
                  f'        "vpk": {table["vpk"]:.4f},', '        "vint": {']
        lines += [f"            {code}: (" + ", ".join(f"{v:.4f}" for v in values) + ")," for code, values in
                  sorted(table["vint"].items())]
        lines += ["        },", "    },"]
    return "\n".join(lines + ["}"]) + "\n"


def stored_presets(text):
    """The tables of a preset module and the run of each, from its title line."""
    match = re.search(r"^PRESETS = \{\n.*?^\}\n", text, re.M | re.S)
    if not match:
        raise MeasureError("the preset module has no PRESETS table")
    tables = ast.literal_eval(match.group(0).split("=", 1)[1])
    title = re.match(r'"""[^\n]*\(schematic, runs ([^)]*)\)\.?"""', text)
    runs = title.group(1).split(", ") if title else []
    if tables and len(runs) != len(tables):
        raise MeasureError(f"the title names {len(runs)} runs for {len(tables)} corners")
    return tables, dict(zip(tables, runs)), match


def write_presets(tables, runs, path=Path("model/amplitude_preset.py")):
    """Merge the tables found in runs into the preset module, keeping every other corner as it stands."""
    if not tables or len(tables) != len(runs):
        raise MeasureError(f"{len(tables)} preset tables from {len(runs)} runs")
    text = path.read_text()
    stored, sources, match = stored_presets(text)
    for (name, table), run in zip(tables.items(), runs):
        stored[name] = table
        sources[name] = str(Path(run))
    names = ", ".join(sources[name] for name in stored)
    rest = text[text.index("\n") + 1:match.start()] + preset_text(stored) + text[match.end():]
    path.write_text(f'"""Amplitude loop presets, generated by `python3 benches/osc_op.py --preset` (schematic, runs {names})."""\n'
                    + rest)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--preset"]:
            runs, target = sys.argv[2:], None
            if "--target" in runs:
                at = runs.index("--target")
                target = float(runs[at + 1])
                del runs[at:at + 2]
            write_presets(dict(find_presets(run, target) for run in runs), runs)
            sys.exit(0)
        main()
    except (spice.SimulationError, MeasureError, ValueError, KeyError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
