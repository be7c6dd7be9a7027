"""Lock points of the whole IP (schematic), written by `make loop-presets` and `make loop-place`
through model/bench.py (write_presets) from the lock-point search and the placement of refd on
bbpd's flip in place at each corner."""

LOCK_POINTS = {
    "ff": {
        "band": 4, "vctl": 0.6670620125, "start_ns": 10.45982409, "cycles": 22, "coarse": 6, "fine": 26,
        "gain_mhz_per_v": 345.8371574, "amp_code": 12, "swing_v": 0.1676691633, "detune_mhz": 0.07947729841, "free_mhz": 0.09365585901, "settling_ratio": 0.77,
        "span_ps": 0.330736574, "lock_coarse": 6, "lock_fine": 26, "phase_ps": 76.00835706, "advance_ps": -6.15234375, "window_ps": 0.1171875,
        "div16_ps": 848.1547789, "refd_ps": 842.0217652, "div16_rise_ps": 21.60263065, "bench_advance_ps": -2.003173828, "fine_step_ps": 0.5842905512,
    },
    "ss": {
        "band": 3, "vctl": 0.6595857332, "start_ns": 11.16628336, "cycles": 22, "coarse": 2, "fine": 73,
        "gain_mhz_per_v": 437.2212231, "amp_code": 28, "swing_v": 0.1775093665, "detune_mhz": 0.007584927313, "free_mhz": 0.2248898778, "settling_ratio": 0.85,
        "span_ps": 0.1934424876, "lock_coarse": 2, "lock_fine": 72, "phase_ps": 145.6396506, "advance_ps": -14.70703125, "window_ps": 0.1171875,
        "div16_ps": 1297.01418, "refd_ps": 1282.299193, "div16_rise_ps": 39.81173307, "bench_advance_ps": -8.001708984, "fine_step_ps": 0.9246503937,
    },
    "tt": {
        "band": 4, "vctl": 0.7027147608, "start_ns": 10.36950623, "cycles": 22, "coarse": 5, "fine": 109,
        "gain_mhz_per_v": 484.8075854, "amp_code": 20, "swing_v": 0.1771263795, "detune_mhz": -0.00516265105, "free_mhz": 0.3212316075, "settling_ratio": 0.85,
        "span_ps": 0.3764312227, "lock_coarse": 5, "lock_fine": 108, "phase_ps": -76.03667351, "advance_ps": -10.01953125, "window_ps": 0.1171875,
        "div16_ps": 1158.162097, "refd_ps": 1148.135384, "div16_rise_ps": 29.27366684, "bench_advance_ps": -5.013427734, "fine_step_ps": 0.7444685039,
    },
}
