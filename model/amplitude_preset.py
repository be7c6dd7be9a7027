"""Integrator presets of the amplitude loop from the osc_op start-up run (schematic; ff: build/runs/amplitude/op2_ff, tt: build/runs/amplitude/op2_tt, ss: scratch run build/runs/amplitude/dev/closed_ss, the same tank with vctl held through 10 kohm)."""

# settled vint (V) by corner, mean over the start-up run's last 100 ns, band code 3 at vmid
PRESETS = {
    "tt": 0.5405,
    "ss": 0.4063,
    "ff": 0.7023,
}


def preset(corner):
    if corner not in PRESETS:
        raise KeyError(f"no amplitude preset for corner {corner!r}; known: {', '.join(PRESETS)}")
    return PRESETS[corner]


def ic_line(instance, corner, value=None):
    """The .ic line that starts the integrator of the amplitude instance at instance (xamp, xdut.xamp).

    value overrides the table, for a bench that has just found its own.
    """
    if not instance or any(c.isspace() for c in instance) or instance.startswith(".") or instance.endswith("."):
        raise ValueError(f"{instance!r} is not an instance path")
    volts = preset(corner) if value is None else float(value)
    return f".ic v({instance}.vint)={volts:.4f}"
