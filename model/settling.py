"""Reuvix settling run: the loop's step response with a behavioural oscillator and dividers around the tracking loop on transistors."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench, measure, spice  # noqa: E402

PS = 1e-12
REF_PERIOD = bench.REF_PERIOD
OUT_PERIOD = bench.OUT_PERIOD
TARGET = bench.TARGET
RATIO = bench.RATIO
FIT_FILE = ROOT / "model" / "settling_fit.py"
PRESET_FILE = bench.PRESET_FILE
CORNERS = ("tt", "ss", "ff")

# run
BEFORE = bench.SETTLED_CYCLES
AFTER = bench.LOOP_CYCLES
START = 5e-9
MAX_STEP = 100e-12
ALONE_STEP = 5e-12

# behavioural oscillator
STATE_CAP = 1e-12
AGE_RESET = 10e-12
AGE_CLOSED = 10.0
RAMP_SPAN = 0.3
WINDOW_EDGE = 2e-12
MEETING_SPAN = 50e-12
PACE_PERIOD = 50e-12
RISE_TO_TANH = 2 * math.atanh(0.6)

# the lock point's own keys (model/loop_preset.py), and those that place div16 and refd
LOCK_KEYS = ("band", "vctl", "coarse", "fine", "amp_code", "gain_mhz_per_v", "detune_mhz")
PLACE_KEYS = ("advance_ps", "div16_ps", "refd_ps", "div16_rise_ps")
INJECTION_KEYS = ("beta", "shift_ps", "width_ps", "delay_ps")

# ctrl's inputs from blocks that the deck leaves out, at their level in lock. The amplitude flags
# are tied inside the window, where ctrl holds the lock point's code.
TIED = {"swing_lo": 0, "swing_mid": 1, "swing_hi": 0}

WAVES = {"ref_in": "v(ref_in)", "div16": "v(div16)", "div32": "v(div32)", "refd": "v(refd)", "vctl": "v(vctl)",
         "up": "v(up)", "dn": "v(dn)", "dec": "v(dec)", "inj_en": "v(inj_en)", "pump_en": "v(pump_en)",
         "window": "v(xosc.window)", "phase": "v(phase)"}


# fit

def file_module(path, name):
    try:
        return bench.file_module(Path(path), name)
    except spice.SimulationError:
        raise
    except Exception as error:
        raise spice.SimulationError(f"{Path(path).name} can't be read ({type(error).__name__}: {error})") from None


def number(table, key, where):
    if key not in table:
        raise spice.SimulationError(f"{where} lacks {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise spice.SimulationError(f"{where}: {key} = {value!r} is not a finite number")
    return float(value)


def parameters(corner_name, preset_file=PRESET_FILE, fit_file=FIT_FILE):
    """Every parameter of the settling run at one corner, each with the file it came from.

    The lock point's keys and div16's and refd's places come from model/loop_preset.py (make
    loop-place), beta and the pulse from model/settling_fit.py. Nothing has a default.
    """
    presets = file_module(preset_file, "loop_preset")
    points = getattr(presets, "LOCK_POINTS", None)
    if not isinstance(points, dict):
        raise spice.SimulationError(f"{Path(preset_file).name} holds no LOCK_POINTS table")
    if corner_name not in points:
        raise spice.SimulationError(f"no lock point for {corner_name} in {Path(preset_file).name}, so the settling "
                                    f"run has nothing to start from (run make loop-presets at {corner_name})")
    point = points[corner_name]
    fit = file_module(fit_file, "settling_fit")
    table = getattr(fit, "INJECTION", None)
    if not isinstance(table, dict):
        raise spice.SimulationError(f"{Path(fit_file).name} lacks its INJECTION table")
    injection = table.get(corner_name)
    if not isinstance(injection, dict):
        raise spice.SimulationError(f"{Path(fit_file).name} holds no injection fit for {corner_name} "
                                    f"(make settling-fit)")
    values, sources = {}, {}
    for key in LOCK_KEYS + PLACE_KEYS:
        values[key] = number(point, key, f"{Path(preset_file).name} at {corner_name} (make loop-place)")
        sources[key] = Path(preset_file).name
    for key in INJECTION_KEYS:
        values[key] = number(injection, key, f"{Path(fit_file).name} (INJECTION) at {corner_name}")
        sources[key] = f"{Path(fit_file).name}, from {injection.get('run', 'an unnamed run')}"
    for key in ("band", "coarse", "fine", "amp_code"):
        values[key] = int(values[key])
    checks = [(0 < values["beta"] < 1, "beta must lie between 0 and 1"),
              (values["width_ps"] > 0, "the pulse width must be positive"),
              (values["div16_rise_ps"] > 0, "div16's rise time must be positive"),
              (0 < values["div16_ps"] < REF_PERIOD / PS, "div16 must fall within the reference cycle"),
              (0 < values["refd_ps"] < REF_PERIOD / PS, "refd must fall within the reference cycle"),
              (values["gain_mhz_per_v"] != 0, "the oscillator's gain is zero"),
              (0 <= values["band"] <= 7 and 0 <= values["coarse"] <= 7 and 0 <= values["fine"] <= 127,
               "band, coarse or fine code out of range"),
              (0 <= values["amp_code"] <= bench.CODE_TOP, "amplitude code out of range")]
    for held, message in checks:
        if not held:
            raise spice.SimulationError(f"settling fit at {corner_name}: {message}")
    values["corner"] = corner_name
    values["sources"] = sources
    return values


# behavioural oscillator and dividers

@dataclass
class Oscillator:
    """Phase-domain tank with its injection, and the dividers that follow its phase.

    The state x is the tank's timing error against the 3.2 GHz grid through the nominal
    reference edges (later is positive). Between pulses it drifts by -(f - 3.2 GHz) / 3.2 GHz
    a second. Over a pulse of width W it relaxes toward the reference edge's own place plus
    shift / beta at the rate -ln(1 - beta) / W, so an error e leaves the pulse as
    (1 - beta) e + shift. The pulse is centred delay after ref_in's vdd/2 crossing.
    """

    detune: float
    gain: float
    vctl: float
    beta: float
    shift: float
    width: float
    delay: float
    vdd: float
    anchor: float
    divider: float
    rise: float

    @property
    def opens(self):
        """Pulse start after ref_in's crossing."""
        return self.delay - self.width / 2

    @property
    def rate(self):
        return -math.log(1 - self.beta) / self.width

    def drift(self, vctl=None):
        """dx/dt between pulses."""
        vctl = self.vctl if vctl is None else vctl
        return -(self.detune + self.gain * (vctl - self.vctl)) / TARGET

    def locked_start(self, vctl=None):
        """x at a pulse's start in lock, with the reference on its nominal grid."""
        slope = self.drift(vctl)
        rest = self.shift / self.beta + slope / self.rate
        return rest + slope * (REF_PERIOD - self.width) / self.beta

    def locked(self, after, vctl=None):
        """x in lock, after seconds from ref_in's crossing, once the pulse has ended."""
        slope = self.drift(vctl)
        end = self.locked_start(vctl) - slope * (REF_PERIOD - self.width)
        return end + slope * (after - self.opens - self.width)

    def lines(self, name="settling_osc"):
        vdd = self.vdd
        clip = lambda expression: f"min(max({expression},0),1)"
        ramp = clip(f"0.5+(v(ref_in)-{vdd / 2:.6g})/{2 * RAMP_SPAN * vdd:.6g}")
        reset = clip(f"({0.15 * vdd:.6g}-v(ref_in))/{0.1 * vdd:.6g}")
        enabled = clip(f"0.5+(v(en)-{vdd / 2:.6g})/{0.2 * vdd:.6g}")
        opened = clip(f"0.5+(v(age)-{self.opens * 1e9:.9g})/{WINDOW_EDGE * 1e9:.6g}")
        shut = clip(f"0.5+({(self.opens + self.width) * 1e9:.9g}-v(age))/{WINDOW_EDGE * 1e9:.6g}")
        pulse = f"(time-v(age)*1e-9-{self.anchor:.12g})"
        place = f"({pulse}*1e9-{OUT_PERIOD * 1e9:.9g}*floor({pulse}/{OUT_PERIOD:.9g}+0.5))"
        frequency = f"({self.detune:.9g}+{self.gain:.9g}*(v(vctl)-{self.vctl:.9g}))"
        cycle = f"((time-v(x)*1e-9-{self.divider:.12g})/{REF_PERIOD:.6g})"
        half = f"(({cycle}+0.25)-floor({cycle}+0.25))"
        whole = f"(({cycle}/2+0.25)-floor({cycle}/2+0.25))"
        edge = self.rise / RISE_TO_TANH / REF_PERIOD
        square = lambda phase, width: (f"{vdd:.6g}*0.5*(tanh(({phase}-0.25)/{width:.6g})"
                                       f"-tanh(({phase}-0.75)/{width:.6g}))")
        return [
            f".subckt {name} ref_in en vctl div16 div32 x",
            "* pulse age in ns, ramping from ref_in's vdd/2 crossing and cleared while ref_in is low",
            f"bage 0 age I={STATE_CAP:g}*(1e9*{ramp}-{1 / AGE_RESET:.6g}*{reset}*v(age))",
            f"cage age 0 {STATE_CAP:g}",
            "* pulse window, inj_en as retimed by injgen's flip-flop; the ramp term keeps it shut while the age clears",
            f"bwindow window 0 V={enabled}*{ramp}*{opened}*{shut}",
            "rwindow window 0 1meg",
            "* tank's timing error in ns: drift from f(vctl), pull toward the pulse",
            f"bx 0 x I={STATE_CAP:g}*(-1e9*{frequency}/{TARGET:.9g}"
            f"-{self.rate:.9g}*v(window)*(v(x)-{self.shift / self.beta * 1e9:.9g}-{place}))",
            f"cx x 0 {STATE_CAP:g}",
            "* dividers from the tank's phase",
            f"bdiv16 div16 0 V={square(half, edge)}",
            f"bdiv32 div32 0 V={square(whole, edge / 2)}",
            f".ends {name}", ""]

    def marks(self):
        """Times after ref_in's crossing that every cycle's run must hit: the window's corners and points across it."""
        corners = [self.opens + side * WINDOW_EDGE / 2 for side in (-1, 1)]
        corners += [self.opens + self.width + side * WINDOW_EDGE / 2 for side in (-1, 1)]
        inside = list(np.linspace(self.opens, self.opens + self.width, 7)[1:-1])
        return sorted(corners + inside)

    def pace_lines(self):
        """A node of its own whose truncation error holds ngspice near the whole IP's step from each
        reference edge to just past div16's edge, where refdel's delay and bbpd's decision are made.

        PWL points every 6.25 ps would cost four or five points each, since ngspice cuts its step after
        every breakpoint, and a 20 ps step elsewhere moved refd 11 ps late.
        """
        meeting = self.divider - self.anchor + self.locked(self.divider - self.anchor)
        inside = (f"min(max(0.5+({(meeting + MEETING_SPAN) * 1e9:.6g}-v(xosc.age))/0.01,0),1)"
                  f"*min(max(0.5+(v(ref_src)-{self.vdd / 2:.6g})/{2 * RAMP_SPAN * self.vdd:.6g},0),1)")
        return ["* time step near the whole IP's over refdel and bbpd; drives nothing but its own capacitor",
                f"bpace pace 0 V=0.2*sin({2 * math.pi / PACE_PERIOD:.9g}*time)*{inside}", "cpace pace 0 1p", ""]

    def start_line(self, node="phase", instance="xosc", error=0.0):
        """.ic of the oscillator: x at its locked value plus error at the first pulse, the window shut until then."""
        first = self.locked_start() + error - self.drift() * (self.anchor + self.opens)
        return f".ic v({node})={first * 1e9:.9g} v({instance}.age)={AGE_CLOSED:g}"


def oscillator(values, vdd, anchor):
    """The behavioural oscillator fitted to the lock point, div16 placed where the whole IP's sits."""
    draft = Oscillator(detune=values["detune_mhz"] * 1e6, gain=values["gain_mhz_per_v"] * 1e6, vctl=values["vctl"],
                       beta=values["beta"], shift=values["shift_ps"] * PS, width=values["width_ps"] * PS,
                       delay=values["delay_ps"] * PS, vdd=vdd,
                       anchor=anchor, divider=0.0, rise=values["div16_rise_ps"] * PS)
    after = values["div16_ps"] * PS
    draft.divider = anchor + after - draft.locked(after)
    return draft


def stepped_pwl(edges, vdd, marks=()):
    """ref_in as bench.reference_pwl drives it, on rising edges given one by one.

    marks are extra points on the high level, as times after each vdd/2 crossing, and the rising
    edge holds two more where the pulse age's ramp bends. Each PWL point is a time point that
    ngspice must hit, so the pulse lands on the same place in every cycle, whatever step the
    transistors take.
    """
    first_fall = max(edges[0] - REF_PERIOD / 2, bench.REF_EDGE)
    points = [(0.0, vdd), (first_fall, vdd), (first_fall + bench.REF_EDGE, 0.0)]
    high = [mark + bench.REF_EDGE / 2 for mark in sorted(marks)]
    for rise in edges:
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0)]
        points += [(rise + bench.REF_EDGE * (0.5 + side * RAMP_SPAN), vdd * (0.5 + side * RAMP_SPAN)) for side in (-1, 1)]
        points += [(rise + bench.REF_EDGE, vdd)]
        points += [(rise + mark, vdd) for mark in high if bench.REF_EDGE < mark < REF_PERIOD / 2 - 1e-12]
        points += [(fall, vdd), (fall + bench.REF_EDGE, 0.0)]
    return " ".join(f"{time * 1e12:.3f}p {value:g}" for time, value in points)


def reference_edges(start=START, before=BEFORE, after=AFTER, step=bench.PHASE_STEP):
    """Rising ref_in edges: before cycles on the nominal grid, then after cycles step late."""
    index = np.arange(before + after + 1)
    return start + index * REF_PERIOD + np.where(index >= before, step, 0.0)


def anchor_of(start=START):
    """ref_in's first vdd/2 crossing on the nominal grid, halfway up its PWL edge."""
    return start + bench.REF_EDGE / 2


def alone_deck(osc, edges, enabled, vctl, error, stop, step=ALONE_STEP):
    """The behavioural oscillator on its own, from an ideal reference, for its tests."""
    vdd = osc.vdd
    return "\n".join([
        "* behavioural oscillator and dividers of the settling run, alone",
        *osc.lines(), f"vref ref_in 0 PWL({stepped_pwl(edges, vdd, osc.marks())})",
        f"ven en 0 {vdd if enabled else 0:g}", f"vvctl vctl 0 {vctl:.9g}",
        "xosc ref_in en vctl div16 div32 phase settling_osc", osc.start_line(error=error),
        ".options method=trap", ".control",
        f"tran {step * 1e12:.4f}p {stop * 1e9:.4f}n 0 {step * 1e12:.4f}p",
        *spice.wrdata_lines("alone.txt", ["v(ref_in)", "v(phase)", "v(div16)", "v(div32)", "v(xosc.window)"]),
        ".endc", ".end", ""])


def run_alone(osc, edges, enabled, vctl, error, folder):
    stop = edges[-1] + REF_PERIOD / 2
    spice.run(alone_deck(osc, edges, enabled, vctl, error, stop), "alone", folder)
    return spice.read_wrdata(Path(folder) / "alone.txt", ["ref_in", "phase", "div16", "div32", "window"])


def errors_at(wave, times):
    """The tank's timing error x, in seconds, at the times given."""
    return np.interp(times, wave["time"], wave["phase"]) * 1e-9


# fitting from the injection bench and the whole IP's lock point

def varactor_load(corner, vctl, folder):
    """Capacitance at vctl of osc_core from the netlist, by an AC run with the tank at its rest level (vdd)."""
    header, netlist = spice.header()
    ports = bench.subckt_ports(Path(netlist).read_text(), "osc_core")
    nodes = {"vdd": "vdd", "vss": "0", "outp": "vdd", "outn": "vdd", "vctl": "vctl", "tail": "0"}
    if sorted(ports) != sorted(nodes):
        raise spice.SimulationError(f"osc_core's ports {ports} are not the ones the varactor run ties")
    frequency = 10e6
    deck = "\n".join([
        f"* varactor load at vctl at {corner['name']}: osc_core with both tank nodes at vdd",
        f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}",
        f"vctl vctl 0 DC {vctl:.6f} AC 1", "xcore " + " ".join(nodes[port] for port in ports) + " osc_core",
        ".control", f"ac lin 1 {frequency:g} {frequency:g}",
        f"let load = -imag(i(vctl))/(2*pi*{frequency:g})", "print load", ".endc", ".end", ""])
    values = spice.measures(spice.run(deck, "varactor", folder))
    if "load" not in values or not 0 < values["load"] < 10e-12:
        raise spice.SimulationError(f"the varactor run gave no load at vctl ({values.get('load')})")
    return values["load"]


def wire_loads(nodes):
    """reuvix.spice's wire loads on the nodes that the deck keeps."""
    lines = []
    for line in (ROOT / "blocks" / "reuvix.spice").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("cw_") and words[1] in nodes:
            lines.append(" ".join(words[:2] + ["0", words[3]]))
    return lines


def injection_figures(folder):
    """beta, the pulse's own displacement at zero error, its width and delay from one injection bench run."""
    logs = sorted(Path(folder).rglob("command.log"))
    if len(logs) != 1:
        raise spice.SimulationError(f"{folder}: {len(logs)} command.log files, one wanted")
    values = spice.measures(logs[0].read_text())
    names = {"beta": "beta", "shift_ps": "displacement_zero_ps", "width_ps": "pulse_width_ps",
             "delay_ps": "pulse_delay_ps", "crossing_shift_ps": "crossing_shift_ps"}
    missing = [figure for figure in names.values() if figure not in values]
    if missing:
        raise spice.SimulationError(f"{logs[0]} lacks {missing}")
    return dict({key: values[figure] for key, figure in names.items()}, run=str(logs[0].parent))


def write_fit(injection_runs, path=FIT_FILE):
    """model/settling_fit.py from the injection bench's runs, by corner."""
    lines = ['"""Settling-run fit by corner, written by `make settling-fit` (model/settling.py fit) from the',
             'injection bench at each corner (schematic)."""', "",
             "# beta, shift_ps (displacement_zero_ps), width_ps and delay_ps (pulse_width_ps, pulse_delay_ps)",
             "INJECTION = {"]
    for corner in CORNERS:
        found = injection_figures(Path(injection_runs) / f"inj_{corner}")
        lines.append(f'    "{corner}": {{' + ", ".join(f'"{key}": {value:.6g}' for key, value in found.items()
                                                       if key != "run") + f',\n           "run": "{found["run"]}"}},')
    lines += ["}", ""]
    Path(path).write_text("\n".join(lines))


def refd_code(values, corner, folder):
    """refdel code that puts refd on bbpd's flip in place after the lock point's div16 edge, as the
    loop bench places it: fine codes of the stored coarse tap, from refdel's fine step at this corner
    (the refdel_range bench's deck at fine 0 and 127)."""
    coarse, stored = values["coarse"], values["fine"]
    deck = bench.bench_module("refdel_range").deck([(coarse, 0), (coarse, 127)], (coarse, stored), corner["vdd"])
    delays = spice.measures(spice.run(deck, "refdel", Path(folder) / "refdel"))
    fine_step = (delays["delay1"] - delays["delay0"]) / 127
    if not 0.2 * PS < fine_step < 3 * PS:
        raise spice.SimulationError(f"refdel's fine step came out {fine_step / PS:.3f} ps")
    wanted = (values["div16_ps"] + values["advance_ps"] - values["refd_ps"]) * PS
    fine = stored + round(wanted / fine_step)
    if not bench.REFDEL_MARGIN <= fine <= 127 - bench.REFDEL_MARGIN:
        raise spice.SimulationError(f"refd needs fine code {fine} on coarse tap {coarse}, outside refdel's reach")
    return coarse, fine, fine_step


def settling_deck(corner, values, osc, setup, vvp, load, title="settling"):
    header, netlist = spice.header()
    vdd = corner["vdd"]
    ports = bench.ip_ports()
    inputs, outputs = bench.cosim_ports(bench.file_module(ROOT / "tb" / "cosim" / "ports.py", "cosim_ports"), ports)
    driven, sensed = bench.ctrl_facing(ports)
    levels = setup.levels()
    missing = [name for name in TIED if name not in sensed]
    if missing:
        raise spice.SimulationError(f"the IP has no input {missing} for ctrl")
    held = " ".join(f"v({node.removeprefix('xdut.')})={setup.vctl:.5f}" for node in bench.loop_nodes())
    edges = reference_edges()
    lines = [
        f"* reuvix {title} at {corner['name']}: behavioural oscillator with its injection and behavioural dividers; "
        f"bias, refbuf, refdel, bbpd and cp on transistors; ctrl's RTL in Icarus",
        f".include {header}", f".include {netlist}", ".options method=trap klu", "",
        *bench.supply_lines(),
        "* reference through 50 ohm, 100 ps edges, 20 ps late from cycle 10",
        f"vref ref_src 0 PWL({stepped_pwl(edges, vdd, osc.marks())})", "rref ref_src ref_in 50", "",
        *bench.ctrl_lines(vdd, vvp, inputs, outputs, levels),
        "* ctrl's inputs from blocks outside the deck, held at their level in lock by kit tie cells",
        *[f"xtie_{name} {name} vlogic 0 sg13g2_tie{'hi' if level else 'lo'}" for name, level in TIED.items()], "",
        *bench.input_loads(sensed),
        "* blocks on transistors, wired as in reuvix.spice; bias's outputs to the blocks left out stay open",
        "xbias vdda 0 en vmid i_osc i_cml i_cp i_buf bias",
        "xrefbuf vddd 0 ref_in ref refb clk_ctl refbuf",
        "xrefdel vddd 0 ref c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 refd refdel",
        "xbbpd vddd 0 refd div16 clk_ctl pump_en track up dn dec dec_prev bbpd",
        "xcp vdda 0 up dn ifine prop pre vmid i_cp vctl win_lo win_hi edge cp", "",
        "* reuvix.spice's wire loads on these nodes",
        *wire_loads({"vctl", "refd", "div16"}), "",
        "* varactor pair at vctl, from osc_core's AC run at this corner",
        f"cvaractor vctl 0 {load:.6g}", "",
        "* injgen's input stage in kit cells: the inverter on ref and the flip-flop that retimes inj_en",
        "xinj_ref refn ref vdda 0 sg13g2_inv_2", "xinj_tie inj_rst vdda 0 sg13g2_tiehi",
        "xinj_en inj_on inj_onb refn inj_en inj_rst vdda 0 sg13g2_dfrbp_1", "",
        "* behavioural tank and dividers, timed from the reference source",
        *osc.lines(), "xosc ref_src inj_on vctl div16 div32 phase settling_osc", "", *osc.pace_lines(),
        "* preset vctl, the tank in lock, ctrl's outputs at their preset levels",
        f".ic {held}", osc.start_line(),
        ".ic " + " ".join(f"v({name})={vdd * levels[name]:g}" for name in driven), "",
        ".control", "set xtrtol=7",
        f"tran {MAX_STEP * 1e12:.4f}p {(edges[-1] + REF_PERIOD / 2) * 1e9:.4f}n 0 {MAX_STEP * 1e12:.4f}p",
        *spice.wrdata_lines("wave.txt", list(WAVES.values())), ".endc", ".end", ""]
    return "\n".join(lines)


def tank_edges(wave, osc, references):
    """The behavioural tank's rising crossings, the 3.2 GHz grid through the first reference edge moved by x."""
    grid = osc.anchor + np.arange(-1, RATIO * (references.size + 1)) * OUT_PERIOD
    grid = grid[(grid > wave["time"][0]) & (grid < wave["time"][-1])]
    return grid + errors_at(wave, grid)



def settling_run(corner, preset, folder):
    """One settling run at a corner from its fitted parameters; returns e[n], the figures and what the run used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    osc = oscillator(preset, vdd, anchor_of())
    if osc.opens < bench.REF_EDGE:
        raise spice.SimulationError(f"the pulse opens {osc.opens / PS:.1f} ps after the reference crossing, "
                                    f"inside its edge")
    load = varactor_load(corner, preset["vctl"], folder)
    coarse, fine, fine_step = refd_code(preset, corner, folder)
    setup = bench.Setup(band=preset["band"], coarse=coarse, fine=fine, vctl=preset["vctl"], start=START,
                        cycles=BEFORE + AFTER, amp_code=preset["amp_code"])
    build = bench.file_module(ROOT / "tb" / "cosim" / "build.py", "cosim_build")
    vvp = build.build(bench.gated_preset(build, setup, BEFORE + bench.GATE_AFTER_STEP), folder)
    spice.run(settling_deck(corner, preset, osc, setup, vvp, load), "settling", folder)
    wave = spice.read_wrdata(folder / "wave.txt", list(WAVES))

    references = bench.rising(wave, "ref_in", vdd / 2)
    if references.size != BEFORE + AFTER + 1:
        raise spice.SimulationError(f"{references.size} reference edges, {BEFORE + AFTER + 1} wanted")
    clock = tank_edges(wave, osc, references)
    phase = measure.locked_phase(references[:BEFORE + 1], clock, BEFORE)
    series = measure.grid_errors_ps(references, clock, phase)
    times = np.arange(series.size) * REF_PERIOD * 1e9
    gates = bench.gate_cycles(wave, references, vdd)
    pumped = bench.pumped_cycles(wave, references, vdd)
    divided = bench.rising(wave, "div16", vdd / 2)
    delayed = bench.rising(wave, "refd", vdd / 2)
    figures = {
        "void": int(measure.is_void(series, BEFORE, bench.VOID_SPAN)),
        "peak_error_ps": measure.peak_error_ps(series, BEFORE),
        "first_error_ps": float(series[BEFORE]),
        "gate_cycle": int(gates[0] - BEFORE) if gates.size else -1,
        "pump_cycles": int(pumped.size),
        "locked_span_ps": float(np.ptp(series[:BEFORE])),
        "div16_after_ref_ps": float(np.mean(bench.after_each(divided, references[:BEFORE])) / PS),
        "refd_after_ref_ps": float(np.mean(bench.after_each(delayed, references[:BEFORE])) / PS),
        "varactor_load_pf": load * 1e12,
        "refdel_fine": fine,
        "refdel_coarse": coarse,
        "vctl_end_v": measure.mean_between(wave["time"], wave["vctl"], references[-2], references[-1]),
    }
    try:
        figures["settle_ns"] = measure.settling_time(series, times, BEFORE, bench.SETTLE_BAND)
        figures["settled"] = 1
    except measure.MeasureError:
        figures["settled"] = 0
    result = {"corner": corner["name"], "errors_ps": [round(float(value), 4) for value in series],
              "step_index": BEFORE, "figures": figures, "pumped": pumped.tolist(), "gated": gates.tolist(),
              "sources": preset["sources"], "fine_step_ps": fine_step / PS}
    (folder / "settling.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def settling_bench():
    corner = spice.corner()
    preset = parameters(corner["name"])
    for key, source in preset["sources"].items():
        print(f"settling: {key} = {preset[key]} from {source}", file=sys.stderr)
    result = settling_run(corner, preset, spice.run_folder())
    print("settling: e[n] " + " ".join(f"{value:.2f}" for value in result["errors_ps"]), file=sys.stderr)
    for name, value in result["figures"].items():
        spice.figure(name, value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["settling", "fit"])
    parser.add_argument("folders", nargs="*", help="fit: the injection runs' folder")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "fit":
            if len(arguments.folders) != 1:
                raise spice.SimulationError("fit takes the injection runs' folder")
            write_fit(*arguments.folders)
        else:
            settling_bench()
    except (spice.SimulationError, measure.MeasureError, RuntimeError, ValueError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
