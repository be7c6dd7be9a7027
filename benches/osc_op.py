#!/usr/bin/env python3
"""Tank swing at fixed amplitude codes: the code table, start-up from rest, stress and saturation margins."""

import ast
import fcntl
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import amplitude_code, amplitude_weights, spice  # noqa: E402
from model.measure import crossings  # noqa: E402
from osc_tune import LOADS, STAND_IN, deck_body, netlist_blocks, parse, stress, tank_devices  # noqa: E402

DEVICES = {"m1": "xm1", "m2": "xm2", "m3": "xm3", "m4": "xm4", "tail": "xmt"}
STEP = 25e-12
RETRY_STEP = 20e-12
DAC_BITS = 6
TOP_CODE = (1 << DAC_BITS) - 1
FLAGS = ("swing_lo", "swing_mid", "swing_hi")
FLAG_LOAD = "2f"
STRESS_LIMIT = 1.5
CLK_CTL = 10e-9

# settled runs, started near the target swing
KICK_SCALE = 0.8
FIRST_HOLD = 30e-9
READ = 5e-9

# CI: the table's code in bands 0, 3 and 7, and one and two codes above it
CI_BANDS = (0, 3, 7)
CI_STEPS = (0, 1, 2)
RESET_MARGIN = 2

# Start-ups from rest run with the bias already settled. ngspice's devices are silent, so a charge
# kick of about 1 mV a side stands in for the tank's noise, and the build-up from there is some
# three time constants shorter than from the real noise floor.
REST_KICK_AT = 2e-9
REST_KICK = f"pulse(0 20u {REST_KICK_AT:.3g} 20p 20p 160p 1)"
REST_STOP = 120e-9
ENVELOPE = 1e-9
DEAD_SWING = 0.1
CLIMB_DWELLS = 60

# code table search: three codes a pass, at most three passes a band
SEARCH_PASSES = 3
# osc_tune runs a temperature end only in the band that ctrl chooses, 2 to 4 so far
END_BANDS = (2, 3, 4, 5)
MAIN_BANDS = tuple(range(8))
ENDS = {"cold": -40, "hot": 105}
KEYS = ("tt", "ss", "sc", "ff", "fh", "tt_cold", "tt_hot", "ss_cold", "sc_hot", "ff_hot", "fh_cold")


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


def mean_swing(time, outp, outn, start, stop=np.inf):
    """Mean swing a side over the whole cycles that lie between start and stop."""
    ends, swings = cycle_swing(time, outp, outn)
    starts = np.concatenate(([-np.inf], ends[:-1]))
    chosen = swings[(starts >= start) & (ends <= stop)]
    if chosen.size < 3:
        raise MeasureError(f"{chosen.size} whole cycles from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, too few")
    return float(np.mean(chosen))


def envelope(time, outp, outn, width):
    """Swing a side, (max - min) / 4 of outp - outn, over consecutive windows of width.

    Unlike cycle_swing this reads a dead tank as well. Returns the window starts and swings.
    """
    time, outp, outn = _waves(time, outp, outn)
    if not width > 0:
        raise MeasureError(f"window width {width} must be positive")
    diff = outp - outn
    starts = np.arange(time[0], time[-1] - width * 0.999, width)
    if starts.size == 0:
        raise MeasureError("the waves are shorter than one window")
    swings = []
    for start in starts:
        inside = diff[(time >= start) & (time < start + width)]
        if inside.size < 2:
            raise MeasureError(f"fewer than two samples in the window at {start * 1e9:.2f} ns")
        swings.append((inside.max() - inside.min()) / 4)
    return starts, np.array(swings)


def flag_misses(time, outp, outn, flag, level, swing_below, start, width=ENVELOPE):
    """Time in windows after start where the swing is under swing_below and the flag is not high throughout."""
    time, outp, outn, flag = _waves(time, outp, outn, flag)
    starts, swings = envelope(time, outp, outn, width)
    missed = 0.0
    for window, swing in zip(starts, swings):
        if window < start or swing >= swing_below:
            continue
        if np.min(flag[(time >= window) & (time < window + width)]) <= level:
            missed += width
    return missed


def first_reach(time, outp, outn, level, start=0.0):
    """End of the first whole cycle after start whose swing reaches level."""
    ends, swings = cycle_swing(time, outp, outn)
    reached = np.flatnonzero((swings >= level) & (ends > start))
    if reached.size == 0:
        raise MeasureError(f"the swing never reaches {level:.3f} V a side")
    return float(ends[reached[0]])


def least_margin(time, vds, vdsat, start, stop=np.inf):
    """Least V_DS - V_dsat between start and stop, which falls at the device's current peak."""
    time, vds, vdsat = _waves(time, vds, vdsat)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.min(vds[inside] - vdsat[inside]))


def largest_step(points):
    """Largest swing change between adjacent codes, from (code, swing) pairs."""
    table = dict(_points(points))
    steps = [table[code + 1] - table[code] for code in table if code + 1 in table]
    if not steps:
        raise MeasureError("no two adjacent codes to give a step")
    if min(steps) <= 0:
        raise MeasureError("the swing does not rise with the code")
    return float(max(steps))


def _points(points):
    pairs = [(int(code), float(value)) for code, value in points]
    codes = [code for code, _ in pairs]
    if not pairs or len(set(codes)) != len(codes):
        raise MeasureError(f"codes {codes} are empty or repeat")
    if any(not 0 <= code <= TOP_CODE for code in codes) or not all(np.isfinite([v for _, v in pairs])):
        raise MeasureError("a code is outside the DAC or a value is not finite")
    return sorted(pairs)


def nearest_code(points, target):
    """The code whose swing is nearest target, once it and both neighbours inside the DAC are measured."""
    pairs = _points(points)
    if any(second[1] <= first[1] for first, second in zip(pairs, pairs[1:])):
        raise MeasureError("the swing does not rise with the code")
    table = dict(pairs)
    best = min(table, key=lambda code: abs(table[code] - target))
    missing = [code for code in (best - 1, best + 1) if 0 <= code <= TOP_CODE and code not in table]
    if missing:
        raise MeasureError(f"code {best} is nearest {target} V but code {missing[0]} is not measured")
    return best


def next_codes(points, target, guess):
    """Codes to run next towards target: guess and its neighbours at first, then around the line through the nearest two."""
    if not points:
        centre = guess
    else:
        pairs = _points(points)
        if len(pairs) == 1:
            code, swing = pairs[0]
            centre = code + (1 if swing < target else -1)
        else:
            pairs = sorted(pairs, key=lambda pair: abs(pair[1] - target))[:2]
            (c1, s1), (c2, s2) = sorted(pairs)
            if not s2 > s1:
                raise MeasureError("the swing does not rise with the code")
            centre = int(round(c1 + (target - s1) * (c2 - c1) / (s2 - s1)))
    centre = min(max(centre, 0), TOP_CODE)
    done = {code for code, _ in points}
    return [code for code in (centre - 1, centre, centre + 1) if 0 <= code <= TOP_CODE and code not in done]


def stress_code(points, limit=STRESS_LIMIT):
    """Lowest code whose stress exceeds limit, from (code, stress) pairs; None if no measured code does.

    The pair below it must be measured too, so that the answer is not an extrapolation.
    """
    table = dict(_points(points))
    over = [code for code in table if table[code] > limit]
    if not over:
        return None
    first = min(over)
    if first > 0 and first - 1 not in table:
        raise MeasureError(f"code {first} exceeds {limit} V but code {first - 1} is not measured")
    if any(table[code] > limit for code in table if code < first):
        raise MeasureError("the stress does not rise with the code")
    return first


def reset_code(stresses, margin=RESET_MARGIN, limit=STRESS_LIMIT):
    """Reset code and the corner that sets it, margin + 1 codes under the lowest stress code of any corner.

    With the reset code margin + 1 below, margin codes of overshoot still keep the stress within the
    limit. A corner whose measured codes all stay within the limit only needs them to reach past
    the chosen stress code.
    """
    if not stresses:
        raise MeasureError("no corners to set the reset code from")
    found = {name: stress_code(points, limit) for name, points in stresses.items()}
    known = {name: code for name, code in found.items() if code is not None}
    if not known:
        raise MeasureError("no corner reaches the stress limit in its measured codes")
    corner = min(known, key=lambda name: (known[name], name))
    for name, code in found.items():
        if code is None and max(dict(_points(stresses[name]))) < known[corner]:
            raise MeasureError(f"{name} stays within {limit} V only up to codes under {corner}'s {known[corner]}")
    code = known[corner] - margin - 1
    if code < 0:
        raise MeasureError(f"{corner} reaches the stress limit at code {known[corner]}, too low for a reset code")
    return code, corner


def climb_bound(code, start, dwell, reach):
    """Upper bound on the time from the band's start code to the window, in s.

    The code rises at most one step a dwell while swing_lo is high, and each step only shortens the
    build-up, so the climb takes no longer than the steps to the band's code plus that code's own
    start-up from rest. A start above the band's code builds up faster than the band's code does.
    """
    if not dwell > 0 or not reach >= 0:
        raise MeasureError(f"dwell {dwell} and start-up {reach} must be positive")
    return max(code - start, 0) * dwell + reach


def ctrl_weights(text):
    """ctrl's tail weight of each band against band 0, in 1/256, from rtl/ctrl_amp.sv."""
    try:
        return amplitude_weights.read(text)
    except ValueError as error:
        raise MeasureError(str(error)) from error


def start_code(reset, band, weights):
    """The code ctrl starts a band with after reset: the reset code as a band 0 code, scaled down by the band's weight."""
    return amplitude_weights.scaled(reset, 0, band, weights, down=True)


def code_levels(code, vdd):
    """Levels of the DAC bits a0 to a5 for code, least significant first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= TOP_CODE:
        raise MeasureError(f"code {code!r} is outside the {DAC_BITS}-bit DAC")
    return [vdd if int(code) >> bit & 1 else 0.0 for bit in range(DAC_BITS)]


def code_sources(code, vdd):
    """DC sources va0 to va5 that set code; the climb's control script alters them."""
    return [f"va{bit} a{bit} 0 {level:g}" for bit, level in enumerate(code_levels(code, vdd))]


def bench_body(corner, netlist, present, code):
    """osc_tune's tank and loads with the amplitude block at code, and the pump cut to its filter."""
    if "bias" not in present:
        raise spice.SimulationError("bias is not in the netlist")
    body = [line for line in deck_body(corner, netlist, present)
            if not line.startswith(("ikick", ".ic ", "vpre ", "rpre ", "xcp ", "cwin_lo ", "cwin_hi ", "cedge ",
                                    "* pump, precharged", "* amplitude"))
            and not re.match(r"va\d\s", line)]
    hits = [index for index, line in enumerate(body) if line.startswith("rset vset vset_cp ")]
    if len(hits) != 1:
        raise spice.SimulationError(f"osc_tune's deck has {len(hits)} lines for the pump's precharge resistor")
    body[hits[0]] = body[hits[0]].replace("vset_cp", "vloop", 1)
    hits = [index for index, line in enumerate(body) if line.startswith("xosc ")]
    if len(hits) != 1:
        raise spice.SimulationError(f"osc_tune's deck has {len(hits)} oscillator lines")
    words = body[hits[0]].split()
    words[6] = "tail"
    body[hits[0]] = " ".join(words)
    body = [line for line in body if not line.startswith(("xamp ", "cswing"))]
    body += [
        "",
        "* amplitude block at the bench's code, flags into ctrl's synchronisers",
        *code_sources(code, corner["vdd"]),
        "xamp vdd 0 outp outn i_osc tail a0 a1 a2 a3 a4 a5 swing_lo swing_mid swing_hi amplitude",
        *[f"c{flag} {flag} 0 {FLAG_LOAD}" for flag in FLAGS],
        "",
        # The pump is left out because pre holds vctl at vmid in BIAS and its switches would add a
        # third to the run time. Only its varactor filter stays, held through 10 kohm.
        "* the pump's varactor filter, vctl held at vctlsrc",
        "xrf vloop vctl 0 rppd w=1u l=8u",
        "xcf vctl 0 cap_cmim w=36u l=36u",
    ]
    return body


def band_levels(vdd):
    return {"low": 0.3, "mid": vdd / 2, "high": vdd - 0.3}


def probe(device, quantity):
    return f"@n.xosc.xcore.{device}.nsg13_lv_nmos[{quantity}]"


class Tank:
    """The corner's tank deck, from which each run takes a band, vctl and a code."""

    def __init__(self):
        self.corner = spice.corner()
        self.header, self.netlist = spice.header()
        self.folder = spice.run_folder()
        text = Path(self.netlist).read_text()
        self.present = netlist_blocks(text)
        for block in ("amplitude", "osc_core", "osc_bank", "coil"):
            if block not in parse(text):
                raise spice.SimulationError(f"{block} is not in the netlist")
        body = bench_body(self.corner, self.netlist, self.present, 0)
        instances = "\n".join(line for line in body if line.startswith("x"))
        included = [Path(line.split(None, 1)[1]).read_text() for line in body if line.startswith(".include ")]
        top = parse("\n".join([*included, *(STAND_IN[load] for load in LOADS if load not in self.present),
                                ".subckt bench_top", instances, ".ends"]))
        self.devices = tank_devices(top, "bench_top")
        self.nodes = sorted({n for _, nodes, _ in self.devices for n in nodes if n != "0"} | {"outp", "outn"})

    def saved(self, full, rest):
        vectors, names = ["v(outp)", "v(outn)"], ["outp", "outn"]
        if full:
            nodes = [n for n in self.nodes if n not in ("outp", "outn")]
            vectors += [f"v({n})" for n in nodes] + [probe(d, q) for d in DEVICES.values() for q in ("vds", "vdss")]
            names += nodes + [f"{key}_{q}" for key in DEVICES for q in ("vds", "vdss")]
        if rest:
            vectors += [f"v({flag})" for flag in FLAGS]
            names += list(FLAGS)
        return vectors, names

    def deck_text(self, name, band, vctl, code, start, runs, vectors):
        vdd = self.corner["vdd"]
        return "\n".join([
            f"osc_op {name} at {self.corner['name']}",
            f".include {self.header}",
            *bench_body(self.corner, self.netlist, self.present, code),
            *start,
            ".control",
            "save " + " ".join(vectors),
            *[f"alter vb{bit} dc = {vdd if band >> bit & 1 else 0}" for bit in range(3)],
            f"alter vctlsrc dc = {vctl:.4f}",
            *runs,
            ".endc",
            ".end",
            "",
        ])

    def kick_lines(self):
        vdd = self.corner["vdd"]
        kick = KICK_SCALE * amplitude_code.WINDOW_V[1] / self.corner["coil_q"]
        return [f".ic v(outp)={vdd + kick:.4f} v(outn)={vdd - kick:.4f}"]

    def rest(self, name, band, vctl, code, stop):
        """One transient from rest at code, with the flags; returns its columns."""
        vectors, names = self.saved(False, True)
        data = self.folder / f"{name}.dat"
        self.simulate(name, lambda step: self.deck_text(
            name, band, vctl, code, [f"ikick outp outn {REST_KICK}"],
            [f"tran {step:.3g} {stop:.4g} 0 {step:.3g}", *spice.wrdata_lines(data, vectors)], vectors))
        return spice.read_wrdata(data, names)

    def simulate(self, name, deck):
        """Runs deck(step) at the bench's step, or once more at RETRY_STEP where ngspice's step collapses.

        At sc band 0 the tank stopped with "Timestep too small" at 25 ps and ran through at 20 ps,
        so only a failed run pays for the finer step.
        """
        try:
            return spice.run(deck(STEP), name, self.folder)
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            # signoff voids a run whose output shows ngspice's own message, so it is not repeated here
            print(f"{name}: ngspice's step collapsed at {STEP * 1e12:.0f} ps, run again at "
                  f"{RETRY_STEP * 1e12:.0f} ps", file=sys.stderr)
            return spice.run(deck(RETRY_STEP), name, self.folder)

    def each(self, name, band, vctl, codes, full=False):
        """One transient a code, each started afresh near the target; returns (columns, end) for each code.

        A step of one code overshoots by 2 to 3 mV a side and takes some 60 ns to settle back, so
        the code table starts every code from the kick rather than stepping through them.
        """
        vdd = self.corner["vdd"]
        vectors, names = self.saved(full, False)

        def deck(step):
            runs = []
            for code in codes:
                runs += [*[f"alter va{bit} dc = {level:g}" for bit, level in enumerate(code_levels(code, vdd))],
                         f"tran {step:.3g} {FIRST_HOLD:.4g} 0 {step:.3g}",
                         *spice.wrdata_lines(self.folder / f"{name}_c{code}.dat", vectors), "destroy all"]
            return self.deck_text(name, band, vctl, codes[0], self.kick_lines(), runs, vectors)

        self.simulate(name, deck)
        return [(spice.read_wrdata(self.folder / f"{name}_c{code}.dat", names), FIRST_HOLD) for code in codes]

    def settled(self, columns, ends):
        """Mean swing over the last READ of each hold, and its change from the READ before."""
        time = columns["time"]
        swings = [mean_swing(time, columns["outp"], columns["outn"], end - READ, end) for end in ends]
        drifts = [swing - mean_swing(time, columns["outp"], columns["outn"], end - 2 * READ, end - READ)
                  for swing, end in zip(swings, ends)]
        return swings, drifts

    def held(self, columns, end):
        """Stress and margins over the last READ of the hold that ends at end."""
        time = columns["time"]
        late = (time >= end - READ) & (time <= end)
        worst = stress({key: value[late] for key, value in columns.items()}, self.devices)
        margins = {key: least_margin(time, columns[f"{key}_vds"], columns[f"{key}_vdss"], end - READ, end)
                   for key in DEVICES}
        return worst, margins


def main():
    tank = Tank()
    name = tank.corner["name"]
    vdd = tank.corner["vdd"]
    levels = band_levels(vdd)
    reset = amplitude_code.RESET_CODE
    dwell = amplitude_code.DWELL_CYCLES * CLK_CTL
    failures = []

    # bands 0, 3 and 7 at the table's code and the two codes above it
    swings, points, top_stress, margins = {}, [], [], {key: [] for key in DEVICES}
    for band in CI_BANDS:
        base = amplitude_code.code(name, band)
        codes = sorted({min(base + step, TOP_CODE) for step in CI_STEPS})
        runs = tank.each(f"band{band}", band, levels["mid"], codes, full=True)
        found, drifts = zip(*[[value[0] for value in tank.settled(columns, [end])] for columns, end in runs])
        swings[band] = found[0]
        points.append(list(zip(codes, found)))
        worst, least = tank.held(*runs[-1])
        top_stress.append(worst)
        for key in DEVICES:
            margins[key].append(least[key])
        spice.figure(f"swing_b{band}_v", found[0])
        spice.figure(f"drift_b{band}_mv", drifts[0] * 1e3)
    spice.figure("swing_min_v", min(swings.values()))
    spice.figure("swing_max_v", max(swings.values()))
    spice.figure("swing_step_v", max(largest_step(band_points) for band_points in points))
    spice.figure("vstress_top_v", max(top_stress))
    for key in DEVICES:
        spice.figure(f"margin_{key}_v", min(margins[key]))

    # stress two codes above reset in the strongest state
    (stressed,) = tank.each("stress_reset", 0, levels["high"], [reset + RESET_MARGIN], full=True)
    spice.figure("vstress_reset_v", tank.held(*stressed)[0])

    # from rest in the weakest state, at the reset code and at the band's own code
    columns = tank.rest("rest_reset", 7, levels["low"], reset, REST_STOP)
    time = columns["time"]
    spice.figure("swing_lo_miss_ns", flag_misses(time, columns["outp"], columns["outn"], columns["swing_lo"],
                                                 vdd / 2, DEAD_SWING, 0.0) * 1e9)
    spice.figure("rest_reset_swing_v", float(envelope(time, columns["outp"], columns["outn"], ENVELOPE)[1][-1]))
    weakest = amplitude_code.code(name, 7)
    start = start_code(reset, 7, ctrl_weights((ROOT / "rtl" / "ctrl_amp.sv").read_text()))
    columns = tank.rest("rest_band7", 7, levels["low"], weakest, REST_STOP)
    try:
        reach = first_reach(columns["time"], columns["outp"], columns["outn"], amplitude_code.WINDOW_V[0],
                            REST_KICK_AT) - REST_KICK_AT
        spice.figure("rest_band7_ns", reach * 1e9)
        spice.figure("climb_start_code", start)
        spice.figure("climb_bound_us", climb_bound(weakest, start, dwell, reach) * 1e6)
    except MeasureError as error:
        failures.append(f"band 7 from rest at code {weakest}: {error}")
    if failures:
        raise MeasureError("; ".join(failures))


# Full climbs

def climb_control(start, dwell, dwells, vdd, data, vectors, step=STEP):
    """Control lines that step the code once a dwell from start, by ctrl's calibrator's rule.

    At each dwell's end the code steps down while swing_hi is high and up while swing_lo is high.
    Inside the window it steps up while swing_mid is low, and down while it is high until a step
    up has been made, so it ends on the lowest code with swing_mid high. The run goes on for two
    dwells after that. Each dwell prints its code for climb_steps.
    """
    half = f"{vdd / 2:.4f}"
    lines = [f"let code = {start}", "let below = 0", "let done = 0", "let after = 0", "let k = 0",
             *[f"stop when time = {dwell * (index + 1):.4g}" for index in range(dwells - 1)],
             f"tran {step:.3g} {dwell * dwells:.4g} 0 {step:.3g}",
             f"while k < {dwells - 1}",
             "  let k = k + 1",
             "  let last = length(time) - 1",
             # The flags' own names would shadow the node vectors, so they are read into seen_*.
             *[line for flag in FLAGS for line in (
                 f"  let seen_{flag} = 0", f"  if v({flag})[last] > {half}", f"    let seen_{flag} = 1", "  end")],
             "  if done = 0",
             "    if seen_swing_hi = 1",
             "      let move = -1",
             "    else",
             "      if seen_swing_lo = 1",
             "        let move = 1",
             "      else",
             "        if seen_swing_mid = 0",
             "          let move = 1",
             "        else",
             "          if below = 1",
             "            let move = 0",
             "          else",
             "            let move = -1",
             "          end",
             "        end",
             "      end",
             "    end",
             "    if move = 0",
             "      let done = 1",
             "    end",
             "    if move > 0",
             f"      if code < {TOP_CODE}",
             "        let code = code + 1",
             "        let below = 1",
             "      end",
             "    end",
             "    if move < 0",
             "      if code > 0",
             "        let code = code - 1",
             "        let below = 0",
             "      else",
             "        let done = 1",
             "      end",
             "    end",
             *[line for bit in range(DAC_BITS) for line in (
                 f"    let level = ({vdd:g}) * (floor(code / {1 << bit}) - 2 * floor(code / {2 << bit}))",
                 f"    alter va{bit} dc = $&level")],
             "  else",
             "    let after = after + 1",
             "  end",
             "  echo climb dwell $&k code $&code mid $&seen_swing_mid done $&done",
             "  if after > 1",
             "    break",
             "  end",
             "  resume",
             "end",
             *spice.wrdata_lines(data, vectors)]
    return lines


CLIMB_LINE = re.compile(r"^climb dwell (\d+) code (\d+) mid ([01]) done ([01])\s*$", re.M)


def climb_steps(log):
    """(dwell, code, swing_mid, done) of each dwell of a climb, from the ngspice log."""
    steps = [tuple(map(int, values)) for values in CLIMB_LINE.findall(log)]
    if not steps:
        raise MeasureError("the climb printed no dwells")
    if [step[0] for step in steps] != list(range(1, len(steps) + 1)):
        raise MeasureError("the climb's dwells are not numbered in order")
    return steps


def settled_dwell(steps):
    """The dwell at which the climb ended."""
    for dwell, _, _, done in steps:
        if done:
            return dwell
    raise MeasureError("the climb did not end")


CLIMB_STATES = {"weakest": (7, "low"), "strongest": (0, "high")}


def climb_main(states):
    tank = Tank()
    corner = tank.corner
    vdd = corner["vdd"]
    levels = band_levels(vdd)
    dwell = amplitude_code.DWELL_CYCLES * CLK_CTL
    vectors, names = tank.saved(False, True)
    weights = ctrl_weights((ROOT / "rtl" / "ctrl_amp.sv").read_text())
    failures = []
    for state in states:
        band, level = CLIMB_STATES[state]
        name = f"climb_{state}"
        data = tank.folder / f"{name}.dat"

        start = start_code(amplitude_code.RESET_CODE, band, weights)

        def deck(step):
            return tank.deck_text(name, band, levels[level], start, [f"ikick outp outn {REST_KICK}"],
                              climb_control(start, dwell, CLIMB_DWELLS, vdd, data, vectors, step), vectors)

        try:
            steps = climb_steps(tank.simulate(name, deck))
            columns = spice.read_wrdata(data, names)
            time, outp, outn = columns["time"], columns["outp"], columns["outn"]
            done = settled_dwell(steps)
            spice.figure(f"{name}_window_us", (first_reach(time, outp, outn, amplitude_code.WINDOW_V[0],
                                                           REST_KICK_AT) - REST_KICK_AT) * 1e6)
            spice.figure(f"{name}_done_us", done * dwell * 1e6)
            spice.figure(f"{name}_start_code", start)
            spice.figure(f"{name}_code", steps[done - 1][1])
            spice.figure(f"{name}_swing_v", mean_swing(time, outp, outn, time[-1] - dwell / 2))
            spice.figure(f"{name}_peak_swing_v", float(np.max(cycle_swing(time, outp, outn)[1])))
            spice.figure(f"{name}_peak_v", float(max(np.max(outp), np.max(outn))))
            spice.figure(f"{name}_lo_miss_ns", flag_misses(time, outp, outn, columns["swing_lo"], vdd / 2,
                                                           DEAD_SWING, 0.0) * 1e9)
        except (spice.SimulationError, MeasureError) as error:
            failures.append(f"{state}: {error}")
    if failures:
        raise MeasureError("; ".join(failures))


# Code table

def key_of(corner, temp, own):
    """Table key of a run: the corner at its own temperature, or corner_cold or corner_hot."""
    if corner not in own:
        raise MeasureError(f"corner {corner!r} is not one of {', '.join(own)}")
    if abs(temp - own[corner]) < 1e-6:
        return corner
    for end, value in ENDS.items():
        if abs(temp - value) < 1e-6:
            return f"{corner}_{end}"
    raise MeasureError(f"{temp:g} C is neither {corner}'s own temperature nor an end of the range")


def own_temperatures(path=ROOT / "signoff" / "reuvix.limits.toml"):
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not corners:
        raise MeasureError(f"{path} lists no corners")
    return {corner["name"]: float(corner["temp"]) for corner in corners}


def guess(key, band, found):
    """First code to try: from a band already measured on this run, or else the stored table."""
    if found:
        near = min(found, key=lambda other: abs(other - band))
        return found[near] + (band - near)
    corner = key.split("_")[0]
    return amplitude_code.CODES.get(key, amplitude_code.CODES[corner])[band]


def search_band(tank, key, band, vctl, start, target, tag):
    """(code, swing) points of a band, run in passes of three codes until the nearest code is bracketed."""
    points = []
    for attempt in range(SEARCH_PASSES):
        codes = next_codes(points, target, start)
        if not codes:
            break
        for code, (columns, end) in zip(codes, tank.each(f"{tag}_p{attempt}", band, vctl, codes)):
            (swing,), (drift,) = tank.settled(columns, [end])
            points.append((code, swing))
            spice.figure(f"{tag}_c{code}_v", swing)
            spice.figure(f"{tag}_c{code}_drift_mv", drift * 1e3)
        try:
            nearest_code(points, target)
            break
        except MeasureError:
            continue
    return points


def search_stress(tank, start):
    """(code, stress) points in the strongest state until the first code over the limit is bracketed."""
    vdd = tank.corner["vdd"]
    points = []
    centre = start
    for attempt in range(SEARCH_PASSES):
        done = {code for code, _ in points}
        codes = [code for code in (centre - 1, centre, centre + 1) if 0 <= code <= TOP_CODE and code not in done]
        if not codes:
            break
        for code, (columns, end) in zip(codes, tank.each(f"stress_p{attempt}", 0, vdd - 0.3, codes, full=True)):
            worst = tank.held(columns, end)[0]
            points.append((code, worst))
            spice.figure(f"stress_c{code}_v", worst)
        try:
            if stress_code(points) is not None or TOP_CODE in dict(points):
                break
        except MeasureError:
            pass
        (c1, s1), (c2, s2) = sorted(sorted(_points(points), key=lambda pair: abs(pair[1] - STRESS_LIMIT))[:2])
        if s2 <= s1:
            raise MeasureError("the stress does not rise with the code")
        centre = min(max(int(np.ceil(c1 + (STRESS_LIMIT - s1) * (c2 - c1) / (s2 - s1))), 1), TOP_CODE)
    return points


def codes_main(bands, with_stress):
    """The code table's runs at this corner and temperature, printed as figures for write_codes."""
    tank = Tank()
    corner = tank.corner
    key = key_of(corner["name"], corner["temp"], own_temperatures())
    target = amplitude_code.WINDOW_V[1]
    found = {}
    for band in bands:
        points = search_band(tank, key, band, corner["vdd"] / 2, guess(key, band, found), target, f"swing_b{band}")
        found[band] = nearest_code(points, target)
        spice.figure(f"code_b{band}", found[band])
    if with_stress:
        base = found.get(0, amplitude_code.CODES[corner["name"]][0])
        found = stress_code(search_stress(tank, base + 4))
        if found is None:
            raise MeasureError("the stress search ended with every code under the limit")
        spice.figure("stress_code", found)


POINT = re.compile(r"^swing_b(\d)_c(\d+)_v\s*=\s*(\S+)\s*$", re.M)
STRESS_POINT = re.compile(r"^stress_c(\d+)_v\s*=\s*(\S+)\s*$", re.M)


def read_run(folder, own):
    """Key, swing points by band and stress points of one codes run folder (spec/osc_op/CORNER)."""
    folder = Path(folder)
    log, header = folder / "command.log", folder / "header.spice"
    if not log.is_file() or not header.is_file():
        raise MeasureError(f"{folder} holds no command.log and header.spice")
    temps = re.findall(r"^\.temp\s+(\S+)", header.read_text(), re.M)
    if len(temps) != 1:
        raise MeasureError(f"{header}: {len(temps)} .temp lines")
    # signoff names a run moved by --at after its corner, as tt_temp_-40.0
    key = key_of(folder.name.split("_temp_")[0], float(temps[0]), own)
    text = log.read_text()
    swings = {}
    for band, code, value in POINT.findall(text):
        band_points = swings.setdefault(int(band), [])
        if any(existing == int(code) for existing, _ in band_points):
            raise MeasureError(f"{log}: band {band} code {code} appears twice")
        band_points.append((int(code), float(value)))
    stresses = [(int(code), float(value)) for code, value in STRESS_POINT.findall(text)]
    if not swings and not stresses:
        raise MeasureError(f"{log}: no code points")
    return key, swings, stresses


def stored_table(text):
    """The names of a generated code module, as Python values."""
    values = {}
    for node in ast.parse(text).body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            name = node.targets[0].id
            if name in ("RESET_CODE", "RESET_CORNER", "DWELL_CYCLES", "WINDOW_V", "CODES", "SWING", "RUNS",
                        "PROVISIONAL", "STRESS", "STRESS_CODE"):
                values[name] = ast.literal_eval(node.value)
    for name in ("RESET_CODE", "DWELL_CYCLES", "WINDOW_V", "CODES", "SWING", "RUNS"):
        if name not in values:
            raise MeasureError(f"the code module has no {name}")
    return values


def estimate_ends(codes, provisional):
    """Fills the bands not measured at a temperature end from the corner's own codes.

    Each is the corner's code in that band moved by the mean difference over the bands measured at
    both, once the corner's own table is wholly measured. The bands stay listed in provisional.
    """
    for key, bands in provisional.items():
        corner = key.split("_")[0]
        if "_" not in key or provisional.get(corner) or corner not in codes:
            continue
        measured = [band for band in codes[key] if band not in bands and band in codes[corner]]
        if not measured:
            continue
        shift = round(float(np.mean([codes[key][band] - codes[corner][band] for band in measured])))
        for band in bands:
            codes[key][band] = min(max(codes[corner][band] + shift, 0), TOP_CODE)


def merge_runs(stored, runs, own):
    """The stored table with every (key, band) and stress code that runs measured put in its place."""
    table = {name: (dict(value) if isinstance(value, dict) else value) for name, value in stored.items()}
    codes = {key: dict(bands) for key, bands in table["CODES"].items()}
    swing = {key: dict(bands) for key, bands in table["SWING"].items()}
    sources = {key: dict(value) if isinstance(value, dict) else {} for key, value in table["RUNS"].items()}
    provisional = {key: set(value) for key, value in table.get("PROVISIONAL", {key: codes[key] for key in codes}).items()}
    stresses = {key: tuple(value) for key, value in table.get("STRESS", {}).items()}
    target = table["WINDOW_V"][1]
    for run in runs:
        key, bands, stress_points = read_run(run, own)
        for band, points in bands.items():
            best = nearest_code(points, target)
            codes.setdefault(key, {})[band] = best
            near = dict(points)
            swing.setdefault(key, {})[band] = tuple((code, round(near[code], 4)) for code in sorted(near)
                                                     if abs(code - best) <= 1)
            provisional.setdefault(key, set()).discard(band)
            sources.setdefault(key, {})[band] = str(run)
        if stress_points:
            points = tuple((code, round(value, 4)) for code, value in sorted(stress_points))
            try:
                stress_code(points)
            except MeasureError as error:
                print(f"{run}: stress points left out, {error}", file=sys.stderr)
                continue
            stresses[key] = points
            sources.setdefault(key, {})["stress"] = str(run)
    estimate_ends(codes, provisional)
    main = [name for name in own if name in stresses]
    found = {name: stress_code(stresses[name]) for name in main}
    if set(main) == set(own):
        table["RESET_CODE"], table["RESET_CORNER"] = reset_code({name: stresses[name] for name in main})
    table.update(CODES=codes, SWING=swing, RUNS=sources,
                 PROVISIONAL={key: tuple(sorted(value)) for key, value in provisional.items() if value},
                 STRESS=stresses, STRESS_CODE=found)
    return table


def _mapping(name, values):
    if not values:
        return [f"{name} = {{}}"]
    return [f"{name} = {{", *[f"    {key!r}: {value!r}," for key, value in values.items()], "}"]


def module_text(table):
    lines = ['"""Amplitude codes (schematic), generated by `make amplitude-codes` (benches/osc_op.py) from the runs in RUNS.',
             "",
             "Entries named in PROVISIONAL, and RESET_CODE while RESET_CORNER is None, are estimates and not runs.",
             "At a temperature end such a band is the corner's own code moved by the mean difference over the",
             'bands measured at both; elsewhere it is still the estimate from the design review (D1)."""',
             "",
             "# three codes under the lowest stress code of the five corners, at RESET_CORNER",
             f"RESET_CODE = {table['RESET_CODE']}",
             f"RESET_CORNER = {table.get('RESET_CORNER')!r}",
             f"DWELL_CYCLES = {table['DWELL_CYCLES']}",
             f"WINDOW_V = {tuple(table['WINDOW_V'])!r}",
             "",
             "# code nearest the target swing by key and band, vctl at vmid",
             "CODES = {"]
    lines += [f"    {key!r}: {{{', '.join(f'{band}: {code}' for band, code in sorted(bands.items()))}}},"
              for key, bands in table["CODES"].items()]
    lines += ["}", "", "# settled swing a side (V) at the code and its neighbours", "SWING = {"]
    for key, bands in table["SWING"].items():
        lines.append(f"    {key!r}: {{")
        lines += [f"        {band}: {tuple(tuple(point) for point in points)!r}," for band, points in sorted(bands.items())]
        lines.append("    },")
    lines += ["}", "",
              "# largest device stress (V) against the code in band 0 with vctl at vdd - 0.3 V, and the",
              "# lowest code over 1.5 V (None where no measured code is over it)",
              *_mapping("STRESS", {key: tuple(tuple(point) for point in points)
                                   for key, points in table.get("STRESS", {}).items()}),
              *_mapping("STRESS_CODE", table.get("STRESS_CODE", {})), "",
              "# bands whose codes are still the estimate",
              *_mapping("PROVISIONAL", table.get("PROVISIONAL", {})), "",
              "# run folder of each band's points and of the stress points",
              *_mapping("RUNS", table["RUNS"])]
    lines += ["", "", CODE_FUNCTION]
    return "\n".join(lines)


CODE_FUNCTION = '''ENDS = ("cold", "hot")


def code(corner, band, end=None):
    """Code nearest the target at corner and band, at the corner's own temperature or at end ("cold", "hot")."""
    if end is not None and end not in ENDS:
        raise KeyError(f"end must be None, 'cold' or 'hot', not {end!r}")
    key = corner if end is None else f"{corner}_{end}"
    if key not in CODES:
        raise KeyError(f"no amplitude codes for {key!r}; known: {', '.join(CODES)}")
    if isinstance(band, bool) or band not in CODES[key]:
        raise KeyError(f"no amplitude code for band {band!r} at {key}")
    return CODES[key][band]
'''


def write_codes(runs, path=ROOT / "model" / "amplitude_code.py", own=None):
    """Merges runs into the code module; the lock keeps two table runs that end together from losing one."""
    own = own or own_temperatures()
    with open(path) as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        table = merge_runs(stored_table(Path(path).read_text()), runs, own)
        Path(path).write_text(module_text(table))
    return table


def run_folders(out):
    """Every spec/osc_op/CORNER folder under a signoff output folder."""
    folders = sorted(path.parent for path in Path(out).glob("spec/osc_op/*/command.log"))
    if not folders:
        raise MeasureError(f"{out}: no osc_op run folders")
    return folders


def signoff_command(key, out):
    corner, _, end = key.partition("_")
    command = ["signoff", "sim", "signoff/reuvix.toml", "osc_op", "--corner", corner, "-j", "1", "--out", str(out)]
    if end:
        if end not in ENDS:
            raise MeasureError(f"key {key!r} has no known temperature end")
        command += ["--at", f"temp={ENDS[end]}"]
    return command


def run_keys(keys, environment, runs, jobs, record, title):
    """Runs osc_op through signoff for each key, jobs at once, and appends every run's output to record.

    Returns the keys whose bench failed and the run folders that left a command.log.
    """
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)

    def one(key):
        log = runs / f"{key}.log"
        with open(log, "w") as out:
            code = subprocess.call(signoff_command(key, runs / key), cwd=ROOT, env=dict(os.environ, **environment(key)),
                                   stdout=out, stderr=subprocess.STDOUT)
        # signoff exits 1 here in any case, because these runs print none of the rows' figures
        return key, code > 1 or "exited with" in log.read_text(errors="replace")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, keys))
    folders = []
    with open(record, "a") as out:
        out.write(f"{title}, runs in {runs}\n")
        for key, failed in results:
            out.write(f"{key}{' (bench failed)' if failed else ''}:\n")
            try:
                found = run_folders(runs / key)
            except MeasureError as error:
                out.write(f"  {error}\n")
                continue
            for folder in found:
                out.write("".join(f"  {line}\n" for line in (folder / "command.log").read_text().splitlines()))
                folders.append(folder)
    return [key for key, failed in results if failed], folders


def codes_all(keys, bands, with_stress, runs, jobs, record):
    """The code search at each key; writes the table from every run that left points."""
    def environment(key):
        chosen = bands or (MAIN_BANDS if "_" not in key else END_BANDS)
        return {"REUVIX_AMP_BANDS": " ".join(map(str, chosen)),
                "REUVIX_AMP_STRESS": "1" if with_stress and "_" not in key else ""}

    title = f"make amplitude-codes: keys {' '.join(keys)}, bands {' '.join(map(str, bands)) or 'default'}"
    failed, folders = run_keys(keys, environment, runs, jobs, record, title)
    usable = []
    for folder in folders:
        try:
            read_run(folder, own_temperatures())
            usable.append(folder)
        except MeasureError:
            continue
    if not usable:
        raise MeasureError("no run left code points")
    write_codes(usable)
    if failed:
        raise MeasureError(f"runs failed at {', '.join(failed)}; the table holds what they measured before")


def startups_all(keys, states, runs, jobs, record):
    """Full climbs from rest at the reset code at each corner."""
    unknown = set(states) - set(CLIMB_STATES)
    if unknown or not states:
        raise MeasureError(f"states must be among {', '.join(CLIMB_STATES)}")
    failed, _ = run_keys(keys, lambda key: {"REUVIX_AMP_CLIMB": " ".join(states)}, runs, jobs, record,
                         f"make amplitude-startups: keys {' '.join(keys)}, states {' '.join(states)}, "
                         f"reset code {amplitude_code.RESET_CODE}")
    if failed:
        raise MeasureError(f"climbs failed at {', '.join(failed)}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--write-codes"]:
            write_codes(sys.argv[2:])
            with open(ROOT / "doc" / "runs" / "amplitude-codes.txt", "a") as record:
                record.write("benches/osc_op.py --write-codes: model/amplitude_code.py merged from "
                             + ", ".join(sys.argv[2:]) + "\n")
        elif sys.argv[1:2] == ["--codes"]:
            arguments = dict(zip(sys.argv[2::2], sys.argv[3::2]))
            codes_all(arguments.get("--keys", " ".join(KEYS)).split(),
                      [int(band) for band in arguments.get("--bands", "").split()],
                      arguments.get("--stress", "yes") == "yes",
                      arguments.get("--runs", "build/amplitude_codes"), int(arguments.get("--jobs", "3")),
                      arguments.get("--record", "doc/runs/amplitude-codes.txt"))
        elif sys.argv[1:2] == ["--startups"]:
            arguments = dict(zip(sys.argv[2::2], sys.argv[3::2]))
            startups_all(arguments.get("--keys", " ".join(KEYS[:5])).split(),
                         arguments.get("--states", " ".join(CLIMB_STATES)).split(),
                         arguments.get("--runs", "build/amplitude_startups"), int(arguments.get("--jobs", "3")),
                         arguments.get("--record", "doc/runs/amplitude-startups.txt"))
        elif os.environ.get("REUVIX_AMP_CLIMB"):
            climb_main(os.environ["REUVIX_AMP_CLIMB"].split())
        elif "REUVIX_AMP_BANDS" in os.environ:
            codes_main([int(band) for band in os.environ["REUVIX_AMP_BANDS"].split()],
                       bool(os.environ.get("REUVIX_AMP_STRESS")))
        else:
            main()
    except (spice.SimulationError, MeasureError, ValueError, KeyError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
