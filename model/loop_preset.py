"""Lock points of the whole IP (schematic), written by `make loop-presets` and `make loop-place`
through model/bench.py (write_presets) from the lock-point search and the placement of refd on
bbpd's flip in place at each corner."""

LOCK_POINTS = {
    "ff": {
        "band": 4, "vctl": 0.65524, "start_ns": 10.46, "cycles": 22, "coarse": 6, "fine": 35,
        "gain_mhz_per_v": 393, "amp_code": 12, "swing_v": 0.1696996559, "detune_mhz": 0.1132035137, "span_ps": 0.2940990296, "lock_coarse": 6,
        "lock_fine": 35, "phase_ps": 83.96588288, "advance_ps": -6.26953125, "window_ps": 0.1171875, "div16_ps": 853.7912926, "refd_ps": 847.4105295,
        "div16_rise_ps": 21.48647968, "bench_advance_ps": -2.003173828, "fine_step_ps": 0.5842905512,
    },
    "ss": {
        "band": 3, "vctl": 0.66589, "start_ns": 11.16831, "cycles": 22, "coarse": 5, "fine": 83,
        "gain_mhz_per_v": 307, "amp_code": 28, "swing_v": 0.1748823881, "detune_mhz": 0.3037695871, "span_ps": 0.2354258921, "lock_coarse": 5,
        "lock_fine": 83, "phase_ps": 136.1655673, "advance_ps": -14.70703125, "window_ps": 0.1171875, "div16_ps": 1587.913119, "refd_ps": 1572.892846,
        "div16_rise_ps": 39.66742262, "bench_advance_ps": -8.001708984, "fine_step_ps": 0.9246503937,
    },
    "tt": {
        "band": 4, "vctl": 0.70106, "start_ns": 10.367302, "cycles": 22, "coarse": 5, "fine": 114,
        "gain_mhz_per_v": 423, "amp_code": 20, "swing_v": 0.1763905278, "detune_mhz": -0.2788792156, "span_ps": 0.3237945517, "lock_coarse": 5,
        "lock_fine": 110, "phase_ps": -73.4281566, "advance_ps": -10.01953125, "window_ps": 0.1171875, "div16_ps": 1159.916163, "refd_ps": 1151.577593,
        "div16_rise_ps": 29.20845653, "bench_advance_ps": -5.013427734, "fine_step_ps": 0.7444685039,
    },
}
