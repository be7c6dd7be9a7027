"""Bias block: output currents into consumer diodes, their I x R, mismatch, vmid, power, off current and start-up."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, ".")
from model import spice  # noqa: E402

# output, consumer diode (w, l): amplitude's floor diode, and elsewhere the density of a 4u/0.5u diode at 100 uA
OUTPUTS = {
    "i_osc": ("8u", "2u"),
    "i_cml": ("2u", "0.5u"),
    "i_cp": ("0.4u", "0.5u"),
    "i_buf": ("2u", "0.5u"),
}
# div_cml's latch load, on the bench beside the diodes, so that I x R is read with the loads' own sheet
PROBE = ("1u", "8.8u")
PROBE_VOLTS = 0.1
RAMP = 100e-9
STOP = 1.5e-6
SETTLED = 0.05
SAMPLES = 20


def deck(header, netlist, supply, enable, control):
    lines = [
        "* bias bench",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 {supply}",
        "vground vss 0 0",
        f"venable en 0 {enable}",
        "xdut vdd vss en vmid i_osc i_cml i_cp i_buf bias",
        "",
        "* consumer diodes, each behind an ammeter",
    ]
    for name, (width, length) in OUTPUTS.items():
        lines.append(f"v{name} {name} d_{name} 0")
        lines.append(f"xd_{name} d_{name} d_{name} vss vss sg13_lv_nmos w={width} l={length}")
    lines += ["", f"vprobe probe 0 {PROBE_VOLTS}", f"xprobe probe 0 0 rppd w={PROBE[0]} l={PROBE[1]}"]
    lines += ["", ".options method=trap", ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(header, netlist, vdd, enable, name):
    control = ["op"]
    for output in OUTPUTS:
        control += [f"let {output} = i(v{output})", f"print {output}"]
    control += ["let vmid = v(vmid)", "print vmid", "let isupply = i(vsupply)", "print isupply",
                "let iprobe = i(vprobe)", "print iprobe"]
    values = spice.measures(spice.run(deck(header, netlist, vdd, enable, control), name))
    missing = [key for key in [*OUTPUTS, "vmid", "isupply", "iprobe"] if key not in values]
    if missing:
        raise spice.SimulationError(f"{name}: no value for {', '.join(missing)}")
    return values


def load_drop_mv(current, probe_current):
    """An output current times the probe resistor, in mV.

    ngspice gives the probe source's current as negative while it drives the resistor, and an
    output's ammeter reads positive while the output sources current.
    """
    if not probe_current < 0:
        raise spice.SimulationError(f"probe current {probe_current} A: the probe resistor is not driven")
    if not current > 0:
        raise spice.SimulationError(f"output current {current} A: the output does not source current")
    return 1e3 * current * PROBE_VOLTS / -probe_current


def mismatch_header(header, seed):
    """The corner's header with the kit's MOS mismatch models and a fixed seed."""
    text = Path(header).read_text()
    text, count = re.subn(r"(cornerMOSlv\.lib\s+mos_\w+?)(_mismatch)?\s*$", r"\1_mismatch", text, flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"{header}: no single MOS corner line to switch to mismatch")
    text = re.sub(r"^\.option seed=\S+", "", text, flags=re.M)
    path = spice.run_folder() / f"header_mismatch_{seed}.spice"
    path.write_text(f"{text}\n.option seed={seed}\n")
    return str(path)


def settling_time(time, currents, finals, tolerance):
    """Last time any current is outside tolerance of its final value."""
    late = 0.0
    for name, final in finals.items():
        outside = np.abs(currents[name] - final) > tolerance * abs(final)
        if outside[-1]:
            raise spice.SimulationError(f"{name} has not settled by the end of the start-up run")
        if np.any(outside):
            late = max(late, time[np.nonzero(outside)[0][-1] + 1])
    return late


def main():
    header, netlist = spice.header()
    vdd = spice.corner()["vdd"]

    on = operating_point(header, netlist, vdd, vdd, "bias_on")
    off = operating_point(header, netlist, vdd, 0, "bias_off")

    # vdd ramps with en tied to it, the way the IP powers up
    ramp = f"pwl(0 0 {RAMP:g} {vdd})"
    vectors = [f"i(v{output})" for output in OUTPUTS]
    control = [f"tran 1n {STOP:g} 0 2n uic", *spice.wrdata_lines("bias_start.dat", vectors)]
    text = deck(header, netlist, ramp, ramp, control)
    spice.run(text, "bias_start")
    start = spice.read_wrdata(spice.run_folder() / "bias_start.dat", list(OUTPUTS))
    finals = {name: on[name] for name in OUTPUTS}

    for name in OUTPUTS:
        spice.figure(f"{name}_ua", 1e6 * on[name])
    for name in ("i_cml", "i_buf"):
        spice.figure(f"{name}_ixr_mv", load_drop_mv(on[name], on["iprobe"]))
    spice.figure("vmid_v", on["vmid"])
    spice.figure("bias_power_mw", -1e3 * vdd * on["isupply"])
    spice.figure("off_current_ua", -1e6 * off["isupply"])
    spice.figure("startup_ns", 1e9 * settling_time(start["time"], start, finals, SETTLED))

    # mismatch of the tank's floor and of a plain output
    samples = {name: [] for name in ("i_osc", "i_cml")}
    for seed in range(1, SAMPLES + 1):
        values = operating_point(mismatch_header(header, seed), netlist, vdd, vdd, f"bias_mismatch_{seed}")
        for name in samples:
            samples[name].append(values[name])
    for name, values in samples.items():
        spice.figure(f"{name}_sigma_pct", 100 * np.std(values, ddof=1) / np.mean(values))


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
