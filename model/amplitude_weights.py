#!/usr/bin/env python3
"""Writes ctrl's band weights and reset code (rtl/ctrl_amp.sv, rtl/ctrl_regs.sv) from model/amplitude_code.py."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import amplitude_code  # noqa: E402

BASE_UNITS = 10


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
