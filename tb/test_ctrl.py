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

from model import loop  # noqa: E402

PS = 1e-12
US = 1e-6

# clk_ctl follows each reference edge through refbuf's flip-flop, and dec settles after refdel
# and the latch
CLOCK_DELAY = 200 * PS
DECISION_DELAY = 1000 * PS

LOCK_LIMIT = 20 * US
SETTLED = 5 * PS

# STATUS state codes
BIAS, SEARCH, TRACK, INJECT, FTL, LOCKED, CAL_FAIL = 1, 2, 3, 5, 6, 7, 8

# register addresses
CTRL, BAND, TRIM, PUMP, GATE, LOCK, STATUS, ID = range(8)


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
        self.swing_ok = 1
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
            pre=bool(level(dut.pre)))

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
                self.history.append((self.now, cycle, self.captured, self.state(), level(dut.lock)))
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
                dut.swing_ok.value = self.swing_ok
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
    for name in ("clk_ctl", "dec", "dec_prev", "win_lo", "win_hi", "vctl_edge", "div32", "we", "addr", "wdata"):
        getattr(dut, name).value = 0
    dut.swing_ok.value = 1
    await Timer(20, "ns")
    dut.rst_n.value = 1
    harness = Loop(dut, plant)
    if cycles:
        await harness.run(cycles)
    return harness


def dump(harness, path):
    """Each reference cycle's state, codes, decision, e and D, for a look at a failing case."""
    with open(path, "w") as file:
        for time, cycle, controls, state, locked in harness.history:
            file.write(f"{(time - harness.start) / US:.4f} {state} {locked} {controls.band} {controls.coarse} "
                       f"{controls.fine} {int(controls.inj_en)} {int(controls.pump_en)} {int(controls.track)} "
                       f"{cycle.dec} {int(cycle.pumped)} {cycle.error / PS:.2f} {cycle.drift / PS:.3f}\n")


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


async def lock_from_release(dut, plant, label, extra=400):
    harness = await release(dut, plant)
    cycles = int(LOCK_LIMIT / plant.period)
    await harness.run(cycles, until=lambda loop_: level(dut.lock) == 1 or loop_.state() == CAL_FAIL)
    await harness.run(extra)
    taken = lock_time(harness)
    vctl = harness.plant.vctl
    if os.environ.get("LOGIC_DUMP"):
        dump(harness, os.environ["LOGIC_DUMP"])
    dut._log.info(f"{label}: state {harness.state()}, lock time "
                  f"{'none' if taken is None else f'{taken / US:.2f} us'}, band {level(dut.band)}, "
                  f"refdel {level(dut.coarse)}/{level(dut.fine)}, vctl {vctl:.3f} V, states {transitions(harness)}")
    assert harness.state() != CAL_FAIL, f"{label}: CAL_FAIL, cause {level(dut.cause)}"
    assert taken is not None, f"{label}: no lock with |e| within 5 ps"
    assert taken <= LOCK_LIMIT, f"{label}: lock after {taken / US:.2f} us"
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
    await harness.run(1000, until=lambda loop_: level(dut.lol) == 1)
    assert level(dut.lol) == 1, "no loss of lock within 1000 reference cycles of a 20 MHz offset"
    assert level(dut.lock) == 0, "lock still asserted with lol"


@cocotb.test()
async def lol_swing(dut):
    harness = await lock_from_release(dut, corner_plant("tt", seed=62), "before swing_ok falls")
    harness.swing_ok = 0
    await harness.run(20)
    assert level(dut.lol) == 1 and level(dut.lock) == 0, "swing_ok falling did not raise loss of lock"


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
    assert taken is not None and taken <= LOCK_LIMIT, "no lock after relock"
