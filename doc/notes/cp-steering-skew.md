# cp steering gates that did not cross together

In the first cp each steering pair was driven by an inverter and, one inverter later, by its
complement. A dn pulse therefore ended with the dump switch already conducting while the vctl
switch was still on, and the charge its gate pushed into the shared source node went into
vctl. In a scratch run at tt (schematic, vctl at 0.6 V, 200 MHz trains of 2.5 ns pulses) the
fine dn step was 0.65 mV against 0.72 mV up, a mismatch of 10.7 %, although the static up and
dn currents agreed within 0.05 %.

Each pair was then driven from two legs of equal delay, two inverters in one and an inverter
followed by an always-on transmission gate in the other. That brought the mismatch at vmid to
-2 % at tt but left -5 % at vmid and -13 % at vdd - 0.35 V at ff in the cp bench
(schematic), against -0.6 % and -3.8 % with ideal complementary sources on the gates. In the
circuit the transmission-gate leg crossed about 10 ps before the inverter leg, where a test
with plain capacitive loads had shown 0 to 3 ps, and its switch gates were driven through the
transmission gate's resistance. We moved the transmission gate ahead of the last inverter, so
that every switch gate is driven by a kit inverter. A scratch run at ff then gave -0.9 % at
vmid and -6.7 % at vdd - 0.35 V.

The balance at the two ends of vctl still moves by several percent for each 10 ps of skew,
in opposite directions, because there one switch of each pair turns on near the end of its
gate swing. A transmission gate of 0.2 um balances the top end at ff but puts +8 % on the
bottom end at tt, so 0.4 um was kept.
With the fine current halved, the switches narrowed to 0.5 um (cp-fine-step.md) and the
varactor filter added (cp-varactor-filter.md), the cp bench gives -0.1, 0.9 and 0.2 % at vmid
and 0.3, -5.3 and -4.0 % at vdd - 0.35 V at tt, ss and ff (schematic, build/runs/cp/cp_tt,
cp_ss and cp_ff).
