#!/usr/bin/env python3
"""Saturation margins of the oscillator core at its operating point, and its start-up from a small imbalance."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import spice  # noqa: E402
from model.measure import crossings  # noqa: E402
from osc_tune import deck_body, netlist_blocks  # noqa: E402

DEVICES = {"m1": "xm1", "m2": "xm2", "m3": "xm3", "m4": "xm4", "tail": "xmt"}
STOP = 40e-9
FINAL = 10e-9
STEP = 5e-12
IMBALANCE = 1e-3


def probe(device, quantity):
    return f"@n.xosc.xcore.{device}.nsg13_lv_nmos[{quantity}]"


def main():
    corner = spice.corner()
    _, netlist = spice.header()
    folder = spice.run_folder()
    present = netlist_blocks(Path(netlist).read_text())
    vdd = corner["vdd"]
    body = [line for line in deck_body(corner, netlist, present) if not line.startswith("ikick")]

    # operating point
    probes = [probe(device, q) for device in DEVICES.values() for q in ("vds", "vdss")]
    gates = ["v(xosc.xcore.vg1)", "v(xosc.xcore.vg3)", "v(xosc.xcore.g3)", "v(xosc.xcore.cs)", "v(xosc.xcore.sp)"]
    deck = "\n".join([
        f"osc_op operating point at {corner['name']}",
        f".include {spice.header()[0]}",
        *body,
        ".control",
        f"alter vctlsrc dc = {vdd / 2:.4f}",
        "op",
        *[f"print {p}" for p in probes + gates],
        f"print {probe('xmt', 'ids')}",
        ".endc",
        ".end",
        "",
    ])
    log = spice.run(deck, "osc_op", folder)

    def value(name):
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
        if not match:
            raise spice.SimulationError(f"{name} missing from the operating point")
        return float(match.group(1))

    for key, device in DEVICES.items():
        spice.figure(f"vds_vdsat_{key}_mv", (value(probe(device, "vds")) - value(probe(device, "vdss"))) * 1e3)
    spice.figure("gate_gap_v", value("v(xosc.xcore.vg1)") - value("v(xosc.xcore.g3)"))
    spice.figure("tail_dc_ma", value(probe("xmt", "ids")) * 1e3)

    # start-up from a small imbalance, at the lowest band and vctl where the tank loss is highest
    vectors = ["v(outp)", "v(outn)", "i(vmeas)"]
    deck = "\n".join([
        f"osc_op start-up at {corner['name']}",
        f".include {spice.header()[0]}",
        *body,
        f".ic v(outp)={vdd + IMBALANCE / 2:.6f} v(outn)={vdd - IMBALANCE / 2:.6f}",
        ".control",
        "save " + " ".join(vectors),
        *[f"alter vb{bit} dc = {vdd}" for bit in range(3)],
        "alter vctlsrc dc = 0.3",
        f"tran {STEP:.3g} {STOP:.3g} 0 {STEP:.3g}",
        *spice.wrdata_lines(folder / "startup.dat", vectors),
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, "osc_startup", folder)
    columns = spice.read_wrdata(folder / "startup.dat", ["outp", "outn", "supply"])
    time = columns["time"]
    diff = columns["outp"] - columns["outn"]

    # cycle-by-cycle peak of the differential output
    keep = np.concatenate(([True], np.diff(time) > 0))
    edges = crossings(time[keep], diff[keep], 0.0, "rise")
    if edges.size < 20 or edges[-1] < STOP - FINAL:
        raise spice.SimulationError(f"{edges.size} rising crossings: the oscillator did not start")
    peaks = np.array([np.max(np.abs(diff[(time >= a) & (time < b)])) for a, b in zip(edges[:-1], edges[1:])])
    final = float(np.mean(peaks[edges[1:] >= STOP - FINAL]))
    reached = np.flatnonzero(peaks >= 0.9 * final)
    late = time >= STOP - FINAL

    spice.figure("startup_ns", edges[reached[0] + 1] * 1e9)
    spice.figure("swing_v", final)
    spice.figure("outp_dc_v", float(np.mean(columns["outp"][late])))
    spice.figure("outp_peak_v", float(np.max(columns["outp"][late])))
    spice.figure("osc_supply_ma", float(np.mean(columns["supply"][late])) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
