#!/usr/bin/env python3
"""Tuning curves of the tank over every band code and the varactor range, loaded by its next stages."""

import csv
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import amplitude_code, spice  # noqa: E402
from model.measure import MeasureError, crossings, mean_between  # noqa: E402

ROOT = Path.cwd()
CODES = range(8)
OUT_PERIOD = 5e-9 / 16
STEP = OUT_PERIOD / 50
STOP = 8.5e-9
SETTLE = 4.5e-9

# Every run holds the band's calibrated amplitude code and starts near the target swing, with the
# coil current of a zero crossing set by the kick through the coil's series resistance. The core
# adds about a fifth in the first cycle, so the kick is scaled down to avoid an overshoot.
SWING = amplitude_code.WINDOW_V[1]
KICK_SCALE = 0.8
DAC_BITS = 6

# Short runs of the chosen band near 3.2 GHz, at the corner and at its other temperature end.
# The curve through three runs misses the varactor's knee by up to 0.1 V, so the answer comes
# from runs that land near it.
LOCAL_STOP = 6e-9
LOCAL_SETTLE = 2.5e-9
NEAR = 0.12

# Two runs of a secant stay at least 30 mV apart. A short run reads about 1 MHz below a sweep run
# at the same vctl, because its swing is still settling, and at sc two runs 0.7 mV apart gave a
# falling secant.
SPAN = 0.03

# band choice, as ctrl makes it
TARGET = 3.2e9
WINDOW = (10 / 24, 14 / 24)
SEARCH_BITS = (4, 2, 1)
REFINES = 2

# Each corner's process is also run at its other temperature end, tt at both, with the amplitude
# codes calibrated there.
OPPOSITE = {"tt": ((-40, "cold"), (105, "hot")), "ss": ((-40, "cold"),), "sc": ((105, "hot"),),
            "ff": ((105, "hot"),), "fh": ((-40, "cold"),)}
DRIFT = 0.15 / 145
LOADS = ("div_cml", "outbuf", "injgen")
STRESS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# The curve is smooth and monotonic, so both ends and the middle of the compliance range are enough.
# The ends start 35 mV outside it, because the varactor moves vctl once the tank swings, and the
# figures are interpolated at the ends from the measured means.
COMPLIANCE = 0.3
OUTSIDE = 0.035
EXTRAPOLATE = 0.03

# stand-ins for next stages not yet in the netlist
STAND_IN = {
    "div_cml": """* stand-in for div_cml: clock pairs of both latches, AC-coupled as in a CML divider
.subckt div_cml_standin vdd vss inp inn tail clk1g6
XCp inp ckp cap_cmim w=10u l=10u
XCn inn ckn cap_cmim w=10u l=10u
XMd tail tail vss vss sg13_lv_nmos w=4u l=0.26u ng=2
XRp tail ckp vss rppd w=0.5u l=40u
XRn tail ckn vss rppd w=0.5u l=40u
XM1 da ckp ta vss sg13_lv_nmos w=16u l=0.13u ng=8
XM2 db ckn ta vss sg13_lv_nmos w=16u l=0.13u ng=8
XMt ta tail vss vss sg13_lv_nmos w=4u l=0.26u ng=2 m=16
XRa vdd da vss rppd w=1u l=3.6u
XRb vdd db vss rppd w=1u l=3.6u
.ends div_cml_standin
""",
    "outbuf": """* stand-in for outbuf: the three pairs of its earlier version, whose tank load it keeps within 1 fF
.subckt outbuf_standin vdd vss inp inn clk_out i_buf
XMb i_buf i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt1 tail1 i_buf vss vss sg13_lv_nmos w=2u l=0.5u m=8
XM1 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2 m=16
XM2 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2 m=16
XR1p vdd p1 vss rppd w=1u l=5u
XR1n vdd n1 vss rppd w=1u l=5u
XMt2 tail2 i_buf vss vss sg13_lv_nmos w=2u l=0.5u m=6
XM3 n2 p1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2 m=8
XM4 p2 n1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2 m=8
XR2p vdd p2 vss rppd w=1u l=6u
XR2n vdd n2 vss rppd w=1u l=6u
XMt3 tail3 i_buf vss vss sg13_lv_nmos w=2u l=0.5u m=6
XM5 n3 p2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2 m=8
XM6 p3 n2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2 m=8
XR3p vdd p3 vss rppd w=1u l=8u
XR3n vdd n3 vss rppd w=1u l=8u
.ends outbuf_standin
""",
    "injgen": """* stand-in for injgen with inj_en low: the PMOS injection switch held off
.subckt injgen_standin vdd vss ref inj_en outp outn
XMs outp vdd outn vdd sg13_lv_pmos w=20u l=0.13u ng=10
.ends injgen_standin
""",
}


def parse(text):
    """Subcircuits of a netlist as {name: (ports, [(instance, nodes, model)])}."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head.startswith(".ends"):
            current = None
        elif current and head.startswith("x"):
            tokens = [w.lower() for w in words[1:] if "=" not in w]
            subckts[current][1].append((head, tokens[:-1], tokens[-1]))
    return subckts


def flatten(subckts, name, prefix, netmap, leaves):
    for instance, nodes, model in subckts[name][1]:
        mapped = [netmap.get(n, n if n == "0" else prefix + n) for n in nodes]
        if model in subckts:
            ports = subckts[model][0]
            flatten(subckts, model, f"{prefix}{instance}.", dict(zip(ports, mapped)), leaves)
        else:
            leaves.append((prefix + instance, mapped, model))


def tank_devices(subckts, top):
    """1.2 V devices on the tank: all of the oscillator's, and the loads' devices on or one capacitor off the tank."""
    leaves = []
    flatten(subckts, top, "", {}, leaves)
    tank = {"outp", "outn"}
    chosen = []
    groups = {}
    for leaf in leaves:
        groups.setdefault(leaf[0].split(".")[0], []).append(leaf)
    for group, members in groups.items():
        if group == "xosc":
            chosen += [m for m in members if m[2] in STRESS_MODELS]
            continue
        if group == "xcp":
            continue
        reach = set(tank)
        for _, nodes, model in members:
            if model == "cap_cmim" and set(nodes) & tank:
                reach |= set(nodes)
        chosen += [m for m in members if m[2] in STRESS_MODELS and set(m[1]) & reach]
    return chosen


def bench_current(temp):
    # Constant-gm current goes as 1/(mu R^2), with mu as T^-1.5, about 70 uA at -40 C and 140 uA at 105 C.
    return 100e-6 * ((temp + 273.15) / 300.15) ** 1.5


def netlist_blocks(netlist_text):
    """Blocks in the netlist that hold kit devices, so a placeholder counts as absent."""
    present = set()
    for name, (_, instances) in parse(netlist_text).items():
        if any(model.startswith("sg13_") or model == "cap_cmim" for _, _, model in instances):
            present.add(name)
    return present


def load_name(load, present):
    return load if load in present else f"{load}_standin"


def dac_code(name, band, end=None):
    """Calibrated amplitude code of a band, at the corner's own temperature or at end ("cold", "hot")."""
    try:
        return amplitude_code.code(name, band, end)
    except KeyError as error:
        raise spice.SimulationError(f"no amplitude code: {error}") from None


def estimated_bands(key, bands):
    """Bands of bands whose code at key the table still marks as an estimate rather than a run."""
    marked = getattr(amplitude_code, "PROVISIONAL", {}).get(key, ())
    return sorted(set(bands) & set(marked))


def code_levels(vdd, value, bits):
    """Levels of the bits of value, least significant first."""
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << bits:
        raise spice.SimulationError(f"code {value!r} does not fit in {bits} bits")
    return [vdd if value >> bit & 1 else 0 for bit in range(bits)]


def band_lines(vdd, band, dac=None):
    """Control lines that set the band code and, where the amplitude block is in the deck, its DAC code."""
    lines = [f"alter vb{bit} dc = {level}" for bit, level in enumerate(code_levels(vdd, band, 3))]
    if dac is not None:
        lines += [f"alter va{bit} dc = {level}" for bit, level in enumerate(code_levels(vdd, dac, DAC_BITS))]
    return lines


def deck_body(corner, netlist, present, inj_en="0", pump="0 0 0 0", band=0, end=None):
    """The tank, its loads and the pump that holds vctl, for decks of this bench and others.

    vctl is set by the source vctlsrc through the pump's own precharge path, which holds the loop
    capacitor during the operating point and lets go 40 ps into a transient. From then on vctl
    floats on the loop capacitor, as in the loop with the pump idle. pump names the nodes of up,
    dn, ifine and prop, all low by default. The band sources vb0 to vb2 and the amplitude code
    sources va0 to va5 start at band and its calibrated code, and band_lines moves them.
    """
    vdd = corner["vdd"]
    div, buf, inj = (load_name(load, present) for load in LOADS)
    lines = [f".include {netlist}", f".include {ROOT / 'blocks' / 'osc.spice'}"]

    # cp and amplitude are never drawn, so a bench whose cell list leaves them out reads them from blocks/
    amplitude = "amplitude" in present or (ROOT / "blocks" / "amplitude.spice").is_file()
    for block in ("cp", "amplitude") if amplitude else ("cp",):
        if block not in present:
            lines.append(f".include {ROOT / 'blocks' / (block + '.spice')}")
    lines += [STAND_IN[load] for load in LOADS if load not in present]
    lines += [
        ".options method=trap",
        "",
        "* supplies, the tank's own through vmeas",
        f"vsup vdd 0 {vdd}",
        "vmeas vdd vdd_osc 0",
        "",
        "* band code",
        *[f"vb{bit} b{bit} 0 {level}" for bit, level in enumerate(code_levels(vdd, band, 3))],
        "",
        "* pump, precharged to vctlsrc and released",
        "vctlsrc vset 0 0.6",
        "rset vset vset_cp 10k",
        f"vpre pre_src 0 pwl(0 {vdd} 20p {vdd} 40p 0)",
        "rpre pre_src pre 50",
        f"xcp vdd 0 {pump} pre vset_cp i_cp vctl win_lo win_hi edge cp",
        "cwin_lo win_lo 0 2f",
        "cwin_hi win_hi 0 2f",
        "cedge edge 0 2f",
        "",
    ]
    if "bias" in present:
        lines += [
            "* bias block feeds every consumer",
            "xbias vdd 0 vdd vmid i_osc i_cml i_cp i_buf bias",
        ]
    else:
        current = bench_current(corner["temp"])
        lines += [
            f"* bench currents through a kit PMOS mirror, {current * 1e6:.1f} uA for the tank",
            f"iref pref 0 {current:.4g}",
            "xmpr pref pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=4",
            "xmpo i_osc pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=4",
            "xmpc i_cml pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=2",
            "xmpb i_buf pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=2",
            "xmpp i_cp pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1",
        ]
    ref_period = 5e-9
    if amplitude:
        levels = code_levels(vdd, dac_code(corner["name"], band, end), DAC_BITS)
        lines += [
            "",
            "* amplitude DAC at the band's calibrated code, flags into ctrl's synchronisers",
            *[f"va{bit} a{bit} 0 {level}" for bit, level in enumerate(levels)],
            "xamp vdd 0 outp outn i_osc tail a0 a1 a2 a3 a4 a5 swing_lo swing_mid swing_hi amplitude",
            "cswing_lo swing_lo 0 2f",
            "cswing_mid swing_mid 0 2f",
            "cswing_hi swing_hi 0 2f",
        ]
    lines += [
        "",
        "* tank and its loads",
        f"xosc vdd_osc 0 outp outn vctl {'tail' if amplitude else 'i_osc'} b0 b1 b2 osc",
        f"xdiv vdd 0 outp outn i_cml clk1g6 {div}",
        "cdivload clk1g6 0 10f",
        f"xbuf vdd 0 outp outn clk_out i_buf {buf}",
        "cbufload clk_out 0 50f",
        f"vref refs 0 pulse(0 {vdd} 1n 100p 100p {ref_period / 2 - 100e-12:.4g} {ref_period:.4g})",
        "rref refs ref 50",
        f"xinj vdd 0 ref {inj_en} outp outn {inj}",
        "cw_outp outp 0 25f",
        "cw_outn outn 0 25f",
    ]
    return lines


def start_kick(corner):
    """Differential half-kick that starts the tank near the target swing."""
    return KICK_SCALE * SWING / corner["coil_q"]


def start_lines(vdd, kick):
    """.ic lines that start the tank kick off balance, which leaves a few mA in the coil."""
    return [f".ic v(outp)={vdd + kick:.4f} v(outn)={vdd - kick:.4f}"]


def code_runs(code, levels, vectors, folder, vdd, dac=None, stop=STOP, tag=""):
    """Control lines that run the tank at one band code for each starting level of vctl."""
    lines = band_lines(vdd, code, dac)
    for index, level in enumerate(levels):
        lines += [
            f"alter vctlsrc dc = {level:.4f}",
            f"tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}",
            *spice.wrdata_lines(folder / f"tune{tag}_c{code}_p{index}.dat", vectors),
            "destroy all",
        ]
    return lines


def code_deck(title, body, codes, levels, vectors, folder, kick, stop=STOP, header=None, end=None, tag=""):
    """One deck that runs the tank at each band code and starting level of vctl.

    The amplitude code follows the band, from the table at the corner's own temperature or at end.
    """
    joined = "\n".join(body)
    vdd = float(re.search(r"vsup vdd 0 (\S+)", joined).group(1))
    amplitude = re.search(r"^xamp ", joined, re.M) is not None
    name = spice.corner()["name"]
    control = [".control", "save " + " ".join(vectors)]
    for code in np.atleast_1d(codes):
        dac = dac_code(name, int(code), end) if amplitude else None
        control += code_runs(int(code), levels, vectors, folder, vdd, dac, stop, tag)
    control.append(".endc")
    return "\n".join([title, f".include {header or spice.header()[0]}", *body, *start_lines(vdd, kick),
                      *control, ".end", ""])


def header_at(header, temp, folder):
    """A copy of the corner's header at another temperature."""
    text = Path(header).read_text()
    if len(re.findall(r"^\.temp\s", text, re.M)) != 1:
        raise spice.SimulationError(f"{header} does not set .temp exactly once")
    path = Path(folder) / f"header_{temp:g}c.spice"
    path.write_text(re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M))
    return path


def check_temperature(log, temp):
    """Every analysis in an ngspice log ran at temp."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not found or any(abs(value - temp) > 1e-6 for value in found):
        raise spice.SimulationError(f"ngspice ran at {sorted(set(found))} C, not {temp:g} C")


def cycle_window(time, diff, start):
    """First and last rising zero crossings of the differential output after start."""
    keep = np.concatenate(([True], np.diff(time) > 0))
    edges = crossings(time[keep], diff[keep], 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 10:
        raise spice.SimulationError(f"{edges.size} rising crossings after {start * 1e9:.1f} ns: no oscillation")
    return edges


def frequency(time, diff, start):
    """Mean frequency over the whole cycles after start."""
    edges = cycle_window(time, diff, start)
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_swings(time, diff, edges):
    """Half the differential peak-to-peak (the swing a side) of each whole cycle between rising crossings."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.shape != diff.shape or edges.size < 2 or not np.all(np.isfinite(diff)):
        raise MeasureError(f"{time.size} samples against {diff.size} values and {edges.size} crossings")
    if edges[0] < time[0] or edges[-1] > time[-1] or np.any(np.diff(edges) <= 0):
        raise MeasureError("the crossings do not rise inside the record")
    swings = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time < last)
        if np.count_nonzero(inside) < 8:
            raise MeasureError(f"{np.count_nonzero(inside)} samples in the cycle at {first:.4g} s")
        swings.append(np.ptp(diff[inside]) / 4)
    return np.array(swings)


def swing_drift_pct(swings):
    """Change of the mean swing from the first half of the cycles to the second, in % of the whole mean."""
    swings = np.asarray(swings, dtype=float)
    if swings.ndim != 1 or swings.size < 4 or not np.all(np.isfinite(swings)) or np.any(swings <= 0):
        raise MeasureError(f"{swings.size} cycle swings, need four or more positive ones")
    half = swings.size // 2
    return float(100 * (np.mean(swings[-half:]) - np.mean(swings[:half])) / np.mean(swings))


def curve_points(vctl, freq, least):
    """vctl and frequency of one code's runs as float arrays, at least least of them."""
    vctl = np.asarray(vctl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctl.ndim != 1 or vctl.size < least or vctl.size != freq.size:
        raise MeasureError(f"{vctl.size} vctl values against {freq.size} frequencies")
    if not (np.all(np.isfinite(vctl)) and np.all(np.isfinite(freq))):
        raise MeasureError("vctl or frequency holds values that are not finite")
    return vctl, freq


def range_ends(vctl, freq, low, high, reach=EXTRAPOLATE):
    """Least and greatest frequency of one code over vctl from low to high.

    vctl and freq are the measured means of the runs. The ends are interpolated between runs,
    or extrapolated by at most reach beyond the outermost run.
    """
    vctl, freq = curve_points(vctl, freq, 2)
    if not low < high:
        raise MeasureError(f"the range {low} to {high} V is empty")
    order = np.argsort(vctl)
    vctl, freq = vctl[order], freq[order]
    if np.any(np.diff(vctl) <= 0):
        raise MeasureError("two runs ended at the same vctl")
    if vctl[0] > low + reach or vctl[-1] < high - reach:
        raise MeasureError(f"runs span {vctl[0]:.3f} to {vctl[-1]:.3f} V, short of {low:.3f} to {high:.3f} V")

    def at(point):
        index = np.clip(np.searchsorted(vctl, point), 1, vctl.size - 1)
        x0, x1, f0, f1 = vctl[index - 1], vctl[index], freq[index - 1], freq[index]
        return f0 + (f1 - f0) * (point - x0) / (x1 - x0)

    inside = freq[(vctl > low) & (vctl < high)]
    values = np.concatenate(([at(low), at(high)], inside))
    return float(values.min()), float(values.max())


def overlap_pct(low, high):
    """Least overlap of adjacent codes, (f_hi(c+1) - f_lo(c)) over the narrower width, by code order."""
    codes = sorted(low)
    if len(codes) < 2 or sorted(high) != codes:
        raise MeasureError("overlap needs the ends of at least two codes")
    width = {c: high[c] - low[c] for c in codes}
    if min(width.values()) <= 0:
        raise MeasureError("a code has no tuning width")
    return min((high[c + 1] - low[c]) / min(width[c], width[c + 1]) * 100 for c in codes if c + 1 in high)


def tuning_curve(vctl, freq):
    """Monotone cubic through the runs of one code, frequency against vctl.

    A quadratic through three runs dips at the low end, where the varactor flattens out.
    """
    vctl, freq = curve_points(vctl, freq, 3)
    order = np.argsort(vctl)
    vctl, freq = vctl[order], freq[order]
    if np.any(np.diff(vctl) <= 0):
        raise MeasureError("two runs ended at the same vctl")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise with vctl over the runs")
    return PchipInterpolator(vctl, freq, extrapolate=False)


def vctl_for(curve, target):
    """vctl at which a tuning curve runs at target, -inf below its span and +inf above it."""
    first, last = curve.x[0], curve.x[-1]
    if target < curve(first):
        return -np.inf
    if target > curve(last):
        return np.inf
    return float(brentq(lambda vctl: curve(vctl) - target, first, last, xtol=1e-7))


def chosen_band(curves, vdd, target=TARGET):
    """Band that ctrl settles in: SEARCH with vctl at vmid, then REFINE on the window flags.

    A try keeps its bit when the trial runs faster than target. TRACK takes vctl to where the
    band runs at target, or to a compliance end, and REFINE steps the band up on win_lo and down
    on win_hi, at most twice. None if ctrl would give up with CAL_FAIL.
    """
    if sorted(curves) != list(CODES):
        raise MeasureError(f"band choice needs codes 0 to 7, not {sorted(curves)}")
    band = 0
    for bit in SEARCH_BITS:
        trial = band | bit
        if curves[trial](vdd / 2) > target:
            band = trial
    for _ in range(REFINES):
        vctl = vctl_for(curves[band], target)
        if vctl < WINDOW[0] * vdd:
            if band == max(CODES):
                return None
            band += 1
        elif vctl > WINDOW[1] * vdd:
            if band == min(CODES):
                return None
            band -= 1
        else:
            break
    return band


def retarget(curve, vctl, freq, target=TARGET):
    """vctl for target from one run near it, along the slope of a tuning curve at the same frequency.

    A temperature step mostly moves the varactor's threshold, so the curve at the other end is
    close to this one shifted along vctl, and its slope at target equals this one's there.
    """
    if not (np.isfinite(vctl) and np.isfinite(freq)):
        raise MeasureError("the run's vctl or frequency is not finite")
    where = vctl_for(curve, target)
    if not np.isfinite(where):
        raise MeasureError(f"the tuning curve does not reach {target / 1e9:.3f} GHz")
    slope = curve.derivative()(where)
    return float(vctl + (target - freq) / slope)


def secant(points, target=TARGET):
    """vctl for target on the line through two runs, as (vctl, frequency)."""
    if len(points) != 2:
        raise MeasureError(f"{len(points)} runs for a secant")
    (v1, f1), (v2, f2) = points
    if not all(np.isfinite([v1, f1, v2, f2])):
        raise MeasureError("a run's vctl or frequency is not finite")
    if v1 == v2 or (f2 - f1) / (v2 - v1) <= 0:
        raise MeasureError("the two runs do not show frequency rising with vctl")
    return float(v1 + (target - f1) * (v2 - v1) / (f2 - f1))


def across_runs(first, known, target=TARGET):
    """Runs of known, as (vctl, frequency), on the far side of target from first and SPAN to NEAR from it in vctl."""
    return [point for point in known if (point[1] - target) * (first[1] - target) <= 0
            and SPAN <= abs(point[0] - first[0]) <= NEAR]


def widened(step):
    """A vctl step of at least SPAN, in the direction of step (upwards when step is zero)."""
    if not np.isfinite(step):
        raise MeasureError("the vctl step is not finite")
    return float(step) if abs(step) >= SPAN else (SPAN if step >= 0 else -SPAN)


def bracket(points, target=TARGET):
    """The two runs, as (vctl, frequency), nearest the target in frequency, on either side of it if any are."""
    if len(points) < 2:
        raise MeasureError(f"{len(points)} runs to bracket the target")
    below = [point for point in points if point[1] <= target]
    above = [point for point in points if point[1] > target]
    if below and above:
        return [max(below, key=lambda point: point[1]), min(above, key=lambda point: point[1])]
    return sorted(points, key=lambda point: abs(point[1] - target))[:2]


def margin(vctl, low, high):
    """Distance from vctl to the nearer compliance end, negative outside the range."""
    return float(min(vctl - low, high - vctl))


def stress(columns, devices):
    worst = 0.0
    for _, nodes, _ in devices:
        waves = [columns[n] if n != "0" else 0.0 * columns["time"] for n in nodes]
        for first in range(len(waves)):
            for second in range(first + 1, len(waves)):
                worst = max(worst, float(np.max(np.abs(waves[first] - waves[second]))))
    return worst


def main():
    corner = spice.corner()
    header, netlist = spice.header()
    folder = spice.run_folder()
    netlist_text = Path(netlist).read_text()
    present = netlist_blocks(netlist_text)
    for block in ("osc_core", "osc_bank", "coil"):
        if block not in parse(netlist_text):
            raise spice.SimulationError(f"{block} is not in the netlist")

    body = deck_body(corner, netlist, present)
    instances = "\n".join(line for line in body if line.startswith("x"))
    included = [Path(line.split(None, 1)[1]).read_text() for line in body if line.startswith(".include ")]
    top = parse("\n".join([*included, *(STAND_IN[load] for load in LOADS if load not in present),
                            ".subckt bench_top", instances, ".ends"]))
    devices = tank_devices(top, "bench_top")
    nodes = sorted({n for _, device_nodes, _ in devices for n in device_nodes if n != "0"} | {"outp", "outn", "vctl"})
    vectors = [f"v({n})" for n in nodes] + ["i(vmeas)"]
    names = nodes + ["i_osc_supply"]

    vdd = corner["vdd"]
    low, high = COMPLIANCE, vdd - COMPLIANCE
    levels = [low - OUTSIDE, vdd / 2, high + OUTSIDE]
    kick = start_kick(corner)

    estimated = estimated_bands(corner["name"], CODES)
    if estimated:
        print(f"amplitude codes at {corner['name']} still estimated in bands {', '.join(map(str, estimated))}",
              file=sys.stderr)

    # every code at the three levels in one ngspice run
    deck = code_deck(f"* osc_tune at {corner['name']}", body, list(CODES), levels, vectors, folder, kick)
    spice.run(deck, "osc_tune", folder)

    def run_result(path, settle):
        columns = spice.read_wrdata(path, names)
        time = columns["time"]
        diff = columns["outp"] - columns["outn"]
        edges = cycle_window(time, diff, settle)
        swings = cycle_swings(time, diff, edges)
        return {
            "settled": {name: wave[time >= settle] for name, wave in columns.items()},
            "f": (edges.size - 1) / (edges[-1] - edges[0]),
            "vctl": mean_between(time, columns["vctl"], edges[0], edges[-1]),
            "supply": mean_between(time, columns["i_osc_supply"], edges[0], edges[-1]),
            "swing": float(np.mean(swings)),
            "drift": swing_drift_pct(swings),
        }

    # Stress is read over the same window as the frequency, which leaves out the kick's first cycles.
    results = []
    for code in CODES:
        for index, level in enumerate(levels):
            row = run_result(folder / f"tune_c{code}_p{index}.dat", SETTLE)
            columns = row.pop("settled")
            results.append({"code": code, "start": level, "stress": stress(columns, devices), **row})

    with open(folder / "tune.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "amplitude_code", "vctl_start_v", "vctl_v", "f_ghz", "swing_v", "swing_drift_pct"])
        for row in results:
            writer.writerow([row["code"], dac_code(corner["name"], row["code"]), f"{row['start']:.4f}",
                             f"{row['vctl']:.4f}", f"{row['f'] / 1e9:.5f}", f"{row['swing']:.4f}",
                             f"{row['drift']:.2f}"])

    low_f, high_f, kvco = {}, {}, {}
    for code in CODES:
        rows = [r for r in results if r["code"] == code]
        vctl = np.array([r["vctl"] for r in rows])
        freq = np.array([r["f"] for r in rows])
        low_f[code], high_f[code] = range_ends(vctl, freq, low, high)
        slope = np.polyder(np.polyfit(vctl, freq, 2))
        kvco[code] = float(np.polyval(slope, vdd / 2)) / 1e6

    spice.figure("cover_low_ghz", min(low_f.values()) / 1e9)
    spice.figure("cover_high_ghz", max(high_f.values()) / 1e9)
    spice.figure("overlap_min_pct", overlap_pct(low_f, high_f))
    spice.figure("vstress_v", max(r["stress"] for r in results))
    for c in CODES:
        spice.figure(f"f_c{c}_lo_ghz", low_f[c] / 1e9)
        spice.figure(f"f_c{c}_hi_ghz", high_f[c] / 1e9)
    for c in CODES:
        spice.figure(f"kvco_c{c}_mhz_per_v", kvco[c])
    spice.figure("kvco_mhz_per_v", (kvco[3] + kvco[4]) / 2)
    spice.figure("vctl_shift_mv", max((r["vctl"] - r["start"] for r in results), key=abs) * 1e3)
    spice.figure("osc_power_mw", vdd * float(np.mean([r["supply"] for r in results])) * 1e3)

    # least and greatest swing a side at the calibrated codes, with the run of the least
    smallest = min(results, key=lambda r: r["swing"])
    spice.figure("swing_min_v", smallest["swing"])
    spice.figure("swing_min_band", smallest["code"])
    spice.figure("swing_min_vctl_v", smallest["vctl"])
    spice.figure("swing_max_v", max(r["swing"] for r in results))
    spice.figure("swing_drift_pct", max((r["drift"] for r in results), key=abs))

    # band ctrl chooses, and the vctl that holds TARGET in it at both temperature ends
    curves = {code: tuning_curve([r["vctl"] for r in results if r["code"] == code],
                                 [r["f"] for r in results if r["code"] == code]) for code in CODES}
    band = chosen_band(curves, vdd)
    if band is None:
        raise spice.SimulationError(f"ctrl's band choice ends in CAL_FAIL at {corner['name']}")
    own = vctl_for(curves[band], TARGET)
    if not np.isfinite(own):
        raise spice.SimulationError(f"band {band} does not reach {TARGET / 1e9:g} GHz at {corner['name']}")
    runs = [(r["vctl"], r["f"]) for r in results if r["code"] == band]

    def local_run(temp, level, header_path, end, attempt):
        level = min(max(level, low - OUTSIDE), high + OUTSIDE)
        tag = f"_{temp:g}c{attempt}".replace("-", "m")
        deck = code_deck(f"* osc_tune at {corner['name']}, band {band} at {temp:g} C", body, [band], [level], vectors,
                         folder, kick, stop=LOCAL_STOP, header=header_path, end=end, tag=tag)
        check_temperature(spice.run(deck, f"osc_tune{tag}", folder), temp)
        row = run_result(folder / f"tune{tag}_c{band}_p0.dat", LOCAL_SETTLE)
        return level, (row["vctl"], row["f"])

    def hold_target(temp, level, header_path, end, known=()):
        """vctl that holds TARGET in the chosen band at temp, from the secant through two runs around it.

        The second run is aimed along the corner's own curve. A third is run when the first two
        both lie on one side of the target, because a secant extrapolated across the varactor's
        knee missed by up to 35 mV.
        """
        level, first = local_run(temp, level, header_path, end, 0)
        points = [first]
        # a run of the corner's own set on the far side of the target and close by serves as the second
        across = across_runs(first, known)
        if across:
            return secant([first, min(across, key=lambda point: abs(point[0] - first[0]))])
        level += widened(retarget(curves[band], *first) - first[0])
        points.append(local_run(temp, level, header_path, end, 1)[1])
        if (points[0][1] - TARGET) * (points[1][1] - TARGET) > 0:
            points.append(local_run(temp, level + secant(points) - points[1][0], header_path, end, 2)[1])
        return secant(bracket(points))

    if corner["name"] not in OPPOSITE:
        raise spice.SimulationError(f"no other temperature end is known for corner {corner['name']}")
    held = {corner["temp"]: hold_target(corner["temp"], own, header, None, runs)}
    for temp, end in OPPOSITE[corner["name"]]:
        if estimated_bands(f"{corner['name']}_{end}", [band]):
            print(f"amplitude code of band {band} at {corner['name']}_{end} still estimated", file=sys.stderr)
        held[temp] = hold_target(temp, held[corner["temp"]] + DRIFT * (temp - corner["temp"]),
                                 header_at(header, temp, folder), end)
    spice.figure("band_chosen", band)
    for temp, vctl in held.items():
        name = f"{temp:g}c".replace("-", "m")
        spice.figure(f"vctl_{name}_v", vctl)
        spice.figure(f"margin_low_{name}_mv", (vctl - low) * 1e3)
        spice.figure(f"margin_high_{name}_mv", (high - vctl) * 1e3)
    spice.figure("temp_margin_mv", min(margin(vctl, low, high) for vctl in held.values()) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
