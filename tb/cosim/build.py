"""Compile ctrl_cosim with a preset into a .vvp file for d_cosim."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# name in the preset, its macro, and its range
FIELDS = {
    "band": ("PRESET_BAND", 0, 7),
    "coarse": ("PRESET_COARSE", 0, 7),
    "fine": ("PRESET_FINE", 0, 127),
    "gate_period": ("PRESET_GATE_PERIOD", 8, 32),
    "gate_phase": ("PRESET_GATE_PHASE", 0, 31),
    "amp_code": ("PRESET_AMP_CODE", 0, 63),
}
DEFAULTS = {"gate_period": 32}


def gate_phase(reference_cycles_since_gated):
    """Gate counter value that places the last gated decision that many reference cycles back.

    The pumped (gated) decision falls in the logic cycle where the counter is 0, and the counter
    steps once a logic cycle (two reference cycles), so the next one comes
    2 x (K - phase) reference cycles later.
    """
    if reference_cycles_since_gated % 2:
        raise ValueError("the gated decision falls on a logic cycle, an even number of reference cycles back")
    return reference_cycles_since_gated // 2


def preset_text(preset):
    values = {**DEFAULTS, **preset}
    unknown = set(values) - set(FIELDS)
    if unknown:
        raise ValueError(f"unknown preset fields {sorted(unknown)}")
    lines = []
    for name, (macro, low, high) in FIELDS.items():
        if name not in values:
            raise ValueError(f"preset lacks {name}")
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise ValueError(f"preset {name} = {value!r} is outside {low} to {high}")
        lines.append(f"localparam int {macro} = {value};")
    if values["gate_phase"] >= values["gate_period"]:
        raise ValueError("gate_phase must be below gate_period")
    return "\n".join(lines) + "\n"


def build(preset, folder):
    """Write ctrl_preset.svh into folder and compile the wrapper there; returns the .vvp path."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ctrl_preset.svh").write_text(preset_text(preset))
    target = folder / "ctrl_cosim.vvp"
    sources = [ROOT / "tb/cosim/ctrl_cosim.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "ctrl_cosim", "-o", str(target),
                             *map(str, sources)], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stderr}")
    return target
