# amplitude: slow start at ss

With a 5.4 pF integrator capacitor, osc_op at ss (1.14 V, 105 C) ended its 1 us start-up run
before swing_ok held, with the swing still rising at 0.144 V a side. tt and ff asserted swing_ok
at 0.84 and 0.59 us, so every corner was slower than it needed to be, and ss was past the run.

## Cause

The tank waited for the integrator twice. After enable, vint follows nref down only to about
0.78 V at ss, and there XMad adds too little to the floor to start band 3. At zero swing the
detector leaves only 55 mV between vrep and vpk (DC operating point at ss), so the integrator's
weak-inversion pair steers 3.8 of its 6.6 uA and vint fell at about 0.5 V/us. It took 0.55 us
to reach the 0.47 V at which the tank started. From there the loop closed with a time constant
of about 0.2 us, and the swing crept from 0.10 V to 0.148 V over the next 0.45 us (run
build/runs/amplitude/op2_ss, schematic).

## Fix

XCi is now 1.35 pF (cmim 30 um by 30 um) instead of 5.4 pF. The integrator slews four times as
fast before the tank starts, and the loop's time constant falls to roughly 50 to 70 ns, which
is about 2 MHz. That is still inside the injection band, which is 4 MHz at beta = 0.12. The
swing overshoots its settled value by at most 1 % (ff), so the detector's droop of 4 mV/ns and
the tank's envelope leave enough phase margin.

| corner | startup_us | swing_ok_us | swing_settled_v | amp_vint_v |
|---|---|---|---|---|
| tt | 0.25 | 0.38 | 0.174 | 0.531 |
| ss | 0.34 | 0.45 | 0.168 | 0.351 |
| ff | 0.17 | 0.29 | 0.174 | 0.703 |

These are osc_op start-up runs on the schematic (build/runs/amplitude/op3_tt, op3_ss,
op3_ff, 0.6 us from enable, band 3 with vctl at vmid). At ss the tank still starts only once
the integrator has brought vint down to about 0.41 V, 0.28 us after enable, so the floor alone
does not start band 3 there. swing_ok then holds from 0.45 us, well inside the 2 us BIAS state.

## swing_ok before the tank runs

swing_ok is high twice while the tank is still dead at ss, from 34 to 84 ns while the bias
starts and from 160 to 189 ns while vpk, which starts high, droops through the window. Both are
shorter than the 16 clk_ctl cycles (160 ns) that ctrl waits for, so the sequence is not released
early, but a shorter wait in ctrl would be.
