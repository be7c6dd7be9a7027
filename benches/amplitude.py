#!/usr/bin/env python3
"""Amplitude block bench: the tail DAC into a copy of osc_core's tail diode, and the window comparators on a driven tank."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402
from model.measure import MeasureError, mean_between  # noqa: E402

CODES = (0, 1, 2, 4, 8, 16, 32, 63)
BITS = 6

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
STEP = PERIOD / 32
STOP = 100e-9
WINDOW_CYCLES = 32
TANK_OHM = 150  # about the tank's parallel resistance a side at 3.2 GHz

# swings a side (V) that bracket each trip before it is halved down to about 2 mV
COARSE = (0.145, 0.160, 0.178, 0.195)
HALVINGS = 3
FLAGS = ("swing_lo", "swing_mid", "swing_hi")
DEAD_HIGH = 0.9


def deck(title, header, netlist, vdd, bits, drive, control):
    """Bias feeding the block's floor, the tail into osc_core's tail diode, and the tank nodes."""
    lines = [
        f"* amplitude bench: {title}",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "xbias vdd vss vdd vmid i_osc i_cml i_cp i_buf bias",
        "vfloor i_osc floor 0",
        "xdut vdd vss outp outn floor tail a0 a1 a2 a3 a4 a5 swing_lo swing_mid swing_hi amplitude",
        "",
        "* code bits",
        *[f"va{bit} a{bit} 0 {vdd if bits[bit] else 0}" for bit in range(BITS)],
        "",
        "* osc_core's tail diode behind an ammeter",
        "vtail tail tail_d 0",
        "xtail tail_d tail_d vss vss sg13_lv_nmos w=16u l=0.26u ng=8 m=2",
        "",
        "* tank",
        *drive,
        "",
        ".options method=trap",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** BITS:
        raise MeasureError(f"code {code!r} is not a whole number from 0 to {2 ** BITS - 1}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def tank_drive(vdd, swing):
    """Differential sine about vdd, swing a side, through the tank's resistance."""
    return [
        f"vtankp tankp 0 sin({vdd} {swing:.6g} {FREQUENCY:g})",
        f"vtankn tankn 0 sin({vdd} {-swing:.6g} {FREQUENCY:g})",
        f"rtankp tankp outp {TANK_OHM}",
        f"rtankn tankn outn {TANK_OHM}",
    ]


def dac_figures(currents):
    """Base, mean unit, worst step error (in units) and largest tail current, in amperes.

    currents holds the tail current at codes 0, 1, 2, 4, 8, 16, 32 and 63. Every other code is
    built from the six bit weights, so the step error at each of the 63 transitions is known.
    """
    missing = [code for code in CODES if code not in currents]
    if missing:
        raise MeasureError(f"no tail current at code {', '.join(map(str, missing))}")
    values = {code: float(currents[code]) for code in CODES}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError("a tail current is not finite")
    base, top = values[0], values[2 ** BITS - 1]
    unit = (top - base) / (2 ** BITS - 1)
    if base <= 0 or unit <= 0:
        raise MeasureError(f"base {base:.4g} A and unit {unit:.4g} A must both be positive")
    weights = np.array([values[2 ** bit] - base for bit in range(BITS)])
    tail = np.array([base + weights @ code_bits(code) for code in range(2 ** BITS)])
    steps = np.diff(tail) / unit - 1
    return {"base": base, "unit": unit, "dnl": float(np.max(np.abs(steps))), "max": top}


def flag_mean(time, flag, vdd, stop, cycles=WINDOW_CYCLES, period=PERIOD):
    """Mean of a flag as a fraction of vdd over whole cycles ending at stop."""
    if not vdd > 0:
        raise MeasureError(f"vdd {vdd!r} must be positive")
    mean = mean_between(time, flag, stop - cycles * period, stop) / vdd
    if not -0.05 <= mean <= 1.05:
        raise MeasureError(f"flag mean {mean:.3f} of vdd is outside the rails")
    return mean


def swing_a_side(time, outp, outn, stop, cycles=WINDOW_CYCLES, period=PERIOD):
    """Half the peak-to-peak of outp - outn over whole cycles ending at stop, halved again for one side."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    if difference.shape != time.shape or time.size < 2:
        raise MeasureError(f"{time.size} time samples against {difference.size} tank values")
    inside = (time >= stop - cycles * period) & (time <= stop)
    if inside.sum() < 4 * cycles:
        raise MeasureError(f"{inside.sum()} samples over {cycles} cycles is too few for a swing")
    return float(np.ptp(difference[inside]) / 4)


def bracket(points, name):
    """The two neighbouring swings between which a flag's mean crosses one half, exactly once.

    points is a list of (swing, mean) in any order.
    """
    ordered = sorted(points)
    if len(ordered) < 2 or len({swing for swing, _ in ordered}) != len(ordered):
        raise MeasureError(f"{name}: {len(ordered)} swings, or a swing twice, give no bracket")
    high = [mean > 0.5 for _, mean in ordered]
    changes = [index for index in range(len(ordered) - 1) if high[index] != high[index + 1]]
    if len(changes) != 1:
        raise MeasureError(f"{name} changes {len(changes)} times over swings "
                           f"{', '.join(f'{swing:.4f}' for swing, _ in ordered)}")
    index = changes[0]
    return ordered[index], ordered[index + 1]


def find_trip(read, points, halvings, name):
    """Swing where a flag changes: bracketed from points, then halved.

    read(swing) returns (mean, swing at the pins); points are (source swing, mean, pin swing).
    The trip is the mean of the pin swings at the last bracket's ends.
    """
    pins = {swing: pin for swing, _, pin in points}
    (low, low_mean), (high, high_mean) = bracket([(swing, mean) for swing, mean, _ in points], name)
    for _ in range(halvings):
        middle = (low + high) / 2
        mean, pins[middle] = read(middle)
        if (mean > 0.5) == (low_mean > 0.5):
            low, low_mean = middle, mean
        else:
            high, high_mean = middle, mean
    return (pins[low] + pins[high]) / 2


class Comparators:
    """Runs the block at one fixed swing at a time and keeps every run's flags."""

    def __init__(self, header, netlist, vdd):
        self.header, self.netlist, self.vdd = header, netlist, vdd
        self.runs = {}

    def read(self, swing):
        swing = round(float(swing), 7)
        if swing in self.runs:
            return self.runs[swing]
        name = f"amplitude_swing_{1e3 * swing:.3f}mv".replace(".", "p")
        vectors = ["v(outp)", "v(outn)", *[f"v({flag})" for flag in FLAGS]]
        control = [f"tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}", *spice.wrdata_lines(f"{name}.dat", vectors)]
        text = deck(f"swing {swing:.4f} V a side", self.header, self.netlist, self.vdd, code_bits(0),
                    tank_drive(self.vdd, swing), control)
        spice.run(text, name)
        waves = spice.read_wrdata(spice.run_folder() / f"{name}.dat", vectors)
        means = {flag: flag_mean(waves["time"], waves[f"v({flag})"], self.vdd, STOP) for flag in FLAGS}
        pin = swing_a_side(waves["time"], waves["v(outp)"], waves["v(outn)"], STOP) if swing > 0 else 0.0
        self.runs[swing] = (means, pin)
        return self.runs[swing]

    def trip(self, flag):
        points = [(swing, self.read(swing)[0][flag], self.read(swing)[1]) for swing in COARSE]

        def read(swing):
            means, pin = self.read(swing)
            return means[flag], pin

        return find_trip(read, points, HALVINGS, flag)


def tail_currents(header, netlist, vdd):
    control = []
    for code in CODES:
        control += [f"alter va{bit} dc = {vdd if value else 0}" for bit, value in enumerate(code_bits(code))]
        control += ["op", f"let tail_{code} = i(vtail)", f"print tail_{code}"]
    control += ["let floor_in = i(vfloor)", "print floor_in"]
    text = deck("tail DAC", header, netlist, vdd, code_bits(0), [f"vtankp outp 0 {vdd}", f"vtankn outn 0 {vdd}"],
                control)
    values = spice.measures(spice.run(text, "amplitude_dac"))
    missing = [key for key in [*(f"tail_{code}" for code in CODES), "floor_in"] if key not in values]
    if missing:
        raise spice.SimulationError(f"amplitude_dac: no value for {', '.join(missing)}")
    return {code: values[f"tail_{code}"] for code in CODES}, values["floor_in"]


def main():
    header, netlist = spice.header()
    vdd = spice.corner()["vdd"]

    currents, floor = tail_currents(header, netlist, vdd)
    dac = dac_figures(currents)
    spice.figure("amp_floor_ua", 1e6 * floor)
    spice.figure("amp_base_ua", 1e6 * dac["base"])
    spice.figure("amp_unit_ua", 1e6 * dac["unit"])
    spice.figure("amp_dnl_lsb", dac["dnl"])
    spice.figure("amp_tail_max_ua", 1e6 * dac["max"])

    comparators = Comparators(header, netlist, vdd)
    dead, _ = comparators.read(0.0)
    trips = {flag: comparators.trip(flag) for flag in FLAGS}
    spice.figure("dead_lo", 1 if dead["swing_lo"] >= DEAD_HIGH else 0)
    spice.figure("trip_lo_v", trips["swing_lo"])
    spice.figure("trip_mid_v", trips["swing_mid"])
    spice.figure("trip_hi_v", trips["swing_hi"])
    spice.figure("trip_mid_lo_v", trips["swing_mid"] - trips["swing_lo"])
    spice.figure("trip_hi_mid_v", trips["swing_hi"] - trips["swing_mid"])
    spice.figure("trip_window_v", trips["swing_hi"] - trips["swing_lo"])
    spice.figure("comparator_runs", len(comparators.runs))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"amplitude bench: {error}", file=sys.stderr)
        sys.exit(1)
