# bias: output currents ten times low

The first bias netlist gave 9.1 uA on i_osc instead of 100 uA at typical, and the current did not
change when the beta-multiplier resistor was changed. The drain of the wide NMOS (M2) had been left
on a stray node, so the loop never closed and the whole current came from the start-up device M7,
which stayed on with st at 0.63 V. With M2's drain on vbp the start-up node falls to ground and M7
turns off, as intended. A quick check for this fault is the voltage of st in the operating point,
which must be near 0 V with en high.

The square-law estimate of the resistor (9 kohm for 10 uA a branch) then gave 14.9 uA, because M1
and M2 are closer to moderate inversion than the estimate assumes. The resistor was set from
simulation instead (rppd w=1u l=46u, about 12 kohm). It became l=49u when the core devices were
enlarged for i_osc (osc-bias-flat.md).
