"""Plots for the datasheet from a bench's run folder, e.g. the lock transient of the loop bench at tt.

    python3 model/plots.py lock build/signoff/reuvix/spec/loop/tt doc/lock_transient.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bench, measure, spice  # noqa: E402


def lock_transient(folder, output, vdd=1.2):
    wave = spice.read_wrdata(Path(folder) / "loop" / "wave.txt", list(bench.WAVES))
    references = measure.crossings(wave["time"], wave["ref_in"], vdd / 2, "rise")
    divided = measure.crossings(wave["time"], wave["div16"], vdd / 2, "rise")
    clock = measure.crossings(wave["time"], wave["clk_out"], vdd / 2, "rise")
    errors = bench.clock_errors(clock, references)
    drift = bench.after_each(divided, references[:-1]) / bench.PS
    cycles = np.arange(errors.size)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(cycles, errors, "o-", markersize=3, label="clk_out edge")
    top.plot(cycles, drift - np.mean(drift[-10:]), "s-", markersize=3, label="div16 edge")
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.legend(fontsize=8)
    vctl = np.array([measure.mean_between(wave["time"], wave["vctl"], first, second)
                     for first, second in zip(references[:-1], references[1:])]) * 1e3
    bottom.plot(cycles, vctl - vctl[0], "o-", markersize=3, color="tab:green")
    bottom.set_ylabel("vctl change (mV),\nmean of each cycle")
    bottom.set_xlabel("reference cycle after the first pulse")
    top.set_title("Lock transient: reference 20 ps late at the first pulse, on top of the tank's\n"
                  "start under pulses; bench loop at tt, schematic (every analog block on transistors)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "lock":
        sys.exit(__doc__)
    lock_transient(sys.argv[2], sys.argv[3])
