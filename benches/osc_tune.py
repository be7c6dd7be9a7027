#!/usr/bin/env python3
"""Tuning curves of the tank over every band code and the varactor range, loaded by its next stages."""

import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402
from model.measure import MeasureError, crossings, mean_between  # noqa: E402

ROOT = Path.cwd()
CODES = range(8)
OUT_PERIOD = 5e-9 / 16
STEP = OUT_PERIOD / 50
STOP = 10e-9
SETTLE = 5e-9
KICK = 0.01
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
    "outbuf": """* stand-in for outbuf: its three pairs, which set the load on the tank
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


def deck_body(corner, netlist, present, inj_en="0", pump="0 0 0 0"):
    """The tank, its loads and the pump that holds vctl, for decks of this bench and others.

    vctl is set by the source vctlsrc through the pump's own precharge path, which holds the loop
    capacitor during the operating point and lets go 40 ps into a transient. From then on vctl
    floats on the loop capacitor, as in the loop with the pump idle. pump names the nodes of up,
    dn, ifine and prop, all low by default.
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
        *[f"vb{bit} b{bit} 0 0" for bit in range(3)],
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
        lines += [
            "",
            "* amplitude loop, swing_ok into ctrl's synchroniser",
            "xamp vdd 0 outp outn i_osc tail swing_ok amplitude",
            "cswing swing_ok 0 2f",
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


def code_runs(code, levels, vectors, folder, vdd, amplitude=False):
    """Control lines that run the tank at one band code for each starting level of vctl."""
    lines = [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(3)]
    for index, level in enumerate(levels):
        if amplitude:
            from model import amplitude_preset
            lines += amplitude_preset.alter_lines(spice.corner()["name"], code, level)
        lines += [
            f"alter vctlsrc dc = {level:.4f}",
            f"tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}",
            *spice.wrdata_lines(folder / f"tune_c{code}_p{index}.dat", vectors),
            "destroy all",
        ]
    return lines


def start_lines(body, vdd):
    """.ic lines that start the tank near its swing.

    The tank starts 10 mV off balance, which leaves a few mA in the coil, so it reaches its
    swing within a few ns. The amplitude loop's integrator and detector start at their settled
    values for the corner, band and vctl, held through the operating point by switches whose
    sources each run sets, because the loop's own settling takes a few hundred ns.
    """
    lines = [f".ic v(outp)={vdd + KICK:.4f} v(outn)={vdd - KICK:.4f}"]
    if any(line.startswith("xamp ") for line in body):
        from model import amplitude_preset
        lines += amplitude_preset.hold_lines("xamp", spice.corner()["name"])
    return lines


def code_deck(title, body, codes, levels, vectors, folder):
    """One deck that runs the tank at each band code and starting level of vctl."""
    vdd = float(re.search(r"vsup vdd 0 (\S+)", "\n".join(body)).group(1))
    control = [".control", "save " + " ".join(vectors)]
    for code in np.atleast_1d(codes):
        control += code_runs(int(code), levels, vectors, folder, vdd, any(line.startswith("xamp ") for line in body))
    control.append(".endc")
    return "\n".join([title, f".include {spice.header()[0]}", *body, *start_lines(body, vdd), *control, ".end", ""])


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


def range_ends(vctl, freq, low, high, reach=EXTRAPOLATE):
    """Least and greatest frequency of one code over vctl from low to high.

    vctl and freq are the measured means of the runs. The ends are interpolated between runs,
    or extrapolated by at most reach beyond the outermost run.
    """
    vctl = np.asarray(vctl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctl.ndim != 1 or vctl.size < 2 or vctl.size != freq.size:
        raise MeasureError(f"{vctl.size} vctl values against {freq.size} frequencies")
    if not (np.all(np.isfinite(vctl)) and np.all(np.isfinite(freq))):
        raise MeasureError("vctl or frequency holds values that are not finite")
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

    # every code in one ngspice run
    deck = code_deck(f"* osc_tune at {corner['name']}", body, list(CODES), levels, vectors, folder)
    spice.run(deck, "osc_tune", folder)

    results = []
    for code in CODES:
        for index, level in enumerate(levels):
            columns = spice.read_wrdata(folder / f"tune_c{code}_p{index}.dat", names)
            time = columns["time"]
            edges = cycle_window(time, columns["outp"] - columns["outn"], SETTLE)
            results.append({
                "code": code, "start": level,
                "f": (edges.size - 1) / (edges[-1] - edges[0]),
                "vctl": mean_between(time, columns["vctl"], edges[0], edges[-1]),
                "stress": stress(columns, devices),
                "supply": mean_between(time, columns["i_osc_supply"], edges[0], edges[-1]),
            })

    with open(folder / "tune.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "vctl_start_v", "vctl_v", "f_ghz"])
        for row in results:
            writer.writerow([row["code"], f"{row['start']:.4f}", f"{row['vctl']:.4f}", f"{row['f'] / 1e9:.5f}"])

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


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
