"""Reuvix loop bench: presets from short block runs, then the whole IP on transistors."""

import argparse
import importlib.util
import sys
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
         "dn": "v(xdut.dn)", "idda": "i(vdda)", "iddd": "i(vddd)"}

# Holding the tank 10 mV off vdd during the operating point leaves a few mA in the coil, so the
# tank starts near its full swing and has settled within 4 ns.
KICK = 0.01

START = 5e-9
LOCK_CYCLES = 24
LOOP_CYCLES = 36
SIGN_CYCLES = 8
THRESHOLD_CYCLES = 28
SIGN_DETUNE = 0.03
SIGN_MOVE = 1e-3
PHASE_ERROR = 20e-12
REFDEL_MARGIN = 8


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
    max_step: float = OUT_PERIOD / 50

    def levels(self):
        bits = {"en": 1, "inj_en": self.inj_en, "pump_en": self.pump_en, "track": self.track,
                "ifine": self.ifine, "prop": self.prop, "pre": self.pre}
        bits.update({f"b{index}": (self.band >> index) & 1 for index in range(3)})
        bits.update({f"c{index}": (self.coarse >> index) & 1 for index in range(3)})
        bits.update({f"f{index}": (self.fine >> index) & 1 for index in range(7)})
        return bits

    def reference_edges(self):
        return self.start + REF_PERIOD * np.arange(self.cycles + 1)

    @property
    def stop(self):
        return self.start + (self.cycles + 0.5) * REF_PERIOD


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


def ip_deck(setup, corner, title):
    header, netlist = spice.header()
    levels = setup.levels()
    step = f"{setup.max_step * 1e12:.4f}p"
    tie = {1: "tie_hi", 0: "tie_lo"}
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
             "xdut vdda vddd 0 ref_in clk_out clk_ctl " + " ".join(tie[levels[name]] for name in LEVELS)
             + " " + " ".join(INPUTS) + " reuvix",
             "cload clk_out 0 50f",
             "",
             "* preset vctl, and the tank started from a small imbalance",
             f".ic v(xdut.vctl)={setup.vctl:.5f}",
             f".ic v(xdut.outp)={corner['vdd'] + KICK:.4f} v(xdut.outn)={corner['vdd'] - KICK:.4f}",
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
    """Locked phases with injection on and the pump held, and the free-running tank before the first pulse."""
    run = replace(setup, inj_en=1, track=0, pump_en=0, cycles=LOCK_CYCLES)
    wave = run_ip(run, corner, "lock_point")
    vdd = corner["vdd"]
    references = rising(wave, "ref_in", vdd / 2)
    tank = tank_edges(wave)
    free = tank[(tank > run.start - 3e-9) & (tank < run.start)]
    if free.size < 8:
        raise measure.MeasureError("the tank is not running before the first reference edge")
    period = np.polyfit(np.arange(free.size), free, 1)[0]
    last = references[-5:-1]
    locked_tank = after_each(tank, last)
    locked_div = after_each(rising(wave, "div16", vdd / 2), last)
    locked_refd = after_each(rising(wave, "refd", vdd / 2), last)
    tank_phase = float(np.mean(locked_tank))

    # phase error of the first pulse: the free-running edge nearest the locked one, extrapolated
    wanted = references[0] + tank_phase
    predicted = free[-1] + period * np.round((wanted - free[-1]) / period)
    first_error = float(predicted - wanted)
    rise = float(np.interp(run.start, wave["time"], wave["vctl"])) - run.vctl
    return {"period": float(period), "vctl_rise": rise, "tank": tank_phase, "div16": float(np.mean(locked_div)),
            "refd": float(np.mean(locked_refd)), "settled_ps": float(np.ptp(locked_div) / PS),
            "first_error": first_error}


def aligned(setup, point, table, fine_step):
    """Start and refdel codes that put refd on the locked div16 edge, with the tank already in phase.

    Moving the first reference edge by whole tank periods moves div16 against the reference by
    the same amount and leaves the lock phase alone, so we pick the shift that brings the locked
    div16 edge within refdel's range.
    """
    choices = []
    for shift in range(RATIO):
        wanted = (point["div16"] - shift * point["period"]) % REF_PERIOD
        code = refdel_code(wanted, point["refd"], (setup.coarse, setup.fine), table, fine_step)
        if code:
            choices.append((abs(code[1] - 64), shift, code))
    if not choices:
        raise spice.SimulationError("no shift of the reference brings div16 within refdel's range")
    _, shift, (coarse, fine, delay) = min(choices)
    start = setup.start + shift * point["period"] + point["first_error"]
    return replace(setup, start=start, coarse=coarse, fine=fine), shift, delay


def held_vctl(setup, point):
    """The .ic of vctl less the rise that the varactor's charge gives it while the tank starts.

    The tank preset holds vctl through a resistor, so the preset is the value vctl must have
    once the tank runs, and the floating loop capacitor must start that much lower.
    """
    return replace(setup, vctl=setup.vctl - point["vctl_rise"])


def detector_threshold(wave, vdd):
    """div16 minus refd at which the pump turns, from a run that drives the phase through it.

    A decision's pump pulse starts within the reference cycle that follows its refd edge, and
    the detector pumps dn while div16 leads its threshold.
    """
    delayed = rising(wave, "refd", vdd / 2)
    divided = rising(wave, "div16", vdd / 2)
    up = rising(wave, "up", vdd / 2)
    dn = rising(wave, "dn", vdd / 2)
    phases, directions = [], []
    for edge, following in zip(delayed[:-1], delayed[1:]):
        raised = np.any((up > edge) & (up < following))
        lowered = np.any((dn > edge) & (dn < following))
        if raised == lowered:
            continue
        phases.append(divided[np.argmin(np.abs(divided - edge))] - edge)
        directions.append(1 if raised else -1)
    for index in range(1, len(directions)):
        if directions[index] != directions[index - 1]:
            return (phases[index - 1] + phases[index]) / 2
    raise measure.MeasureError(f"the pump never turned over {len(directions)} decisions")


def threshold_run(setup, corner):
    """The loop run's first cycles, in which the pump carries the phase slowly through the threshold."""
    run = replace(setup, inj_en=1, track=1, pump_en=0, ifine=1, start=setup.start + PHASE_ERROR,
                  cycles=THRESHOLD_CYCLES)
    wave = run_ip(run, corner, "threshold")
    vdd = corner["vdd"]
    references = rising(wave, "ref_in", vdd / 2)
    delay = float(np.mean(after_each(rising(wave, "refd", vdd / 2), references[:-1])))
    return detector_threshold(wave, vdd), delay


def calibrated(setup, threshold, delay, table, fine_step):
    """refdel moved by the threshold found in place, so that the pump turns on the locked phase."""
    code = refdel_code(delay + threshold, delay, (setup.coarse, setup.fine), table, fine_step)
    if code is None:
        raise spice.SimulationError(f"refdel cannot move by {threshold / PS:+.1f} ps from code "
                                    f"{setup.coarse}/{setup.fine}")
    return replace(setup, coarse=code[0], fine=code[1])


def loop_run(setup, corner):
    """Injection on, every decision pumping with the fine current, the reference 20 ps late at the first pulse."""
    run = replace(setup, inj_en=1, track=1, pump_en=0, ifine=1, start=setup.start + PHASE_ERROR)
    return run, run_ip(run, corner, "loop")


def sign_run(setup, corner, detune, name):
    """vctl preset off its locked value with injection on: vctl must move back toward it.

    Injection holds the phase D / beta away from the threshold on the side of the detune, so every
    decision pumps the same way, and the fine current keeps the run short of an overshoot.
    """
    run = replace(setup, inj_en=1, track=1, pump_en=0, ifine=1, vctl=setup.vctl + detune,
                  cycles=SIGN_CYCLES)
    wave = run_ip(run, corner, name)
    first = np.interp(run.start, wave["time"], wave["vctl"])
    last = np.interp(run.stop, wave["time"], wave["vctl"])
    return last - first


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
    offsets = after_each(clock, references[:-1])
    settled = OUT_PERIOD / (2 * np.pi) * np.angle(np.mean(np.exp(2j * np.pi * offsets[-10:] / OUT_PERIOD)))
    errors = ((offsets - settled + OUT_PERIOD / 2) % OUT_PERIOD - OUT_PERIOD / 2) / PS
    series = np.concatenate([[0.0, 0.0], errors])
    cycles = np.arange(series.size, dtype=float)
    return {
        "lock_drift_ps": measure.lock_drift_ps(references, divided, 10),
        "dj_pp_ps": measure.tie_dj_pp_ps(references, clock, 10),
        "analog_power_mw": power * 1e3,
        "vctl_end_v": float(np.interp(window[-1], wave["time"], wave["vctl"])),
        "div16_after_ref_ps": float(np.mean(measure.edge_difference(references, divided, 10)) / PS),
        "first_error_ps": float(errors[0]),
        **settling(series, cycles),
    }


def settling(series, cycles):
    """Cycles until the clk_out error stays within 2 ps, or only a flag where it never does in the run."""
    try:
        return {"settled": 1, "settle_cycles": measure.settling_time(series, cycles, 2, 2.0)}
    except measure.MeasureError:
        return {"settled": 0}


def loop_bench():
    corner = spice.corner()
    band, vctl, gain = tank_preset(corner)
    table, fine_step = refdel_table(corner)
    setup = Setup(band=band, vctl=vctl)
    point = lock_point(setup, corner)
    setup, shift, delay = aligned(setup, point, table, fine_step)
    setup = held_vctl(setup, point)
    threshold, in_place = threshold_run(setup, corner)
    first_code = (setup.coarse, setup.fine)
    setup = calibrated(setup, threshold, in_place, table, fine_step)

    run, wave = loop_run(setup, corner)
    figures = loop_figures(run, wave, corner)
    fast = sign_run(setup, corner, +SIGN_DETUNE, "sign_fast")
    slow = sign_run(setup, corner, -SIGN_DETUNE, "sign_slow")

    for name, value in figures.items():
        spice.figure(name, value)
    spice.figure("preset_band", band)
    spice.figure("preset_vctl_v", vctl)
    spice.figure("vctl_start_rise_mv", point["vctl_rise"] * 1e3)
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
    spice.figure("track_sign_fast_mv", fast * 1e3)
    spice.figure("track_sign_slow_mv", slow * 1e3)

    # A loop that starts in lock hides a reversed or dead tracking path, because injection alone
    # holds the phase, so the bench fails unless vctl moved back toward lock from both sides.
    if not (fast < -SIGN_MOVE and slow > SIGN_MOVE):
        raise spice.SimulationError(f"tracking path: vctl moved {fast * 1e3:+.2f} mV from above and "
                                    f"{slow * 1e3:+.2f} mV from below its locked value")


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
