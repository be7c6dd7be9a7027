#!/usr/bin/env python3
"""Reuvix loop with the behavioural stand-ins swapped for transistor blocks one step at a time."""

import hashlib
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "behavioural"))

import run as behavioural  # noqa: E402
from model import bench, measure, spice  # noqa: E402

SCRATCH = ROOT / "build" / "swap"

TREF = bench.REF_PERIOD
PS = 1e-12
START = 7e-9
KICK = 0.01
LOCK_CYCLES = 10
LOOP_CYCLES = 20
LATE = 20e-12
# Trap moves the tank's period with the step (0.11 ps from 6.25 to 4 ps), so a lock point
# taken at this step is off in a loop run at another.
LOCK_STEP = 6.25e-12
LOOP_STEP = 3e-12
WINDOW = 8
REUSE = False

# which blocks are transistors at each step
STEPS = {
    1: {"inject": False, "divider": False, "detector": False, "pump": False},
    2: {"inject": True, "divider": False, "detector": False, "pump": False},
    3: {"inject": True, "divider": True, "detector": False, "pump": False},
    4: {"inject": True, "divider": True, "detector": True, "pump": False},
    5: {"inject": True, "divider": True, "detector": True, "pump": True},
}

WAVES = {"ref_in": "v(ref_in)", "ref": "v(ref)", "outp": "v(outp)", "outn": "v(outn)", "vctl": "v(vctl)",
         "div16": "v(div16)", "div16b": "v(div16b)", "refd": "v(refd)", "refdb": "v(refdb)",
         "dec": "v(dec)", "decb": "v(decb)", "up": "v(up)", "dn": "v(dn)", "clk_out": "v(clk_out)"}


def level(bit):
    return "hi" if bit else "lo"


def deck(title, blocks, case, corner):
    """One plain deck; transistor blocks off the loop path still ride along as loads and observers."""
    header, netlist = spice.header()
    vdd = corner["vdd"]
    setup = bench.Setup(start=case["start"], cycles=case["cycles"])
    references = setup.reference_edges()
    pump_current = behavioural.I_PUMP if case["pump"] else 0.0
    band = [(case["band"] >> bit) & 1 for bit in range(3)]
    codes = [(case["coarse"] >> bit) & 1 for bit in range(3)] + [(case["fine"] >> bit) & 1 for bit in range(7)]
    transistor_path = blocks["inject"] or blocks["detector"]

    lines = [f"* Reuvix swap-in {title}: transistor blocks with behavioural stand-ins (not a sign-off deck)",
             f".include {header}", f".include {netlist}", f".include {ROOT / 'blocks' / 'osc.spice'}",
             ".options method=trap", "",
             "* supplies and levels",
             f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}", f"vhi hi 0 {vdd}", "vlo lo 0 0", "",
             "* bias, with the pump's current into a diode unless the pump is on transistors",
             "xbias vdda 0 hi vmid i_osc i_cml i_cp i_buf bias"]
    if not blocks["pump"]:
        lines += ["xcpload i_cp i_cp 0 0 sg13_lv_nmos w=2u l=0.5u"]

    lines += ["", "* tank and its loads",
              f"xosc vdda 0 outp outn vctl i_osc {' '.join(level(bit) for bit in band)} osc",
              "cw_outp outp 0 25f", "cw_outn outn 0 25f",
              "xdivcml vdda 0 outp outn i_cml clk1g6 div_cml", "cw_clk1g6 clk1g6 0 4f",
              "xdivtspc vddd 0 clk1g6 clk800 div_tspc",
              "xdivstatic vddd 0 clk800 div16 div32 div_static", "cw_div16 div16 0 6f", "cpin_div32 div32 0 4f",
              "xoutbuf vdda 0 outp outn clk_out i_buf outbuf", "cload clk_out 0 50f", "cw_clkout clk_out 0 8f", "",
              "* reference through 50 ohm, 100 ps edges",
              f"vref ref_src 0 PWL({bench.reference_pwl(setup, vdd)})", "rref ref_src ref_in 50", ""]

    if transistor_path:
        lines += ["* refbuf, injgen, refdel and bbpd",
                  "xrefbuf vddd 0 ref_in ref refb clk_ctl refbuf", "cpin_clk clk_ctl 0 110f",
                  f"xinjgen vdda 0 ref {level(blocks['inject'])} outp outn injgen",
                  f"xrefdel vddd 0 ref {' '.join(level(bit) for bit in codes)} refd refdel", "cw_refd refd 0 5f",
                  f"xbbpd vddd 0 refd {'div16' if blocks['divider'] else 'div16b'} clk_ctl lo "
                  f"{level(case['pump'])} up dn dec dec_prev bbpd",
                  "cpin_dec dec 0 2f", "cpin_prev dec_prev 0 2f", ""]
        if not blocks["pump"]:
            lines += ["cpin_up up 0 2f", "cpin_dn dn 0 2f", ""]
    else:
        lines += ["* injgen held off as the switch's load, refbuf stood in by the 50 ohm source",
                  "xinjgen vdda 0 ref_in lo outp outn injgen", "vref_copy ref ref_in 0",
                  "vnone_refd refd 0 0", "vnone_dec dec 0 0", "vnone_up up 0 0", "vnone_dn dn 0 0", ""]

    if not blocks["inject"]:
        gate = [(0.0, 0.0)]
        for edge in references + 50e-12:
            rise = edge - behavioural.GATE_EDGE / 2
            fall = rise + behavioural.PULSE_WIDTH
            gate += [(rise, 0), (rise + behavioural.GATE_EDGE, 1), (fall, 1), (fall + behavioural.GATE_EDGE, 0)]
        lines += ["* injection stand-in, a gated conductance across the tank",
                  f"vgate gate 0 PWL({behavioural.pwl(gate)})",
                  f"binj outp outn I = {behavioural.G_INJ:g}*v(gate)*(v(outp)-v(outn))", ""]

    # divide-by-16 stand-in from the tank's zero crossings; the transistor div16 is bridged beside it
    lines += ["* divider stand-in",
              "bdiff vd 0 V = v(outp)-v(outn)",
              "atank [vd] [osc_d] tank_bridge",
              ".model tank_bridge adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)",
              "ahigh one high", ".model high d_pullup(load=1e-15)",
              "at0 one osc_d NULL NULL q0 q0b tff", "at1 one q0 NULL NULL q1 q1b tff",
              "at2 one q1 NULL NULL q2 q2b tff", "at3 one q2 NULL NULL q3 q3b tff",
              ".model tff d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)",
              "adivider q3 div16b_d divider_delay",
              ".model divider_delay d_buffer(rise_delay=200p fall_delay=200p)",
              f"adiv16 [div16] [div16r_d] half_bridge",
              f".model half_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
              ""]

    # detector stand-in, clocked by a delayed copy of ref
    chosen = "div16r_d" if blocks["divider"] else "div16b_d"
    refdel = case["refdel_b"] - 10e-12
    lines += ["* refdel and bbpd stand-ins",
              "aref [ref] [ref_d] ref_bridge",
              f".model ref_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
              "arefdel ref_d refdb_d refdel_model",
              f".model refdel_model d_buffer(rise_delay={refdel:.6e} fall_delay={refdel:.6e})",
              f"apd {chosen} refdb_d NULL NULL decb_d decb_n bbpd_model",
              ".model bbpd_model d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)",
              "aout [div16b_d refdb_d decb_d] [div16b refdb decb] out_bridge",
              f".model out_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)", ""]

    if blocks["pump"]:
        lines += ["* charge pump", "xcp vdda 0 up dn hi lo lo vmid i_cp vctl win_lo win_hi edge cp",
                  "cw_vctl vctl 0 10f", "cpin_lo win_lo 0 2f", "cpin_hi win_hi 0 2f", "cpin_edge edge 0 2f", ""]
    else:
        if blocks["detector"]:
            drive = f"{pump_current:.6e}*(v(up)-v(dn))/{vdd}"
        else:
            window = [(0.0, 0.0)]
            for edge in references:
                opened = edge + case["refdel_b"] + 0.6e-9
                window += [(opened, 0), (opened + 10e-12, 1), (opened + behavioural.PUMP_WIDTH, 1),
                           (opened + behavioural.PUMP_WIDTH + 10e-12, 0)]
            lines += [f"vwin win 0 PWL({behavioural.pwl(window)})"]
            drive = f"{pump_current:.6e}*v(win)*(1-2*v(decb)/{vdd})"
        lines += ["* charge pump stand-in, dn when the decision is high",
                  f"bcp 0 vctl I = {drive}", f"cloop vctl 0 {behavioural.C_LOOP:g}", "rleak vctl 0 1e13",
                  "cw_vctl vctl 0 10f", ""]

    step = f"{case['max_step'] * 1e12:.4f}p"
    lines += ["* preset vctl, and the tank started from a small imbalance",
              f".ic v(vctl)={case['vctl']:.5f} v(outp)={vdd + KICK:.4f} v(outn)={vdd - KICK:.4f}", "",
              ".control", "set num_threads=1", f"tran {step} {setup.stop * 1e9:.4f}n 0 {step}",
              *spice.wrdata_lines(f"{case['name']}.dat", list(WAVES.values())), ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(title, blocks, case, corner):
    started = time.monotonic()
    spice.run(deck(title, blocks, case, corner), case["name"], SCRATCH)
    wave = spice.read_wrdata(SCRATCH / f"{case['name']}.dat", list(WAVES))
    return wave, time.monotonic() - started


def edges_of(wave, name, vdd):
    return bench.rising(wave, name, vdd / 2)


# presets

def nearest_delay(edges, references):
    index = np.clip(np.searchsorted(edges, references - 1e-9), 0, edges.size - 1)
    return float(np.mean(edges[index] - references))


def lock_phase(wave, references):
    """Free period, locked tank phase and the first pulse's phase error.

    Near lock the injection pulls only 0.12 to 0.17 of the error back each cycle, so ten cycles
    leave the phase short of its end. We take the end from a geometric fit of the last steps.
    """
    tank = bench.tank_edges(wave)
    free = tank[(tank > START - 3e-9) & (tank < START)]
    period = np.polyfit(np.arange(free.size), free, 1)[0]
    phases = bench.after_each(tank, references[:-1])
    steps = np.diff(phases[-5:])
    ratio = float(np.clip(np.exp(np.polyfit(np.arange(steps.size), np.log(np.abs(steps) + 1e-15), 1)[0]), 0, 0.97))
    tank_phase = float(phases[-1] + steps[-1] * ratio / (1 - ratio))
    wanted = references[0] + tank_phase
    first_error = float(free[-1] + period * np.round((wanted - free[-1]) / period) - wanted)
    return float(period), tank_phase, first_error


def lock_point(title, blocks, base, corner):
    """Locked tank phase, the free tank before the first pulse, and each div16 and refd before and at lock."""
    vdd = corner["vdd"]
    case = dict(base, name=f"lock_point_{title}", start=START, cycles=LOCK_CYCLES, pump=False,
                max_step=LOCK_STEP, refdel_b=2.5e-9)
    wave, elapsed = simulate(title, blocks, case, corner)
    references = edges_of(wave, "ref_in", vdd)
    period, tank_phase, first_error = lock_phase(wave, references)

    found = {"period": float(period), "tank": tank_phase, "first_error": first_error,
             "ref_in_first": float(references[0]), "seconds": elapsed,
             "ref_delay": nearest_delay(edges_of(wave, "ref", vdd), references)}
    for name in ("div16", "div16b"):
        edges = edges_of(wave, name, vdd)
        before = edges[edges < START]
        found[f"{name}_edges"] = int(edges.size)
        found[f"{name}_before"] = float(before[-1]) if before.size else None
    if blocks["inject"]:
        found["refd"] = float(np.mean(bench.after_each(edges_of(wave, "refd", vdd), references[-5:-1])))
    return found


def presets(corner):
    """Band, vctl and refdel's table, then one lock point for each kind of injection."""
    path = SCRATCH / f"presets_{corner['name']}.json"
    if path.is_file():
        found = json.loads(path.read_text())
    else:
        band, vctl, gain = bench.tank_preset(corner)
        table, fine_step = bench.refdel_table(corner)
        found = {"digest": netlist_digest(), "band": band, "vctl": vctl, "gain": gain,
                 "refdel_table": table.tolist(), "fine_step": fine_step}
    base = {"band": found["band"], "vctl": found["vctl"], "coarse": 3, "fine": 64}
    for side, blocks in (("stand_in", STEPS[1]), ("transistor", STEPS[4])):
        if side not in found:
            found[side] = lock_point(f"{side}_injection", blocks, base, corner)
            path.write_text(json.dumps(found, indent=1))
    return found


def netlist_digest():
    """Digest of the cells, without the comment lines, which name the bench."""
    text = Path(spice.header()[1]).read_text().splitlines()
    return hashlib.sha1("\n".join(line for line in text if not line.startswith("*")).encode()).hexdigest()[:12]


def aligned(point, divider_edge, table, fine_step, detector, digital):
    """Start of the run and the threshold that put refd on the div16 edge the unpulled tank will give.

    Until the first pulse the tank runs as it did in the lock-point run, so div16 keeps the
    phase it had there. Moving the first reference edge by whole tank periods keeps the tank's
    lock phase and slides div16 against the reference, which brings it into refdel's range.
    """
    choices = []
    for shift in range(bench.RATIO):
        start = START + point["first_error"] + shift * point["period"]
        first = point["ref_in_first"] - START + start
        wanted = (divider_edge - first) % (bench.RATIO * point["period"])
        if not detector:
            choices.append((0, shift, start, wanted, None))
            break
        code = bench.refdel_code(wanted, point["refd"], (3, 64), np.array(table), fine_step)
        if code:
            choices.append((abs(code[1] - 64), shift, start, wanted, code))
    if not choices:
        raise spice.SimulationError("no shift of the reference brings div16 within refdel's range")
    _, shift, start, wanted, code = min(choices, key=lambda choice: choice[0])
    return {"shift": shift, "start": start, "wanted": wanted, "code": code,
            "refdel_b": (wanted + digital - point["ref_delay"] - 20e-12) % TREF + 20e-12}


# closed loop

def loop(step, found, corner):
    blocks = dict(STEPS[step])
    if blocks["divider"] and found["transistor"]["div16_edges"] < LOCK_CYCLES:
        blocks["divider"] = False
    point = found["transistor" if blocks["inject"] else "stand_in"]
    divider_edge = point["div16_before" if blocks["divider"] else "div16b_before"]
    if divider_edge is None:
        raise spice.SimulationError("no div16 edge before the first pulse of the lock-point run")
    # the stand-in detector sees div16's digital event, 15 ps ahead of the bridged stand-in's
    # mid-swing crossing and 1 ps behind the transistor divider's
    digital = 1e-12 if blocks["divider"] else -15e-12
    place = aligned(point, divider_edge, found["refdel_table"], found["fine_step"], blocks["detector"], digital)
    coarse, fine = (place["code"][0], place["code"][1]) if place["code"] else (3, 64)
    case = {"name": f"loop_step{step}", "band": found["band"], "vctl": found["vctl"], "coarse": coarse,
            "fine": fine, "start": place["start"] + LATE, "cycles": LOOP_CYCLES, "pump": True,
            "max_step": LOOP_STEP, "refdel_b": place["refdel_b"]}
    if REUSE:
        return blocks, place, case, spice.read_wrdata(SCRATCH / f"{case['name']}.dat", list(WAVES)), 0.0
    wave, elapsed = simulate(f"step {step}", blocks, case, corner)
    return blocks, place, case, wave, elapsed


def figures(step, blocks, place, case, wave, corner):
    vdd = corner["vdd"]
    references = edges_of(wave, "ref_in", vdd)[:LOOP_CYCLES + 1]
    tank = bench.tank_edges(wave)
    period = bench.OUT_PERIOD
    offsets = bench.after_each(tank, references[:-1])
    settled = period / (2 * np.pi) * np.angle(np.mean(np.exp(2j * np.pi * offsets[-WINDOW:] / period)))
    errors = ((offsets - settled + period / 2) % period - period / 2) / PS
    series = np.concatenate([[0.0, 0.0], errors])
    try:
        settle = measure.settling_time(series, np.arange(series.size, dtype=float), 2, 2.0)
    except measure.MeasureError:
        settle = float("nan")

    div16 = edges_of(wave, "div16" if blocks["divider"] else "div16b", vdd)
    refd = edges_of(wave, "refd" if blocks["detector"] else "refdb", vdd)
    refd = refd[refd > references[0]]
    decision = "dec" if blocks["detector"] else "decb"
    decisions = np.interp(refd[:LOOP_CYCLES] + 0.4e-9, wave["time"], wave[decision]) > vdd / 2
    up = edges_of(wave, "up", vdd)
    dn = edges_of(wave, "dn", vdd)
    try:
        drift = measure.lock_drift_ps(references, div16, WINDOW)
        div_minus_refd = float(np.mean(measure.edge_difference(refd[-WINDOW:], div16, WINDOW)) / PS)
    except measure.MeasureError:
        drift = div_minus_refd = float("nan")
    vctl = np.interp(references, wave["time"], wave["vctl"])
    tail = errors[-WINDOW:]
    locked = bool(np.all(np.abs(tail) < 3.0) and np.isfinite(drift))

    values = {"locked": int(locked), "first_error_ps": errors[0], "settle_cycles": settle,
              "lock_drift_ps": drift, "tank_drift_ps": np.ptp(offsets[-WINDOW:]) / PS,
              "span_last_ps": np.ptp(tail), "div16_minus_refd_ps": div_minus_refd,
              "vctl_move_mv": (vctl[-1] - vctl[0]) * 1e3, "vctl_swing_mv": np.ptp(vctl) * 1e3,
              "dec_high_fraction": float(np.mean(decisions)),
              "up_pulses": len(up), "dn_pulses": len(dn), "shift_periods": place["shift"],
              "coarse": case["coarse"], "fine": case["fine"], "refdel_stand_in_ps": case["refdel_b"] / PS,
              "real_div16_edges": len(edges_of(wave, "div16", vdd))}
    rows = ["cycle  e_ps  dec  vctl_mv"]
    rows += [f"{n:5d} {errors[n]:6.2f} {int(decisions[n]) if n < decisions.size else -1:4d} "
             f"{(vctl[n] - case['vctl']) * 1e3:8.3f}" for n in range(errors.size)]
    return values, rows


def main(argv):
    corner = spice.corner()
    SCRATCH.mkdir(parents=True, exist_ok=True)
    found = presets(corner)
    report = []
    if argv and argv[0] == "preset":
        for side in ("stand_in", "transistor"):
            point = found[side]
            for key in ("period", "tank", "first_error", "ref_delay", "refd"):
                if point.get(key) is not None:
                    spice.figure(f"{side}_{key}_ps", point[key] / PS)
            spice.figure(f"{side}_div16_edges", point["div16_edges"])
            spice.figure(f"{side}_lock_point_s", point["seconds"])
        spice.figure("band", found["band"])
        spice.figure("vctl_v", found["vctl"])
        spice.figure("kvco_mhz_per_v", found["gain"] / 1e6)
        return 0

    global REUSE
    REUSE = "reuse" in argv
    argv = [word for word in argv if word != "reuse"]
    step = int(argv[0])
    global LOOP_CYCLES, LOOP_STEP
    global WINDOW
    if len(argv) > 2:
        LOOP_CYCLES, LOOP_STEP = int(argv[1]), float(argv[2]) * PS
        WINDOW = max(4, LOOP_CYCLES // 3)
    blocks, place, case, wave, elapsed = loop(step, found, corner)
    values, rows = figures(step, blocks, place, case, wave, corner)
    values["run_s"] = elapsed
    values["divider_on_transistors"] = int(blocks["divider"])
    values["blocks_changed_since_preset"] = int(found.get("digest") != netlist_digest())
    values["settled_in_run"] = int(np.isfinite(values["settle_cycles"]))
    report += [f"step {step}: {json.dumps(blocks)}", *rows]
    (SCRATCH / f"loop_step{step}.txt").write_text("\n".join(report) + "\n")
    for name, value in values.items():
        if np.isfinite(value):
            spice.figure(f"step{step}_{name}", value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"swap bench failed: {error}", file=sys.stderr)
        sys.exit(1)
