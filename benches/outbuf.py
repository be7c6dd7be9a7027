"""Output buffer: duty cycle, delay, edges and power into 50 fF, driven like the tank."""

import sys

import numpy as np

sys.path.insert(0, ".")
from model import measure, spice  # noqa: E402

FREQUENCY = 3.2e9
AMPLITUDE = 0.6
TANK_OHMS = 170
LOAD = "50f"
SETTLE_CYCLES = 12
MEASURE_CYCLES = 24


def edge_time(time, value, low, high, start):
    """Mean 20-80 % rise time after start."""
    first = measure.crossings(time, value, low)
    second = measure.crossings(time, value, high)
    first = first[first > start]
    pairs = [s - f for f in first for s in second[(second > f)][:1]]
    if not pairs:
        raise spice.SimulationError("no complete rising edge")
    return float(np.mean(pairs))


def delay(time, reference, value, level, start):
    """Mean time from each rising zero of reference to the next rising crossing of value."""
    causes = measure.crossings(time, reference, 0.0)
    effects = measure.crossings(time, value, level)
    causes = causes[causes > start]
    gaps = [effects[effects > cause][0] - cause for cause in causes if np.any(effects > cause)]
    return float(np.mean(gaps))


def deck(header, netlist, vdd, stop, step):
    vectors = ["v(inp)", "v(inn)", "v(clk_out)", "i(vsupply)"]
    lines = [
        "* outbuf bench",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* tank swing behind the tank impedance",
        f"vp sp 0 sin({vdd} {AMPLITUDE} {FREQUENCY:g} 0 0 0)",
        f"vn sn 0 sin({vdd} {AMPLITUDE} {FREQUENCY:g} 0 0 180)",
        f"rp sp inp {TANK_OHMS}",
        f"rn sn inn {TANK_OHMS}",
        "",
        "* bias current, from its own supply so that the bias block keeps its power",
        f"vbias supply_bias 0 {vdd}",
        "ibuf supply_bias ibias 50u",
        "",
        "xdut vdd vss inp inn clk_out ibias outbuf",
        f"cload clk_out 0 {LOAD}",
        "",
        ".options method=trap",
        ".control",
        f"tran {step:g} {stop:g} 0 {step:g}",
        *spice.wrdata_lines("outbuf.dat", vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


def main():
    header, netlist = spice.header()
    corner = spice.corner()
    vdd = corner["vdd"]
    period = 1 / FREQUENCY
    start = SETTLE_CYCLES * period
    stop = (SETTLE_CYCLES + MEASURE_CYCLES + 1) * period

    text, vectors = deck(header, netlist, vdd, stop, period / 200)
    spice.run(text, "outbuf")
    data = spice.read_wrdata(spice.run_folder() / "outbuf.dat", ["inp", "inn", "clk_out", "isupply"])
    time, out = data["time"], data["clk_out"]
    window = time > start

    cycles = len(measure.crossings(time[window], out[window], vdd / 2))
    if cycles < 20:
        raise spice.SimulationError(f"only {cycles} clk_out cycles in the window")

    supply = -np.trapezoid(data["isupply"][window], time[window]) / (time[window][-1] - time[window][0])
    spice.figure("duty_pct", measure.duty_cycle(time, out, vdd / 2, start, time[-1]))
    spice.figure("outbuf_delay_ps", 1e12 * delay(time, data["inp"] - data["inn"], out, vdd / 2, start))
    spice.figure("clk_out_rise_ps", 1e12 * edge_time(time, out, 0.2 * vdd, 0.8 * vdd, start))
    spice.figure("outbuf_power_mw", 1e3 * vdd * supply)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
