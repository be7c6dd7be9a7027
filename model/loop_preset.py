"""Lock points of the whole IP (schematic), written by `make loop-presets` through
model/bench.py (write_presets) from its lock-point search at each corner."""

LOCK_POINTS = {
    "ff": {"band": 4, "vctl": 0.645710, "start_ns": 10.48883, "cycles": 22, "coarse": 6, "fine": 42, "gain_mhz_per_v": 393.0, "vint": 0.69203,
           "detune_mhz": 0.127, "span_ps": 0.239},
    "ss": {"band": 3, "vctl": 0.666090, "start_ns": 11.01098, "cycles": 22, "coarse": 7, "fine": 42, "gain_mhz_per_v": 307.0, "vint": 0.35137,
           "detune_mhz": 0.061, "span_ps": 0.087},
    "tt": {"band": 4, "vctl": 0.700840, "start_ns": 10.37081, "cycles": 22, "coarse": 5, "fine": 103, "gain_mhz_per_v": 423.0, "vint": 0.51240,
           "detune_mhz": 0.161, "span_ps": 0.059},
}
