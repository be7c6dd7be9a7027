"""Reuvix loop bench: presets from a lock-point run of the whole IP, then the loop with ctrl's RTL in the deck."""

import argparse
import importlib.util
import inspect
import json
import os
import re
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
# One step for every run of the bench; REUVIX_STEP_PS repeats the whole bench at a finer one.
MAX_STEP = float(os.environ.get("REUVIX_STEP_PS", OUT_PERIOD / 50 / 1e-12)) * 1e-12

# ctrl's outputs into the IP, and the IP's ports that are not ctrl's
CODE_BITS = ["a0", "a1", "a2", "a3", "a4", "a5"]
LEVELS = ["en", "b0", "b1", "b2", "c0", "c1", "c2", "f0", "f1", "f2", "f3", "f4", "f5", "f6", *CODE_BITS,
          "inj_en", "pump_en", "track", "ifine", "prop", "pre"]
OWN_PORTS = {"vdda": "vdda", "vddd": "vddd", "vss": "0", "ref_in": "ref_in", "clk_out": "clk_out"}

# ctrl's own pins, which leave the IP beside clk_out and go to bench loads only
PINS = ["lock", "lol", "cal_fail"]

# loads that ctrl puts on the IP's outputs; every other one sees one flip-flop D pin
INPUT_LOADS = {
    "dec": "xsync_dec sync_dec nc_dec clk_ctl dec tie_hi vlogic 0 sg13g2_dfrbp_1 $ first flop of the synchroniser",
    "div32": "xcount count count_n div32 count_n tie_hi vlogic 0 sg13g2_dfrbp_1 $ the band counter's first flop",
    "clk_ctl": "cpin_clk clk_ctl 0 110f $ about 30 flip-flop clock pins of 3.75 fF",
}

WAVES = {"ref_in": "v(ref_in)", "div16": "v(xdut.div16)", "refd": "v(xdut.refd)", "clk_out": "v(clk_out)",
         "vctl": "v(xdut.vctl)", "outp": "v(xdut.outp)", "outn": "v(xdut.outn)", "up": "v(xdut.up)",
         "dn": "v(xdut.dn)", "dec": "v(dec)", "inj_en": "v(inj_en)", "pump_en": "v(pump_en)",
         "idda": "i(vdda)", "iddd": "i(vddd)", "swing_lo": "v(swing_lo)", "swing_mid": "v(swing_mid)",
         "swing_hi": "v(swing_hi)", **{bit: f"v({bit})" for bit in CODE_BITS}}

# Holding the tank 10 mV off vdd during the operating point leaves a few mA in the coil, so the
# tank starts near its full swing and has settled within 4 ns.
KICK = 0.01

# lock-point run
PROBE_LEVELS = (-0.075, 0.075)
TANK_START = 2.5e-9
PROBE_STOP = 5e-9
# a band serves while the target lies 50 mV inside the pump's compliance (0.3 V from either rail)
BAND_REACH = 0.25
LOCK_START = 10e-9
LOCK_CYCLES = 22
SETTLED_CYCLES = 10
WELL_LOCKED = 2e-12
PRESET_DETUNE = 2e6
LOCKED_GAIN_SPAN = 5e-3
REFDEL_MARGIN = 8

# bbpd in place
FLIP_LEAD = 0.3e-9
FLIP_TAIL = 0.05e-9
FLIP_SPAN = 60e-12
FLIP_STEPS = 10
FLIP_MARGIN = 0.3e-9
FLIP_STEP = 5e-12
FLIP_PWL_ERROR = 2e-3
VOID_SPAN = 0.5
REPEAT_MOVE = 7

# lock-point search (make loop-presets), outside CI
SEARCH_RUNS = 6
SEARCH_DETUNE = 0.4e6
SEARCH_SPAN = 0.4
SEARCH_DRIFT = 5e-12
SLIP_DETUNE = 3e6
PRESET_FILE = ROOT / "model" / "loop_preset.py"

# planning the next search run from the free tank and the start's response
FREE_EDGES = 16
FREE_RUNS = 3
FREE_TOLERANCE = 0.1e6
FREE_MOVED = 0.5e6
# vctl moves only past 0.3 MHz, because a move plans the next start less well than a flat run
PLAN_DETUNE = 0.75 * SEARCH_DETUNE
SAME_VCTL = 1e-5
PAIR_START = 2e-12
FIT_AMOUNT = 2e-12
TRUSTED_RATIOS = (0.6, 0.95)
# the start's response at tt from two runs 10.4 ps apart at one vctl (doc/notes/loop-lock-point-unattended.md)
RESPONSE_RATIO = 0.85
FLATTEN_REACH = 50e-12

# amplitude code, stepped between runs as ctrl steps it
AMPLITUDE_FILE = ROOT / "model" / "amplitude_code.py"
CODE_TOP = 63
FLAGS = ("swing_lo", "swing_mid", "swing_hi")
FLAG_SPAN = 0.05

# ctrl's outputs held at their preset levels from the operating point to this time
HOLD_RELEASE = 100e-12

# lock run: started in lock, settled by SETTLE_IN, the gated decision pumped at LOCK_RUN_GATE
LOCK_RUN_CYCLES = 20
LOCK_RUN_GATE = 16
SETTLE_IN = 8
EXCURSION_BEFORE = 5
EXCURSION_AFTER = 2
CORRECTION_CYCLES = 2
PLACED_KEYS = ("phase_ps", "advance_ps", "window_ps", "div16_ps", "refd_ps", "div16_rise_ps")

# step run (make loop-step) and sign runs
LOOP_CYCLES = 44
PHASE_STEP = 20e-12
GATE_PERIOD = 32
GATE_AFTER_STEP = 34
SETTLE_BAND = 2.0
SIGN_CYCLES = 12
SIGN_GATE = 8
SIGN_DETUNE = 3e-4
SIGN_PHASE = 2e-12
SIGN_MOVE = 0.05e-3


def bench_module(name):
    """A bench script of benches/ as a module, so its block runs serve here unchanged."""
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def file_module(path, name):
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ports

def subckt_ports(text, name):
    """Port names of .subckt name, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise spice.SimulationError(f"no .subckt {name} line found")


def ip_ports():
    return subckt_ports((ROOT / "blocks" / "reuvix.spice").read_text(), "reuvix")


def ctrl_facing(ports):
    """The IP's ports that ctrl drives, and those that go to ctrl, checked against each other."""
    missing = [name for name in OWN_PORTS if name not in ports]
    if missing:
        raise spice.SimulationError(f"reuvix lacks the ports {missing}")
    unknown = [name for name in LEVELS if name not in ports]
    if unknown:
        raise spice.SimulationError(f"reuvix lacks ctrl's outputs {unknown}")
    inputs = [name for name in ports if name not in OWN_PORTS and name not in LEVELS]
    return LEVELS, inputs


def cosim_ports(ports_module, ip):
    """ctrl_cosim's vectors, each bit checked against the IP's port list and ctrl's pins.

    A bit that names no port of the IP, or an IP port that no bit names, would leave a pin
    unconnected or tie it to the wrong net without any error from ngspice, so both fail here.
    """
    driven, sensed = ctrl_facing(ip)
    inputs, outputs = list(ports_module.INPUTS), list(ports_module.OUTPUTS)
    strangers = [name for name in inputs if name not in sensed] + \
                [name for name in outputs if name not in driven and name not in PINS]
    if strangers:
        raise spice.SimulationError(f"tb/cosim/ports.py names {strangers}, which the IP's port list "
                                    f"(blocks/reuvix.spice) lacks")
    unserved = [name for name in sensed if name not in inputs] + [name for name in driven if name not in outputs]
    if unserved:
        raise spice.SimulationError(f"the IP's ports {unserved} have no bit in tb/cosim/ports.py")
    if len(set(inputs)) != len(inputs) or len(set(outputs)) != len(outputs):
        raise spice.SimulationError("tb/cosim/ports.py repeats a name")
    return inputs, outputs


@dataclass
class Setup:
    """Codes, levels and reference timing of one run of the whole IP."""

    band: int = 4
    coarse: int = 3
    fine: int = 64
    vctl: float = 0.6
    inj_en: int = 1
    pump_en: int = 0
    track: int = 0
    ifine: int = 1
    prop: int = 0
    pre: int = 0
    start: float = 2.5e-9
    cycles: int = LOOP_CYCLES
    detune: float = 0.0
    amp_code: int = None
    step_cycle: int = None
    step: float = 0.0

    def levels(self):
        code = self.amp_code
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_TOP:
            raise ValueError(f"amplitude code {self.amp_code!r} is not a code from 0 to {CODE_TOP}")
        bits = {"en": 1, "inj_en": self.inj_en, "pump_en": self.pump_en, "track": self.track,
                "ifine": self.ifine, "prop": self.prop, "pre": self.pre}
        bits.update({bit: (self.amp_code >> index) & 1 for index, bit in enumerate(CODE_BITS)})
        bits.update({f"b{index}": (self.band >> index) & 1 for index in range(3)})
        bits.update({f"c{index}": (self.coarse >> index) & 1 for index in range(3)})
        bits.update({f"f{index}": (self.fine >> index) & 1 for index in range(7)})
        return bits

    def reference_edges(self):
        """Rising edges, every period (1 - detune) times the reference period."""
        periods = np.full(self.cycles, REF_PERIOD * (1 - self.detune))
        edges = self.start + np.concatenate([[0.0], np.cumsum(periods)])
        if self.step_cycle is not None:
            edges[self.step_cycle:] += self.step
        return edges

    @property
    def stop(self):
        return self.reference_edges()[-1] + REF_PERIOD / 2


# whole IP deck

def reference_pwl(setup, vdd):
    """ref_in high from the start, falling half a period before the first rising edge.

    The flip-flops that retime inj_en, pump_en and track on the falling edge then hold their
    levels before the first pulse.
    """
    first_fall = max(setup.start - REF_PERIOD / 2, REF_EDGE)
    points = [(0.0, vdd), (first_fall, vdd), (first_fall + REF_EDGE, 0.0)]
    for rise in setup.reference_edges():
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    return " ".join(f"{time * 1e12:.3f}p {value:g}" for time, value in points)


def divider_state(vdd):
    nodes = [f"v(xdut.xdivstatic.{flop}.net5)=0 v(xdut.xdivstatic.{flop}.net2)={vdd:g}"
             for flop in ("xff1", "xff2", "xff3")]
    return ".ic " + " ".join(nodes)


def loop_nodes():
    """The pump's own nodes that hold vctl: the loop capacitor and, with the varactor filter, its far side."""
    netlist = Path(spice.header()[1]).read_text()
    body = re.search(r"^\.subckt\s+cp\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise spice.SimulationError("the netlist holds no cp")
    nodes = ["xdut.vctl"]
    for node in ("vloop", "vcap"):
        if re.search(rf"^X\S*\s+(\S+\s+)*{node}\s", body.group(0), re.M | re.I):
            nodes.append(f"xdut.xcp.{node}")
    return nodes


def ip_instance(ports, nodes):
    return "xdut " + " ".join(nodes[name] for name in ports) + " reuvix"


def supply_lines():
    return ["* supplies; ctrl's buffers and pin loads on their own",
            "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}", "vlogic vlogic 0 {vdd}",
            "xtiehi tie_hi vlogic 0 sg13g2_tiehi", "xtielo tie_lo vlogic 0 sg13g2_tielo", ""]


def input_loads(sensed):
    lines = ["* ctrl's inputs: first flip-flops and pin loads"]
    for name in sensed:
        lines.append(INPUT_LOADS.get(name, f"cpin_{name} {name} 0 2f $ one flip-flop D pin"))
    return lines + [""]


def start_lines(setup, corner):
    vdd = corner["vdd"]
    held = " ".join(f"v({node})={setup.vctl:.5f}" for node in loop_nodes())
    return ["* preset vctl, and the tank started from a small imbalance",
            f".ic {held}",
            f".ic v(xdut.outp)={vdd + KICK:.4f} v(xdut.outn)={vdd - KICK:.4f}",
            "",
            "* divider count at the operating point",
            "* The operating point leaves div_static's flip-flops in whatever state the solver finds, so two",
            "* runs that differ only in a code started div16 four tank periods apart. Each slave latch",
            "* (net5, and net2 its inverse, in the kit's flip-flop) starts at 0.",
            divider_state(vdd), ""]


def deck_head(setup, corner, title):
    header, netlist = spice.header()
    return [f"* reuvix {title} at {corner['name']}, every analog block on transistors",
            f".include {header}", f".include {netlist}",
            f".include {ROOT / 'blocks/osc.spice'}", f".include {ROOT / 'blocks/reuvix.spice'}",
            ".options method=trap klu", "",
            *supply_lines(),
            "* reference through 50 ohm, 100 ps edges",
            f"vref ref_src 0 PWL({reference_pwl(setup, corner['vdd'])})",
            "rref ref_src ref_in 50", ""]


def tran_line(setup):
    step = f"{MAX_STEP * 1e12:.4f}p"
    return f"tran {step} {setup.stop * 1e9:.4f}n 0 {step}"


def held_lines(driven, levels, vdd):
    lines = ["* ctrl's outputs held by kit tie cells, one each, and the amplitude code by DC sources"]
    for name in driven:
        if name in CODE_BITS:
            lines.append(f"v{name} {name} 0 {vdd * levels[name]:g}")
        else:
            lines.append(f"xtie_{name} {name} vlogic 0 sg13g2_tie{'hi' if levels[name] else 'lo'}")
    return lines


def tie_deck(setup, corner, title):
    """The IP with ctrl's outputs held by kit tie cells, for the probe and lock-point runs."""
    ports = ip_ports()
    driven, sensed = ctrl_facing(ports)
    levels = setup.levels()
    nodes = dict(OWN_PORTS, **{name: name for name in driven + sensed})
    lines = deck_head(setup, corner, title)
    lines += held_lines(driven, levels, corner["vdd"])
    lines += ["", *input_loads(sensed),
              "* the IP, clk_out into 50 fF", ip_instance(ports, nodes), "cload clk_out 0 50f", "",
              *start_lines(setup, corner),
              ".control", tran_line(setup), *spice.wrdata_lines("wave.txt", list(WAVES.values())), ".endc",
              ".end", ""]
    return "\n".join(lines)


def ctrl_lines(vdd, vvp, inputs, outputs, levels):
    """ctrl's RTL through d_cosim, its outputs held at their preset levels until the RTL has run, then kit buffers."""
    # ngspice lowercases the deck's strings, so a path with capitals never opens. The deck runs
    # in the folder that holds the .vvp, and names it without its folder.
    lines = [
        "* ctrl's RTL in Icarus; bridges switch at vdd/2 with no unknown band, so a slow edge is one event",
        f".model ctrl_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
        f".model ctrl_out dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=20p t_fall=20p)",
        f".model ctrl_rtl d_cosim simulation=\"ivlng\" sim_args=[\"{Path(vvp).name}\"] delay=10p",
        f"actrl_in [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] ctrl_in",
        f"actrl [{' '.join('d_' + name for name in inputs)}] [{' '.join('q_' + name for name in outputs)}] ctrl_rtl",
        "",
        "* d_cosim's outputs are 0 until the RTL's first event, which would pull every output that the preset",
        "* holds high low for about 50 ps and kick the bias, the band and the amplitude code. A latch on",
        "* each output holds its preset level until the release at 100 ps and is transparent after it.",
        ".model hold0 d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)",
        ".model hold1 d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)",
        f"vrelease release 0 pwl(0 0 {HOLD_RELEASE * 1e12:g}p 0 {(HOLD_RELEASE + REF_EDGE / 5) * 1e12:g}p {vdd:g})",
        "arelease [release] [d_release] ctrl_in",
        *[f"ahold_{name} q_{name} d_release null null h_{name} nh_{name} hold{levels.get(name, 0)}" for name in outputs],
        f"actrl_out [{' '.join('h_' + name for name in outputs)}] [{' '.join('a_' + name for name in outputs)}] ctrl_out",
        "",
        "* ctrl's outputs through kit buffers; its pins into pin loads"]
    for name in outputs:
        if name in PINS:
            lines += [f"xbuf_{name} {name} a_{name} vlogic 0 sg13g2_buf_1", f"cpin_{name} {name} 0 20f"]
        else:
            lines.append(f"xbuf_{name} {name} a_{name} vlogic 0 sg13g2_buf_1")
    return lines


def cosim_deck(setup, corner, title, vvp):
    """The IP with ctrl's RTL through d_cosim, one input and one output vector, outputs through kit buffers."""
    ports = ip_ports()
    inputs, outputs = cosim_ports(file_module(ROOT / "tb" / "cosim" / "ports.py", "cosim_ports"), ports)
    driven, sensed = ctrl_facing(ports)
    vdd = corner["vdd"]

    levels = setup.levels()
    nodes = dict(OWN_PORTS, **{name: name for name in driven + sensed})
    lines = deck_head(setup, corner, title)

    lines += ctrl_lines(vdd, vvp, inputs, outputs, levels)
    lines += ["", *input_loads(sensed),
              "* the IP, clk_out into 50 fF", ip_instance(ports, nodes), "cload clk_out 0 50f", "",
              *start_lines(setup, corner),
              "* ctrl's outputs at their preset levels during the operating point, before the RTL has run",
              ".ic " + " ".join(f"v({name})={vdd * levels[name]:g}" for name in driven), "",
              ".control", "set xtrtol=7", tran_line(setup), *spice.wrdata_lines("wave.txt", list(WAVES.values())),
              *spice.wrdata_lines("pins.txt", [f"v({name})" for name in outputs if name in PINS] or ["v(clk_ctl)"]),
              ".endc", ".end", ""]
    return "\n".join(lines)


def run_ip(deck, name):
    folder = spice.run_folder() / name
    spice.run(deck, name, folder)
    return spice.read_wrdata(folder / "wave.txt", list(WAVES))


# edges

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


def free_period(edges, start, stop):
    """Mean tank period from the rising edges between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 4:
        raise measure.MeasureError(f"{inside.size} tank edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.polyfit(np.arange(inside.size), inside, 1)[0])


def between_pulses(edges, references):
    """Tank frequency between pulses: each cycle's median edge spacing, averaged over the cycles given."""
    spacings = []
    for first, second in zip(references[:-1], references[1:]):
        inside = edges[(edges > first) & (edges < second)]
        if inside.size < 8:
            raise measure.MeasureError(f"{inside.size} tank edges in the reference cycle at {first * 1e9:.2f} ns")
        spacings.append(np.median(np.diff(inside)))
    return 1 / float(np.mean(spacings))


def divider_position(tank, divided):
    """Where div16's first and last edges fall in the count of tank edges from the start, modulo 16.

    Every run starts the tank and the dividers from the same state, so the same tank edge drives
    div16 in each of them, and a later run's div16 can be placed from its tank edges alone.
    """
    later = divided[divided > tank[0]]
    if later.size < 2:
        raise measure.MeasureError("too few div16 edges after the tank's first edge")
    index = np.searchsorted(tank, later, side="right") - 1
    period = np.median(np.diff(tank))
    position = index + (later - tank[index]) / period
    return float(position[0] % RATIO), float(position[-1] % RATIO)


def cycle_means(wave, name, references):
    return np.array([measure.mean_between(wave["time"], wave[name], first, second)
                     for first, second in zip(references[:-1], references[1:])])


# presets from the whole IP

def refdel_table(corner):
    """Delay of refdel against its coarse code at fine 0, and its fine step (the refdel_range bench's deck)."""
    ranges = bench_module("refdel_range")
    codes = [(coarse, 0) for coarse in range(8)] + [(0, 127)]
    folder = spice.run_folder() / "refdel"
    values = spice.measures(spice.run(ranges.deck(codes, (3, 64), corner["vdd"]), "refdel", folder))
    delays = np.array([values[f"delay{index}"] for index in range(len(codes))])
    return delays[:8], (delays[8] - delays[0]) / 127


def detector_threshold(corner):
    """div16's advance on refd at which bbpd's decision flips, by the bbpd bench's own bisection at this corner.

    The bench reads the decision when the pump window opens, which it takes from a run with
    track high, as its own main does. A negative advance is div16 after refd.
    """
    bbpd = bench_module("bbpd")
    vdd = corner["vdd"]
    pattern = [-0.5e-9, 20e-12, 20e-12, -20e-12]
    stop = bbpd.FIRST + (len(pattern) + 0.2) * bbpd.PERIOD
    wave = bbpd.simulate("track", pattern, 1, [(0.0, 0)], stop, 10e-12, vdd)
    refd_fall = measure.crossings(wave["time"], wave["refd"], vdd / 2, "fall")
    pump = measure.crossings(wave["time"], np.maximum(wave["up"], wave["dn"]), vdd / 2, "rise")
    pump = pump[pump > refd_fall[1] - 0.1e-9]
    if refd_fall.size < 2 or pump.size == 0:
        raise spice.SimulationError("the detector's track run shows no pump after a refd edge")
    delay = float(pump[0] - refd_fall[1])
    advance, _ = bbpd.threshold(vdd, delay)
    return float(advance), delay


# detector's flip in place

def recorded_pwl(time, value, start, stop, shift=0.0):
    """PWL points of a recorded node from start to stop, moved later by shift, on a time axis that starts at start."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise measure.MeasureError("a recorded node needs matching, finite time and value columns")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("the record's time runs backwards")
    moved = time + shift
    if moved[0] > start or moved[-1] < stop:
        raise measure.MeasureError(f"the record covers {moved[0] * 1e9:.3f} to {moved[-1] * 1e9:.3f} ns once moved, "
                                   f"not {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    # ngspice wants strictly rising PWL times, and wrdata repeats the time of a breakpoint
    inside = (moved > start) & (moved < stop) & np.concatenate([[True], np.diff(moved) > 1e-16])
    times = np.concatenate([[start], moved[inside], [stop]]) - start
    values = np.concatenate([[np.interp(start, moved, value)], value[inside], [np.interp(stop, moved, value)]])
    kept = simplified(times, values, FLIP_PWL_ERROR)
    return times[kept], values[kept]


def simplified(times, values, error):
    """Indices of the points that keep a polyline within error of every dropped point (Douglas-Peucker).

    Each PWL corner is a forced time point in ngspice, and the flat parts of a recorded logic
    node hold hundreds of them.
    """
    keep = np.zeros(times.size, dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, times.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = np.interp(times[inner], times[[first, last]], values[[first, last]])
        worst = int(np.argmax(np.abs(values[inner] - line)))
        if abs(values[inner][worst] - line[worst]) > error:
            keep[inner[worst]] = True
            spans += [(first, inner[worst]), (inner[worst], last)]
    return np.flatnonzero(keep)


def pwl_source(name, node, times, values):
    pairs = [f"{time * 1e12:.4f}p {level:.5g}" for time, level in zip(times, values)]
    lines = [f"v{name} {node} 0 PWL("]
    for index in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[index:index + 8]))
    return lines + ["+ )"]


def flip_window(wave, vdd, pump_delay):
    """The last refd cycle of a run whose decision the pump window would read, and div16's edge at it.

    Returns refd's rise and fall and the advance of div16's nearest rising edge on that rise.
    """
    rises = rising(wave, "refd", vdd / 2)
    falls = measure.crossings(wave["time"], wave["refd"], vdd / 2, "fall")
    divided = rising(wave, "div16", vdd / 2)
    first, last = wave["time"][0] + FLIP_LEAD + FLIP_MARGIN, wave["time"][-1] - pump_delay - FLIP_TAIL - FLIP_MARGIN
    cycles = [(rise, falls[falls > rise][0]) for rise in rises
              if rise > first and np.any((falls > rise) & (falls < last))]
    if not cycles or divided.size == 0:
        raise measure.MeasureError("no whole refd cycle with a div16 edge in the run")
    rise, fall = cycles[-1]
    nearest = divided[np.argmin(np.abs(divided - rise))]
    if abs(nearest - rise) > OUT_PERIOD:
        raise measure.MeasureError(f"div16's nearest edge lies {(nearest - rise) / PS:+.1f} ps from refd's, "
                                   f"so the run is not locked near the detector's flip")
    return float(rise), float(fall), float(rise - nearest)


def flip_deck(wave, corner, rise, fall, shift, pump_delay, title):
    """bbpd with its loads in the IP, driven by a run's own refd and div16 waveforms, div16 moved later by shift.

    The latch and its hold start from the levels that the run had at the deck's start.
    """
    vdd = corner["vdd"]
    header, netlist = spice.header()
    start, stop = rise - FLIP_LEAD, fall + pump_delay + FLIP_TAIL
    begin = lambda name: float(np.interp(start, wave["time"], wave[name]))
    held = begin("dec") > vdd / 2
    return "\n".join([
        f"* bbpd at {corner['name']} on a whole-IP run's own refd and div16, div16 {shift / PS:+.3f} ps later",
        f".include {header}", f".include {netlist}", "",
        "vddd vddd 0 {vdd}", "vdda vdda 0 {vdd}", "vtie tie_hi 0 {vdd}", "",
        "* recorded edges",
        *pwl_source("refd", "refd", *recorded_pwl(wave["time"], wave["refd"], start, stop)),
        *pwl_source("div16", "div16", *recorded_pwl(wave["time"], wave["div16"], start, stop, shift)),
        "vclk clk_ctl 0 0", "vpump pump_en 0 0", "vtrack track 0 0", "",
        "xbbpd vddd 0 refd div16 clk_ctl pump_en track up dn dec dec_prev bbpd", "",
        "* loads as in the IP: cp's first inverters, ctrl's synchroniser flop and pin",
        "xu_up upi up vdda 0 sg13g2_inv_1", "xu_dn dni dn vdda 0 sg13g2_inv_1",
        INPUT_LOADS["dec"].replace("tie_hi vlogic", "tie_hi vddd"), "cpin_dec_prev dec_prev 0 2f", "",
        f".ic v(dec)={vdd if held else 0:g} v(xbbpd.decb)={0 if held else vdd:g}",
        ".options method=trap", ".control", f"tran {FLIP_STEP * 1e12:.4f}p {(stop - start) * 1e12:.3f}p 0 {FLIP_STEP * 1e12:.4f}p",
        *spice.wrdata_lines(f"{title}.txt", ["v(refd)", "v(div16)", "v(dec)", "v(xbbpd.decb)"]),
        ".endc", ".end", ""])


def flip_decision(wave, corner, rise, fall, shift, pump_delay, name):
    """dec of the in-place deck when the pump window opens, and whether it has settled there."""
    vdd = corner["vdd"]
    folder = spice.run_folder() / "flip"
    spice.run(flip_deck(wave, corner, rise, fall, shift, pump_delay, name), name, folder)
    run = spice.read_wrdata(folder / f"{name}.txt", ["refd", "div16", "dec", "decb"])
    falls = measure.crossings(run["time"], run["refd"], vdd / 2, "fall")
    if falls.size == 0:
        raise spice.SimulationError(f"{name}: refd never fell")
    opens = falls[0] + pump_delay
    dec = float(np.interp(opens, run["time"], run["dec"]))
    decb = float(np.interp(opens, run["time"], run["decb"]))
    return dec > vdd / 2, abs(dec - decb) > vdd / 2


def bisect_flip(decide, low, high, steps):
    """The advance at which decide turns from low to high, by bisection, and the window between
    the nearest settled decisions either side. decide(advance) gives (high, settled)."""
    runs = [(advance, *decide(advance)) for advance in (low, high)]
    if runs[0][1] or not runs[1][1]:
        raise measure.MeasureError(f"the decision does not flip between {low / PS:+.1f} and {high / PS:+.1f} ps")
    for _ in range(steps):
        middle = (low + high) / 2
        runs.append((middle, *decide(middle)))
        if runs[-1][1]:
            high = middle
        else:
            low = middle
    early = [advance for advance, dec, settled in runs if dec and settled]
    late = [advance for advance, dec, settled in runs if not dec and settled]
    if not early or not late:
        raise measure.MeasureError("no settled decision on one side of the flip")
    return (low + high) / 2, min(early) - max(late)


class RepeatError(spice.SimulationError):
    """The in-place detector deck decided otherwise than the run on the run's own edges."""


def flip_in_place(wave, corner, pump_delay, name="flip"):
    """div16's advance on refd at which bbpd flips in the IP, on a run's own refd and div16 edges.

    refd keeps its recorded waveform and div16's moves against it. The deck must first repeat
    the run's own decision at no shift, or it does not stand for the detector in place.
    Returns the advance, the window and the run's own advance.
    """
    vdd = corner["vdd"]
    rise, fall, recorded = flip_window(wave, vdd, pump_delay)
    own = float(np.interp(fall + pump_delay, wave["time"], wave["dec"])) > vdd / 2
    runs = []

    def decide(advance):
        runs.append(advance)
        return flip_decision(wave, corner, rise, fall, recorded - advance, pump_delay, f"{name}{len(runs):02d}")

    repeated, _ = decide(recorded)
    if repeated != own:
        raise RepeatError(f"the bbpd deck decided {int(repeated)} on the run's own edges, where the run "
                          f"decided {int(own)}")
    advance, window = bisect_flip(decide, -FLIP_SPAN, FLIP_SPAN, FLIP_STEPS)
    return advance, window, recorded


def refdel_code(wanted, measured, code, table, fine_step):
    """Coarse and fine codes whose delay differs from a measured code's by wanted - measured.

    The measured code's own coarse tap comes first, then the nearest others. Only a move
    across taps takes the table's coarse steps, which are several ps off in place.
    """
    coarse_delays = table - table[code[0]] - code[1] * fine_step + measured
    for coarse in sorted(range(8), key=lambda tap: (abs(tap - code[0]), -tap)):
        fine = round((wanted - coarse_delays[coarse]) / fine_step)
        if REFDEL_MARGIN <= fine <= 127 - REFDEL_MARGIN:
            return coarse, fine, coarse_delays[coarse] + fine * fine_step
    return None


def band_step(vctl, middle, gain):
    """Bands to move so that vctl comes back toward the middle; a higher code is a slower tank."""
    if abs(vctl - middle) <= BAND_REACH:
        return 0
    faster = (vctl - middle) * np.sign(gain) > 0
    return -1 if faster else 1


def probe(corner, band, name, amp_code):
    """The free tank of the whole IP, injection off, from two vctl presets around the middle.

    vctl floats from its .ic, as in every later run, and no bench source touches it. The tank's
    frequency follows its swing, which takes a few ns to settle after the start, so it is read
    from TANK_START on. Returns the gain, the vctl at which the free tank runs at 16 x fref, and the
    frequencies at both presets.
    """
    vdd = corner["vdd"]
    levels = [vdd / 2 + offset for offset in PROBE_LEVELS]
    setups = [Setup(band=band, vctl=level, inj_en=0, start=PROBE_STOP - REF_PERIOD / 2, cycles=0, amp_code=amp_code)
              for level in levels]
    with ThreadPoolExecutor(max_workers=2) as pool:
        waves = list(pool.map(lambda pair: run_ip(tie_deck(pair[1], corner, f"{name}_{pair[0]}"), f"{name}_{pair[0]}"),
                              enumerate(setups)))
    frequencies, held = [], []
    for wave in waves:
        frequencies.append(1 / free_period(tank_edges(wave), TANK_START, PROBE_STOP))
        held.append(measure.mean_between(wave["time"], wave["vctl"], TANK_START, PROBE_STOP))
    frequencies = np.array(frequencies)
    gain = (frequencies[1] - frequencies[0]) / (held[1] - held[0])
    if abs(gain) < 20e6:
        raise spice.SimulationError(f"band {band}: the varactor moved the free tank by only {gain / 1e6:.1f} MHz/V")

    # the preset that gives the wanted vctl, allowing for the rise that the varactor gives it at the start
    rise = float(np.mean(np.array(held) - np.array(levels)))
    wanted = float(np.mean(held) + (TARGET - np.mean(frequencies)) / gain - rise)
    return float(gain), wanted, frequencies


def settling_fit(errors, ratios=np.linspace(0.5, 0.99, 50)):
    """final + amount * ratio**n fitted to a run's errors e[n] by least squares, as (final, amount, ratio).

    e[0] is read after the first pulse, so the error that the first pulse met is final + amount / ratio.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 4 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"{errors.size} errors, or some not finite, to fit a settling to")
    index = np.arange(errors.size)
    best = None
    for ratio in ratios:
        basis = np.column_stack([np.ones(errors.size), ratio ** index])
        coefficients = np.linalg.lstsq(basis, errors, rcond=None)[0]
        residual = float(np.sum((basis @ coefficients - errors) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(coefficients[0]), float(coefficients[1]), float(ratio))
    return best[1:]


def slipped(errors):
    """True where div16 against the reference jumps by a quarter tank period or more between cycles."""
    return bool(np.any(np.abs(np.diff(errors)) > OUT_PERIOD / 4))


def lock_point(corner, band, vctl, start, cycles, name, amp_code, code=(3, 64)):
    """Injection on, pump held, vctl floating from its preset; the tank runs free until the first pulse at start.

    The locked figures come from the last SETTLED_CYCLES cycles. The tank's frequency between
    pulses is each cycle's median edge spacing, as a mean over those whole cycles. errors holds
    div16 less the reference edge for every cycle, and the fit of its settling tells how far the
    first pulse met the tank from its locked place.
    """
    setup = Setup(band=band, vctl=vctl, inj_en=1, start=start, cycles=cycles, amp_code=amp_code, coarse=code[0],
                  fine=code[1])
    wave = run_ip(tie_deck(setup, corner, name), name)
    return read_lock_point(wave, corner, setup, name)


def read_lock_point(wave, corner, setup, name):
    """The figures of a lock-point run from its wave."""
    vdd = corner["vdd"]
    band, vctl, start, cycles = setup.band, setup.vctl, setup.start, setup.cycles
    references = rising(wave, "ref_in", vdd / 2)
    tank = tank_edges(wave)
    divided = rising(wave, "div16", vdd / 2)
    # The figures are read over the cycles that the lock run reads, not the run's last ones. At a
    # fixed amplitude code the swing still drifts late in the run, so a start that flattens the
    # last cycles leaves the lock run's cycles ramping.
    if references.size < SETTLE_IN + SETTLED_CYCLES + 1:
        raise measure.MeasureError(f"{name}: {references.size} reference edges, too few for cycles {SETTLE_IN} to "
                                   f"{SETTLE_IN + SETTLED_CYCLES}")
    last = references[SETTLE_IN:SETTLE_IN + SETTLED_CYCLES + 1]
    detune = between_pulses(tank, last) - TARGET
    held = float(np.mean(cycle_means(wave, "vctl", last)))
    # clk_out may be missing here (an outbuf that does not toggle), which the loop run reports
    clock = rising(wave, "clk_out", vdd / 2)
    phase = span = None
    if clock.size > RATIO * SETTLED_CYCLES:
        phase = measure.locked_phase(last, clock, SETTLED_CYCLES)
        span = float(np.ptp(measure.grid_errors_ps(last, clock, phase)))
    early, late = divider_position(tank, divided)
    if abs((late - early + RATIO / 2) % RATIO - RATIO / 2) > 0.5:
        raise spice.SimulationError(f"{name}: div16 moved from tank edge {early:.2f} to {late:.2f} (mod 16), "
                                    f"so the divider gained or lost a count")
    errors = after_each(divided, references[:-1])
    final, amount, ratio = settling_fit(errors)
    clock_errors = None
    if phase is not None:
        try:
            clock_errors = measure.grid_errors_ps(references, clock, phase) * PS
        except measure.MeasureError:
            pass
        # a clk_out error that wraps by a spacing is no series to flatten
        if clock_errors is not None and np.any(np.abs(np.diff(clock_errors)) > OUT_PERIOD / 4):
            clock_errors = None
    # starts and gaps count from the reference's PWL rise, which crosses vdd/2 half an edge later
    free = tank[tank < start]
    if free.size < 8:
        raise measure.MeasureError(f"{name}: {free.size} free tank edges before the first pulse")
    flags = swing_flags(wave, last, vdd)
    return {
        "band": band, "vctl": vctl, "vctl_held": held, "detune": detune, "cycles": cycles,
        "amp_code": setup.amp_code, "flags": flags, "amp_next": amplitude_step(setup.amp_code, flags),
        "swing": tank_swing(wave, last),
        "tank": float(np.mean(after_each(tank, last[:-1]))),
        "drift_ps": float(np.ptp(after_each(divided, last[:-1])) / PS),
        "span_ps": span, "phase": phase, "divider": float(late),
        "start": start, "free": free, "free_period": float(np.median(np.diff(free[-8:]))),
        "free_detune": free_detune(tank, start),
        "gap": float(start - free[-1]), "errors": errors, "clock_errors": clock_errors,
        "held": float(np.mean(errors[SETTLE_IN:SETTLE_IN + SETTLED_CYCLES])),
        "final": final, "amount": amount,
        "offset": amount / ratio, "ratio": ratio, "slipped": slipped(errors) or abs(detune) > SLIP_DETUNE,
        "refd": float(np.mean(after_each(rising(wave, "refd", vdd / 2), last[:-1]))), "wave": name,
        "code": (setup.coarse, setup.fine),
    }


def amplitude_codes():
    return file_module(AMPLITUDE_FILE, "amplitude_code")


def start_code(corner, band):
    """The centred amplitude code of model/amplitude_code.py at the corner and band."""
    try:
        value = amplitude_codes().code(corner["name"], band)
    except KeyError as error:
        raise spice.SimulationError(f"{AMPLITUDE_FILE.name}: {error.args[0]}") from None
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= CODE_TOP:
        raise spice.SimulationError(f"{AMPLITUDE_FILE.name} gives code {value!r} at {corner['name']} band {band}")
    return value


def swing_flags(wave, references, vdd):
    """Each window flag's share of the time high, from its cycle means over the cycles given."""
    return {name: float(np.mean(cycle_means(wave, name, references))) / vdd for name in FLAGS}


def amplitude_step(code, flags, swing=None, slope=None, target=None):
    """The code that ctrl ends on from this run's flags: up while swing_lo is high, down while swing_hi is.

    A flag counts as high when it is high over more than half of the cycles read. Inside the
    window the code holds, as it does in lock. Outside it, ctrl climbs one code a dwell until
    swing_mid turns, so where the run's swing and the swing of one code are known the code moves
    at once to the lowest one expected at or above the target, and by one code otherwise. Flags
    that contradict the target comparator, or a code at an end with its flag still high, fail.
    """
    missing = [name for name in FLAGS if name not in flags]
    if missing:
        raise measure.MeasureError(f"no reading of {missing}")
    for name, share in flags.items():
        if not np.isfinite(share) or not -FLAG_SPAN <= share <= 1 + FLAG_SPAN:
            raise measure.MeasureError(f"{name} reads {share!r} of vdd, not a logic level")
    low, middle, high = (flags[name] > 0.5 for name in FLAGS)
    if (low and (high or middle)) or (high and not middle):
        raise spice.SimulationError("the window flags disagree: " +
                                    ", ".join(f"{name} {share:.2f}" for name, share in flags.items()))
    way = 1 if low else -1 if high else 0
    moved = code + way
    if way and 0 <= moved <= CODE_TOP and None not in (swing, slope, target) and slope > 0:
        wanted = code + int(np.ceil((target - swing) / slope - 1e-9))
        if (wanted - code) * way > 1:
            moved = min(max(wanted, 0), CODE_TOP)
    if not 0 <= moved <= CODE_TOP:
        raise spice.SimulationError(f"amplitude code {code} with {'swing_lo' if low else 'swing_hi'} still high")
    return moved


def swing_slope(corner, band, runs=()):
    """Swing a side per code: the secant of the two latest runs at different codes, else
    model/amplitude_code.py's points at the corner and band, else None."""
    others = [run for run in runs[:-1] if runs and run["amp_code"] != runs[-1]["amp_code"]]
    if others:
        later, earlier = runs[-1], others[-1]
        secant = (later["swing"] - earlier["swing"]) / (later["amp_code"] - earlier["amp_code"])
        if secant > 0:
            return float(secant)
    points = getattr(amplitude_codes(), "SWING", {}).get(corner["name"], {}).get(band)
    if not points or len(points) < 2:
        return None
    codes, swings = np.array(points, dtype=float).T
    fitted = float(np.polyfit(codes, swings, 1)[0])
    return fitted if fitted > 0 else None


def code_series(wave, times, vdd):
    """The amplitude code on a0 to a5 at each of the times given."""
    codes = np.zeros(len(times), dtype=int)
    for index, bit in enumerate(CODE_BITS):
        codes += (np.interp(times, wave["time"], wave[bit]) > vdd / 2).astype(int) << index
    return codes


def tank_swing(wave, references):
    """Swing a side, the median over the cycles given of a quarter of the differential peak-to-peak."""
    swings = []
    for first, second in zip(references[:-1], references[1:]):
        inside = (wave["time"] >= first) & (wave["time"] < second)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"no tank samples in the cycle at {first * 1e9:.2f} ns")
        differential = wave["outp"][inside] - wave["outn"][inside]
        swings.append(np.ptp(differential) / 4)
    return float(np.median(swings))


def free_detune(edges, start, count=FREE_EDGES):
    """The free tank against 16 x fref, from the median spacing of its last count rising edges before start."""
    free = np.asarray(edges, dtype=float)
    free = free[free < start][-count:]
    if free.size < count:
        raise measure.MeasureError(f"{free.size} free tank edges before {start * 1e9:.3f} ns, {count} wanted")
    return 1 / float(np.median(np.diff(free))) - TARGET


def free_run(corner, band, vctl, amp_code, start, name):
    """A lock-point run cut short after its first pulse: the free tank's detune at this vctl and code."""
    setup = Setup(band=band, vctl=vctl, inj_en=1, start=start, cycles=0, amp_code=amp_code)
    wave = run_ip(tie_deck(setup, corner, name), name)
    return free_detune(tank_edges(wave), start)


def free_secant(readings, reference):
    """The secant of the free tank's detune over vctl from the latest reading and the latest one at another vctl.

    None where there is no such pair, or where the secant has the wrong sign or lies more than
    three times off the reference gain.
    """
    later = readings[-1] if readings else None
    for earlier in reversed(readings[:-1]):
        if abs(later[0] - earlier[0]) > 0.2e-3:
            secant = (later[1] - earlier[1]) / (later[0] - earlier[0])
            if secant * reference > 0 and abs(reference) / 3 <= abs(secant) <= 3 * abs(reference):
                return float(secant)
            return None
    return None


def retarget(free_at, readings, target, gain, runs=FREE_RUNS, tolerance=FREE_TOLERANCE):
    """vctl at which the free tank reads target, by secant steps on short free runs.

    readings holds the (vctl, detune) pairs read so far at this code, the latest last, and free_at(vctl)
    runs one more. Returns the vctl, the detune expected there, the gain and the readings. After
    the last run the vctl is the secant's, not read.
    """
    if not readings:
        raise measure.MeasureError("no reading of the free tank to start from")
    readings = list(readings)
    for done in range(runs + 1):
        gain = free_secant(readings, gain) or gain
        vctl, detune = readings[-1]
        if abs(detune - target) <= tolerance:
            return vctl, detune, gain, readings
        moved = vctl - (detune - target) / gain
        if done == runs:
            return moved, target, gain, readings
        readings.append((moved, free_at(moved)))


def start_response(runs, cycles):
    """How much div16's error in each cycle falls for each second that the reference starts later.

    Two runs at one vctl and code that differ in start give it directly. Otherwise it is the
    settling's own r**(n + 1), with r from the latest run whose first pulse met the tank far
    enough off its locked place to fit, or RESPONSE_RATIO. Returns the response, r and its source.
    """
    usable = [run for run in runs if not run["slipped"] and len(run["errors"]) == cycles]
    if len(usable) >= 2:
        early, late = usable[-2], usable[-1]
        moved = late["start"] - early["start"]
        if abs(late["vctl"] - early["vctl"]) < SAME_VCTL and late["amp_code"] == early["amp_code"] and \
                PAIR_START <= abs(moved) <= OUT_PERIOD / 2:
            response = -(np.asarray(late["errors"]) - np.asarray(early["errors"])) / moved
            _, _, ratio = settling_fit(response)
            return response, ratio, f"runs at {early['start'] * 1e9:.4f} and {late['start'] * 1e9:.4f} ns"
    for run in reversed(usable):
        if abs(run["amount"]) >= FIT_AMOUNT and TRUSTED_RATIOS[0] <= run["ratio"] <= TRUSTED_RATIOS[1]:
            return run["ratio"] ** (np.arange(cycles) + 1.0), run["ratio"], f"the settling from {run['wave']}"
    return RESPONSE_RATIO ** (np.arange(cycles) + 1.0), RESPONSE_RATIO, "RESPONSE_RATIO"


def flattest_shift(errors, response, skip=SETTLE_IN, cycles=SETTLED_CYCLES):
    """How much later to start so that errors less that much times response are flattest over the cycles read.

    The least-squares shift, held within FLATTEN_REACH, where a linear response no longer holds.
    """
    errors, response = np.asarray(errors, dtype=float), np.asarray(response, dtype=float)
    if errors.shape != response.shape or errors.size < skip + cycles or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"{errors.size} errors and {response.size} responses for cycles {skip} to "
                                   f"{skip + cycles - 1}")
    error = errors[skip:skip + cycles] - errors[skip:skip + cycles].mean()
    slope = response[skip:skip + cycles] - response[skip:skip + cycles].mean()
    spread = float(slope @ slope)
    if spread < (1e-3) ** 2 * cycles:
        raise measure.MeasureError("the start no longer moves the cycles read")
    return float(np.clip(error @ slope / spread, -FLATTEN_REACH, FLATTEN_REACH))


def planned_start(point, response, ratio, free_move):
    """Start and held div16 error of the next run, from this run and the free tank's change free_move.

    A faster free tank brings div16 earlier at the first pulse, by the start times its fraction,
    and locks it earlier by the detune's share of a period over beta (1 - ratio). The start
    takes both back and adds the shift that flattens this run's cycles read.
    """
    earlier = point["start"] * free_move / TARGET
    if point["slipped"]:
        # a run that never locked has no locked place to keep, so only the free tank's move is taken back
        return point["start"] - earlier, float(np.mean(point["errors"][SETTLE_IN:SETTLE_IN + SETTLED_CYCLES]))
    series = point["errors"] if point["clock_errors"] is None else point["clock_errors"]
    flatten = flattest_shift(series, response)
    lock_move = -free_move / TARGET * REF_PERIOD / (1 - ratio)
    shift = flatten - earlier - lock_move
    errors = np.asarray(point["errors"]) - (shift + earlier) * response + lock_move * (1 - response)
    return point["start"] + shift, float(np.mean(errors[SETTLE_IN:SETTLE_IN + SETTLED_CYCLES]))


def code_holds(point, table, fine_step, advance):
    """True where the run's own refdel code already puts refd within two fine codes of its place."""
    try:
        _, coarse, fine, _ = aligned(dict(point, final=point["held"]), table, fine_step, advance, reach=0)
    except spice.SimulationError:
        return False
    return coarse == point["code"][0] and abs(fine - point["code"][1]) <= 2


def settled(point):
    return (not point["slipped"] and point["span_ps"] is not None and point["span_ps"] <= SEARCH_SPAN
            and abs(point["detune"]) <= SEARCH_DETUNE and point["drift_ps"] * PS <= WELL_LOCKED
            and point["amp_next"] == point["amp_code"])


def search(corner):
    """Band and vctl from probes of the free tank or from the stored lock point, then lock-point runs until one settles.

    The free tank before the first pulse reads the same in every run at one vctl and code, even
    in a run that is far from lock, so vctl is set on it: short free runs move it by secant steps
    to where the free tank runs the last settled run's detune off 3.2 GHz (B - F), and the start
    then takes back the free tank's move and the lock's. Each full run also gives the start that
    flattens its own cycles read, from the start's response (a pair of runs at one vctl, or the
    settling's ratio). A run that holds the span, drift and detune rules with refd near the flip
    is the stored lock point, which CI repeats.

    Every run starts at the amplitude code of model/amplitude_code.py for its band or at the
    code that the run before stepped to. A run whose window flags ask for a step is never
    stored, and the next one runs at the stepped code, so the stored code is one on which ctrl
    would hold.
    """
    band, tried, log = 4, set(), []
    try:
        earlier = stored_preset(corner, SEARCH_START_KEYS)
    except spice.SimulationError:
        earlier = None
    while earlier is None:
        tried.add(band)
        gain, wanted, frequencies = probe(corner, band, f"probe_b{band}", start_code(corner, band))
        log.append(f"band {band}: free tank {frequencies[0] / 1e9:.4f} and {frequencies[1] / 1e9:.4f} GHz, "
                   f"{gain / 1e6:.0f} MHz/V, 3.2 GHz at vctl {wanted:.3f} V")
        move = band_step(wanted, corner["vdd"] / 2, gain)
        if move == 0:
            break
        band += move
        if not 0 <= band <= 7 or band in tried:
            raise spice.SimulationError("no band reaches 3.2 GHz within the pump's compliance: " + "; ".join(log))

    if earlier is not None:
        band, wanted, gain = int(earlier["band"]), float(earlier["vctl"]), float(earlier["gain_mhz_per_v"]) * 1e6
        log.append(f"from the stored lock point: band {band}, vctl {wanted:.5f} V, {earlier['start_ns']:.4f} ns")
    vctl, amp_code = wanted, start_code(corner, band)
    target = float(amplitude_codes().WINDOW_V[1])
    log.append(f"amplitude code {amp_code} from {AMPLITUDE_FILE.name}")
    start = LOCK_START if earlier is None else float(earlier["start_ns"]) * 1e-9
    code = (3, 64) if earlier is None else (int(earlier["coarse"]), int(earlier["fine"]))
    table, fine_step = refdel_table(corner)
    bench_advance, pump_delay = detector_threshold(corner)
    log.append(f"bbpd flips on its bench with div16 {bench_advance / PS:+.2f} ps ahead of refd")

    short = []

    def free_at(level, code_now):
        name = f"free_{len(short)}"
        detune = free_run(corner, band, level, code_now, start, name)
        short.append(name)
        log.append(f"{name}: free tank {detune / 1e6:+.3f} MHz at vctl {level:.5f} V, amplitude code {code_now}")
        print(f"search: {log[-1]}", file=sys.stderr, flush=True)
        return detune

    # offset holds the detune between pulses less the free tank's, from the latest settled run
    readings = {}
    offset = 0.0
    if earlier is not None:
        stored_detune = float(earlier.get("detune_mhz", 0.0)) * 1e6
        if "free_mhz" in earlier:
            expected, moved_by = float(earlier["free_mhz"]) * 1e6, 2 * FREE_TOLERANCE
            offset = stored_detune - expected
        else:
            expected, moved_by = stored_detune, FREE_MOVED
        readings[amp_code] = [(vctl, free_at(vctl, amp_code))]
        if abs(readings[amp_code][-1][1] - expected) > moved_by:
            ratio = float(earlier.get("settling_ratio", RESPONSE_RATIO))
            vctl, free, gain, readings[amp_code] = retarget(lambda level: free_at(level, amp_code), readings[amp_code],
                                                            -offset, gain)
            lock_move = -(free + offset - stored_detune) / TARGET * REF_PERIOD / (1 - ratio)
            start -= start * (free - expected) / TARGET + lock_move
            if all(key in earlier for key in ("div16_ps", "refd_ps", "advance_ps")):
                planned = {"start": start, "offset": 0.0, "final": float(earlier["div16_ps"]) * PS + lock_move,
                           "free_period": 1 / (TARGET + free), "refd": float(earlier["refd_ps"]) * PS, "code": code}
                start, coarse, fine, _ = aligned(planned, table, fine_step, float(earlier["advance_ps"]) * PS)
                code = (coarse, fine)
            log.append(f"the free tank moved off the stored lock point: vctl {vctl:.5f} V for {free / 1e6:+.3f} MHz "
                       f"({gain / 1e6:.0f} MHz/V), first pulse at {start * 1e9:.4f} ns, refdel {code}")

    runs = []
    for index in range(SEARCH_RUNS):
        point = lock_point(corner, band, vctl, start, LOCK_CYCLES, f"search_{index}", amp_code, code)
        point["amp_next"] = amplitude_step(amp_code, point["flags"], point["swing"],
                                           swing_slope(corner, band, runs + [point]), target)
        runs.append(point)
        flags = " ".join(f"{name.removeprefix('swing_')} {share:.2f}" for name, share in point["flags"].items())
        log.append(f"run {index} at vctl {vctl:.5f} V, amplitude code {amp_code} (swing {point['swing']:.4f} V, "
                   f"flags {flags}, next code {point['amp_next']}), from {start * 1e9:.4f} ns: "
                   f"{point['detune'] / 1e6:+.3f} MHz (free tank {point['free_detune'] / 1e6:+.3f} MHz), "
                   f"div16 within {point['drift_ps']:.2f} ps, clk_out span {point['span_ps']} ps, "
                   f"settling ratio {point['ratio']:.3f}, first pulse {point['offset'] / PS:+.1f} ps off")
        print(f"search: {log[-1]}", file=sys.stderr, flush=True)
        point["gain"] = gain
        readings.setdefault(amp_code, []).append((vctl, point["free_detune"]))
        wave = spice.read_wrdata(spice.run_folder() / point["wave"] / "wave.txt", list(WAVES))
        try:
            advance, _, recorded = flip_in_place(wave, corner, pump_delay, f"search_{index}_flip")
            log.append(f"run {index}: bbpd flips in place at {advance / PS:+.2f} ps, div16 {recorded / PS:+.2f} ps "
                       f"ahead of refd at code {point['code']}")
        except (measure.MeasureError, spice.SimulationError) as error:
            # a run far from lock has no div16 edge near refd, and the bench's flip serves until one has
            advance = bench_advance
            log.append(f"run {index}: no flip in place ({error})")
        point["advance"] = advance
        if settled(point) and code_holds(point, table, fine_step, advance):
            point["log"], point["free_runs"] = log, short
            point["response_ratio"] = start_response(runs, len(point["errors"]))[1]
            return point
        # a settled run whose refd misses the flip runs again with the code alone moved
        if settled(point):
            try:
                start, coarse, fine, _ = aligned(dict(point, offset=0.0, final=point["held"]), table, fine_step,
                                                 advance, reach=0)
                code = (coarse, fine)
                log.append(f"run {index} settled with refd off the flip, so it runs again at refdel {code}")
                continue
            except spice.SimulationError:
                pass

        # vctl from the free tank, which a run far from lock reads as well as a settled one
        if not point["slipped"] and point["drift_ps"] * PS <= SEARCH_DRIFT:
            offset = point["detune"] - point["free_detune"]
        free, next_code = point["free_detune"], point["amp_next"]
        if next_code != amp_code:
            readings[next_code] = readings.get(next_code, []) + [(vctl, free_at(vctl, next_code))]
            moved, free_next, gain, readings[next_code] = retarget(lambda level: free_at(level, next_code),
                                                                   readings[next_code], -offset, gain)
        elif abs(free + offset) > PLAN_DETUNE:
            secant = free_secant(readings[amp_code], gain)
            if secant:
                gain = secant
                moved, free_next = vctl - (free + offset) / gain, -offset
            else:
                moved, free_next, gain, readings[amp_code] = retarget(lambda level: free_at(level, amp_code),
                                                                      readings[amp_code], -offset, gain)
        else:
            moved, free_next = vctl, free

        # the start flattens this run's cycles read, less the free tank's and the lock's moves
        response, ratio, source = start_response(runs, len(point["errors"]))
        start, held = planned_start(point, response, ratio, free_next - free)
        planned = {"start": start, "offset": 0.0, "final": held, "free_period": point["free_period"],
                   "refd": point["refd"], "code": point["code"]}
        start, coarse, fine, _ = aligned(planned, table, fine_step, advance)
        code = (coarse, fine)
        log.append(f"run {index + 1} planned: vctl {moved:.5f} V for a free tank of {free_next / 1e6:+.3f} MHz "
                   f"({gain / 1e6:.0f} MHz/V, {offset / 1e6:+.3f} MHz between pulses), start {start * 1e9:.4f} ns "
                   f"from the response of {source} (ratio {ratio:.3f}), refdel {code}")
        print(f"search: {log[-1]}", file=sys.stderr, flush=True)
        vctl, amp_code = moved, next_code
    raise spice.SimulationError("no lock point settled: " + "; ".join(log))


STORED_KEYS = ("band", "vctl", "start_ns", "cycles", "gain_mhz_per_v", "coarse", "fine", "amp_code")
# a lock point stored before the amplitude code existed still gives the search its first run
SEARCH_START_KEYS = tuple(key for key in STORED_KEYS if key != "amp_code")


def stored_preset(corner, needed=STORED_KEYS):
    """The lock point that make loop-presets found for this corner (model/loop_preset.py)."""
    module = file_module(PRESET_FILE, "loop_preset")
    if corner["name"] not in module.LOCK_POINTS:
        raise spice.SimulationError(f"{PRESET_FILE.name} holds no lock point for {corner['name']}; "
                                    f"run make loop-presets")
    preset = module.LOCK_POINTS[corner["name"]]
    missing = [key for key in needed if key not in preset]
    if missing:
        raise spice.SimulationError(f"the lock point for {corner['name']} lacks {missing}")
    return preset


def presets(corner, code=None, name="lock_point"):
    """The stored lock point, run again on the whole IP at this corner, at its own refdel code unless given one."""
    preset = stored_preset(corner)
    code = code or (int(preset["coarse"]), int(preset["fine"]))
    point = lock_point(corner, int(preset["band"]), float(preset["vctl"]), float(preset["start_ns"]) * 1e-9,
                       int(preset["cycles"]), name, int(preset["amp_code"]), code)
    point["gain"] = float(preset["gain_mhz_per_v"]) * 1e6
    point["log"] = [f"band {preset['band']}, vctl {preset['vctl']:.5f} V, amplitude code {preset['amp_code']}, first "
                    f"pulse at {preset['start_ns']:.4f} ns (model/loop_preset.py): {point['detune'] / 1e6:+.3f} MHz "
                    f"between pulses, div16 within {point['drift_ps']:.2f} ps, swing {point['swing']:.4f} V a side"]
    return point


SEARCH_KEYS = ("corner", "band", "vctl", "start_ns", "cycles", "coarse", "fine", "gain_mhz_per_v", "amp_code",
               "detune_mhz", "span_ps")
PRESET_ORDER = ("band", "vctl", "start_ns", "cycles", "coarse", "fine", "gain_mhz_per_v", "amp_code", "swing_v",
                "detune_mhz", "free_mhz", "settling_ratio", "span_ps", "lock_coarse", "lock_fine", *PLACED_KEYS,
                "bench_advance_ps", "fine_step_ps")
INTEGER_KEYS = ("band", "cycles", "coarse", "fine", "amp_code", "lock_coarse", "lock_fine")


def found_json(folder, name):
    found = sorted(Path(folder).rglob(name))
    if len(found) > 1:
        raise spice.SimulationError(f"{folder}: {len(found)} {name} files, at most one wanted")
    return (found[0], json.loads(found[0].read_text())) if found else (None, None)


def preset_text(points):
    lines = ['"""Lock points of the whole IP (schematic), written by `make loop-presets` and `make loop-place`',
             'through model/bench.py (write_presets) from the lock-point search and the placement of refd on',
             'bbpd\'s flip in place at each corner."""', "", "LOCK_POINTS = {"]
    for corner in sorted(points):
        point = points[corner]
        keys = [key for key in PRESET_ORDER if point.get(key) is not None]
        items = []
        for key in keys:
            value = point[key]
            items.append(f'"{key}": {int(value)}' if key in INTEGER_KEYS else f'"{key}": {float(value):.10g}')
        lines.append(f'    "{corner}": {{')
        for index in range(0, len(items), 6):
            lines.append("        " + ", ".join(items[index:index + 6]) + ",")
        lines.append("    },")
    return "\n".join(lines + ["}", ""])


def write_presets(folders, path=PRESET_FILE):
    """model/loop_preset.py from the lock_point.json (search) or placement.json (place) in each folder.

    A search replaces a corner's entry. A placement updates the entry of its corner with the
    code and start that put refd on bbpd's flip in place, and what it measured there.
    """
    points = dict(file_module(Path(path), "loop_preset").LOCK_POINTS) if Path(path).is_file() else {}
    searched, placed = set(), set()
    for folder in folders:
        where, point = found_json(folder, "lock_point.json")
        there, placement = found_json(folder, "placement.json")
        if point is None and placement is None:
            raise spice.SimulationError(f"{folder}: no lock_point.json or placement.json")
        if point is not None:
            missing = [key for key in SEARCH_KEYS if key not in point]
            if missing:
                raise spice.SimulationError(f"{where} lacks {missing}")
            if point["corner"] in searched:
                raise spice.SimulationError(f"two lock points for {point['corner']}")
            searched.add(point["corner"])
            points[point["corner"]] = {key: value for key, value in point.items() if key in PRESET_ORDER}
        if placement is not None:
            missing = [key for key in ("corner", "start_ns", "coarse", "fine", "lock_coarse", "lock_fine")
                       + PLACED_KEYS if placement.get(key) is None]
            if missing:
                raise spice.SimulationError(f"{there} lacks {missing}")
            corner = placement["corner"]
            if corner in placed:
                raise spice.SimulationError(f"two placements for {corner}")
            if corner not in points:
                raise spice.SimulationError(f"{there}: no lock point for {corner} to place")
            placed.add(corner)
            points[corner] = dict(points[corner], **{key: value for key, value in placement.items()
                                                     if key in PRESET_ORDER})
    Path(path).write_text(preset_text(points))


def aligned(point, table, fine_step, advance=0.0, reach=8):
    """Start of the reference and refdel codes for a run that starts in lock.

    A later run starts from the lock point's band, vctl and amplitude code, so its tank runs free
    as the lock point's did until the first pulse. The reference starts where the lock point's did, less
    the error that its settling shows, so that the first pulse meets the tank on its locked place.
    It may move by whole free tank periods, and each period later puts div16 one tank period earlier
    against the reference. refd goes advance after the locked div16 edge, where bbpd's decision flips.
    Of the moves that bring refd within refdel's range the smallest is taken, so that the first
    pulse meets the tank in nearly the state that the lock point's did.
    """
    choices = []
    for move in range(-reach, reach + 1):
        start = point["start"] + point["offset"] + move * point["free_period"]
        wanted = (point["final"] - move * OUT_PERIOD + advance) % REF_PERIOD
        found = refdel_code(wanted, point["refd"], point["code"], table, fine_step)
        if found:
            choices.append((abs(move), abs(found[1] - 64), start, wanted, found))
    if not choices:
        raise spice.SimulationError(f"no start within {reach} tank periods of the lock point's brings refd "
                                    f"within refdel's range")
    _, _, start, wanted, (coarse, fine, _) = min(choices)
    return start, coarse, fine, wanted


# runs with ctrl

def ctrl_build(preset, name):
    build = file_module(ROOT / "tb" / "cosim" / "build.py", "cosim_build")
    folder = spice.run_folder() / name
    return build.build(preset, folder), build


def gated_preset(build, setup, cycles_to_gate):
    """ctrl's preset with the next gated decision that many reference cycles after the first pulse."""
    since = 2 * GATE_PERIOD - cycles_to_gate
    return {"band": setup.band, "coarse": setup.coarse, "fine": setup.fine, "gate_period": GATE_PERIOD,
            "gate_phase": build.gate_phase(since), "amp_code": setup.amp_code}


def ctrl_run(setup, corner, name, cycles_to_gate):
    folder = spice.run_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    build = file_module(ROOT / "tb" / "cosim" / "build.py", "cosim_build")
    vvp = build.build(gated_preset(build, setup, cycles_to_gate), folder)
    return run_ip(cosim_deck(setup, corner, name, vvp), name)


def gate_cycles(wave, references, vdd):
    """Reference cycles (from the first) whose pulse ctrl's gating skipped, from inj_en at the IP's port."""
    low = np.interp(references - REF_PERIOD / 2, wave["time"], wave["inj_en"]) < vdd / 2
    return np.flatnonzero(low)


def pumped_cycles(wave, references, vdd):
    """Reference cycles in which the pump moved (up or dn high)."""
    return np.array([index for index, way in enumerate(pump_ways(wave, references, vdd)) if way], dtype=int)


def pump_ways(wave, references, vdd):
    """+1 for a cycle in which the pump went up, -1 down, 0 idle, and 2 for both."""
    ways = []
    for first, second in zip(references[:-1], references[1:]):
        inside = (wave["time"] >= first) & (wave["time"] < second)
        up, down = np.any(wave["up"][inside] > vdd / 2), np.any(wave["dn"][inside] > vdd / 2)
        ways.append(2 if up and down else int(up) - int(down))
    return ways


# sign runs

def sign_run(setup, corner, detune, name):
    """Starts in lock with the reference detuned and ctrl gating at cycle SIGN_GATE.

    Injection alone would hold the phase and hide a reversed tracking path. With the reference
    detuned, the locked phase moves by about D / beta to the side of the detune, and the gated
    pump must then move vctl toward the frequency that the reference asks for.
    """
    run = replace(setup, detune=detune, cycles=SIGN_CYCLES)
    wave = ctrl_run(run, corner, name, SIGN_GATE)
    vdd = corner["vdd"]
    references = rising(wave, "ref_in", vdd / 2)
    phases = after_each(rising(wave, "div16", vdd / 2), references[:-1])
    pumped = pumped_cycles(wave, references, vdd)
    if pumped.size == 0:
        raise spice.SimulationError(f"{name}: the pump never moved")
    pump = int(pumped[0])
    if pump + 1 >= references.size - 1:
        raise spice.SimulationError(f"{name}: the gated pump came in cycle {pump}, too late to read vctl after it")
    # vctl trails the loop capacitor through the varactor filter, so it is read two cycles on
    means = cycle_means(wave, "vctl", references)
    after = min(pump + 2, means.size - 1)
    return {"phase": float(np.mean(phases[pump - 3:pump]) - np.mean(phases[:2])), "pump": pump,
            "way": pump_ways(wave, references, vdd)[pump], "vctl": float(means[after] - means[pump - 1]),
            "gates": gate_cycles(wave, references, vdd).tolist(),
            "advance": decision_advance(wave, references[pump], vdd)}


def decision_advance(wave, reference, vdd):
    """div16's advance on the first refd edge after a reference edge, from its nearest rising edge."""
    rises = rising(wave, "refd", vdd / 2)
    rises = rises[rises > reference]
    divided = rising(wave, "div16", vdd / 2)
    if rises.size == 0 or divided.size == 0:
        raise measure.MeasureError(f"no refd or div16 edge after the reference edge at {reference * 1e9:.3f} ns")
    return float(rises[0] - divided[np.argmin(np.abs(divided - rises[0]))])


def sign_check(fast, slow, gain):
    """The fast reference must move the locked phase later than the slow one, each run's gated
    decision must pump toward the tank that its reference asks for, and vctl must end apart
    that way. With a rising gain the fast reference asks for up."""
    phase = fast["phase"] - slow["phase"]
    toward = 1 if gain > 0 else -1
    split = (fast["vctl"] - slow["vctl"]) * toward
    faults = []
    if phase < SIGN_PHASE:
        faults.append(f"the locked phase moved {phase / PS:+.2f} ps from the slow to the fast reference")
    if fast["way"] != toward:
        faults.append(f"with the fast reference the gated decision pumped {WAYS[fast['way']]}")
    if slow["way"] != -toward:
        faults.append(f"with the slow reference the gated decision pumped {WAYS[slow['way']]}")
    if split < SIGN_MOVE:
        faults.append(f"vctl ended {split * 1e3:+.3f} mV apart toward the faster tank")
    if faults:
        raise spice.SimulationError("tracking path: " + "; ".join(faults))
    return phase, split


WAYS = {1: "up", -1: "down", 0: "not at all", 2: "both ways"}


# figures

def dj_pp_ps(references, wave, vdd):
    rises = measure.crossings(wave["time"], wave["clk_out"], vdd / 2, "rise")
    if "falling_edges" in inspect.signature(measure.tie_dj_pp_ps).parameters:
        falls = measure.crossings(wave["time"], wave["clk_out"], vdd / 2, "fall")
        return measure.tie_dj_pp_ps(references, rises, 10, falling_edges=falls), 1
    return measure.tie_dj_pp_ps(references, rises, 10), 0


def step_bench():
    """make loop-step: the architecture's transistor loop run, 20 ps step after ten settled cycles, outside CI."""
    corner = spice.corner()
    preset = placed_preset(corner)
    step_cycle = SETTLE_IN + SETTLED_CYCLES
    setup = replace(preset_setup(preset), cycles=step_cycle + LOOP_CYCLES, step_cycle=step_cycle, step=PHASE_STEP)
    wave = ctrl_run(setup, corner, "step", step_cycle + GATE_AFTER_STEP)
    vdd = corner["vdd"]
    references = rising(wave, "ref_in", vdd / 2)
    clock = rising(wave, "clk_out", vdd / 2)
    e = measure.phase_error_series(references[SETTLE_IN:], clock, SETTLED_CYCLES, PHASE_STEP / PS)
    print("step run: e " + " ".join(f"{value:+.2f}" for value in e) + " ps", file=sys.stderr, flush=True)
    gates = gate_cycles(wave, references, vdd)
    spice.figure("step_gate_cycle", int(gates[0]) - step_cycle if gates.size else -1)
    spice.figure("step_void", int(measure.is_void(e, SETTLED_CYCLES, VOID_SPAN)))
    spice.figure("step_peak_error_ps", measure.peak_error_ps(e, SETTLED_CYCLES))
    spice.figure("step_first_error_ps", e[SETTLED_CYCLES])
    times = np.arange(e.size) * REF_PERIOD * 1e9
    spice.figure("step_settle_ns", measure.settling_time(e, times, SETTLED_CYCLES, SETTLE_BAND))
    divided = rising(wave, "div16", vdd / 2)
    spice.figure("step_lock_drift_ps", measure.lock_drift_ps(references, divided, SETTLED_CYCLES))
    spice.figure("step_dj_pp_ps", dj_pp_ps(references, wave, vdd)[0])


def placed(point, corner, table, fine_step, bench_advance, pump_delay):
    """refd placed on bbpd's flip found on the lock-point run's own edges, at its own coarse tap where it reaches."""
    wave = spice.read_wrdata(spice.run_folder() / point["wave"] / "wave.txt", list(WAVES))
    advance, window, recorded = flip_in_place(wave, corner, pump_delay, f"{point['wave']}_flip")
    print(f"lock point: refdel code {point['code']}, div16 {recorded / PS:+.2f} ps ahead of refd; bbpd flips in place "
          f"at {advance / PS:+.2f} ps (window {window / PS:.3f} ps), on its bench at {bench_advance / PS:+.2f} ps",
          file=sys.stderr, flush=True)
    # the search placed the stored start on the flattest settling, so the run's own fit moves nothing
    start, coarse, fine, wanted = aligned(dict(point, offset=0.0, final=point["held"]), table, fine_step, advance,
                                          reach=0)
    return advance, window, recorded, start, coarse, fine


def rise_time(time, value, low, high, start, stop):
    """Mean time from low to high over the rising edges between start and stop."""
    lows = measure.crossings(time, value, low, "rise")
    highs = measure.crossings(time, value, high, "rise")
    times = []
    for first in lows[(lows >= start) & (lows <= stop)]:
        later = highs[highs > first]
        if later.size and (lows[lows > first].size == 0 or later[0] < lows[lows > first][0]):
            times.append(later[0] - first)
    if not times:
        raise measure.MeasureError(f"no rising edge from {low:g} to {high:g} between {start * 1e9:.2f} and "
                                   f"{stop * 1e9:.2f} ns")
    return float(np.mean(times))


def lock_point_in_place(corner):
    """The stored lock point run again, with refd placed on bbpd's flip found on the run's own edges."""
    point = presets(corner)
    if point["drift_ps"] * PS > WELL_LOCKED or abs(point["detune"]) > PRESET_DETUNE:
        raise spice.SimulationError(f"the lock-point run did not settle: div16 moved {point['drift_ps']:.1f} ps over "
                                    f"its last {SETTLED_CYCLES} cycles and the tank ran {point['detune'] / 1e6:+.2f} MHz "
                                    f"off 3.2 GHz between pulses")
    table, fine_step = refdel_table(corner)
    bench_advance, pump_delay = detector_threshold(corner)
    try:
        advance, window, recorded, start, coarse, fine = placed(point, corner, table, fine_step, bench_advance,
                                                                pump_delay)
    except RepeatError as error:
        # At tt the deck once missed the run's own decision at refdel (5, 117) and matched it 7 fine
        # codes earlier, so the lock point runs once more with refd that far away.
        code = point["code"][0], point["code"][1] + (REPEAT_MOVE if point["code"][1] < 64 else -REPEAT_MOVE)
        print(f"lock point: {error}, so it runs again at {code}", file=sys.stderr, flush=True)
        point = dict(presets(corner, code, "lock_point_moved"), log=point["log"])
        advance, window, recorded, start, coarse, fine = placed(point, corner, table, fine_step, bench_advance,
                                                                pump_delay)
    # The code moves refd only, so where the flip needs another coarse tap the lock point runs
    # once more at that code, and no coarse step of the refdel table enters between it and the runs.
    if coarse != point["code"][0]:
        print(f"lock point: refd needs coarse tap {coarse}, so the lock point runs again at ({coarse}, {fine})",
              file=sys.stderr, flush=True)
        point = dict(presets(corner, (coarse, fine), "lock_point_code"), log=point["log"])
        advance, window, recorded, start, coarse, fine = placed(point, corner, table, fine_step, bench_advance,
                                                                pump_delay)
        if coarse != point["code"][0]:
            raise spice.SimulationError(f"refd still needs another coarse tap ({coarse}) after the lock point ran "
                                        f"at {point['code']}")
    if point["phase"] is None:
        raise spice.SimulationError("clk_out does not toggle in the lock-point run, so it has no locked phase")
    if point["amp_next"] != point["amp_code"]:
        raise spice.SimulationError(f"the swing left the window at amplitude code {point['amp_code']} "
                                    f"({point['swing']:.4f} V a side), so ctrl would step it; run make loop-presets")
    return point, dict(bench_advance=bench_advance, advance=advance, window=window, recorded=recorded, start=start,
                       coarse=coarse, fine=fine, fine_step=fine_step)


def place_bench():
    """make loop-place: refd on bbpd's flip in place, written to placement.json in the run folder."""
    corner = spice.corner()
    point, place = lock_point_in_place(corner)
    for line in point["log"]:
        print(f"lock point: {line}", file=sys.stderr)
    vdd = corner["vdd"]
    wave = spice.read_wrdata(spice.run_folder() / point["wave"] / "wave.txt", list(WAVES))
    last = rising(wave, "ref_in", vdd / 2)[-SETTLED_CYCLES - 1:]
    divided = rising(wave, "div16", vdd / 2)
    found = {
        "corner": corner["name"], "start_ns": place["start"] * 1e9, "coarse": place["coarse"], "fine": place["fine"],
        "lock_coarse": point["code"][0], "lock_fine": point["code"][1],
        "phase_ps": point["phase"] / PS, "advance_ps": place["advance"] / PS, "window_ps": place["window"] / PS,
        "bench_advance_ps": place["bench_advance"] / PS, "fine_step_ps": place["fine_step"] / PS,
        "div16_ps": float(np.mean(after_each(divided, last[:-1]))) / PS,
        "refd_ps": (point["refd"] + (place["fine"] - point["code"][1]) * place["fine_step"]) / PS,
        "div16_rise_ps": rise_time(wave["time"], wave["div16"], 0.2 * vdd, 0.8 * vdd, last[0], last[-1]) / PS,
        "detune_mhz": point["detune"] / 1e6, "drift_ps": point["drift_ps"], "span_ps": point["span_ps"],
        "run": point["wave"],
    }
    (spice.run_folder() / "placement.json").write_text(json.dumps(found, indent=1) + "\n")
    print(f"place: lock point at code {point['code']}: div16 {place['recorded'] / PS:+.2f} ps ahead of refd; bbpd "
          f"flips in place at {place['advance'] / PS:+.2f} ps (window {place['window'] / PS:.3f} ps), on its bench at "
          f"{place['bench_advance'] / PS:+.2f} ps; refd placed at code ({place['coarse']}, {place['fine']})",
          file=sys.stderr, flush=True)
    for key in ("phase_ps", "advance_ps", "window_ps", "div16_ps", "refd_ps", "div16_rise_ps", "detune_mhz",
                "drift_ps", "span_ps"):
        spice.figure(f"place_{key}", found[key])


def preset_setup(preset):
    """A run that starts from a stored, placed lock point."""
    return Setup(band=int(preset["band"]), coarse=int(preset["coarse"]), fine=int(preset["fine"]),
                 vctl=float(preset["vctl"]), start=float(preset["start_ns"]) * 1e-9,
                 amp_code=int(preset["amp_code"]))


def placed_preset(corner):
    """The stored lock point with its placement (make loop-place)."""
    preset = stored_preset(corner)
    missing = [key for key in PLACED_KEYS if key not in preset]
    if missing:
        raise spice.SimulationError(f"the lock point for {corner['name']} has no placement ({missing}); "
                                    f"run make loop-place")
    return preset


def wrapped(offset, period):
    return float((offset + period / 2) % period - period / 2)


def lock_run_figures(wave, preset, corner):
    """Figures of the run started in lock: its settled cycles before the gate, the gate, and the last ten cycles.

    The settled cycles (from SETTLE_IN to the gated one) give the locked phase, the void rule,
    the tank between pulses and the divider's count. The gated decision's correction must have
    the right sign: a late div16 speeds the tank between pulses and an early one slows it, with
    vctl moving the way the pump went.
    """
    vdd = corner["vdd"]
    references = rising(wave, "ref_in", vdd / 2)
    clock = rising(wave, "clk_out", vdd / 2)
    divided = rising(wave, "div16", vdd / 2)
    tank = tank_edges(wave)
    gates = gate_cycles(wave, references, vdd)
    figures = {"gate_cycle": int(gates[0]) if gates.size else -1}
    # a gated logic cycle skips the pulses of two reference cycles
    gate = LOCK_RUN_GATE - 2
    if gates.tolist() != [gate, gate + 1]:
        raise spice.SimulationError(f"ctrl skipped pulses {gates.tolist()}, not those of cycles {gate} and {gate + 1}")
    if clock.size < RATIO * (gate - SETTLE_IN):
        raise spice.SimulationError(f"clk_out rose {clock.size} times in the run, so it has no locked phase")

    settled = references[SETTLE_IN:gate + 1]
    phase = measure.locked_phase(settled, clock, settled.size - 1)
    e = measure.grid_errors_ps(references, clock, phase)
    early, late = divider_position(tank, divided)
    figures.update({
        "lock_point_span_ps": float(np.ptp(e[SETTLE_IN:gate])),
        "lock_point_detune_mhz": (between_pulses(tank, settled) - TARGET) / 1e6,
        "lock_point_drift_ps": float(np.ptp(after_each(divided, settled[:-1])) / PS),
        "lock_point_phase_shift_ps": wrapped(phase - preset["phase_ps"] * PS, OUT_PERIOD) / PS,
        "count_slips": int(abs((late - early + RATIO / 2) % RATIO - RATIO / 2) > 0.5),
    })
    figures["void"] = int(figures["lock_point_span_ps"] > VOID_SPAN)
    figures["gate_excursion_ps"] = measure.gate_excursion_ps(e, gate, gates.size, EXCURSION_BEFORE, EXCURSION_AFTER)

    ways = pump_ways(wave, references, vdd)
    pumped = [index for index, way in enumerate(ways) if way]
    figures["pump_cycles"] = len(pumped)
    if not pumped or pumped[0] < gate or pumped[0] + CORRECTION_CYCLES + 1 >= references.size:
        raise spice.SimulationError(f"the pump moved in cycles {pumped}, not once after the gate at {gate} with "
                                    f"{CORRECTION_CYCLES} cycles after it")
    pump = pumped[0]
    during = (wave["time"] >= references[pump]) & (wave["time"] < references[pump + 1]) & \
        (np.maximum(wave["up"], wave["dn"]) > vdd / 2)
    early = bool(np.mean(wave["dec"][during]) > vdd / 2)
    before = references[gate - CORRECTION_CYCLES:gate + 1]
    after = references[-CORRECTION_CYCLES - 1:]
    tank_move = between_pulses(tank, after) - between_pulses(tank, before)
    vctl_move = np.mean(cycle_means(wave, "vctl", after)) - np.mean(cycle_means(wave, "vctl", before))
    figures.update({"gate_pump_cycle": pump, "gate_pump": ways[pump], "gate_decision_early": int(early),
                    "gate_tank_move_mhz": tank_move / 1e6, "gate_vctl_move_mv": vctl_move * 1e3,
                    "gate_correction_ok": int(np.sign(tank_move) == (-1 if early else 1)
                                              and np.sign(vctl_move) == ways[pump])})

    window = references[-SETTLED_CYCLES - 1:]
    inside = (wave["time"] >= window[0]) & (wave["time"] <= window[-1])
    current = -(wave["idda"][inside] + wave["iddd"][inside])
    ripple = [np.ptp(wave["vctl"][(wave["time"] >= first) & (wave["time"] < second)])
              for first, second in zip(window[:-1], window[1:])]
    dj, both = dj_pp_ps(window, wave, vdd)
    codes = code_series(wave, references, vdd)
    flags = swing_flags(wave, window, vdd)
    figures.update({
        "amp_code": int(codes[-1]), "amp_code_steps": int(np.count_nonzero(np.diff(codes))),
        "amp_code_preset": int(preset["amp_code"]), "swing_v": tank_swing(wave, window),
        **{f"{name}_share": share for name, share in flags.items()},
        "swing_in_window": int(flags["swing_lo"] <= 0.5 and flags["swing_hi"] <= 0.5),
    })
    figures.update({
        "lock_drift_ps": measure.lock_drift_ps(window, divided, SETTLED_CYCLES),
        "dj_pp_ps": dj, "dj_both_edges": both,
        "analog_power_mw": vdd * np.trapezoid(current, wave["time"][inside]) / (window[-1] - window[0]) * 1e3,
        "vctl_ripple_mv": float(np.max(ripple)) * 1e3,
        "vctl_end_v": measure.mean_between(wave["time"], wave["vctl"], window[-2], window[-1]),
        "div16_after_ref_ps": float(np.mean(measure.edge_difference(window, divided, SETTLED_CYCLES)) / PS),
    })
    return figures, e


def loop_bench():
    """Ten cycles on transistors started in lock at every corner, and at tt the two sign runs."""
    corner = spice.corner()
    preset = placed_preset(corner)
    setup = preset_setup(preset)
    print(f"lock point: band {setup.band}, vctl {setup.vctl:.5f} V, first pulse at {setup.start * 1e9:.4f} ns, refdel "
          f"({setup.coarse}, {setup.fine}) with refd on bbpd's flip in place at {preset['advance_ps']:+.2f} ps "
          f"(model/loop_preset.py, make loop-place)", file=sys.stderr, flush=True)
    spice.figure("preset_band", setup.band)
    spice.figure("lock_point_vctl_v", setup.vctl)
    spice.figure("kvco_mhz_per_v", preset["gain_mhz_per_v"])
    spice.figure("preset_coarse", setup.coarse)
    spice.figure("preset_fine", setup.fine)
    spice.figure("preset_amp_code", setup.amp_code)
    spice.figure("detector_advance_in_place_ps", preset["advance_ps"])

    # the lock run beside one sign run, then the other, so that at most two ngspice runs share the machine
    with ThreadPoolExecutor(max_workers=2) as pool:
        locked = pool.submit(ctrl_run, replace(setup, cycles=LOCK_RUN_CYCLES), corner, "lock", LOCK_RUN_GATE)
        signs = []
        if corner["name"] == "tt":
            signs = [pool.submit(sign_run, setup, corner, detune, name)
                     for detune, name in ((SIGN_DETUNE, "sign_fast"), (-SIGN_DETUNE, "sign_slow"))]
        wave = locked.result()
        signs = [future.result() for future in signs]

    figures, e = lock_run_figures(wave, preset, corner)
    print("lock run: e " + " ".join(f"{value:+.2f}" for value in e) + " ps", file=sys.stderr, flush=True)
    for name, value in figures.items():
        spice.figure(name, value)
    faults = []
    if figures["void"]:
        faults.append(f"e spans {figures['lock_point_span_ps']:.2f} ps over the settled cycles, so the run is not in lock")
    if figures["amp_code_steps"] or figures["amp_code"] != setup.amp_code:
        faults.append(f"ctrl moved the amplitude code from {setup.amp_code} to {figures['amp_code']} during the run")
    if not figures["gate_correction_ok"]:
        print(f"lock run: bbpd called div16 {'early' if figures['gate_decision_early'] else 'late'}, the pump went "
              f"{WAYS[figures['gate_pump']]}, vctl moved {figures['gate_vctl_move_mv']:+.3f} mV and the tank "
              f"{figures['gate_tank_move_mhz']:+.3f} MHz between pulses", file=sys.stderr, flush=True)
    if signs:
        fast, slow = signs
        spice.figure("sign_fast_phase_ps", fast["phase"] / PS)
        spice.figure("sign_slow_phase_ps", slow["phase"] / PS)
        spice.figure("sign_fast_vctl_mv", fast["vctl"] * 1e3)
        spice.figure("sign_slow_vctl_mv", slow["vctl"] * 1e3)
        spice.figure("sign_pump_cycle", fast["pump"])
        spice.figure("sign_fast_advance_ps", fast["advance"] / PS)
        spice.figure("sign_slow_advance_ps", slow["advance"] / PS)
        spice.figure("sign_phase_split_ps", (fast["phase"] - slow["phase"]) / PS)
        spice.figure("sign_vctl_split_mv", (fast["vctl"] - slow["vctl"]) * np.sign(preset["gain_mhz_per_v"]) * 1e3)
        spice.figure("sign_fast_pump", fast["way"])
        spice.figure("sign_slow_pump", slow["way"])
        sign_check(fast, slow, preset["gain_mhz_per_v"])
    if faults:
        raise spice.SimulationError("lock run: " + "; ".join(faults))


def search_bench():
    """make loop-presets: the lock-point search at one corner, written to lock_point.json in the run folder."""
    corner = spice.corner()
    point = search(corner)
    for line in point["log"]:
        print(f"lock point: {line}", file=sys.stderr)
    found = {"corner": corner["name"], "band": point["band"], "vctl": point["vctl"], "start_ns": point["start"] * 1e9,
             "cycles": point["cycles"], "coarse": point["code"][0], "fine": point["code"][1],
             "gain_mhz_per_v": point["gain"] / 1e6, "detune_mhz": point["detune"] / 1e6,
             "span_ps": point["span_ps"], "amp_code": point["amp_code"], "swing_v": point["swing"],
             "free_mhz": point["free_detune"] / 1e6, "settling_ratio": point["response_ratio"],
             "run": point["wave"], "free_runs": point["free_runs"]}
    (spice.run_folder() / "lock_point.json").write_text(json.dumps(found, indent=1) + "\n")
    spice.figure("lock_point_detune_mhz", found["detune_mhz"])
    spice.figure("lock_point_span_ps", found["span_ps"])
    spice.figure("lock_point_amp_code", found["amp_code"])
    spice.figure("lock_point_swing_v", found["swing_v"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "search", "place", "step", "write-presets"])
    parser.add_argument("folders", nargs="*", help="write-presets: each corner's search or place folder")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "write-presets":
            write_presets(arguments.folders)
        elif arguments.bench == "search":
            search_bench()
        elif arguments.bench == "place":
            place_bench()
        elif arguments.bench == "step":
            step_bench()
        else:
            loop_bench()
    except (spice.SimulationError, measure.MeasureError, RuntimeError, ValueError) as error:
        print(f"{arguments.bench} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
