# ctrl's outputs at the start of a run with d_cosim

ngspice's d_cosim drives its outputs at 0 until Icarus has produced the first event, and the
dac_bridge follows them. Every output of ctrl that the preset holds high (en, the band and refdel
bits, inj_en, ifine) therefore fell to about 0 V at the IP's port for some 50 ps at the start
of every run with the RTL in the deck, after the operating point had been solved with them high
(a 300 ps run of the lock-run deck at tt, saving both sides of ctrl's kit buffers). The bias
and the bank saw that pulse. The amplitude integrator then started 4 mV above its preset
(vint 0.5166 V in the first cycle against 0.5124 V in the lock-point run, whose levels come from
tie cells) and settled about 1 mV lower, and div16 met the first pulse 4 to 6 ps from the lock
point's place. Through injection alone that error took about 14 cycles to fall below 1 ps, so the
first run of ten cycles started in lock showed clk_out moving over 2.4 ps before the gate and was
void.

A D latch (XSPICE d_dlatch) now sits on each of ctrl's outputs between d_cosim and the
dac_bridge. It starts at the output's preset level and holds it until a release at 100 ps, and is
transparent after that, so the RTL decides every later edge. The same 300 ps run shows no output
leaving its preset level by more than 25 mV (b2, from the bank's coupling). Every loop run made
before this change, the step run of the earlier CI among them, had the same pulse at its start,
and the slow tail of its step response is partly this disturbance settling.
