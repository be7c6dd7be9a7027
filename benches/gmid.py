#!/usr/bin/env python3
"""gm/ID of the oscillator's devices at their operating points, and the core's small-signal start-up margin."""

import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402

DEVICES = {"m1": "xm1", "m3": "xm3", "tail": "xmt"}
QUANTITIES = ("ids", "gm", "vds", "vgs", "vsb", "vdss")


def sizes(netlist_text):
    """w, l, ng and m of each device of interest, read from osc_core."""
    core = re.search(r"^\.subckt osc_core .*?^\.ends", netlist_text, re.M | re.S | re.I).group(0)
    found = {}
    for key, name in DEVICES.items():
        line = re.search(rf"^{name}\s.*$", core, re.M | re.I).group(0).split(";")[0]
        params = dict(re.findall(r"(\w+)=(\S+)", line.lower()))
        found[key] = {p: params.get(p, "1") for p in ("w", "l", "ng", "m")}
    return found


def operating_point(corner, netlist, folder):
    vdd = corner["vdd"]
    current = 100e-6 * ((corner["temp"] + 273.15) / 300.15) ** 1.5
    probes = [f"@n.xcore.{DEVICES[k]}.nsg13_lv_nmos[{q}]" for k in DEVICES for q in QUANTITIES]
    deck = "\n".join([
        f"gmid operating point at {corner['name']}",
        f".include {spice.header()[0]}",
        f".include {netlist}",
        f"vsup vdd 0 {vdd}",
        f"vctl vctl 0 {vdd / 2}",
        f"iref vdd tail {current:.4g}",
        "xcore vdd 0 vdd vdd vctl tail osc_core",
        ".control",
        "op",
        *[f"print {p}" for p in probes],
        ".endc",
        ".end",
        "",
    ])
    log = spice.run(deck, "gmid_op", folder)
    values = {}
    for key in DEVICES:
        for quantity in QUANTITIES:
            probe = f"@n.xcore.{DEVICES[key]}.nsg13_lv_nmos[{quantity}]"
            match = re.search(rf"^{re.escape(probe)}\s*=\s*(\S+)", log, re.M | re.I)
            if not match:
                raise spice.SimulationError(f"{probe} missing from the operating point")
            values[(key, quantity)] = float(match.group(1))
    return values


def sweep(corner, netlist, folder, found, op):
    """Vgs sweep of each device alone, at its own operating Vds and Vsb."""
    lines = [f"gmid sweep at {corner['name']}", f".include {spice.header()[0]}"]
    saves = []
    for key, size in found.items():
        vds, vsb = op[(key, "vds")], op[(key, "vsb")]
        lines += [
            f"vd_{key} d_{key} 0 {vds + vsb:.4f}",
            f"vs_{key} s_{key} 0 {vsb:.4f}",
            f"x{key} d_{key} g s_{key} 0 sg13_lv_nmos w={size['w']} l={size['l']} ng={size['ng']} m={size['m']}",
        ]
        saves += [f"@n.x{key}.nsg13_lv_nmos[ids]", f"@n.x{key}.nsg13_lv_nmos[gm]"]
    lines += [
        "vg g 0 0.5",
        ".control",
        "save " + " ".join(saves),
        f"dc vg 0.2 {corner['vdd']} 0.005",
        *spice.wrdata_lines(folder / "gmid.dat", saves),
        ".endc",
        ".end",
        "",
    ]
    spice.run("\n".join(lines), "gmid_sweep", folder)
    names = [f"{key}_{q}" for key in found for q in ("ids", "gm")]
    return spice.read_wrdata(folder / "gmid.dat", names)


def startup_margin(corner, netlist, folder):
    """Negative conductance of the core across outp-outn at 3.2 GHz, against the coil's own loss."""
    vdd = corner["vdd"]
    current = 100e-6 * ((corner["temp"] + 273.15) / 300.15) ** 1.5
    deck = "\n".join([
        f"gmid core admittance at {corner['name']}",
        f".include {spice.header()[0]}",
        f".include {netlist}",
        f"vsup vdd 0 {vdd}",
        f"vctl vctl 0 {vdd / 2}",
        f"iref vdd tail {current:.4g}",
        "vp outp vdd dc 0 ac 0.5",
        "vn outn vdd dc 0 ac -0.5",
        "xcore vdd 0 outp outn vctl tail osc_core",
        ".control",
        "ac lin 1 3.2e9 3.2e9",
        "let conductance = -real(i(vp))",
        "print conductance",
        ".endc",
        ".end",
        "",
    ])
    log = spice.run(deck, "gmid_ac", folder)
    match = re.search(r"^conductance\s*=\s*(\S+)", log, re.M)
    if not match:
        raise spice.SimulationError("core conductance missing from the ac run")
    conductance = float(match.group(1))
    coil = 1 / (corner["coil_q"] * 2 * np.pi * 3.2e9 * 1.5e-9)
    return conductance, -conductance / coil


def main():
    corner = spice.corner()
    _, netlist = spice.header()
    folder = spice.run_folder()
    found = sizes(Path(netlist).read_text())
    op = operating_point(corner, netlist, folder)
    table = sweep(corner, netlist, folder, found, op)

    with open(folder / "gmid.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["device", "vgs_v", "id_a", "gm_id_per_v"])
        for key in found:
            ids, gm = table[f"{key}_ids"], table[f"{key}_gm"]
            for vgs, current, conductance in zip(table["time"], ids, gm):
                if current > 0:
                    writer.writerow([key, f"{vgs:.3f}", f"{current:.4e}", f"{conductance / current:.3f}"])

    for key, size in found.items():
        ids, gm = table[f"{key}_ids"], table[f"{key}_gm"]
        current = op[(key, "ids")]
        ratio = np.interp(current, ids, gm / np.maximum(ids, 1e-15))
        width = float(size["w"].rstrip("u")) * float(size["m"])
        spice.figure(f"gm_id_{key}", ratio)
        spice.figure(f"id_{key}_ua", current * 1e6)
        spice.figure(f"id_per_w_{key}_ua_per_um", current * 1e6 / width)
        spice.figure(f"vgs_{key}_v", op[(key, "vgs")])

    conductance, margin = startup_margin(corner, netlist, folder)
    spice.figure("g_core_ms", conductance * 1e3)
    spice.figure("startup_margin", margin)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, AttributeError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
