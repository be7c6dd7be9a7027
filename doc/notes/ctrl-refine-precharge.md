# Tracking again after a band step

REFINE steps the band when tracking ends with vctl outside vmid +- 0.1 V. In the first version
ctrl went straight back to TRACK from the vctl that the old band had needed. With the ss
parameters, the reference sweep (cocotb case fref_sweep_ss, fref from 195 to 205 MHz in 1 MHz
steps, logic bench, model plant) ended in CAL_FAIL at 195, 197, 202 and 204 MHz: TRACK ran
into its time-out of 250 logic cycles after the band step.

## Cause

The old band met the target with vctl beyond the window, up to 0.2 V from vmid. The new band
is about 55 MHz away at every vctl, so at the old vctl it starts up to a whole band from the
target. A beat of that size gives runs of about 30 equal decisions, the track current pumps
up and down in turn, and the bang-bang loop pulls in only when the first run happens to pump
the right way.

## Fix

After a band step REFINE holds pre for 64 logic cycles (640 ns) before TRACK starts again.
The pump's precharge settles within 309 ns at every corner from either compliance end
(bench cp_window, doc/notes/cp-precharge-corners.md). At vmid the new band lies within about half
a band of the target, as after the search. Every case of the three reference sweeps now locks,
the slowest 10.74 us after release, and the two cases that cannot be calibrated still end in
CAL_FAIL (6.61 and 4.62 us, cause band range).

## Runs

Logic bench (`python3 benches/logic.py`), model plant at tt, ss and ff. No transistor run was
made. The case refine_slow_precharge runs the ss plant with the slowest precharge, 309 ns, at
fref = 198 MHz, where the search ends in band 2 and band 3 is the only band that meets the
target inside the window. REFINE steps to band 3 and TRACK starts again 0.5 mV from vmid. With
the first pump's 793 ns the same case restarts 23.4 mV from vmid and fails.
