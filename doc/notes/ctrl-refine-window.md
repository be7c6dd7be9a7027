# REFINE missed a band whose target sat at the window's edge

With the tt parameters at fref = 201 MHz (cocotb case fref_sweep_tt, logic bench, model plant),
ctrl locked in band 3 with vctl at 0.497 V, 3 mV below the window vmid +- 0.1 V. Band 3 needs
46 MHz of varactor there, and the window spans +-45 MHz at tt, while band 4 would have needed
vctl near 0.62 V.

## Cause

REFINE read win_lo once, in the cycle after TRACK. Tracking dithers vctl by a few track steps
(5.1 mV each) around its mean, so with the mean 3 mV beyond the window the flag was low at
that instant. The frequency loop in FTL then settled vctl at its true value, outside the
window.

## Fix

ctrl remembers a window flag that was seen within the last 16 cycles of TRACK, and REFINE
steps the band on it. The case now locks in band 4 with vctl inside the window, and all 33
cases of the three reference sweeps lock with vctl inside it, the slowest 10.74 us after
release.

## Runs

Logic bench (`python3 benches/logic.py`), model plant at tt, ss and ff. No transistor run was
made.
