"""Bits of ctrl_cosim's input and output vectors, most significant first, named as reuvix's ports."""

INPUTS = ["clk_ctl", "swing_lo", "swing_mid", "swing_hi", "dec", "dec_prev", "win_lo", "win_hi", "edge", "div32"]

OUTPUTS = ["en", "b2", "b1", "b0", "c2", "c1", "c0", "f6", "f5", "f4", "f3", "f2", "f1", "f0",
           "a5", "a4", "a3", "a2", "a1", "a0",
           "inj_en", "pump_en", "track", "ifine", "prop", "pre", "lock", "lol", "cal_fail"]
