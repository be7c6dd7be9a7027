#!/usr/bin/env python3
"""Tank swing under the amplitude loop: start-up from enable, swing over the bands, stress and saturation margins."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import spice  # noqa: E402
from model.amplitude_preset import ic_line  # noqa: E402
from model.measure import crossings  # noqa: E402
from osc_tune import LOADS, STAND_IN, deck_body, netlist_blocks, parse, stress, tank_devices  # noqa: E402

DEVICES = {"m1": "xm1", "m2": "xm2", "m3": "xm3", "m4": "xm4", "tail": "xmt"}
STEP = 15e-12
ENABLE = 2e-9
START_STOP = 1.0e-6
SETTLED = 100e-9
BAND_STOP = 20e-9
BAND_WINDOW = 6e-9
TOLERANCE = 0.1
KICK = 2.5e-3
KICK_DELAY = 50e-9
START_CODE = 3
SWING_OK_LOAD = "5f"

# band code and vctl of each short run: both ends of vctl in the outer bands, the middle elsewhere
BAND_RUNS = [(0, "low"), (0, "high"), (2, "mid"), (5, "mid"), (7, "low"), (7, "high")]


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
            if not line.startswith("ikick") and not line.startswith(".ic ")]
    # osc_tune's deck may already hold the amplitude loop
    held = any(line.startswith("xamp ") for line in body)
    replaced = {"xbias vdd 0 vdd ": "xbias vdd 0 en "}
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
    body.append(f"ven en 0 {enable}")
    return body


def band_levels(vdd):
    return {"low": 0.3, "mid": vdd / 2, "high": vdd - 0.3}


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
    vectors = ["v(outp)", "v(outn)", "v(swing_ok)", "v(xamp.vint)", "i(vmeas)"]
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
    spice.run(deck, "osc_startup", folder)
    start = spice.read_wrdata(folder / "startup.dat", ["outp", "outn", "swing_ok", "vint", "supply"])
    ends, swings = cycle_swing(start["time"], start["outp"], start["outn"])
    settled = swings[ends > START_STOP - SETTLED]
    if settled.size < 10:
        raise spice.SimulationError("the tank is not oscillating at the end of the start-up run")
    final = float(np.mean(settled))
    late = start["time"] > START_STOP - SETTLED
    preset = float(np.mean(start["vint"][late]))

    spice.figure("swing_settled_v", final)
    spice.figure("startup_us", (settling_time(ends, swings, final, TOLERANCE) - ENABLE) * 1e6)
    spice.figure("swing_ok_us", (high_since(start["time"], start["swing_ok"], vdd / 2) - ENABLE) * 1e6)
    spice.figure("amp_vint_v", preset)
    spice.figure("osc_supply_ma", float(np.mean(start["supply"][late])) * 1e3)

    # short runs over the bands from the settled integrator
    margin_vectors = [probe(device, q) for device in DEVICES.values() for q in ("vds", "vdss")]
    vectors = [f"v({n})" for n in nodes] + margin_vectors
    names = nodes + [f"{key}_{q}" for key in DEVICES for q in ("vds", "vdss")]
    levels = band_levels(vdd)
    results = []
    for index, (code, level) in enumerate(BAND_RUNS):
        deck = "\n".join([
            f"osc_op band {code} vctl {level} at {corner['name']}",
            f".include {header}",
            *body,
            f".ic v(outp)={vdd + KICK:.4f} v(outn)={vdd - KICK:.4f}",
            ic_line("xamp", corner["name"], preset),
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
        })

    spice.figure("swing_min_v", min(r["swing"] for r in results))
    spice.figure("swing_max_v", max(r["swing"] for r in results))
    spice.figure("vstress_v", max(r["stress"] for r in results))
    for key in DEVICES:
        spice.figure(f"margin_{key}_v", min(r["margins"][key] for r in results))


def read_figure(log, name):
    """One figure from a bench's printed output."""
    matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(matches) != 1:
        raise MeasureError(f"{len(matches)} values of {name} in the bench's output")
    return float(matches[0])


def write_presets(runs, path=Path("model/amplitude_preset.py")):
    """Rewrite the preset table from the command logs of osc_op runs, one run folder per corner."""
    values = {}
    for run in map(Path, runs):
        logs = sorted(run.glob("spec/osc_op/*/command.log"))
        if len(logs) != 1:
            raise MeasureError(f"{run}: {len(logs)} osc_op command logs, expected one")
        values[logs[0].parent.name] = read_figure(logs[0].read_text(), "amp_vint_v")
    if set(values) != {"tt", "ss", "ff"}:
        raise MeasureError(f"presets for {sorted(values)}, expected tt, ss and ff")
    text = path.read_text()
    for corner, value in values.items():
        text, count = re.subn(rf'^(\s*"{corner}": )\S+,$', rf"\g<1>{value:.4f},", text, flags=re.M)
        if count != 1:
            raise MeasureError(f"{path} has no single entry for {corner}")
    names = ", ".join(str(Path(run)) for run in runs)
    rest = text.split("\n", 1)[1]
    path.write_text(f'"""Integrator presets of the amplitude loop, generated by the osc_op bench (schematic runs {names})."""\n'
                    + rest)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--preset"]:
            write_presets(sys.argv[2:])
            sys.exit(0)
        main()
    except (spice.SimulationError, MeasureError, ValueError, KeyError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
