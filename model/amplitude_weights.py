#!/usr/bin/env python3
"""Writes ctrl's band weights and reset code (rtl/ctrl_amp.sv, rtl/ctrl_regs.sv) from model/amplitude_code.py."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import amplitude_code  # noqa: E402

BASE_UNITS = 10
TOP_CODE = 63
WEIGHT_LINE = re.compile(r"^\s*(?:3'd(\d)|default)\s*:\s*weight\s*=\s*9'd(\d+)\s*;", re.M)


def measured(key, band):
    return band not in getattr(amplitude_code, "PROVISIONAL", {}).get(key, ())


def weights(codes=None):
    """Tail current of each band against band 0 in 1/256, the mean over the measured keys."""
    codes = amplitude_code.CODES if codes is None else codes
    table = []
    for band in range(8):
        keys = [key for key in codes if measured(key, 0) and measured(key, band)] or list(codes)
        ratio = sum((BASE_UNITS + codes[key][band]) / (BASE_UNITS + codes[key][0]) for key in keys) / len(keys)
        table.append(round(256 * ratio))
    return table


def read(text=None):
    """ctrl_amp's weights, bands 0 to 7, from its source (rtl/ctrl_amp.sv unless text is given)."""
    text = (ROOT / "rtl" / "ctrl_amp.sv").read_text() if text is None else text
    found = WEIGHT_LINE.findall(text)
    table = {int(band) if band else 7: int(value) for band, value in found}
    if len(found) != 8 or sorted(table) != list(range(8)) or table[0] != 256:
        raise ValueError(f"ctrl's weight table has {len(found)} entries, not bands 0 to 7 against 256")
    return [table[band] for band in range(8)]


def scaled(code, old, new, table, down=False):
    """ctrl_amp's band step: (code + 10) times the ratio of the weights in 1/256, rounded, or
    rounded down as for the reset code, less 10."""
    ratio = (256 * table[new] + table[old] // 2) // table[old]
    units = ((code + BASE_UNITS) * ratio + (0 if down else 128)) >> 8
    return min(max(units - BASE_UNITS, 0), TOP_CODE)


def rewrite(text, table, reset_code):
    for band, value in enumerate(table):
        label = f"3'd{band}" if band < 7 else "default"
        text, count = re.subn(rf"({re.escape(label)}: weight = 9'd)\d+;", rf"\g<1>{value};", text)
        if count != 1:
            raise ValueError(f"ctrl_amp.sv has {count} weight lines for {label}")
    return set_constant(text, "RESET_CODE", reset_code)


def set_constant(text, name, value):
    text, count = re.subn(rf"(localparam logic \[5:0\] {name} = 6'd)\d+;", rf"\g<1>{value};", text)
    if count != 1:
        raise ValueError(f"{count} definitions of {name}")
    return text


def main():
    table = weights()
    amp = ROOT / "rtl" / "ctrl_amp.sv"
    regs = ROOT / "rtl" / "ctrl_regs.sv"
    amp.write_text(rewrite(amp.read_text(), table, amplitude_code.RESET_CODE))
    regs.write_text(set_constant(regs.read_text(), "AMP_RESET", amplitude_code.RESET_CODE))
    print("weights", table, "reset code", amplitude_code.RESET_CODE)


if __name__ == "__main__":
    main()
