"""ctrl closed around the loop plant of model/loop.py (cocotb, Icarus)."""

import heapq
import os
import sys
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import amplitude_code, loop  # noqa: E402
from model.amplitude_weights import read as rtl_weights, scaled as scaled_code  # noqa: E402

PS = 1e-12
US = 1e-6

# clk_ctl follows each reference edge through refbuf's flip-flop, and dec settles after refdel
# and the latch
CLOCK_DELAY = 200 * PS
DECISION_DELAY = 1000 * PS

LOCK_LIMIT = 20 * US
SETTLED = 5 * PS

# vctl must be this close to vmid when TRACK starts again after a band step
PRE_BAND = 5e-3

# BIAS's share of the lock-time budget, and the least swing a side after BIAS
BIAS_BUDGET = 3 * US
SWING_FLOOR = 0.1

# STATUS state codes and the amplitude cause of CAL_FAIL
BIAS, SEARCH, TRACK, REFINE, INJECT, FTL, LOCKED, CAL_FAIL, FREE = 1, 2, 3, 4, 5, 6, 7, 8, 9
CAUSE_AMPLITUDE = 4

# register addresses
CTRL, BAND, TRIM, PUMP, GATE, LOCK, STATUS, ID, AMP = range(9)

# one dwell in reference cycles, and the dwells a window flag must hold from INJECT on
DWELL = 2 * amplitude_code.DWELL_CYCLES
PATIENCE = 64


def level(handle):
    return int(handle.value)


class Loop:
    """Drives ctrl's clock and inputs from the plant, one reference cycle at a time."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.period = plant.period
        self.events = []
        self.order = 0
        self.edge = 0
        self.start = get_sim_time("ps") * PS
        self.captured = loop.Controls()
        self.writes = []
        self.history = []
        self.push(self.start + self.period, "ref", None)

    def push(self, time, kind, value):
        self.order += 1
        heapq.heappush(self.events, (time, self.order, kind, value))

    def write(self, address, data):
        self.writes.append((address, data))

    def capture(self):
        dut = self.dut
        self.captured = loop.Controls(
            band=level(dut.band), coarse=level(dut.coarse), fine=level(dut.fine),
            inj_en=bool(level(dut.inj_en)), pump_en=bool(level(dut.pump_en)),
            track=bool(level(dut.track)), ifine=bool(level(dut.ifine)), prop=bool(level(dut.prop)),
            pre=bool(level(dut.pre)), en=bool(level(dut.en)), amp_code=level(dut.amp_code))

    @property
    def now(self):
        return get_sim_time("ps") * PS

    @property
    def elapsed(self):
        return self.now - self.start

    def state(self):
        return level(self.dut.state)

    async def run(self, cycles, until=None):
        """Run the loop for up to cycles reference cycles, or until until(self) holds at an edge."""
        dut = self.dut
        done = 0
        while done < cycles:
            time, _, kind, value = heapq.heappop(self.events)
            wait = round((time - self.now) / PS)
            if wait > 0:
                await Timer(wait, "ps")
            if kind == "ref":
                cycle = self.plant.step(self.captured)
                self.history.append((self.now, cycle, self.captured, self.state(), level(dut.lock),
                                     level(dut.amp.trimmed), level(dut.counting), level(dut.lol)))
                first = self.edge % 2 == 0
                self.push(time + CLOCK_DELAY, "clock", 1 if first else 0)
                self.push(time + DECISION_DELAY, "decision", cycle)
                self.push(time + self.period / 2, "capture", None)
                for after, value_32 in cycle.div32:
                    self.push(time + after, "div32", value_32)
                self.push(time + self.period, "ref", None)
                self.edge += 1
                done += 1
                if until is not None and until(self):
                    return True
            elif kind == "clock":
                dut.clk_ctl.value = value
                if value == 0:
                    if self.writes:
                        address, data = self.writes.pop(0)
                        dut.addr.value = address
                        dut.wdata.value = data
                        dut.we.value = 1
                    else:
                        dut.we.value = 0
            elif kind == "decision":
                dut.dec.value = value.dec
                dut.dec_prev.value = value.dec_prev
                dut.win_lo.value = value.win_lo
                dut.win_hi.value = value.win_hi
                dut.vctl_edge.value = value.edge
                dut.swing_lo.value = value.swing_lo
                dut.swing_mid.value = value.swing_mid
                dut.swing_hi.value = value.swing_hi
            elif kind == "div32":
                dut.div32.value = value
            elif kind == "capture":
                self.capture()
        return False

    async def read(self, address):
        self.dut.addr.value = address
        await Timer(1, "ps")
        return level(self.dut.rdata)

    def phase_error(self, entry):
        """e against the nearest lock point."""
        return loop.wrap(entry[1].error - self.plant.lock_phase, self.period / loop.RATIO / 2)


async def release(dut, plant, cycles=0):
    """Hold reset for 20 ns with the clock stopped, release it, and return the loop from the release."""
    dut.rst_n.value = 0
    for name in ("clk_ctl", "dec", "dec_prev", "win_lo", "win_hi", "vctl_edge", "div32", "we", "addr", "wdata",
                 "swing_mid", "swing_hi"):
        getattr(dut, name).value = 0
    dut.swing_lo.value = 1
    await Timer(20, "ns")
    dut.rst_n.value = 1
    harness = Loop(dut, plant)
    if cycles:
        await harness.run(cycles)
    return harness


def dump(harness, path):
    """Each reference cycle's state, codes, decision, e and D, for a look at a failing case."""
    with open(path, "w") as file:
        for time, cycle, controls, state, locked, *_ in harness.history:
            file.write(f"{(time - harness.start) / US:.4f} {state} {locked} {controls.band} {controls.coarse} "
                       f"{controls.fine} {int(controls.inj_en)} {int(controls.pump_en)} {int(controls.track)} "
                       f"{cycle.dec} {int(cycle.pumped)} {cycle.error / PS:.2f} {cycle.drift / PS:.3f} "
                       f"{controls.amp_code} {cycle.swing:.4f}\n")


def transitions(harness):
    """The state sequence with the time of each entry, for the log."""
    steps, last = [], None
    for entry in harness.history:
        if entry[3] != last:
            last = entry[3]
            steps.append(f"{last}@{(entry[0] - harness.start) / US:.2f}")
    return " ".join(steps)


def lock_time(harness, since=0.0):
    """Time from since to the later of the lock flag's last rise and |e| staying within 5 ps, or None
    when the run ends out of lock."""
    history = [entry for entry in harness.history if entry[0] - harness.start >= since]
    if not history or not history[-1][4]:
        return None
    unlocked = [index for index, entry in enumerate(history) if not entry[4]]
    first_lock = unlocked[-1] + 1 if unlocked else 0
    outside = [index for index, entry in enumerate(history) if abs(harness.phase_error(entry)) > SETTLED]
    settled = outside[-1] + 1 if outside else 0
    if settled >= len(history):
        return None
    end = max(first_lock, settled)
    return history[end][0] - harness.start - since


def bias_end(harness, since=0.0):
    """Time from since to the first cycle after BIAS, or None while BIAS lasts."""
    history = [entry for entry in harness.history if entry[0] - harness.start >= since]
    started = False
    for entry in history:
        if entry[3] == BIAS:
            started = True
        elif started:
            return entry[0] - harness.start - since
    return None


def swing_misses(harness, since=0.0):
    """The swing's excursions outside the stress swing over the run, and below SWING_FLOOR after BIAS."""
    plant = harness.plant
    stress, _ = loop.stress_swing(plant.swing_corner)
    history = [entry for entry in harness.history if entry[0] - harness.start >= since]
    misses = []
    highest = max(history, key=lambda entry: entry[1].swing)
    if highest[1].swing > stress:
        misses.append(f"swing {highest[1].swing:.3f} V over the stress swing {stress:.3f} V "
                      f"at {(highest[0] - harness.start) / US:.2f} us, code {highest[2].amp_code}")
    past = [entry for entry in history if entry[3] not in (BIAS, CAL_FAIL)]
    if past and not plant.dead:
        lowest = min(past, key=lambda entry: entry[1].swing)
        if lowest[1].swing < SWING_FLOOR:
            misses.append(f"swing {lowest[1].swing:.3f} V after BIAS at {(lowest[0] - harness.start) / US:.2f} us, "
                          f"state {lowest[3]}, band {lowest[2].band}, code {lowest[2].amp_code}")
    return misses


def swing_text(harness):
    plant = harness.plant
    stress, source = loop.stress_swing(plant.swing_corner)
    return (f"amplitude code {level(harness.dut.amp_code)}, swing {plant.swing:.3f} V, stress swing "
            f"{stress:.3f} V ({source}; {plant.swing_corner} band {level(harness.dut.band)}: "
            f"{loop.swing_run(plant.swing_corner, level(harness.dut.band))})")


def record_lock(label, taken):
    """One line per lock from release into $LOGIC_LOCK_TIMES, for the bench to print."""
    path = os.environ.get("LOGIC_LOCK_TIMES")
    if path:
        with open(path, "a") as file:
            file.write(f"{label}\t{'none' if taken is None else f'{taken / US:.4f}'}\n")


async def lock_from_release(dut, plant, label, extra=400):
    harness = await release(dut, plant)
    cycles = int(LOCK_LIMIT / plant.period)
    await harness.run(cycles, until=lambda loop_: level(dut.lock) == 1 or loop_.state() == CAL_FAIL)
    await harness.run(extra)
    taken = lock_time(harness)
    biased = bias_end(harness)
    vctl = harness.plant.vctl
    if os.environ.get("LOGIC_DUMP"):
        dump(harness, os.environ["LOGIC_DUMP"])
    dut._log.info(f"{label}: state {harness.state()}, lock time "
                  f"{'none' if taken is None else f'{taken / US:.2f} us'}, BIAS left at "
                  f"{'never' if biased is None else f'{biased / US:.2f} us'}, band {level(dut.band)}, "
                  f"refdel {level(dut.coarse)}/{level(dut.fine)}, vctl {vctl:.3f} V, {swing_text(harness)}, "
                  f"states {transitions(harness)}")
    record_lock(label, taken)
    assert harness.state() != CAL_FAIL, f"{label}: CAL_FAIL, cause {level(dut.cause)}"
    assert taken is not None, f"{label}: no lock with |e| within 5 ps"
    assert taken <= LOCK_LIMIT, f"{label}: lock after {taken / US:.2f} us"
    misses = swing_misses(harness)
    assert not misses, f"{label}: " + "; ".join(misses)
    return harness


def corner_plant(name, **options):
    return loop.Plant(loop.CORNERS[name], **options)


# lock from release at each corner

@cocotb.test()
async def lock_tt(dut):
    await lock_from_release(dut, corner_plant("tt", seed=11), "tt")


@cocotb.test()
async def lock_ss(dut):
    await lock_from_release(dut, corner_plant("ss", seed=12), "ss")


@cocotb.test()
async def lock_ff(dut):
    await lock_from_release(dut, corner_plant("ff", seed=13), "ff")


# reference frequency across its range

async def reference_case(dut, fref, seed):
    harness = await lock_from_release(dut, corner_plant("tt", fref=fref, seed=seed), f"fref {fref / 1e6:.2f} MHz")
    vmid = loop.CORNERS["tt"].vmid
    assert abs(harness.plant.vctl - vmid) <= loop.WINDOW, \
        f"vctl {harness.plant.vctl:.3f} V outside the window after lock"


@cocotb.test()
async def fref_195(dut):
    await reference_case(dut, 195e6, 21)


@cocotb.test()
async def fref_200(dut):
    await reference_case(dut, 200e6, 22)


@cocotb.test()
async def fref_203_09(dut):
    await reference_case(dut, 203.09e6, 23)


@cocotb.test()
async def fref_205(dut):
    await reference_case(dut, 205e6, 24)


# 16 x fref over 3.12 to 3.28 GHz at each corner, in 1 MHz steps of fref

SWEEP_REFERENCES = [195e6 + step * 1e6 for step in range(11)]


async def reference_sweep(dut, corner, seed):
    misses = []
    for index, fref in enumerate(SWEEP_REFERENCES):
        try:
            harness = await lock_from_release(dut, corner_plant(corner, fref=fref, seed=seed + index),
                                              f"{corner} fref {fref / 1e6:.0f} MHz")
        except AssertionError as error:
            misses.append(str(error))
            continue
        vmid = loop.CORNERS[corner].vmid
        if abs(harness.plant.vctl - vmid) > loop.WINDOW:
            misses.append(f"{fref / 1e6:.0f} MHz: vctl {harness.plant.vctl:.3f} V outside the window")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def fref_sweep_tt(dut):
    await reference_sweep(dut, "tt", 200)


@cocotb.test()
async def fref_sweep_ss(dut):
    await reference_sweep(dut, "ss", 300)


@cocotb.test()
async def fref_sweep_ff(dut):
    await reference_sweep(dut, "ff", 400)


# a band step in REFINE with the slowest precharge that cp_window measured

class PrechargePlant(loop.Plant):
    """The plant that also keeps vctl after each reference edge."""

    def __init__(self, *args, **options):
        super().__init__(*args, **options)
        self.vctls = []

    def step(self, controls):
        cycle = super().step(controls)
        self.vctls.append(self.vctl)
        return cycle


def needed_vctl(corner, band, target):
    """vctl at which the band meets target, or None when it lies outside the compliance ends."""
    low, high = loop.COMPLIANCE, corner.vdd - loop.COMPLIANCE
    if (corner.frequency(band, low) - target) * (corner.frequency(band, high) - target) > 0:
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if corner.frequency(band, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


async def refine_case(dut, corner_name, fref, seed):
    corner = replace(loop.CORNERS[corner_name], pre_settle=max(loop.PRE_SETTLE.values()))
    plant = PrechargePlant(corner, fref=fref, seed=seed)
    harness = await lock_from_release(dut, plant, f"{corner_name} fref {fref / 1e6:.1f} MHz, "
                                                  f"precharge {corner.pre_settle * 1e9:.0f} ns")
    history = harness.history
    target = loop.RATIO * fref
    right = [band for band in range(8) if (needed := needed_vctl(corner, band, target)) is not None
             and abs(needed - corner.vmid) <= loop.WINDOW]

    # band at the first TRACK, and vctl where pre falls at the end of each REFINE hold
    searched = next(entry[2].band for entry in history if entry[3] == TRACK)
    releases = [index for index in range(1, len(history)) if history[index - 1][2].pre and not history[index][2].pre]
    restarts = [index for index in releases if any(entry[3] == REFINE for entry in history[max(index - 4, 0):index])]
    offsets = [plant.vctls[index - 1] - corner.vmid for index in restarts]
    dut._log.info(f"REFINE: searched band {searched}, final band {level(dut.band)}, right bands {right}, "
                  f"vctl at each restart {', '.join(f'{1e3 * offset:+.2f} mV' for offset in offsets)}")
    assert searched not in right, f"the search already chose a right band ({searched}), so REFINE had nothing to do"
    assert restarts, "REFINE never stepped the band"
    assert level(dut.band) in right, f"final band {level(dut.band)}, not one of {right}"
    late = [offset for offset in offsets if abs(offset) > PRE_BAND]
    assert not late, f"TRACK restarted {1e3 * late[0]:+.2f} mV from vmid"


@cocotb.test()
async def refine_slow_precharge(dut):
    await refine_case(dut, "ss", 198e6, 51)


# calibration that cannot succeed

async def cal_fail_case(dut, fref, scale, seed):
    plant = corner_plant("tt", fref=fref, scale=scale, seed=seed)
    harness = await release(dut, plant)
    await harness.run(int(LOCK_LIMIT / plant.period))
    failed = [entry for entry in harness.history if entry[3] == CAL_FAIL]
    assert failed, f"no CAL_FAIL within 20 us, state {harness.state()}"
    since = failed[0][0]
    dut._log.info(f"CAL_FAIL after {(since - harness.start) / US:.2f} us, cause {level(dut.cause)}, "
                  f"band {level(dut.band)}, vctl {plant.vctl:.3f} V, states {transitions(harness)}")
    after = [entry for entry in harness.history if entry[0] >= since]
    assert not any(entry[2].inj_en for entry in after[1:]), "inj_en high in CAL_FAIL"
    assert not any(entry[4] for entry in harness.history), "lock asserted"
    assert level(dut.cal_fail) == 1 and level(dut.inj_en) == 0 and level(dut.lock) == 0


@cocotb.test()
async def cal_fail_fast_195(dut):
    await cal_fail_case(dut, 195e6, 1.06, 31)


@cocotb.test()
async def cal_fail_slow_205(dut):
    await cal_fail_case(dut, 205e6, 0.94, 32)


# alignment pulled far from the preset code

async def pull_case(dut, corner, pull, seed):
    harness = await lock_from_release(dut, corner_plant(corner, pull=pull, seed=seed),
                                      f"pull {pull / PS:+.0f} ps at {corner}")
    fine = level(dut.fine)
    assert 8 <= fine <= 119, f"fine code {fine} within 8 of an end"


@cocotb.test()
async def pull_plus_150_tt(dut):
    await pull_case(dut, "tt", 150 * PS, 41)


@cocotb.test()
async def pull_minus_150_tt(dut):
    await pull_case(dut, "tt", -150 * PS, 42)


@cocotb.test()
async def pull_plus_150_ss(dut):
    await pull_case(dut, "ss", 150 * PS, 43)


@cocotb.test()
async def pull_minus_150_ss(dut):
    await pull_case(dut, "ss", -150 * PS, 45)


@cocotb.test()
async def pull_plus_150_ff(dut):
    await pull_case(dut, "ff", 150 * PS, 46)


@cocotb.test()
async def pull_minus_150_ff(dut):
    await pull_case(dut, "ff", -150 * PS, 44)


# residual drift against the lock point's place on the fine grid

SWEEP_SETTLE = 2000
SWEEP_STEPS = 8
SWEEP_CYCLES = 640
SWEEP_WINDOW = 320
DRIFT_LIMIT = 0.4 * PS
SWEEP_RUNS = [(beta, period) for beta in (0.2, 0.3) for period in (8, 16, 32)]


async def sweep(dut, beta, period, seed):
    """Settled (mean) and largest |D| over each step of the lock point in 0.1 ps steps."""
    corner = replace(loop.CORNERS["tt"], beta=beta)
    plant = loop.Plant(corner, seed=seed)
    harness = await lock_from_release(dut, plant, f"sweep beta {beta} K {period}")
    harness.write(GATE, period)
    await harness.run(SWEEP_SETTLE)
    settled, peak = [], []
    for step in range(SWEEP_STEPS):
        plant.lock_phase += 0.1 * PS
        await harness.run(SWEEP_CYCLES)
        drifts = [entry[1].drift for entry in harness.history]
        settled.append(abs(loop.mean_drift(drifts, SWEEP_WINDOW)))
        peak.append(loop.worst_drift(drifts, SWEEP_WINDOW))
    if os.environ.get("LOGIC_DUMP"):
        dump(harness, os.environ["LOGIC_DUMP"] + f".{beta}.{period}")
    dut._log.info(f"beta {beta} K {period}: settled |D| " + " ".join(f"{value / PS:.2f}" for value in settled)
                  + " ps, largest |D| " + " ".join(f"{value / PS:.2f}" for value in peak) + " ps")
    return max(settled), max(peak)


sweep_results = {}


async def offset_sweep(dut, which, label):
    """Both sweep cases judge one set of runs, made by whichever runs first."""
    if not sweep_results:
        for index, (beta, period) in enumerate(SWEEP_RUNS):
            sweep_results[(beta, period)] = await sweep(dut, beta, period, 51 + index)
    results = {key: value[which] for key, value in sweep_results.items()}
    bad = {key: value for key, value in results.items() if value > DRIFT_LIMIT}
    assert not bad, f"{label} |D| over 0.4 ps: " + ", ".join(
        f"beta {b} K {k}: {v / PS:.2f} ps" for (b, k), v in bad.items())


@cocotb.test()
async def offset_sweep_settled(dut):
    await offset_sweep(dut, 0, "settled")


@cocotb.test()
async def offset_sweep_peak(dut):
    await offset_sweep(dut, 1, "largest")


# loss of lock and register traffic in LOCKED

@cocotb.test()
async def lol_offset_20mhz(dut):
    harness = await lock_from_release(dut, corner_plant("tt", seed=61), "before the offset")
    harness.plant.detune = 20e6
    offset = len(harness.history)
    await harness.run(1000, until=lambda loop_: level(dut.lol) == 1)
    dut._log.info(f"20 MHz offset: lol {level(dut.lol)} after {len(harness.history) - offset} reference cycles")
    assert level(dut.lol) == 1, "no loss of lock within 1000 reference cycles of a 20 MHz offset"
    assert level(dut.lock) == 0, "lock still asserted with lol"


def first_lol(history, since):
    """Reference cycles from the entry at since to the first that shows lol, counting that one, or None."""
    if since < 0 or since > len(history):
        raise ValueError(f"offset {since} outside a history of {len(history)} cycles")
    return next((index + 1 for index, entry in enumerate(history[since:]) if entry[7]), None)


def slowest_lol(times):
    """The label and cycle count of the latest loss of lock, a run without one counting as latest."""
    if not times:
        raise ValueError("no runs to judge")
    missing = [label for label, cycles in times.items() if cycles is None]
    if missing:
        return missing[0], None
    return max(times.items(), key=lambda item: item[1])


# Where div32 sits against clk_ctl when the offset arrives set how long the count rule took (270 to
# 1330 cycles over these runs), so the offset is repeated at eight phases over one div32 period, set
# by the divider's delay, in both directions and at the shortest and longest gating periods.
LOL_LIMIT = 1000
LOL_PHASES = 8
LOL_PERIODS = (8, 32)
GATE_SETTLE = 1000


@cocotb.test()
async def lol_offset_phases(dut):
    corner = loop.CORNERS["tt"]
    fref = 200e6
    times = {}
    for period in LOL_PERIODS:
        for index in range(LOL_PHASES):
            delay = corner.divider_delay + index * 2 / fref / LOL_PHASES
            for detune in (20e6, -20e6):
                plant = loop.Plant(replace(corner, divider_delay=delay), fref=fref, seed=191 + index)
                label = f"K {period}, {detune / 1e6:+.0f} MHz, div32 delay {delay / PS:.0f} ps"
                harness = await lock_from_release(dut, plant, f"before {label}")
                if period != 8:
                    harness.write(GATE, period)
                    await harness.run(GATE_SETTLE)
                    assert level(dut.lock) == 1, f"{label}: lock lost after the GATE write"
                plant.detune = detune
                offset = len(harness.history)
                await harness.run(LOL_LIMIT, until=lambda loop_: level(dut.lol) == 1)
                times[label] = first_lol(harness.history, offset)
                if times[label] is not None:
                    assert level(dut.lock) == 0, f"{label}: lock still asserted with lol"
    label, slowest = slowest_lol(times)
    dut._log.info("offset phases: lol after " + ", ".join(f"{'none' if cycles is None else cycles}"
                                                          for cycles in times.values())
                  + f" reference cycles, slowest {slowest} ({label})")
    assert slowest is not None, f"{label}: no loss of lock within {LOL_LIMIT} reference cycles"


# ff at its own divider delay was the slowest phase found for the count rule alone (1232 cycles,
# on the amplitude tables before they were measured again on the repaired loads)
@cocotb.test()
async def lol_offset_ff(dut):
    harness = await lock_from_release(dut, corner_plant("ff", seed=61), "ff before the offset")
    harness.plant.detune = 20e6
    offset = len(harness.history)
    await harness.run(LOL_LIMIT, until=lambda loop_: level(dut.lol) == 1)
    taken = first_lol(harness.history, offset)
    dut._log.info(f"20 MHz offset at ff: lol {'never' if taken is None else f'after {taken}'} reference cycles")
    assert taken is not None, f"no loss of lock within {LOL_LIMIT} reference cycles of a 20 MHz offset at ff"
    assert level(dut.lock) == 0, "lock still asserted with lol"


# The offset arrives at eight points over about one slip period after lock, so the count rule
# meets it at every phase of its count. The balance rule needs four unbalanced windows of about 64
# reference cycles once the phase slips, and SLIP_BOUND leaves two more for the slip to set in.
SLIP_WAITS = range(0, 800, 100)
SLIP_BOUND = 400


@cocotb.test()
async def lol_offset_waits_ff(dut):
    times = {}
    for wait in SLIP_WAITS:
        label = f"ff, offset {wait} cycles after the settled lock"
        harness = await lock_from_release(dut, corner_plant("ff", seed=81), f"before {label}", extra=400 + wait)
        harness.plant.detune = 20e6
        offset = len(harness.history)
        await harness.run(LOL_LIMIT, until=lambda loop_: level(dut.lol) == 1)
        times[label] = first_lol(harness.history, offset)
    label, slowest = slowest_lol(times)
    dut._log.info("offset waits at ff: lol after " + ", ".join(f"{'none' if cycles is None else cycles}"
                                                              for cycles in times.values())
                  + f" reference cycles, slowest {slowest} ({label})")
    assert slowest is not None, f"{label}: no loss of lock within {LOL_LIMIT} reference cycles"
    assert slowest <= SLIP_BOUND, f"{label}: loss of lock after {slowest} reference cycles, over {SLIP_BOUND}"


# The tank dies in LOCKED. The plant keeps div32 and the detector running, so loss of lock here
# can only come from the amplitude rule: 64 dwells of swing_lo, the climb to code 63, and four
# dwells there.
@cocotb.test()
async def lol_swing(dut):
    harness = await lock_from_release(dut, corner_plant("tt", seed=62), "before the tank dies")
    harness.plant.dead = True
    died = len(harness.history)
    await harness.run(int(16 * US / harness.period), until=lambda loop_: level(dut.lol) == 1)
    after = harness.history[died:]
    raised = next((index for index, entry in enumerate(after) if entry[7]), None)
    dut._log.info(f"dead tank in LOCKED: lol after "
                  f"{'none' if raised is None else f'{raised * harness.period / US:.2f} us'}, {swing_text(harness)}")
    assert raised is not None, "a dead tank in LOCKED did not raise loss of lock within 16 us"
    assert level(dut.lock) == 0, "lock still asserted with lol"
    assert level(dut.amp_code) == 63, f"loss of lock with the code at {level(dut.amp_code)}, not at its end"
    assert raised > PATIENCE * DWELL, "loss of lock before 64 dwells of swing_lo"


@cocotb.test()
async def band_write_locked(dut):
    harness = await lock_from_release(dut, corner_plant("tt", seed=71), "before the BAND write")
    band = level(dut.band)
    harness.write(BAND, 0x70 | ((band + 3) % 8))
    await harness.run(1000)
    assert level(dut.band) == band, "band moved after a BAND write in ILCM"
    assert level(dut.lock) == 1 and level(dut.lol) == 0, "lock lost after a BAND write"
    assert (await harness.read(BAND)) & 0x07 == band, "BAND does not read back the result"


@cocotb.test()
async def mode_change_search(dut):
    plant = corner_plant("tt", seed=81)
    harness = await release(dut, plant)
    await harness.run(2000, until=lambda loop_: loop_.state() == SEARCH)
    await harness.run(200)
    assert harness.state() == SEARCH
    harness.write(BAND, 0x34)
    harness.write(CTRL, 0x03)
    changed = harness.elapsed
    await harness.run(int(LOCK_LIMIT / plant.period), until=lambda loop_: level(dut.lock) == 1)
    await harness.run(400)
    taken = lock_time(harness, changed)
    states = [entry[3] for entry in harness.history if entry[0] - harness.start > changed]
    assert BIAS in states, "the mode change did not restart the sequence"
    assert SEARCH not in states[states.index(BIAS):], "MANUAL ran the band search"
    assert level(dut.band) == 4, "MANUAL did not take the band from BAND"
    assert taken is not None and taken <= LOCK_LIMIT, "no lock in MANUAL after the mode change"


@cocotb.test()
async def modes_free_off(dut):
    harness = await release(dut, corner_plant("tt", seed=91), 200)
    harness.write(BAND, 0x02)
    harness.write(CTRL, 0x05)
    await harness.run(20)
    assert level(dut.pre) == 1 and level(dut.inj_en) == 0 and level(dut.track) == 0 and level(dut.pump_en) == 0
    assert level(dut.band) == 2 and level(dut.en) == 1, "FREE does not hold band and bias"
    harness.write(CTRL, 0x07)
    await harness.run(20)
    assert level(dut.en) == 0 and level(dut.inj_en) == 0, "OFF leaves the bias on"


@cocotb.test()
async def relock(dut):
    harness = await lock_from_release(dut, corner_plant("tt", seed=101), "before relock")
    harness.write(CTRL, 0x09)
    changed = harness.elapsed
    await harness.run(40)
    assert level(dut.lock) == 0, "lock held through relock"
    await harness.run(int(LOCK_LIMIT / harness.period), until=lambda loop_: level(dut.lock) == 1)
    await harness.run(400)
    if os.environ.get("LOGIC_DUMP"):
        dump(harness, os.environ["LOGIC_DUMP"])
    states = [entry[3] for entry in harness.history if entry[0] - harness.start > changed]
    assert SEARCH in states, "relock did not restart at SEARCH"
    taken = lock_time(harness, changed)
    dut._log.info(f"relock: lock time {'none' if taken is None else f'{taken / US:.2f} us'}, {swing_text(harness)}")
    assert taken is not None and taken <= LOCK_LIMIT, "no lock after relock"
    misses = swing_misses(harness, changed)
    assert not misses, "; ".join(misses)


# amplitude calibration

def target_code(plant, band):
    """The lowest code whose settled swing is above the target comparator's trip."""
    middle = amplitude_code.WINDOW_V[1]
    return next(code for code in range(64)
                if plant.swing_scale * loop.swing(plant.swing_corner, band, code) > middle)


async def calibration_case(dut, swing_corner, band, seed):
    """MANUAL from the reset code scaled to the band preset, tt's loop figures around the corner's swing."""
    plant = corner_plant("tt", swing_corner=swing_corner, seed=seed)
    harness = await release(dut, plant, 4)
    harness.write(BAND, 0x30 | band)
    harness.write(CTRL, 0x03)
    await harness.run(8)
    changed = harness.elapsed
    await harness.run(int(6 * US / plant.period), until=lambda loop_: loop_.history[-1][5] == 1)
    biased = bias_end(harness, changed)
    trimmed = [entry for entry in harness.history if entry[0] - harness.start >= changed and entry[5]]
    misses = swing_misses(harness, changed)
    codes = [entry[2].amp_code for entry in harness.history if entry[0] - harness.start >= changed]
    wanted = target_code(plant, band)
    dut._log.info(f"calibration at {swing_corner} band {band}: BIAS left "
                  f"{'never' if biased is None else f'{biased / US:.2f} us'} after the start, trimmed "
                  f"{'never' if not trimmed else f'{(trimmed[0][0] - harness.start - changed) / US:.2f} us'} "
                  f"on code {codes[-1]} (target {wanted}), codes {min(codes)} to {max(codes)}, "
                  f"largest swing {max(entry[1].swing for entry in harness.history):.3f} V, {swing_text(harness)}")
    start = scaled_code(amplitude_code.RESET_CODE, 0, band, rtl_weights(), down=True)
    assert start in codes[:12], f"calibration started with codes {codes[:12]}, not from the reset code scaled to {start}"
    assert biased is not None and biased <= BIAS_BUDGET, "BIAS not left within its 3 us budget"
    assert trimmed, "calibration never ended on the target"
    assert trimmed[0][2].amp_code == wanted, f"ended on code {trimmed[0][2].amp_code}, not {wanted}"
    assert not misses, "; ".join(misses)


@cocotb.test()
async def calibrate_sc_band7(dut):
    await calibration_case(dut, "sc", 7, 111)


@cocotb.test()
async def calibrate_fh_band0(dut):
    await calibration_case(dut, "fh", 0, 112)


async def search_swing_case(dut, swing_corner, seed):
    """Every band step of the search and of REFINE re-trims before its count, within 0.1 V and stress."""
    plant = corner_plant("tt", swing_corner=swing_corner, seed=seed)
    harness = await lock_from_release(dut, plant, f"tt loop, {swing_corner} swing")
    low, _, high = amplitude_code.WINDOW_V
    counted = [entry for entry in harness.history if entry[3] == SEARCH and entry[6]]
    bands = sorted({entry[2].band for entry in counted})
    outside = [entry for entry in counted if not low <= entry[1].swing <= high]
    assert len(bands) == 3, f"count windows in bands {bands}, not three"
    assert not outside, (f"swing {outside[0][1].swing:.3f} V outside the window in band "
                         f"{outside[0][2].band}'s count")


@cocotb.test()
async def search_swing_sc(dut):
    await search_swing_case(dut, "sc", 121)


@cocotb.test()
async def search_swing_fh(dut):
    await search_swing_case(dut, "fh", 122)


@cocotb.test()
async def dead_tank_bias(dut):
    plant = corner_plant("tt", seed=131)
    plant.dead = True
    harness = await release(dut, plant)
    await harness.run(int(LOCK_LIMIT / plant.period), until=lambda loop_: loop_.state() == CAL_FAIL)
    await harness.run(40)
    dut._log.info(f"dead tank: state {harness.state()}, cause {level(dut.cause)}, {swing_text(harness)}, "
                  f"states {transitions(harness)}")
    states = [entry[3] for entry in harness.history]
    assert harness.state() == CAL_FAIL, f"no CAL_FAIL within 20 us, state {harness.state()}"
    assert set(states) <= {BIAS, CAL_FAIL}, "a dead tank left BIAS"
    assert level(dut.cause) == CAUSE_AMPLITUDE, f"CAL_FAIL cause {level(dut.cause)}, not amplitude"
    assert (await harness.read(STATUS)) >> 5 == CAUSE_AMPLITUDE, "STATUS does not show the amplitude cause"
    assert level(dut.amp_code) == 63 and level(dut.cal_fail) == 1 and level(dut.inj_en) == 0


# The swing falls 15 % over 20 us in LOCKED, as a warm-up might, and stays there.
@cocotb.test()
async def swing_drift_locked(dut):
    harness = await lock_from_release(dut, corner_plant("tt", seed=141), "before the drift")
    plant = harness.plant
    start = len(harness.history)
    code = level(dut.amp_code)
    for step in range(40):
        plant.swing_scale = 1 - 0.15 * (step + 1) / 40
        await harness.run(100)
    await harness.run(int(10 * US / harness.period))
    after = harness.history[start:]
    low, _, high = amplitude_code.WINDOW_V
    dut._log.info(f"swing drift: code {code} to {level(dut.amp_code)}, least swing "
                  f"{min(entry[1].swing for entry in after):.3f} V, {swing_text(harness)}")
    assert all(entry[4] for entry in after) and level(dut.lol) == 0, "lock lost in the drift"
    assert level(dut.amp_code) > code, "no re-trim in the drift"
    assert low <= plant.swing <= high, f"swing {plant.swing:.3f} V outside the window after the re-trim"
    assert level(dut.amp_code) == target_code(plant, level(dut.band)), "the re-trim did not end on the target"
    assert not swing_misses(harness)


# swing_lo for 60 dwells in LOCKED is short of the 64 that a step needs
@cocotb.test()
async def patience_locked(dut):
    harness = await lock_from_release(dut, corner_plant("tt", seed=151), "before the dip")
    code = level(dut.amp_code)
    harness.plant.swing_scale = 0.8
    await harness.run(60 * DWELL)
    harness.plant.swing_scale = 1.0
    await harness.run(20 * DWELL)
    assert level(dut.amp_code) == code, f"code moved from {code} to {level(dut.amp_code)} within 64 dwells"
    assert level(dut.lock) == 1 and level(dut.lol) == 0


# FREE straight from reset, at sc's swing, where the reset code leaves the tank nearly dead
@cocotb.test()
async def free_from_reset(dut):
    plant = corner_plant("tt", swing_corner="sc", seed=161)
    harness = await release(dut, plant, 8)
    harness.write(BAND, 0x35)
    harness.write(CTRL, 0x05)
    await harness.run(int(5 * US / plant.period))
    low, _, high = amplitude_code.WINDOW_V
    dut._log.info(f"FREE from reset: {swing_text(harness)}, band {level(dut.band)}")
    assert harness.state() == FREE
    assert level(dut.band) == 5 and level(dut.pre) == 1 and level(dut.inj_en) == 0 and level(dut.pump_en) == 0
    assert low <= plant.swing <= high, f"swing {plant.swing:.3f} V outside the window in FREE"
    assert level(dut.amp_code) == target_code(plant, 5), "FREE did not end on the target code"
    assert (await harness.read(AMP)) & 0x3f == level(dut.amp_code), "AMP does not read back the code in use"


# band changes in FREE, each from a trimmed code
@cocotb.test()
async def band_scaling_free(dut):
    weights = rtl_weights()
    harness = await release(dut, corner_plant("tt", swing_corner="sc", seed=171), 8)
    harness.write(BAND, 0x34)
    harness.write(CTRL, 0x05)
    misses = []
    for new in (0, 7, 3, 5, 1, 6):
        await harness.run(int(4 * US / harness.period), until=lambda loop_: loop_.history[-1][5] == 1)
        old, before = level(dut.band), level(dut.amp_code)
        harness.write(BAND, 0x30 | new)
        await harness.run(12)
        wanted = scaled_code(before, old, new, weights)
        codes = [entry[2].amp_code for entry in harness.history[-12:] if entry[2].band == new]
        late = len(codes) - len([code for code in codes if code == wanted])
        if codes[late:] != [wanted] * (len(codes) - late) or codes[:late] != [before] * late or late > 2:
            misses.append(f"band {old} to {new}: code {before} became {codes}, not {wanted}")
        dut._log.info(f"band {old} to {new}: code {before} to {codes[-1]}")
    assert not misses, "; ".join(misses)


# A start from LOCKED into band 0 must not run band 0 at band 4's code for even one cycle.
@cocotb.test()
async def restart_reloads_code(dut):
    harness = await lock_from_release(dut, corner_plant("tt", swing_corner="fh", seed=181), "before the restart")
    running = level(dut.amp_code)
    harness.write(BAND, 0x30)
    harness.write(CTRL, 0x03)
    start = len(harness.history)
    await harness.run(40)
    first = next(entry for entry in harness.history[start:] if entry[2].band == 0)
    dut._log.info(f"restart into band 0: code {running} before, {first[2].amp_code} on the first band 0 cycle")
    assert first[2].amp_code == amplitude_code.RESET_CODE, \
        f"band 0 ran at code {first[2].amp_code} after the restart, not the reset code"
