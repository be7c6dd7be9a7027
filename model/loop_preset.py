"""Lock points of the whole IP (schematic), written by `make loop-presets` and `make loop-place`
through model/bench.py (write_presets) from the lock-point search and the placement of refd on
bbpd's flip in place at each corner."""

LOCK_POINTS = {
    "ff": {
        "band": 4, "vctl": 0.64571, "start_ns": 10.48883, "cycles": 22, "coarse": 6, "fine": 24,
        "gain_mhz_per_v": 393, "vint": 0.69203, "detune_mhz": 0.1266432962, "span_ps": 0.2386502421, "lock_coarse": 6, "lock_fine": 42,
        "phase_ps": 84.29660275, "advance_ps": -11.89453125, "window_ps": 0.1171875, "div16_ps": 852.6130661, "refd_ps": 840.9854071, "div16_rise_ps": 21.49007624,
        "bench_advance_ps": -2.003173828, "fine_step_ps": 0.5842905512,
    },
    "ss": {
        "band": 3, "vctl": 0.66609, "start_ns": 11.01098, "cycles": 22, "coarse": 7, "fine": 26,
        "gain_mhz_per_v": 307, "vint": 0.35137, "detune_mhz": 0.06149628572, "span_ps": 0.08731562696, "lock_coarse": 7, "lock_fine": 42,
        "phase_ps": -17.96779037, "advance_ps": -23.26171875, "window_ps": 0.1171875, "div16_ps": 1746.204898, "refd_ps": 1722.792436, "div16_rise_ps": 39.67857693,
        "bench_advance_ps": -8.001708984, "fine_step_ps": 0.9246503937,
    },
    "tt": {
        "band": 4, "vctl": 0.70084, "start_ns": 10.37081, "cycles": 22, "coarse": 5, "fine": 105,
        "gain_mhz_per_v": 423, "vint": 0.5124, "detune_mhz": 0.1614777785, "span_ps": 0.05897288891, "lock_coarse": 5, "lock_fine": 103,
        "phase_ps": -76.73958469, "advance_ps": -10.13671875, "window_ps": 0.1171875, "div16_ps": 1155.732178, "refd_ps": 1145.57731, "div16_rise_ps": 29.44827832,
        "bench_advance_ps": -5.013427734, "fine_step_ps": 0.7444685039,
    },
}
