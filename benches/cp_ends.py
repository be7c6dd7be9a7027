#!/usr/bin/env python3
"""Charge pump bench at both ends of vctl: fine up against dn."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import spice  # noqa: E402
from model.measure import MeasureError  # noqa: E402
import cp  # noqa: E402

STEP = 50e-12
END_MARGIN = 0.35


def main():
    header, netlist = (cp.as_file(text, name) for text, name in zip(spice.header(), ["header.sp", "cells.sp"]))
    vdd = spice.corner()["vdd"]

    leaks = []
    for label, start_v in [("low", END_MARGIN), ("high", vdd - END_MARGIN)]:
        leak, up, dn = cp.fine_run(header, netlist, vdd, STEP, start_v, label)
        leaks.append(leak)
        spice.figure(f"mismatch_fine_{label}_pct", cp.mismatch_pct(up, dn))
    spice.figure("leak_mv_per_us", max(leaks, key=abs) * 1e-3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"cp_ends bench: {error}", file=sys.stderr)
        sys.exit(1)
