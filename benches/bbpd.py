#!/usr/bin/env python3
"""Testbench bbpd: threshold, metastable window, pump pulses and gating of the bang-bang detector."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402
from model.measure import crossings  # noqa: E402

PERIOD = 5e-9
EDGE = 60e-12
FIRST = 0.3e-9
BISECTION_STEPS = 14
BISECTION_SPAN = 60e-12
# The bench's own bisection stops at 0.12 ps, inside the 0.1 ps that its offset is read to.
# model/bench.py keeps the default of 14 steps for the loop's placement of refd.
BENCH_BISECTION_STEPS = 10


def pulse_count(time, value, level, start, stop):
    edges = crossings(time, value, level, "rise")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def level_at(time, value, when):
    return float(np.interp(when, time, value))


def square(name, node, rises, width, vdd, stop):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (rise + width - EDGE / 2, vdd), (rise + width + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return [f"v{name} {name}_src 0 pwl({text})", f"r{name} {name}_src {node} 50"]


def level_source(name, node, changes, vdd):
    points = [(0.0, changes[0][1] * vdd)]
    for when, state in changes[1:]:
        points += [(when - EDGE / 2, points[-1][1]), (when + EDGE / 2, state * vdd)]
    points.append((1.0, points[-1][1]))
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return [f"v{name} {name}_src 0 pwl({text})", f"r{name} {name}_src {node} 50"]


def deck(title, advances, track, pump_en, stop, step, vdd, probes, preset=()):
    """Detector driven by refd edges at FIRST + n PERIOD and div16 edges advances[n] earlier."""
    model_header, cells = spice.header()
    refd_rises = [FIRST + n * PERIOD for n in range(len(advances))]
    lines = [f"* {title}", f".include {model_header}", f".include {cells}", "",
             "vdd vdd 0 'vdd'", "vload vload 0 'vdd'", ""]

    # stimulus
    lines += square("refd", "refd", refd_rises, PERIOD / 2, vdd, stop)
    lines += square("div16", "div16", [r - advance for r, advance in zip(refd_rises, advances)], PERIOD / 2, vdd, stop)
    lines += [f"vclk clk_src 0 pulse(0 {vdd} {FIRST - 0.1e-9:.4e} {EDGE} {EDGE} {PERIOD - EDGE:.4e} {2 * PERIOD:.4e})",
              "rclk clk_src clk_ctl 50"]
    lines += level_source("track", "track", [(0.0, track)], vdd)
    lines += level_source("pump_en", "pump_en", pump_en, vdd)
    lines += ["", "xdut vdd 0 refd div16 clk_ctl pump_en track up dn dec dec_prev bbpd", ""]

    # loads on their own supply: cp's first inverter on up and dn, an inverter for a flop's D pin on dec and dec_prev
    lines += ["xlu lu up vload 0 sg13g2_inv_1", "xld ld dn vload 0 sg13g2_inv_1",
              "cw_up up 0 5f", "cw_dn dn 0 5f",
              "xsd sd dec vload 0 sg13g2_inv_1", "xsp sp dec_prev vload 0 sg13g2_inv_1",
              "cw_dec dec 0 5f", "cw_dec_prev dec_prev 0 5f", ""]

    lines += list(preset)
    lines += [".options method=trap", ".control", f"tran {step:.3e} {stop:.4e}"]
    lines += spice.wrdata_lines(f"{title}.dat", ["v(refd)", "v(div16)", "v(up)", "v(dn)", "v(dec)", "v(dec_prev)",
                                                "i(vdd)"] + probes)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


NAMES = ["refd", "div16", "up", "dn", "dec", "dec_prev", "supply"]


def simulate(title, advances, track, pump_en, stop, step, vdd, probes=(), preset=()):
    spice.run(deck(title, advances, track, pump_en, stop, step, vdd, list(probes), preset), title)
    path = spice.run_folder() / f"{title}.dat"
    return spice.read_wrdata(path, NAMES + [f"p{k}" for k in range(len(probes))])


def decision(advance, index, vdd, pump_delay):
    """dec after one refd edge, and whether it has settled when the pump window opens.

    The SR latch starts from dec = 0 (.ic), as after a late decision, which saves the
    run-in cycle. Settled means dec and its complement more than vdd/2 apart.
    """
    stop = FIRST + PERIOD / 2 + pump_delay + 0.1e-9
    wave = simulate(f"bisect{index:02d}", [advance], 1, [(0.0, 0)], stop, 5e-12, vdd,
                    ["v(xdut.decb)"], [f".ic v(xdut.dec)=0 v(xdut.decb)={vdd}"])
    t = wave["time"]
    falls = crossings(t, wave["refd"], vdd / 2, "fall")
    if falls.size == 0:
        raise spice.SimulationError("refd falling edge missing")
    opens = falls[0] + pump_delay
    dec = level_at(t, wave["dec"], opens)
    settled = abs(dec - level_at(t, wave["p0"], opens)) > vdd / 2
    return dec > vdd / 2, settled


def threshold(vdd, pump_delay, steps=BISECTION_STEPS):
    """Bisection on the advance of div16 for the flip of dec.

    The window is bounded by the closest settled runs either side of the threshold.
    """
    runs = []
    low, high = -BISECTION_SPAN, BISECTION_SPAN
    for advance in (low, high):
        runs.append((advance, *decision(advance, len(runs), vdd, pump_delay)))
    if runs[0][1] or not runs[1][1]:
        raise spice.SimulationError("decision does not flip within the bisection span")
    for _ in range(steps):
        middle = (low + high) / 2
        runs.append((middle, *decision(middle, len(runs), vdd, pump_delay)))
        if runs[-1][1]:
            high = middle
        else:
            low = middle
    early = min(advance for advance, dec, settled in runs if dec and settled)
    late = max(advance for advance, dec, settled in runs if not dec and settled)
    return (low + high) / 2, early - late


def pulses(wave, vdd, start, stop):
    """Pump pulses on up and dn together.

    They are counted at vdd/4 rather than vdd/2, so that a glitch that could open a cp switch
    counts as a pulse.
    """
    t = wave["time"]
    return (pulse_count(t, wave["up"], vdd / 4, start, stop) + pulse_count(t, wave["dn"], vdd / 4, start, stop))


def main():
    corner = spice.corner()
    vdd = corner["vdd"]

    # decisions, pump pulses and dec_prev with track high
    pattern = [-0.5e-9, 20e-12, 20e-12, -20e-12, 20e-12, -20e-12, -20e-12]
    cycles = len(pattern)
    stop = FIRST + (cycles + 0.2) * PERIOD
    wave = simulate("track", pattern, 1, [(0.0, 0)], stop, 10e-12, vdd)
    t = wave["time"]
    refd_rise = crossings(t, wave["refd"], vdd / 2, "rise")
    refd_fall = crossings(t, wave["refd"], vdd / 2, "fall")
    if refd_rise.size < cycles or refd_fall.size < cycles:
        raise spice.SimulationError("refd edges missing")

    decisions = [level_at(t, wave["dec"], fall) > vdd / 2 for fall in refd_fall[:cycles]]
    previous = [level_at(t, wave["dec_prev"], fall) > vdd / 2 for fall in refd_fall[:cycles]]
    up_mid = [level_at(t, wave["up"], fall + PERIOD / 4) > vdd / 2 for fall in refd_fall[:cycles]]
    dn_mid = [level_at(t, wave["dn"], fall + PERIOD / 4) > vdd / 2 for fall in refd_fall[:cycles]]
    early = [n for n in range(1, cycles) if pattern[n] > 0]
    late = [n for n in range(1, cycles) if pattern[n] < 0]
    dec_early_ok = all(decisions[n] and dn_mid[n] and not up_mid[n] for n in early)
    dec_late_ok = all(not decisions[n] and up_mid[n] and not dn_mid[n] for n in late)
    dec_prev_ok = all(previous[n] == decisions[n - 1] for n in range(1, cycles))

    start = refd_rise[1] - 0.1e-9
    track_pulses = pulses(wave, vdd, start, stop)
    pump = np.maximum(wave["up"], wave["dn"])
    pump_rise = crossings(t, pump, vdd / 2, "rise")
    pump_fall = crossings(t, pump, vdd / 2, "fall")
    pump_rise = pump_rise[pump_rise > start]
    pump_fall = pump_fall[pump_fall > pump_rise[0]]
    count = min(pump_rise.size, pump_fall.size)
    if count == 0:
        raise spice.SimulationError("no pump pulse with track high")
    pump_width = float(np.mean(pump_fall[:count] - pump_rise[:count]))
    pump_delay = float(np.mean(pump_rise[:count] - refd_fall[1:1 + count]))

    span = (t >= refd_rise[1]) & (t < refd_rise[1] + (cycles - 1) * PERIOD)
    power = -vdd * float(np.trapezoid(wave["supply"][span], t[span])) / ((cycles - 1) * PERIOD)

    # two pump_en pulses with track low, each held for a whole logic cycle as ctrl does
    # The first is captured ahead of the early decision of cycle 2 and the second ahead of the
    # late decision of cycle 5. Each must give exactly one pulse, dn and then up, and nothing
    # until the next enable or the end of the run.
    enables = [FIRST + PERIOD + 0.4e-9, FIRST + 4 * PERIOD + 0.4e-9]
    levels = [(0.0, 0)] + [change for rise in enables for change in ((rise, 1), (rise + 2 * PERIOD, 0))]
    gated = simulate("gated", pattern, 0, levels, stop, 10e-12, vdd)
    gated_time = gated["time"]
    gated_fall = crossings(gated_time, gated["refd"], vdd / 2, "fall")
    if gated_fall.size < cycles:
        raise spice.SimulationError("refd edges missing in the gated run")
    pumped = [gated_fall[2], gated_fall[5]]
    bounds = [start, pumped[1] - 0.1e-9, stop]
    per_enable = [pulses(gated, vdd, low, high) for low, high in zip(bounds[:-1], bounds[1:])]
    expected = [("dn", "up"), ("up", "dn")]
    gated_direction_ok = all(level_at(gated_time, gated[right], opens + PERIOD / 4) > vdd / 2
                             and level_at(gated_time, gated[wrong], opens + PERIOD / 4) < vdd / 2
                             for opens, (right, wrong) in zip(pumped, expected))

    # threshold and metastable window
    offset, window = threshold(vdd, pump_delay, BENCH_BISECTION_STEPS)

    spice.figure("bbpd_offset_ps", offset * 1e12)
    spice.figure("bbpd_window_ps", window * 1e12)
    spice.figure("dec_early_ok", int(dec_early_ok))
    spice.figure("dec_late_ok", int(dec_late_ok))
    spice.figure("pump_width_ns", pump_width * 1e9)
    spice.figure("pump_delay_ps", pump_delay * 1e12)
    spice.figure("track_pulses", track_pulses)
    spice.figure("pumps_per_decision", track_pulses / (cycles - 1))
    spice.figure("pumps_per_enable_min", min(per_enable))
    spice.figure("pumps_per_enable_max", max(per_enable))
    spice.figure("gated_direction_ok", int(gated_direction_ok))
    spice.figure("dec_prev_ok", int(dec_prev_ok))
    spice.figure("bbpd_power_mw", power * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
