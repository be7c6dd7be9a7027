# cp leakage that came from the varactor estimate

The first cp bench loaded vctl with an estimated varactor of two kit NMOS devices of 1500 um2
each, gates at vdd. vctl drifted up by 1.6 mV/us at tt and 14 mV/us at ss with no pulses,
which also biased the measured up and dn steps by up to 20 % at ss. The drift was the gate
tunnelling current of that large thin-oxide area, not cp: with vctl held by a source, cp alone
leaks at most 1.6 nA (ss, 0.35 V).

The bench now loads vctl with the real osc_core, its tank nodes at vdd and no tail current,
and removes the drift measured in a quiet window from each step. osc_core's varactor
(2 x 24 um2) still dominates the drift at the low end of vctl. At ff with vctl at 0.35 V it
draws 9.4 nA, about 2 mV/us on the loop capacitor (DC operating point and cp bench at ff,
schematic), while cp alone draws 0.4 nA there.
