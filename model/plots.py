"""Plots for the datasheet from a bench's run folder, e.g. the lock transient of make loop-step at tt.

    python3 model/plots.py lock build/loop_step/tt/spec/loop_step/tt doc/lock_transient.png ["what was run"]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bench, measure, spice  # noqa: E402


def lock_transient(folder, output, note="", vdd=1.2):
    folder = Path(folder)
    wave = spice.read_wrdata(folder / "step" / "wave.txt", list(bench.WAVES))
    step = bench.SETTLE_IN + bench.SETTLED_CYCLES
    references = bench.rising(wave, "ref_in", vdd / 2)
    settled = references[bench.SETTLE_IN:step + 1]
    clock = bench.rising(wave, "clk_out", vdd / 2)
    phase = measure.locked_phase(settled, clock, settled.size - 1)
    # the reference edges as driven carry the step, so both errors are taken on the stepped grid
    errors = measure.grid_errors_ps(references, clock, phase)
    divided = bench.after_each(bench.rising(wave, "div16", vdd / 2), references[:-1]) / bench.PS
    gates = bench.gate_cycles(wave, references, vdd)
    cycles = np.arange(errors.size)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(cycles, errors, "o-", markersize=3, label="clk_out edge against the stepped grid")
    top.plot(cycles, divided - np.mean(divided[bench.SETTLE_IN:step]), "s-", markersize=3,
             label="div16 edge against the stepped reference")
    top.axvline(step - 0.5, color="black", linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.5)
    for gate in gates:
        top.axvspan(gate - 0.5, gate + 0.5, color="tab:red", alpha=0.15, linewidth=0)
    top.set_ylabel("phase error (ps)")
    top.legend(fontsize=7)
    vctl = bench.cycle_means(wave, "vctl", references) * 1e3
    bottom.plot(cycles, vctl - vctl[0], "o-", markersize=3, color="tab:green")
    bottom.set_ylabel("vctl change (mV),\nmean of each cycle")
    bottom.set_xlabel("reference cycle (line: 20 ps step; shaded: pulses skipped by gating)")
    top.set_title("Lock transient with ctrl's RTL acting: reference 20 ps late from the line on;\n"
                  "make loop-step at tt, schematic (every analog block on transistors)" + (f"\n{note}" if note else ""),
                  fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5) or sys.argv[1] != "lock":
        sys.exit(__doc__)
    lock_transient(*sys.argv[2:])
