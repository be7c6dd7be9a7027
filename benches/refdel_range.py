#!/usr/bin/env python3
"""Testbench refdel_range: minimum delay, span, coarse and fine steps and power of refdel."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402

PERIOD = 5e-9
# The operating point holds every node until the first edge, so the edge comes early.
FIRST = 0.1e-9
STEP = 2e-12
# The bench's own sweep runs at 5 ps, which moves each delay by 0.3 to 0.8 ps against 2 ps and
# the span by 0.5 ps at tt. model/bench.py keeps 2 ps for the loop's refdel table.
BENCH_STEP = 5e-12
SETTLE = 1.2e-9
PER_COARSE = 0.12e-9
COARSE = list(range(8))
FINE = [1, 2, 4, 8, 16, 32, 63, 64, 127]
BITS = ["c0", "c1", "c2", "f0", "f1", "f2", "f3", "f4", "f5", "f6"]


def code_levels(coarse, fine, vdd):
    word = coarse | (fine << 3)
    return {bit: vdd if word >> index & 1 else 0.0 for index, bit in enumerate(BITS)}


def deck(codes, power_code, vdd, step=STEP):
    model_header, cells = spice.header()
    lines = ["* refdel_range", f".include {model_header}", f".include {cells}", "",
             "vdd vdd 0 'vdd'", "vload vload 0 'vdd'", ""]

    # ref through a kit stand-in for refbuf's output stage
    lines += [f"vin ref_src 0 pulse(0 {vdd} {FIRST:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
              "rin ref_src ref_in 50",
              "xdrv1 ref_mid ref_in vload 0 sg13g2_inv_1",
              "xdrv2 ref ref_mid vload 0 sg13g2_inv_4", ""]

    # code bits as static levels
    lines += [f"v{bit} {bit} 0 0" for bit in BITS]
    lines += ["", "xdut vdd 0 ref c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 refd refdel", ""]

    # load: the detector's clock input, on its own supply
    lines += ["vdiv div16 0 0", "vpe pump_en 0 0", "vtr track 0 0", "vclk clk_ctl 0 0",
              "xpd vload 0 refd div16 clk_ctl pump_en track up dn dec dec_prev bbpd", ""]

    lines += [".options method=trap", ".control"]
    for index, (coarse, fine) in enumerate(codes):
        lines += [f"alter v{bit} dc={level:.4g}" for bit, level in code_levels(coarse, fine, vdd).items()]
        stop = FIRST + SETTLE + PER_COARSE * coarse
        lines += [f"tran {step:.1e} {stop:.3e}",
                  f"meas tran delay{index} trig v(ref) val={vdd / 2:.4g} rise=1 targ v(refd) val={vdd / 2:.4g} rise=1"]
    lines += [f"alter v{bit} dc={level:.4g}" for bit, level in code_levels(*power_code, vdd).items()]
    lines += [f"tran {STEP * 5:.1e} {FIRST + PERIOD + 1e-9:.3e}",
              f"meas tran supply avg i(vdd) from={FIRST + 0.5e-9:.4e} to={FIRST + 0.5e-9 + PERIOD:.4e}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def monotonic(delays):
    return bool(np.all(np.diff(delays) > 0))


def main():
    vdd = spice.corner()["vdd"]
    codes = [(coarse, 0) for coarse in COARSE] + [(0, fine) for fine in FINE] + [(COARSE[-1], FINE[-1])]
    power_code = (7, 127)
    values = spice.measures(spice.run(deck(codes, power_code, vdd, BENCH_STEP), "refdel_range"))
    names = [f"delay{index}" for index in range(len(codes))] + ["supply"]
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"measures missing: {', '.join(missing)}")
    delay = np.array([values[f"delay{index}"] for index in range(len(codes))])

    coarse = delay[:len(COARSE)]
    fine_codes = np.array([0] + FINE)
    fine = np.concatenate([[delay[0]], delay[len(COARSE):-1]])
    slope = np.polyfit(fine_codes, fine, 1)[0]

    # The alignment needs the fine code to bridge the largest coarse step, so that a coarse step
    # with an opposite fine jump leaves the threshold in place.
    span = delay[-1] - delay[0]
    fine_over_coarse = (fine[-1] - fine[0]) / np.max(np.diff(coarse))

    spice.figure("refdel_min_ps", delay[0] * 1e12)
    spice.figure("span_ps", span * 1e12)
    spice.figure("fine_over_coarse", fine_over_coarse)
    spice.figure("coarse_step_ps", np.mean(np.diff(coarse)) * 1e12)
    spice.figure("coarse_step_min_ps", np.min(np.diff(coarse)) * 1e12)
    spice.figure("coarse_monotonic", int(monotonic(coarse)))
    spice.figure("coarse_span_ps", (coarse[-1] - coarse[0]) * 1e12)
    spice.figure("fine_step_ps", (fine[-1] - fine[0]) / 127 * 1e12)
    spice.figure("fine_step_fit_ps", slope * 1e12)
    spice.figure("fine_span_ps", (fine[-1] - fine[0]) * 1e12)
    spice.figure("fine_monotonic", int(monotonic(fine)))
    spice.figure("refdel_power_mw", -values["supply"] * vdd * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
