#!/usr/bin/env python3
"""Closes the Reuvix loop on ideal stand-in blocks (plain ngspice with XSPICE), outside sign-off."""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.spice import read_wrdata, run, wrdata_lines  # noqa: E402

SCRATCH = ROOT / "build" / "behav"

# reference and tank
FREF = 200e6
TREF = 1 / FREF
F0 = 16 * FREF
T0 = 1 / F0
VDD = 1.2
L_DIFF = 1.5e-9
Q = 11
C_SIDE = 2 / ((2 * np.pi * F0) ** 2 * L_DIFF)
R_SIDE = Q * 2 * np.pi * F0 * L_DIFF / 2
SWING = 0.6
VMID = 0.6

# varactor, 270 MHz/V near vmid
KVCO = 270e6
K_CAP = 2 * C_SIDE * KVCO / F0

# negative conductance, three times the tank loss, tanh knee set for the swing
G_NEG = 3 / (2 * R_SIDE)
V_KNEE = 0.3248

# injection switch
G_INJ = 9e-3
PULSE_WIDTH = 100e-12
GATE_EDGE = 20e-12

# digital stand-ins
BRIDGE_DELAY = 10e-12
FLOP_DELAY = 10e-12
DIVIDER_DELAY = 200e-12

# charge pump, one pulse moves vctl 0.75 mV
C_LOOP = 4e-12
PUMP_WIDTH = 2.5e-9
PUMP_START = 1e-9
I_PUMP = C_LOOP * 0.75e-3 / PUMP_WIDTH

# 200 steps a tank cycle; adc_bridge puts div16 on this grid
T_STEP = 1.5625e-12


def pwl(points):
    return " ".join(f"{t * 1e12:.4f}p {v:g}" for t, v in points)


def reference_edges(first, cycles, step_cycle=None, step=0.0):
    edges = first + TREF * np.arange(cycles)
    if step_cycle is not None:
        edges[step_cycle:] += step
    return edges


def deck(case):
    edges = case["edges"]
    stop = edges[-1] + TREF
    sharp = 0.1e-12

    # gating skips two pulses and pumps only on the decision after them
    period = case.get("gate_period")
    skipped, pumped = set(), set(range(len(edges)))
    if period:
        gates = range(case.get("gate_phase", 0), len(edges), period)
        skipped = {n + k for n in gates for k in (0, 1)}
        pumped = {n + 2 for n in gates}

    ref = [(0, 0)]
    gate = [(0, 0)]
    window = [(0, 0)]
    for n, edge in enumerate(edges):
        ref += [(edge, 0), (edge + sharp, VDD), (edge + TREF / 2, VDD), (edge + TREF / 2 + sharp, 0)]
        if n not in skipped:
            rise = edge - GATE_EDGE / 2
            fall = edge + PULSE_WIDTH - GATE_EDGE / 2
            gate += [(rise, 0), (rise + GATE_EDGE, 1), (fall, 1), (fall + GATE_EDGE, 0)]
        if n in pumped:
            start = edge + PUMP_START
            window += [(start, 0), (start + 10e-12, 1), (start + PUMP_WIDTH, 1), (start + PUMP_WIDTH + 10e-12, 0)]
    if not case.get("inject", True):
        gate = [(0, 0)]

    pump_on = case.get("pump", True)
    pump_sign = -1 if case.get("swapped") else 1
    bits = [(case["divider"] >> bit) & 1 for bit in range(4)]
    c_band = -2 * C_SIDE * case.get("band_hz", 0.0) / F0

    flops = "\n".join(
        f".model tff{bit} d_tff(clk_delay={FLOP_DELAY:g} set_delay={FLOP_DELAY:g} reset_delay={FLOP_DELAY:g} "
        f"rise_delay=1e-12 fall_delay=1e-12 ic={bits[bit]})" for bit in range(4))

    lines = f"""\
Reuvix behavioural loop: ideal stand-ins for tank, injgen, dividers, refdel, bbpd and cp (not a sign-off deck)
.options method=trap
.param c_side={C_SIDE:.6e} k_cap={K_CAP:.6e} c_band={c_band:.6e} vmid={VMID}
.param g_neg={G_NEG:.6e} v_knee={V_KNEE} g_inj={G_INJ:g} i_pump={pump_sign * I_PUMP * pump_on:.6e}

* tank, started at the peak of its swing
Vdd vdd 0 {VDD}
L1 vdd outp {L_DIFF / 2:g} ic=0
L2 vdd outn {L_DIFF / 2:g} ic=0
R1 vdd outp {R_SIDE:.4f}
R2 vdd outn {R_SIDE:.4f}
C1 outp 0 {{c_side}} ic={VDD + SWING:g}
C2 outn 0 {{c_side}} ic={VDD - SWING:g}
Bneg outn outp I = g_neg*v_knee*tanh((v(outp)-v(outn))/v_knee)

* varactor and band offset
Bvarp outp 0 I = (c_band - k_cap*(v(vctl)-vmid))*ddt(v(outp))
Bvarn outn 0 I = (c_band - k_cap*(v(vctl)-vmid))*ddt(v(outn))

* injection switch
Vgate gate 0 PWL({pwl(gate)})
Binj outp outn I = g_inj*v(gate)*(v(outp)-v(outn))

* divide by 16 and divider delay
Bdiff vd 0 V = v(outp)-v(outn)
Atank [vd] [osc] tank_bridge
.model tank_bridge adc_bridge(in_low=0 in_high=0 rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})
Ahigh one high
.model high d_pullup(load=1e-15)
At0 one osc NULL NULL q0 q0b tff0
At1 one q0 NULL NULL q1 q1b tff1
At2 one q1 NULL NULL q2 q2b tff2
At3 one q2 NULL NULL q3 q3b tff3
{flops}
Adivider q3 div16 divider_delay
.model divider_delay d_buffer(rise_delay={DIVIDER_DELAY:g} fall_delay={DIVIDER_DELAY:g})

* reference and refdel
Vref ref 0 PWL({pwl(ref)})
Aref [ref] [refl] ref_bridge
.model ref_bridge adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})
Arefdel refl refd refdel
.model refdel d_buffer(rise_delay={case['refdel'] - BRIDGE_DELAY:.6e} fall_delay={case['refdel'] - BRIDGE_DELAY:.6e})

* bang-bang detector
Abbpd div16 refd NULL NULL dec decb bbpd
.model bbpd d_dff(clk_delay={FLOP_DELAY:g} set_delay={FLOP_DELAY:g} reset_delay={FLOP_DELAY:g} rise_delay=1e-12 fall_delay=1e-12 ic=0)
Aout [div16 dec] [div16v decv] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high={VDD} t_rise=1e-12 t_fall=1e-12)

* charge pump, dn when dec is high
Vwin win 0 PWL({pwl(window)})
Bcp 0 vctl I = i_pump*v(win)*(1-2*v(decv)/{VDD})
Cloop vctl 0 {C_LOOP:g} ic={case['vctl']:.6f}
Rleak vctl 0 1e15

.tran 1p {stop:.6e} 0 {T_STEP:g} uic
.control
set num_threads=1
run
{chr(10).join(wrdata_lines(case['name'] + '.dat', ['v(vd)', 'v(div16v)', 'v(decv)', 'v(vctl)']))}
.endc
.end
"""
    return lines


def simulate(case):
    started = time.monotonic()
    run(deck(case), case["name"], folder=SCRATCH)
    elapsed = time.monotonic() - started
    waves = read_wrdata(SCRATCH / f"{case['name']}.dat", ["vd", "div16", "dec", "vctl"])
    return waves, elapsed


def analyse(waves, edges):
    t = waves["time"]
    tank = measure.crossings(t, waves["vd"], 0.0)
    div16 = measure.crossings(t, waves["div16"], VDD / 2)
    cycles = len(edges)

    # tank edge nearest mid-cycle, and the drift D from the tank's period between pulses
    middle = np.empty(cycles)
    drift = np.full(cycles, np.nan)
    for n, edge in enumerate(edges):
        middle[n] = tank[np.argmin(np.abs(tank - (edge + TREF / 2)))] - edge
        inside = tank[(tank > edge + 1e-9) & (tank < edge + TREF - 0.4e-9)]
        drift[n] = TREF - 16 * np.polyfit(np.arange(len(inside)), inside, 1)[0]

    # first tank edge after each pulse, and div16's edge in each cycle
    locked = np.array([tank[tank > edge][0] - edge for edge in edges])
    offset = np.full(cycles, np.nan)
    for n, edge in enumerate(edges):
        after = div16[(div16 > edge) & (div16 < edge + TREF)]
        if len(after):
            offset[n] = after[0] - edge

    return {
        "tank": tank,
        "div16_edges": div16,
        "middle": middle,
        "locked": locked,
        "drift": drift,
        "div16": offset,
        "dec": np.interp(edges + PUMP_START - 0.1e-9, t, waves["dec"]) > VDD / 2,
        "vctl": np.interp(edges + TREF - 0.1e-9, t, waves["vctl"]),
    }


def tank_frequency(vctl, band_hz=0.0):
    edges = reference_edges(1e-9, 8)
    case = {"name": f"free_{vctl * 1e3:.2f}mv_{band_hz / 1e6:.0f}mhz", "edges": edges, "vctl": vctl,
            "band_hz": band_hz, "refdel": 250e-12, "divider": 0, "inject": False, "pump": False}
    waves, _ = simulate(case)
    return measure.frequency(waves["time"], waves["vd"], 0.0, start=10e-9)


def preset_vctl():
    """vctl for 16 x fref on the free-running tank, and the tank's gain."""
    points = [(0.55, tank_frequency(0.55)), (0.65, tank_frequency(0.65))]
    gain = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    for _ in range(2):
        (v_a, f_a), (v_b, f_b) = points[-2:]
        v_next = v_b + (F0 - f_b) * (v_b - v_a) / (f_b - f_a)
        points.append((v_next, tank_frequency(v_next)))
    return points[-1][0], points[-1][1], gain


def lock_point(vctl):
    """Locked tank phase after the reference edge, and the delay from tank edge to div16."""
    edges = reference_edges(1e-9, 40)
    case = {"name": "lock_point", "edges": edges, "vctl": vctl, "refdel": 250e-12, "divider": 0, "pump": False}
    found = analyse(simulate(case)[0], edges)
    phase = found["locked"][-1]
    return phase, (found["div16"][-1] - phase) % T0, found["div16"][-1]


def start_in_lock(f_tank, phase, chain):
    """First reference edge, divider state and refdel that start the run in lock.

    The tank starts at its peak, so its rising edges fall at 0.75 T + j T. The first reference
    edge is placed so that edge 4 is the locked one, and the divider state makes that edge clock
    div16. Note that the bridge's output rising at t = 0 counts as one divider clock.
    """
    period = 1 / f_tank
    return 0.75 * period + 4 * period - phase, 5, phase + chain


def show(name, value):
    print(f"{name} = {value:.4g}")


def table(found, error, vctl, rows):
    print("cycle    e_ps  dec  vctl_mv  D_ps  div16_ps")
    for n in rows:
        print(f"{n:5d} {error[n]:7.2f} {int(found['dec'][n]):4d} {(found['vctl'][n] - vctl) * 1e3:8.2f} "
              f"{found['drift'][n] * 1e12:5.2f} {found['div16'][n] * 1e12:9.2f}")


def step_response(tag, found, edges, step_cycle, window):
    """Phase error e[n] around the 20 ps step, as the loop bench defines it."""
    grid = np.append(edges, edges[-1] + TREF)
    error = measure.phase_error_series(grid, found["tank"], step_cycle, 20.0)
    cycles = np.arange(len(error), dtype=float)
    show(f"{tag}_pre_step_span_ps", np.ptp(error[window]))
    show(f"{tag}_peak_error_ps", measure.peak_error_ps(error, step_cycle))
    show(f"{tag}_settle_cycles", measure.settling_time(error, cycles, step_cycle, 2.0))
    return error


def last_ten(tag, found, edges, refdel, vctl, window=slice(-10, None)):
    ref = edges[window]
    show(f"{tag}_detune_ps_per_cycle", np.nanmean(found["drift"][window]) * 1e12)
    show(f"{tag}_lock_drift_ps", measure.lock_drift_ps(ref, found["div16_edges"], len(ref)))
    show(f"{tag}_lock_drift_tank_ps", np.ptp(found["locked"][window]) * 1e12)
    show(f"{tag}_div16_minus_refd_ps", (np.nanmean(found["div16"][window]) - refdel) * 1e12)
    show(f"{tag}_vctl_shift_mv", (np.mean(found["vctl"][window]) - vctl) * 1e3)
    show(f"{tag}_dec_high_fraction", np.mean(found["dec"][window]))


def main(parts):
    SCRATCH.mkdir(parents=True, exist_ok=True)

    # preset, lock point and start
    vctl, f_tank, gain = preset_vctl()
    phase, chain, div16_at_lock_point = lock_point(vctl)
    first, divider, refdel = start_in_lock(f_tank, phase, chain)
    show("tank_gain_mhz_per_v", gain / 1e6)
    show("band_offset_53mhz_gives_mhz", (tank_frequency(vctl, 53e6) - f_tank) / 1e6)
    show("vctl_preset_v", vctl)
    show("f_preset_ghz", f_tank / 1e9)
    show("lock_phase_ps", phase * 1e12)
    show("divider_chain_ps", chain * 1e12)
    show("refdel_ps", refdel * 1e12)
    show("divider_state", divider)
    show("first_edge_ps", first * 1e12)
    base = {"vctl": vctl, "divider": divider, "refdel": refdel}

    step_cycle, cycles = 20, 100
    stepped = reference_edges(first, cycles, step_cycle, 20e-12)

    if "step" in parts:
        # injection alone
        found = analyse(simulate(dict(base, name="step_open", edges=stepped, pump=False))[0], stepped)
        error = step_response("open", found, stepped, step_cycle, slice(0, step_cycle))
        after = np.arange(step_cycle, step_cycle + 8)
        beta = 1 - np.polyfit(error[after], error[after + 1], 1)[0]
        show("beta", beta)
        show("inj_bw_mhz", -np.log(1 - beta) * FREF / (2 * np.pi) / 1e6)
        show("open_settle_half_ps_cycles",
             measure.settling_time(error, np.arange(cycles, dtype=float), step_cycle, 0.5))
        show("open_first_div16_minus_refd_ps", (found["div16"][0] - refdel) * 1e12)
        table(found, error, vctl, range(cycles))

        # pump on every decision
        waves, elapsed = simulate(dict(base, name="step_closed", edges=stepped))
        found = analyse(waves, stepped)
        show("run_time_100_cycles_s", elapsed)
        error = step_response("closed", found, stepped, step_cycle, slice(0, step_cycle))
        show("closed_span_last_ten_ps", np.ptp(error[-10:]))
        last_ten("closed", found, stepped, refdel, vctl)
        table(found, error, vctl, range(cycles))

    if "gated" in parts:
        # K = 32, gated decisions at cycles 10 and 74, step 30 cycles after the first
        gated_step, gated_cycles = 40, 120
        edges = reference_edges(first, gated_cycles, gated_step, 20e-12)
        case = dict(base, name="step_gated", edges=edges, gate_period=64, gate_phase=8)
        found = analyse(simulate(case)[0], edges)
        error = step_response("gated", found, edges, gated_step, slice(20, gated_step))
        last_ten("gated", found, edges, refdel, vctl, slice(60, 70))
        table(found, error, vctl, range(gated_cycles))

    if "miss" in parts:
        long_edges = reference_edges(first, 200)
        for miss in (10, -10, 40, -40):
            tag = f"miss_{'p' if miss > 0 else 'm'}{abs(miss)}"
            case = dict(base, name=tag, edges=long_edges, refdel=refdel + miss * 1e-12)
            found = analyse(simulate(case)[0], long_edges)
            last_ten(tag, found, long_edges, refdel, vctl)
            table(found, (found["middle"] - found["middle"][0]) * 1e12, vctl, range(0, 200, 2))

    if "gatedmiss" in parts:
        # K = 8, threshold 10 ps late
        edges = reference_edges(first, 320)
        case = dict(base, name="gated_miss_p10", edges=edges, refdel=refdel + 10e-12, gate_period=16, gate_phase=8)
        found = analyse(simulate(case)[0], edges)
        last_ten("gated_miss_p10", found, edges, refdel, vctl, slice(-16, None))
        table(found, (found["middle"] - found["middle"][0]) * 1e12, vctl, range(0, 320, 4))

    if "shift" in parts:
        # reference moved by whole tank periods, divider state left alone
        for periods in (1, 2):
            edges = reference_edges(1e-9 + periods * T0, 40)
            case = {"name": f"lock_point_shift_{periods}", "edges": edges, "vctl": vctl, "refdel": 250e-12,
                    "divider": 0, "pump": False}
            found = analyse(simulate(case)[0], edges)
            show(f"shift_{periods}_lock_phase_ps", found["locked"][-1] * 1e12)
            show(f"shift_{periods}_div16_move_ps", (found["div16"][-1] - div16_at_lock_point) * 1e12)

    if "swap" in parts:
        edges = reference_edges(first, 100)
        found = analyse(simulate(dict(base, name="swapped", edges=edges, swapped=True))[0], edges)
        last_ten("swap", found, edges, refdel, vctl, slice(70, 80))
        show("swap_div16_edges_missing", int(np.isnan(found["div16"][:80]).sum()))
        table(found, (found["middle"] - found["middle"][0]) * 1e12, vctl, range(100))


if __name__ == "__main__":
    main(sys.argv[1:] or ["step", "gated", "miss", "gatedmiss", "shift", "swap"])
