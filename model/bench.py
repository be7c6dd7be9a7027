"""Reuvix loop bench: presets from short block runs, then the whole IP on transistors."""

import argparse
import importlib.util
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402

REF_PERIOD = 5e-9
RATIO = 16
OUT_PERIOD = REF_PERIOD / RATIO
TARGET = RATIO / REF_PERIOD
REF_EDGE = 100e-12
PS = 1e-12

# ports of reuvix after ref_in, clk_out and clk_ctl
LEVELS = ["en", "b0", "b1", "b2", "c0", "c1", "c2", "f0", "f1", "f2", "f3", "f4", "f5", "f6",
          "inj_en", "pump_en", "track", "ifine", "prop", "pre"]
INPUTS = ["dec", "dec_prev", "win_lo", "win_hi", "edge", "div32"]
WAVES = {"ref_in": "v(ref_in)", "div16": "v(xdut.div16)", "refd": "v(xdut.refd)", "clk_out": "v(clk_out)",
         "vctl": "v(xdut.vctl)", "outp": "v(xdut.outp)", "outn": "v(xdut.outn)", "up": "v(xdut.up)",
         "dn": "v(xdut.dn)", "dec": "v(dec)", "idda": "i(vdda)", "iddd": "i(vddd)"}

# Holding the tank 10 mV off vdd during the operating point leaves a few mA in the coil, so the
# tank starts near its full swing and has settled within 4 ns.
KICK = 0.01

START = 5e-9
LOCK_CYCLES = 24
LOOP_CYCLES = 36
SIGN_SETTLE = 12
SIGN_CYCLES = 12
THRESHOLD_CYCLES = 28
PHASE_ERROR = 20e-12
LOCK_SETTLED = 2e-12
PRESET_DETUNE = 1e6
REFDEL_MARGIN = 8

# The threshold run sweeps the reference period by +-0.15 %, which moves the injection-locked
# phase by about +-7.5 ps / beta, across any threshold the detector can have.
THRESHOLD_CHIRP = 1.5e-3
THRESHOLD_SPREAD = 8e-12

# sign runs: 1 MHz at the output, D = 1.5 ps a cycle
SIGN_DETUNE = 3e-4
SIGN_MOVE = 1e-3
SIGN_PHASE = 2e-12


def bench_module(name):
    """A bench script of benches/ as a module, so its block runs serve here unchanged."""
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@dataclass
class Setup:
    """Codes, levels and reference timing of one run of the whole IP."""

    band: int = 4
    coarse: int = 3
    fine: int = 64
    vctl: float = 0.6
    inj_en: int = 1
    pump_en: int = 0
    track: int = 1
    ifine: int = 1
    prop: int = 0
    pre: int = 0
    start: float = START
    cycles: int = LOOP_CYCLES
    chirp: float = 0.0
    detune: float = 0.0
    detune_from: int = 0
    track_from: int = 0
    max_step: float = OUT_PERIOD / 50

    def levels(self):
        bits = {"en": 1, "inj_en": self.inj_en, "pump_en": self.pump_en, "track": self.track,
                "ifine": self.ifine, "prop": self.prop, "pre": self.pre}
        bits.update({f"b{index}": (self.band >> index) & 1 for index in range(3)})
        bits.update({f"c{index}": (self.coarse >> index) & 1 for index in range(3)})
        bits.update({f"f{index}": (self.fine >> index) & 1 for index in range(7)})
        return bits

    def reference_edges(self):
        """Rising edges; with a chirp the period moves linearly from (1 - chirp) to (1 + chirp) times the
        reference period, and from cycle detune_from on it is (1 - detune) times as long."""
        periods = REF_PERIOD * (1 + self.chirp * np.linspace(-1, 1, self.cycles))
        periods[self.detune_from:] *= 1 - self.detune
        return self.start + np.concatenate([[0.0], np.cumsum(periods)])

    def track_rise(self):
        """When track rises, a third of the way into the cycle before track_from, so that bbpd
        captures it on the falling refd edge ahead of that cycle's decision."""
        return self.reference_edges()[self.track_from - 1] + REF_PERIOD / 3

    @property
    def stop(self):
        return self.reference_edges()[-1] + REF_PERIOD / 2


# whole IP deck

def reference_pwl(setup, vdd):
    """ref_in high from the start, falling half a period before the first rising edge.

    The flip-flops that retime inj_en, pump_en and track on the falling edge then hold their
    levels before the first pulse.
    """
    first_fall = setup.start - REF_PERIOD / 2
    points = [(0.0, vdd), (first_fall, vdd), (first_fall + REF_EDGE, 0.0)]
    for rise in setup.reference_edges():
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    return " ".join(f"{time * 1e12:.3f}p {value:g}" for time, value in points)


def divider_state(vdd):
    nodes = [f"v(xdut.xdivstatic.{flop}.net5)=0 v(xdut.xdivstatic.{flop}.net2)={vdd:g}"
             for flop in ("xff1", "xff2", "xff3")]
    return ".ic " + " ".join(nodes)


def ip_deck(setup, corner, title):
    header, netlist = spice.header()
    levels = setup.levels()
    step = f"{setup.max_step * 1e12:.4f}p"
    tie = {1: "tie_hi", 0: "tie_lo"}
    ports = {name: tie[levels[name]] for name in LEVELS}
    switched = []
    if setup.track_from > 0:
        rise = setup.track_rise() * 1e12
        ports["track"] = "track_late"
        switched = ["* track raised late through a kit buffer, as ctrl's output",
                    f"vtrack track_src 0 PWL(0 0 {rise:.3f}p 0 {rise + 50:.3f}p {corner['vdd']:g})",
                    "xbuftrack track_late track_src vddd 0 sg13g2_buf_1", ""]
    lines = [f"* reuvix {title} at {corner['name']}, every analog block on transistors",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'blocks/osc.spice'}", f".include {ROOT / 'blocks/reuvix.spice'}",
             ".options method=trap klu",
             "",
             "* supplies",
             "vdda vdda 0 {vdd}",
             "vddd vddd 0 {vdd}",
             "",
             "* reference through 50 ohm, 100 ps edges",
             f"vref ref_src 0 PWL({reference_pwl(setup, corner['vdd'])})",
             "rref ref_src ref_in 50",
             "",
             "* ctrl's outputs held by kit tie cells",
             "xtiehi tie_hi vddd 0 sg13g2_tiehi",
             "xtielo tie_lo vddd 0 sg13g2_tielo",
             "",
             *switched,
             "* ctrl's inputs: the dec synchroniser, the band counter's first flip-flop, and pin loads",
             "xsync_dec sync_dec nc_dec clk_ctl dec tie_hi vddd 0 sg13g2_dfrbp_1",
             "xcount count count_n div32 count_n tie_hi vddd 0 sg13g2_dfrbp_1",
             "cpin_prev dec_prev 0 2f $ one flip-flop D pin",
             "cpin_lo win_lo 0 2f",
             "cpin_hi win_hi 0 2f",
             "cpin_edge edge 0 2f",
             "cpin_clk clk_ctl 0 110f $ about 30 flip-flop clock pins of 3.75 fF",
             "",
             "* the IP, clk_out into 50 fF",
             "xdut vdda vddd 0 ref_in clk_out clk_ctl " + " ".join(ports[name] for name in LEVELS)
             + " " + " ".join(INPUTS) + " reuvix",
             "cload clk_out 0 50f",
             "",
             "* preset vctl, and the tank started from a small imbalance",
             f".ic v(xdut.vctl)={setup.vctl:.5f}",
             f".ic v(xdut.outp)={corner['vdd'] + KICK:.4f} v(xdut.outn)={corner['vdd'] - KICK:.4f}",
             "",
             "* divider count at the operating point",
             "* The operating point leaves div_static's flip-flops in whatever state the solver finds, so two",
             "* runs that differ only in a code started div16 four tank periods apart. Each slave latch",
             "* (net5, and net2 its inverse, in the kit's flip-flop) starts at 0.",
             divider_state(corner["vdd"]),
             "",
             ".control",
             f"tran {step} {setup.stop * 1e9:.4f}n 0 {step}",
             *spice.wrdata_lines("wave.txt", list(WAVES.values())),
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def run_ip(setup, corner, name):
    folder = spice.run_folder() / name
    spice.run(ip_deck(setup, corner, name), name, folder)
    return spice.read_wrdata(folder / "wave.txt", list(WAVES))


def rising(wave, name, level):
    return measure.crossings(wave["time"], wave[name], level, "rise")


def tank_edges(wave):
    return measure.crossings(wave["time"], wave["outp"] - wave["outn"], 0.0, "rise")


def unwrapped(offsets, period):
    """Edge offsets freed of the whole periods that an edge near a reference edge gains or loses."""
    return np.unwrap(np.asarray(offsets) * 2 * np.pi / period) * period / (2 * np.pi)


def after_each(edges, references):
    """The first edge after each reference edge, less that reference edge."""
    found = []
    for reference in references:
        later = edges[edges > reference]
        if later.size == 0:
            raise measure.MeasureError(f"no edge after the reference edge at {reference * 1e9:.3f} ns")
        found.append(later[0] - reference)
    return np.array(found)


# presets from block runs

def tank_preset(corner):
    """Band and vctl for 16 x fref, from the tank loaded by its next stages (the osc_tune bench's deck)."""
    tune = bench_module("osc_tune")
    header, netlist = spice.header()
    present = tune.netlist_blocks(Path(netlist).read_text())
    body = tune.deck_body(corner, netlist, present)
    folder = spice.run_folder() / "tank"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    levels = np.array([0.45, 0.6, 0.75]) * vdd / 1.2

    def curve(band):
        deck = tune.code_deck(f"* loop preset: band {band} at {corner['name']}", body, band, levels,
                              ["v(outp)", "v(outn)"], folder)
        spice.run(deck, f"tank_c{band}", folder)
        result = []
        for index in range(len(levels)):
            columns = spice.read_wrdata(folder / f"tune_c{band}_p{index}.dat", ["outp", "outn"])
            result.append(tune.frequency(columns["time"], columns["outp"] - columns["outn"], tune.SETTLE))
        return np.array(result)

    band, tried = 4, {}
    for attempt in range(4):
        tried[band] = curve(band)
        low, high = tried[band].min(), tried[band].max()
        if low <= TARGET <= high:
            break
        band = band + 1 if low > TARGET else band - 1
        if not 0 <= band <= 7 or band in tried:
            raise spice.SimulationError(f"no band reaches {TARGET / 1e9:.3f} GHz between vctl "
                                        f"{levels[0]:.2f} and {levels[-1]:.2f} V")
    else:
        raise spice.SimulationError("band search did not end within four bands")
    fit = np.polyfit(levels, tried[band] - TARGET, 2)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9 and levels[0] <= root.real <= levels[-1]]
    if not roots:
        raise spice.SimulationError(f"band {band}: no vctl in range gives the target")
    vctl = min(roots, key=lambda root: abs(root - levels[1]))
    gain = np.polyval(np.polyder(fit), vctl)
    return band, float(vctl), float(gain)


def refdel_table(corner):
    """Delay of refdel against its coarse code at fine 0, and its fine step (the refdel_range bench's deck)."""
    ranges = bench_module("refdel_range")
    codes = [(coarse, 0) for coarse in range(8)] + [(0, 127)]
    folder = spice.run_folder() / "refdel"
    values = spice.measures(spice.run(ranges.deck(codes, (3, 64), corner["vdd"]), "refdel", folder))
    delays = np.array([values[f"delay{index}"] for index in range(len(codes))])
    return delays[:8], (delays[8] - delays[0]) / 127


def refdel_code(wanted, measured, code, table, fine_step):
    """Coarse and fine codes whose delay differs from a measured code's by wanted - measured."""
    coarse_delays = table - table[code[0]] - code[1] * fine_step + measured
    for coarse in range(7, -1, -1):
        fine = round((wanted - coarse_delays[coarse]) / fine_step)
        if REFDEL_MARGIN <= fine <= 127 - REFDEL_MARGIN:
            return coarse, fine, coarse_delays[coarse] + fine * fine_step
    return None


# runs of the whole IP

def lock_point(setup, corner):
    """Locked phases with injection on and the pump held, and the free-running tank before the first pulse.

    The first pulse comes one reference period after the later runs' earliest start, so the tank
    runs free through every instant at which a later run can start, and those starts are taken
    from its observed edges rather than from a line through a tank that is still settling.
    """
    run = replace(setup, inj_en=1, track=0, pump_en=0, cycles=LOCK_CYCLES, start=setup.start + REF_PERIOD)
    wave = run_ip(run, corner, "lock_point")
    vdd = corner["vdd"]
    references = rising(wave, "ref_in", vdd / 2)
    tank = tank_edges(wave)
    free = tank[(tank > setup.start - 2 * OUT_PERIOD) & (tank < run.start)]
    recent = free[free > run.start - 3e-9]
    if recent.size < 8:
        raise measure.MeasureError("the tank is not running before the first reference edge")
    period = np.polyfit(np.arange(recent.size), recent, 1)[0]
    last = references[-5:-1]
    locked_tank = after_each(tank, last)
    locked_div = after_each(rising(wave, "div16", vdd / 2), last)
    locked_refd = after_each(rising(wave, "refd", vdd / 2), last)
    tank_phase = float(np.mean(locked_tank))
    running = measure.mean_between(wave["time"], wave["vctl"], recent[0], recent[-1])

    # the free-running edge nearest the locked one at the first pulse; injection pulled it by pull
    wanted = references[0] + tank_phase
    predicted = free[-1] + period * np.round((wanted - free[-1]) / period)

    # tank period between pulses in lock, the median of each cycle's edge spacings
    between = [np.median(np.diff(tank[(tank > first) & (tank < second)])) for first, second in zip(last[:-1], last[1:])]
    return {"period": float(period), "vctl_rise": running - run.vctl, "tank": tank_phase,
            "div16": float(np.mean(locked_div)), "refd": float(np.mean(locked_refd)),
            "settled_ps": float(np.ptp(locked_div) / PS), "first": float(references[0]),
            "pull": float(wanted - predicted), "free": free, "between": float(np.mean(between))}


def aligned(setup, point, table, fine_step):
    """Start and refdel codes that put refd on the locked div16 edge, with the tank already in phase.

    A later run starts at one of the lock-point run's free-running tank edges less the locked
    tank phase, so its first pulse meets the tank in phase and pulls nothing. Starting the
    reference whole tank periods earlier moves div16 against it by as much and leaves the lock
    phase alone, so we pick the start that brings the locked div16 edge within refdel's range.
    """
    # div16 runs where it was locked, less the pull that the unpulled tank is spared
    divided = point["first"] + point["div16"] - point["pull"]
    choices = []
    for edge in point["free"]:
        start = edge - point["tank"]
        if not setup.start <= start < point["first"]:
            continue
        wanted = (divided - start) % REF_PERIOD
        code = refdel_code(wanted, point["refd"], (setup.coarse, setup.fine), table, fine_step)
        if code:
            choices.append((abs(code[1] - 64), start, wanted, code))
    if not choices:
        raise spice.SimulationError("no start of the reference brings div16 within refdel's range")
    _, start, wanted, (coarse, fine, _) = min(choices)
    shift = round((point["first"] - start) / point["period"])
    return replace(setup, start=start, coarse=coarse, fine=fine), shift, wanted


def detector_threshold(wave, vdd):
    """div16 minus refd at which the detector's decision flips, from a run that sweeps the phase through it.

    dec settles within a few hundred ps of each refd edge and holds until the next one. Each flip
    between two decisions puts the threshold between the phases of those two decisions, so the
    threshold is the middle of what every flip's bracket shares. In place, a rising and a falling
    flip miss each other by a few ps (4.4 ps at tt), and the threshold is then the middle of the
    gap. A gap over THRESHOLD_SPREAD fails the run.
    """
    delayed = rising(wave, "refd", vdd / 2)
    divided = rising(wave, "div16", vdd / 2)
    if delayed.size < 3 or divided.size == 0:
        raise measure.MeasureError("too few refd or div16 edges to find the threshold")
    settled = delayed + np.median(np.diff(delayed)) / 2
    delayed = delayed[settled <= wave["time"][-1]]
    decisions = np.interp(settled[:delayed.size], wave["time"], wave["dec"]) > vdd / 2
    phases = np.array([divided[np.argmin(np.abs(divided - edge))] - edge for edge in delayed])
    flips = np.flatnonzero(decisions[1:] != decisions[:-1])
    if flips.size == 0:
        raise measure.MeasureError(f"the decision never flipped over {decisions.size} cycles")
    brackets = np.sort(np.stack([phases[flips], phases[flips + 1]], axis=1), axis=1)
    low, high = brackets[:, 0].max(), brackets[:, 1].min()
    if low - high > THRESHOLD_SPREAD:
        raise measure.MeasureError(f"the decision flipped between phases {np.round(brackets / PS, 1).tolist()} ps, "
                                   f"which miss each other by more than {THRESHOLD_SPREAD / PS:g} ps")
    return float((low + high) / 2)


def threshold_run(setup, corner):
    """Injection on, pump held, the reference period swept so that the locked phase crosses the threshold."""
    run = replace(setup, inj_en=1, track=0, pump_en=0, chirp=THRESHOLD_CHIRP, cycles=THRESHOLD_CYCLES)
    wave = run_ip(run, corner, "threshold")
    vdd = corner["vdd"]
    references = rising(wave, "ref_in", vdd / 2)
    delay = float(np.mean(after_each(rising(wave, "refd", vdd / 2), references[:-1])))
    return detector_threshold(wave, vdd), delay


def calibrated(setup, threshold, in_place, div16, table, fine_step):
    """refdel moved so that the decision flips with div16 on its locked edge.

    The detector flips where div16 - refd equals the threshold, so refd must sit the threshold
    ahead of the locked div16 edge. in_place is refd's delay at the present code, as measured.
    """
    code = refdel_code(div16 - threshold, in_place, (setup.coarse, setup.fine), table, fine_step)
    if code is None:
        raise spice.SimulationError(f"refdel cannot put refd {threshold / PS:+.1f} ps from the locked "
                                    f"div16 edge from code {setup.coarse}/{setup.fine}")
    return replace(setup, coarse=code[0], fine=code[1])


def loop_run(setup, corner):
    """Injection on, every decision pumping with the fine current, the reference 20 ps late at the first pulse."""
    run = replace(setup, inj_en=1, track=1, pump_en=0, ifine=1, start=setup.start + PHASE_ERROR)
    return run, run_ip(run, corner, "loop")


def sign_run(setup, corner, detune, name):
    """Injection alone for SIGN_SETTLE cycles, then the reference detuned and every decision pumping.

    Injection alone would hold the phase and hide a reversed tracking path. With the reference
    detuned, the locked phase moves by about D / beta to the side of the detune, and the pump must
    then move vctl toward the frequency that the reference asks for. The first cycles let the
    start of the tank settle with the pump held, and the fast and slow runs are the same deck up
    to the detune, so what differs between them comes from the detune alone. The phase is read
    as its mean over the detuned cycles, because the pump pulls it back before the run ends.
    """
    run = replace(setup, inj_en=1, track=1, pump_en=0, ifine=1, detune=detune, detune_from=SIGN_SETTLE,
                  track_from=SIGN_SETTLE, cycles=SIGN_SETTLE + SIGN_CYCLES)
    wave = run_ip(run, corner, name)
    vdd = corner["vdd"]
    references = rising(wave, "ref_in", vdd / 2)
    phases = unwrapped(after_each(rising(wave, "div16", vdd / 2), references[:-1]), REF_PERIOD)
    before = np.mean(phases[SIGN_SETTLE - 1:SIGN_SETTLE + 1])
    return {"phase": float(np.mean(phases[SIGN_SETTLE + 1:]) - before),
            "vctl": measure.mean_between(wave["time"], wave["vctl"], references[-2], references[-1])}


def sign_check(fast, slow, gain):
    """The two sign runs, compared with each other: against the slow run, the fast run's locked
    phase must sit later and its vctl further toward a faster tank.

    With the reference fast, div16 falls later behind its edge, and vctl must move the tank up in
    frequency, which is up or down in vctl as the gain's sign says.
    """
    phase = fast["phase"] - slow["phase"]
    vctl = (fast["vctl"] - slow["vctl"]) * np.sign(gain)
    faults = []
    if phase < SIGN_PHASE:
        faults.append(f"the locked phase moved {phase / PS:+.2f} ps from the slow to the fast reference")
    if vctl < SIGN_MOVE:
        faults.append(f"vctl ended {vctl * 1e3:+.2f} mV toward the faster tank with the fast reference")
    if faults:
        raise spice.SimulationError("tracking path: " + "; ".join(faults))
    return phase, vctl


# figures

def loop_figures(run, wave, corner):
    vdd = corner["vdd"]
    references = rising(wave, "ref_in", vdd / 2)
    divided = rising(wave, "div16", vdd / 2)
    clock = rising(wave, "clk_out", vdd / 2)
    window = references[-11:]
    inside = (wave["time"] >= window[0]) & (wave["time"] <= window[-1])
    time = wave["time"][inside]
    current = -(wave["idda"][inside] + wave["iddd"][inside])
    power = vdd * np.trapezoid(current, time) / (time[-1] - time[0])

    # error of each cycle against the settled phase; the tank starts in phase, so the late
    # reference is a step at the first pulse and the two samples before it are zero
    errors = clock_errors(clock, references)
    series = np.concatenate([[0.0, 0.0], errors])
    cycles = np.arange(series.size, dtype=float)
    return {
        "lock_drift_ps": measure.lock_drift_ps(references, divided, 10),
        "dj_pp_ps": measure.tie_dj_pp_ps(references, clock, 10),
        "analog_power_mw": power * 1e3,
        "vctl_end_v": measure.mean_between(wave["time"], wave["vctl"], window[-2], window[-1]),
        "div16_after_ref_ps": float(np.mean(measure.edge_difference(references, divided, 10)) / PS),
        "first_error_ps": float(errors[0]),
        **settling(series, cycles),
    }


def clock_errors(clock, references):
    """clk_out's first edge after each reference edge against its settled phase over the last ten, in ps."""
    offsets = after_each(clock, references[:-1])
    settled = OUT_PERIOD / (2 * np.pi) * np.angle(np.mean(np.exp(2j * np.pi * offsets[-10:] / OUT_PERIOD)))
    return ((offsets - settled + OUT_PERIOD / 2) % OUT_PERIOD - OUT_PERIOD / 2) / PS


def settling(series, cycles):
    """Cycles until the clk_out error stays within 2 ps, or only a flag where it never does in the run."""
    try:
        return {"settled": 1, "settle_cycles": measure.settling_time(series, cycles, 2, 2.0)}
    except measure.MeasureError:
        return {"settled": 0}


def loop_bench():
    corner = spice.corner()
    band, vctl, gain = tank_preset(corner)
    setup = Setup(band=band, vctl=vctl)
    point = lock_point(setup, corner)
    # The later runs need the tank near 3.2 GHz between pulses, because the threshold run sweeps
    # the detune around zero and the pump takes about 0.2 MHz a decision.
    detune = 1 / point["between"] - TARGET
    if point["settled_ps"] * PS > LOCK_SETTLED or abs(detune) > PRESET_DETUNE:
        raise spice.SimulationError(f"the presets are off: in the lock-point run div16 moved {point['settled_ps']:.1f} ps "
                                    f"over its last four cycles and the tank ran {detune / 1e6:+.2f} MHz off "
                                    f"3.2 GHz between pulses")
    table, fine_step = refdel_table(corner)
    setup, shift, div16 = aligned(setup, point, table, fine_step)
    threshold, in_place = threshold_run(setup, corner)
    first_code = (setup.coarse, setup.fine)
    setup = calibrated(setup, threshold, in_place, div16, table, fine_step)

    # the loop and, at tt, the two sign runs are independent and run side by side
    with ThreadPoolExecutor(max_workers=3) as pool:
        looped = pool.submit(loop_run, setup, corner)
        signs = None
        if corner["name"] == "tt":
            signs = [pool.submit(sign_run, setup, corner, detune, name)
                     for detune, name in ((SIGN_DETUNE, "sign_fast"), (-SIGN_DETUNE, "sign_slow"))]
        run, wave = looped.result()
        signs = signs and [future.result() for future in signs]

    figures = loop_figures(run, wave, corner)
    for name, value in figures.items():
        spice.figure(name, value)
    spice.figure("preset_band", band)
    spice.figure("preset_vctl_v", vctl)
    spice.figure("vctl_start_rise_mv", point["vctl_rise"] * 1e3)
    spice.figure("lock_point_between_mhz", (1 / point["between"] - TARGET) / 1e6)
    spice.figure("kvco_mhz_per_v", gain / 1e6)
    spice.figure("threshold_ps", threshold / PS)
    spice.figure("aligned_coarse", first_code[0])
    spice.figure("aligned_fine", first_code[1])
    spice.figure("preset_coarse", setup.coarse)
    spice.figure("preset_fine", setup.fine)
    spice.figure("preset_shift_periods", shift)
    spice.figure("lock_point_tank_ps", point["tank"] / PS)
    spice.figure("lock_point_div16_ps", point["div16"] / PS)
    spice.figure("free_period_ps", point["period"] / PS)
    spice.figure("lock_point_pull_ps", point["pull"] / PS)
    if signs:
        fast, slow = signs
        spice.figure("sign_fast_phase_ps", fast["phase"] / PS)
        spice.figure("sign_slow_phase_ps", slow["phase"] / PS)
        spice.figure("sign_vctl_split_mv", (fast["vctl"] - slow["vctl"]) * 1e3)
        sign_check(fast, slow, gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop"])
    arguments = parser.parse_args(argv)
    try:
        loop_bench()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"{arguments.bench} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
