#!/usr/bin/env python3
"""Tuning curves of the tank over every band code and the varactor range, loaded by its next stages."""

import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402
from model.measure import crossings  # noqa: E402

ROOT = Path.cwd()
CODES = range(8)
POINTS = 5
STOP = 16e-9
SETTLE = 8e-9
STEP = 5e-12
PARALLEL = 3
LOADS = ("div_cml", "outbuf", "injgen")
STRESS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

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
    "outbuf": """* stand-in for outbuf: self-biased inverters AC-coupled to the tank
.subckt outbuf_standin vdd vss inp inn clk_out i_buf
XCp inp ap cap_cmim w=10u l=10u
XCn inn an cap_cmim w=10u l=10u
XMnp bp ap vss vss sg13_lv_nmos w=4u l=0.13u ng=4
XMpp bp ap vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8
XRp bp ap vss rppd w=0.5u l=95u
XMnn bn an vss vss sg13_lv_nmos w=4u l=0.13u ng=4
XMpn bn an vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8
XRn bn an vss rppd w=0.5u l=95u
XMb i_buf i_buf vss vss sg13_lv_nmos w=2u l=0.5u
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


def deck_body(corner, netlist, present):
    vdd = corner["vdd"]
    div, buf, inj = (load_name(load, present) for load in LOADS)
    lines = [f".include {netlist}", f".include {ROOT / 'blocks' / 'osc.spice'}"]
    lines += [STAND_IN[load] for load in LOADS if load not in present]
    lines += [
        ".options method=trap",
        "",
        "* supplies, the tank's own through vmeas",
        f"vsup vdd 0 {vdd}",
        "vmeas vdd vdd_osc 0",
        "",
        "* band code and varactor control through the pump's loop capacitor",
        *[f"vb{bit} b{bit} 0 0" for bit in range(3)],
        "vctlsrc vctls 0 0.6",
        "rctl vctls vctl 10k",
        "cctl vctl 0 4p",
        "",
    ]
    if "bias" in present:
        lines += [
            "* bias block feeds every consumer",
            "xbias vdd 0 vdd vmid i_osc i_cml i_cp i_buf bias",
            "xcpload i_cp i_cp 0 0 sg13_lv_nmos w=2u l=0.5u",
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
        ]
    ref_period = 5e-9
    lines += [
        "",
        "* tank and its loads",
        "xosc vdd_osc 0 outp outn vctl i_osc b0 b1 b2 osc",
        f"xdiv vdd 0 outp outn i_cml clk1g6 {div}",
        "cdivload clk1g6 0 10f",
        f"xbuf vdd 0 outp outn clk_out i_buf {buf}",
        "cbufload clk_out 0 50f",
        f"vref refs 0 pulse(0 {vdd} 1n 100p 100p {ref_period / 2 - 100e-12:.4g} {ref_period:.4g})",
        "rref refs ref 50",
        f"xinj vdd 0 ref 0 outp outn {inj}",
        "cw_outp outp 0 25f",
        "cw_outn outn 0 25f",
        "",
        "* start-up kick",
        "ikick outp outn pulse(0 1m 0.1n 20p 20p 100p 1)",
    ]
    return lines


def code_deck(title, body, code, levels, vectors, folder):
    vdd = float(re.search(r"vsup vdd 0 (\S+)", "\n".join(body)).group(1))
    control = [".control", "save " + " ".join(vectors)]
    for bit in range(3):
        control.append(f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}")
    for index, level in enumerate(levels):
        control += [
            f"alter vctlsrc dc = {level:.4f}",
            f"tran {STEP:.3g} {STOP:.3g} 0 {STEP:.3g}",
            *spice.wrdata_lines(folder / f"tune_c{code}_p{index}.dat", vectors),
            "destroy all",
        ]
    control.append(".endc")
    return "\n".join([title, f".include {spice.header()[0]}", *body, *control, ".end", ""])


def frequency(time, diff, start):
    """Mean frequency from the rising zero crossings of the differential output after start."""
    keep = np.concatenate(([True], np.diff(time) > 0))
    edges = crossings(time[keep], diff[keep], 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 10:
        raise spice.SimulationError(f"{edges.size} rising crossings after {start * 1e9:.0f} ns: no oscillation")
    return (edges.size - 1) / (edges[-1] - edges[0])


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
    top = parse("\n".join([netlist_text, (ROOT / "blocks" / "osc.spice").read_text(),
                            *(STAND_IN[load] for load in LOADS if load not in present),
                            ".subckt bench_top", instances, ".ends"]))
    devices = tank_devices(top, "bench_top")
    nodes = sorted({n for _, device_nodes, _ in devices for n in device_nodes if n != "0"} | {"outp", "outn"})
    vectors = [f"v({n})" for n in nodes] + ["i(vmeas)"]
    names = nodes + ["i_osc_supply"]

    vdd = corner["vdd"]
    levels = np.linspace(0.3, vdd - 0.3, POINTS)

    def run_code(code):
        deck = code_deck(f"osc_tune code {code} at {corner['name']}", body, code, levels, vectors, folder)
        spice.run(deck, f"osc_tune_c{code}", folder)
        rows = []
        for index, level in enumerate(levels):
            columns = spice.read_wrdata(folder / f"tune_c{code}_p{index}.dat", names)
            diff = columns["outp"] - columns["outn"]
            late = columns["time"] >= SETTLE
            rows.append({
                "code": code, "vctl": level,
                "f": frequency(columns["time"], diff, SETTLE),
                "stress": stress(columns, devices),
                "supply": float(np.mean(columns["i_osc_supply"][late])),
            })
        return rows

    with ThreadPoolExecutor(PARALLEL) as pool:
        results = [row for rows in pool.map(run_code, CODES) for row in rows]

    with open(folder / "tune.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "vctl_v", "f_ghz"])
        for row in results:
            writer.writerow([row["code"], f"{row['vctl']:.4f}", f"{row['f'] / 1e9:.5f}"])

    curve = {c: np.array([r["f"] for r in results if r["code"] == c]) for c in CODES}
    low = {c: curve[c].min() for c in CODES}
    high = {c: curve[c].max() for c in CODES}
    width = {c: high[c] - low[c] for c in CODES}
    overlap = min((high[c + 1] - low[c]) / min(width[c], width[c + 1]) * 100 for c in CODES if c + 1 in curve)

    middle = POINTS // 2
    span = levels[middle + 1] - levels[middle - 1]
    kvco = {c: (curve[c][middle + 1] - curve[c][middle - 1]) / span / 1e6 for c in CODES}

    spice.figure("cover_low_ghz", min(low.values()) / 1e9)
    spice.figure("cover_high_ghz", max(high.values()) / 1e9)
    spice.figure("overlap_min_pct", overlap)
    spice.figure("vstress_v", max(r["stress"] for r in results))
    for c in CODES:
        spice.figure(f"f_c{c}_lo_ghz", low[c] / 1e9)
        spice.figure(f"f_c{c}_hi_ghz", high[c] / 1e9)
    for c in CODES:
        spice.figure(f"kvco_c{c}_mhz_per_v", kvco[c])
    spice.figure("kvco_mhz_per_v", (kvco[3] + kvco[4]) / 2)
    spice.figure("osc_power_mw", vdd * float(np.mean([r["supply"] for r in results])) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
