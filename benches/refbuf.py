"""Reference buffer: delay, edges, skew of ref and refb, clk_ctl and power, with its real loads."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, ".")
from model import measure, spice  # noqa: E402

PERIOD = 5e-9
EDGE = 100e-12
# The buffer gives its settled delay and skew from the first reference edge at every corner, so
# the window starts after that edge and holds three clk_ctl periods, the fewest that
# measure.frequency reads, and its power is a mean over whole periods.
SETTLE = 3e-9
WINDOW = 6 * PERIOD
STOP = SETTLE + WINDOW + 0.5e-9
STEP = 5e-12
CLK_CTL_PINS = 30
CLK_PIN = 3.75e-15  # charge of one sg13g2_dfrbp_1 CLK pin per volt, over a full edge at tt


def following(causes, effects):
    """Time from each cause to the first effect after it."""
    gaps = [effects[effects > cause][0] - cause for cause in causes if np.any(effects > cause)]
    if not gaps:
        raise spice.SimulationError("no edge follows its cause")
    return np.array(gaps)


def nearest(first, second):
    """Signed offset from each edge of first to the nearest edge of second."""
    return np.array([second[np.argmin(np.abs(second - edge))] - edge for edge in first])


def rise_time(time, value, low, high):
    starts = measure.crossings(time, value, low)
    ends = measure.crossings(time, value, high)
    return following(starts, ends)


def loads(vdd):
    """The next stages: injgen and refdel on ref, one flip-flop on refb, the logic on clk_ctl."""
    lines = []
    netlist = Path(spice.header()[1]).read_text().lower()
    if ".subckt injgen" in netlist:
        lines.append("xinjgen vload vss ref low tank_p tank_n injgen")
        lines += [f"vtank_p tank_p 0 {vdd}", f"vtank_n tank_n 0 {vdd}"]
    else:
        lines += [f"xref_load{k} ref_load{k} ref vload vss sg13g2_inv_2" for k in range(2)]
    if ".subckt refdel" in netlist:
        codes = " ".join(["low"] * 10)
        lines.append(f"xrefdel vload vss ref {codes} refd refdel")
    else:
        lines += [f"xref_load{k} ref_load{k} ref vload vss sg13g2_inv_2" for k in range(2, 4)]
    lines.append("xrefb_load refb_q refb_qn low refb low vload vss sg13g2_dfrbp_1")
    lines.append(f"cclk_pins clk_ctl vss {CLK_CTL_PINS * CLK_PIN:g}")
    return lines


def deck(header, netlist, vdd):
    vectors = ["v(ref_in)", "v(ref)", "v(refb)", "v(clk_ctl)", "i(vsupply)"]
    rise = f"{PERIOD / 2 - EDGE:g}"
    lines = [
        "* refbuf bench",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd}",
        f"vload vload 0 {vdd}",
        "vground vss 0 0",
        "vlow low 0 0",
        "",
        "* 200 MHz reference behind 50 ohm",
        f"vref source 0 pulse(0 {vdd} 1n {EDGE:g} {EDGE:g} {rise} {PERIOD:g})",
        "rsource source ref_in 50",
        "",
        "xdut vdd vss ref_in ref refb clk_ctl refbuf",
        "",
        "* loads on their own supply, so that only the charging of their inputs is counted",
        *loads(vdd),
        "",
        ".options method=trap",
        ".control",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        *spice.wrdata_lines("refbuf.dat", vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    header, netlist = spice.header()
    vdd = spice.corner()["vdd"]
    half = vdd / 2

    spice.run(deck(header, netlist, vdd), "refbuf")
    data = spice.read_wrdata(spice.run_folder() / "refbuf.dat", ["ref_in", "ref", "refb", "clk_ctl", "isupply"])
    window = data["time"] > SETTLE
    time = data["time"][window]
    wave = {name: data[name][window] for name in ("ref_in", "ref", "refb", "clk_ctl")}

    ref_rises = measure.crossings(time, wave["ref"], half)
    ref_falls = measure.crossings(time, wave["ref"], half, "fall")
    refb_rises = measure.crossings(time, wave["refb"], half)
    refb_falls = measure.crossings(time, wave["refb"], half, "fall")
    skew = max(abs(np.mean(nearest(ref_rises, refb_falls))), abs(np.mean(nearest(ref_falls, refb_rises))))

    clk_edges = measure.crossings(time, wave["clk_ctl"], half, "both")
    whole = time <= SETTLE + WINDOW
    supply = -np.trapezoid(data["isupply"][window][whole], time[whole]) / (time[whole][-1] - time[whole][0])

    spice.figure("refbuf_delay_ps", 1e12 * np.mean(following(measure.crossings(time, wave["ref_in"], half), ref_rises)))
    spice.figure("ref_rise_ps", 1e12 * np.mean(rise_time(time, wave["ref"], 0.2 * vdd, 0.8 * vdd)))
    spice.figure("refb_skew_ps", 1e12 * skew)
    spice.figure("clk_ctl_mhz", 1e-6 * measure.frequency(time, wave["clk_ctl"], half))
    spice.figure("clk_ctl_delay_ps", 1e12 * np.mean(following(ref_rises, clk_edges)))
    spice.figure("refbuf_power_mw", 1e3 * vdd * supply)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
