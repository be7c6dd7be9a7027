#!/usr/bin/env python3
"""Divider chain bench: div_cml, div_tspc and div_static driven at the tank's least swing."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402
from model.measure import MeasureError, carrier_capacitance, crossings, divides_by  # noqa: E402

# The tank's parallel resistance is Q w L, about 330 ohm across it at 3.2 GHz, so 170 ohm a side.
TANK_OHM = 170
BENCH_CURRENT = 50e-6
NOMINAL_GHZ = 3.2

# Drive, the least swing a side that the whole tank gives at each corner, is osc_tune's swing_min_v
# rounded down to the mV: the least over every band in the runs near either compliance end and at
# vmid, with the amplitude DAC at calibration's code for the band. The count is also taken at the
# ends of the tank's range at that corner, osc_tune's cover_low_ghz and cover_high_ghz widened by
# 2 % and rounded outwards to 10 MHz, because the band search counts div32 in every band. Both
# come from the same osc_tune runs (schematic, make corner-tables, doc/runs/corner-tables.txt).
#
# | corner | swing_min_v (V a side) | drive (V a side) | where it is least | osc_tune cover (GHz) | counted at (GHz) |
# |---|---|---|---|---|---|
# | tt | 0.1633 | 0.163 | band 0, vctl 0.28 V | 2.974 to 3.545 | 2.91 and 3.62 |
# | ss | 0.1641 | 0.164 | band 2, vctl 0.28 V | 2.903 to 3.487 | 2.84 and 3.56 |
# | sc | 0.1569 | 0.156 | band 1, vctl 0.27 V | 2.918 to 3.495 | 2.85 and 3.57 |
# | ff | 0.1636 | 0.163 | band 0, vctl 0.28 V | 3.031 to 3.584 | 2.97 and 3.66 |
# | fh | 0.1704 | 0.170 | band 6, vctl 0.28 V | 3.027 to 3.564 | 2.96 and 3.64 |
DRIVE = {"tt": 0.163, "ss": 0.164, "ff": 0.163, "sc": 0.156, "fh": 0.170}
RANGE_GHZ = {"tt": (2.91, 3.62), "ss": (2.84, 3.56), "ff": (2.97, 3.66), "sc": (2.85, 3.57), "fh": (2.96, 3.64)}
# The chain starts from rest in every run. At sc div_cml takes up to about 10 ns to start and
# div16's delay settles a few ns later, so the edges are judged from 16 ns on.
SETTLE_NS = 16
# The 3.2 GHz window holds two div32 rising edges at any phase, the range windows two of each edge.
WINDOW_NS = {True: 21, False: 14}
SUPPLIES = {"cml": "vddcml", "tspc": "vddtspc", "static": "vddstatic"}
VECTORS = ["v(inp)", "v(inn)", "v(xcml.sp)", "v(xcml.sn)", "v(xcml.mp)", "v(xcml.mn)", "v(clk1g6)", "v(clk800)",
           "v(div16)", "v(div32)", "i(vtankp)"]


def latest_before(reference, edges):
    """For each edge, the last reference edge at or before it (NaN when there is none)."""
    position = np.searchsorted(reference, edges, side="right") - 1
    found = reference[np.clip(position, 0, None)]
    return np.where((position >= 0) & np.isfinite(edges), found, np.nan)


def trace_back(stages, edges):
    """Step back from edges through each stage's triggering edges, from the last stage to the first.

    The triggering edge is the last input edge before the output edge, which holds while each
    stage's delay is shorter than the time between its input edges.
    """
    for reference in reversed(stages):
        edges = latest_before(reference, edges)
    return edges


def delay(stages, edges):
    return float(np.nanmean(edges - trace_back(stages, edges)))


def mean_frequency(edges):
    """Inverse slope of the least-squares line through the edge times."""
    return 1 / np.polyfit(np.arange(len(edges)), edges, 1)[0]


def divides(found, frequency):
    """True when div16 and div32 count exactly 16 and 32 input periods.

    Rising div16 edges must lie 16 periods apart within a tenth of one. div32 is judged on both
    edges, 16 periods apart within half of one, so that a short window still holds two of them.
    """
    return divides_by(found["div16"], frequency, 16) and divides_by(found["div32_both"], frequency, 16, 0.5)


def latch_swing(time, positive, negative, period):
    """Differential peak of a latch, half the peak-to-peak of positive - negative in each whole period, averaged.

    With both sides alike this is the peak-to-peak swing of one side, I x R of a latch that steers its
    whole tail.
    """
    time, positive, negative = (np.asarray(values, dtype=float) for values in (time, positive, negative))
    if not time.ndim == positive.ndim == negative.ndim == 1 or not time.size == positive.size == negative.size:
        raise MeasureError("time and both sides must be series of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise MeasureError("the latch record holds values that are not finite")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    if not period > 0:
        raise MeasureError(f"period {period} is not positive")
    difference = positive - negative
    count = int((time[-1] - time[0]) // period)
    if count < 2:
        raise MeasureError(f"the record holds {count} whole periods, fewer than 2")
    peaks = []
    for index in range(count):
        start = time[0] + index * period
        inside = difference[(time >= start) & (time < start + period)]
        if inside.size < 4:
            raise MeasureError(f"period {index} holds {inside.size} samples, too few for a swing")
        peaks.append((inside.max() - inside.min()) / 2)
    return float(np.mean(peaks))


def latch_swings(waves, frequency):
    """Swing of the master and the slave at half the tank's frequency, and the least of the two."""
    swings = {}
    for latch, (positive, negative) in {"master": ("mp", "mn"), "slave": ("sp", "sn")}.items():
        swings[latch] = latch_swing(waves["time"], waves[f"v(xcml.{positive})"], waves[f"v(xcml.{negative})"],
                                    2 / frequency)
    swings["latch"] = min(swings["master"], swings["slave"])
    return swings


def bias_lines(netlist):
    if ".subckt bias " in netlist.lower():
        return """
* bias block, unused outputs into kit diodes
xbias vddbias 0 vddbias vmid i_osc tail i_cp i_buf bias
xdosc i_osc i_osc 0 0 sg13_lv_nmos w=2u l=1u
xdcp i_cp i_cp 0 0 sg13_lv_nmos w=2u l=1u
xdbuf i_buf i_buf 0 0 sg13_lv_nmos w=2u l=1u
"""
    return f"""
* bench current through a kit PMOS mirror
iref pref 0 {BENCH_CURRENT}
xmref pref pref vddbias vddbias sg13_lv_pmos w=4u l=1u
xmout tail pref vddbias vddbias sg13_lv_pmos w=4u l=1u
"""


# The real detector's six flip-flops more than double a run, for a load on div16 that these two
# gates exceed, so every run counts against the heavier estimate.
DETECTOR = """
* detector estimate, StrongARM input pair gates
xmsa1 0 div16 0 0 sg13_lv_nmos w=2u l=0.13u
xmsa2 0 div16 0 0 sg13_lv_nmos w=2u l=0.13u
cw_div16 div16 0 5f  ; route to the detector, estimate
"""


def case_name(frequency_ghz, amplitude):
    return f"dividers_{round(frequency_ghz * 1000)}mhz_{round(amplitude * 1000)}mv"


def deck(frequency_ghz, amplitude, nominal, header, netlist):
    cells = Path(netlist).read_text()
    frequency = frequency_ghz * 1e9
    period = 1 / frequency
    stop = (SETTLE_NS + WINDOW_NS[nominal]) * 1e-9
    data = f"{case_name(frequency_ghz, amplitude)}.data"
    lines = [
        f"* dividers bench at {frequency_ghz} GHz, {amplitude * 1000:.0f} mV a side",
        f".include {header}",
        f".include {netlist}",
        ".options method=trap",
        "",
        "* supplies, one a block",
        "vvddcml vddcml 0 {vdd}",
        "vvddtspc vddtspc 0 {vdd}",
        "vvddstatic vddstatic 0 {vdd}",
        "vvddbias vddbias 0 {vdd}",
        "vvddload vddload 0 {vdd}",
        "",
        "* tank at vdd, through its impedance",
        f"vtankp tankp 0 sin({{vdd}} {amplitude} {frequency} 0 0 0)",
        f"vtankn tankn 0 sin({{vdd}} {amplitude} {frequency} 0 0 180)",
        f"rtankp tankp inp {TANK_OHM}",
        f"rtankn tankn inn {TANK_OHM}",
        bias_lines(cells),
        "* divider chain",
        "xcml vddcml 0 inp inn tail clk1g6 div_cml",
        "xtspc vddtspc 0 clk1g6 clk800 div_tspc",
        "xstatic vddstatic 0 clk800 div16 div32 div_static",
        DETECTOR,
        "* band counter estimate: two kit clock pins",
        "xtie tiehi vddload 0 sg13g2_tiehi",
        "xcount1 count1 count1b div32 count1b tiehi vddload 0 sg13g2_dfrbp_1",
        "xcount2 count2 count2b div32 count2b tiehi vddload 0 sg13g2_dfrbp_1",
        "",
        f".tran {period / 50:.4g} {stop:.4g} 0 {period / 50:.4g}",
        "",
        ".control",
        "run",
    ]
    start = SETTLE_NS * 1e-9
    for block, supply in SUPPLIES.items():
        lines.append(f"meas tran i_{block} avg i(v{supply}) from={start:.4g} to={stop:.4g}")
    lines += spice.wrdata_lines(data, VECTORS)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), data


def simulate(frequency_ghz, amplitude, nominal, header, netlist):
    text, data = deck(frequency_ghz, amplitude, nominal, header, netlist)
    log = spice.run(text, case_name(frequency_ghz, amplitude))
    folder = spice.run_folder()
    waves = spice.read_wrdata(folder / data, VECTORS)
    start = SETTLE_NS * 1e-9
    window = waves["time"] >= start
    waves = {key: value[window] for key, value in waves.items()}
    return waves, spice.measures(log)


def edges(waves, vdd):
    time = waves["time"]
    return {
        "zero": crossings(time, waves["v(inp)"] - waves["v(inn)"], 0.0),
        "slave": crossings(time, waves["v(xcml.sp)"] - waves["v(xcml.sn)"], 0.0, "both"),
        "clk1g6": crossings(time, waves["v(clk1g6)"], vdd / 2),
        "clk800": crossings(time, waves["v(clk800)"], vdd / 2),
        "div16": crossings(time, waves["v(div16)"], vdd / 2),
        "div32": crossings(time, waves["v(div32)"], vdd / 2),
        "div32_both": crossings(time, waves["v(div32)"], vdd / 2, "both"),
    }


def main():
    header, netlist = spice.header()
    corner = spice.corner()
    vdd = corner["vdd"]
    if corner["name"] not in DRIVE:
        raise spice.SimulationError(f"no tank swing is known for corner {corner['name']}")
    amplitude = DRIVE[corner["name"]]
    spice.figure("drive_mv", amplitude * 1e3)

    # count at the least swing
    frequency = NOMINAL_GHZ * 1e9
    waves, measured = simulate(NOMINAL_GHZ, amplitude, True, header, netlist)
    found = edges(waves, vdd)
    ratio16 = divides_by(found["div16"], frequency, 16)
    ratio32 = divides_by(found["div32"], frequency, 32)
    spice.figure("ratio16_ok", int(ratio16))
    spice.figure("ratio32_ok", int(ratio32))
    # A chain that does not divide has no delays to trace. Its power, load and range counts are
    # still read, and the bench fails after printing them.
    divided = ratio16 and ratio32
    if divided:
        # div_delay_ps is the time from the rising zero crossing of v(inp) - v(inn) at the div_cml pins to
        # the div16 rising edge at vdd/2 that it causes. From each div16 edge we step back to the last
        # clk800 rising edge, the last clk1g6 rising edge, the last zero crossing of the slave latch
        # (xcml.sp - xcml.sn, either way), and the last rising zero crossing of the tank. It can exceed
        # a tank period, which is why the trace passes through the slave latch.
        tank, slave = found["zero"], found["slave"]
        spice.figure("div_delay_ps", 1e12 * delay([tank, slave, found["clk1g6"], found["clk800"]], found["div16"]))
        spice.figure("div_cml_delay_ps", 1e12 * delay([tank, slave], found["clk1g6"]))
        spice.figure("div_tspc_delay_ps", 1e12 * delay([found["clk1g6"]], found["clk800"]))
        spice.figure("div_static_delay_ps", 1e12 * delay([found["clk800"]], found["div16"]))
        spice.figure("div16_mhz", 1e-6 * mean_frequency(found["div16"]))
        spice.figure("div32_mhz", 1e-6 * mean_frequency(found["div32"]))

    # power
    # The 50 uA into the tail pin comes from the bias block's supply and is counted there.
    total = 0.0
    for block in SUPPLIES:
        power = -1e3 * vdd * measured[f"i_{block}"]
        total += power
        spice.figure(f"div_{block}_power_mw", power)
    spice.figure("div_power_mw", total)

    # latch swings
    for name, swing in latch_swings(waves, frequency).items():
        spice.figure(f"div_{name}_swing_mv", 1e3 * swing)

    # tank loading
    time = waves["time"]
    capacitance = carrier_capacitance(time, -waves["i(vtankp)"], waves["v(inp)"], frequency)
    spice.figure("div_cml_cin_ff", 1e15 * capacitance)

    # count at the ends of the tank's range, same swing
    for end, frequency_ghz in zip(("low", "high"), RANGE_GHZ[corner["name"]]):
        waves, _ = simulate(frequency_ghz, amplitude, False, header, netlist)
        spice.figure(f"count_{end}_ghz", frequency_ghz)
        spice.figure(f"count_{end}_ok", int(divides(edges(waves, vdd), frequency_ghz * 1e9)))
    if not divided:
        raise spice.SimulationError(f"chain does not divide at {NOMINAL_GHZ} GHz and {amplitude * 1e3:.0f} mV a side")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
