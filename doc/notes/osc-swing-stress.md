# Tank swing against the 1.5 V stress limit

With a 2.5 mA tail and C1 = C2, osc_tune at ff (1.26 V, -40 C, coil_q 12) put the tank's
peak at 1.53 V in the highest band, over the device_stress row, while the lowest band at ss
started with a swing of only 50 mV. The swing is close to the current-limited value of a
switched pair, about I x R_diff / pi a side, so it rises with the coil's Q and with
frequency, and a tail reduced enough for ff left too little start-up margin at ss.

Raising the divider ratio n = C1/(C1+C2) to about 0.85 makes the boost term of the negative
conductance (about n x gm3, with gm3 across the coupling capacitor) larger for the same
current, so the lowest band at ss starts with margin. A fixed tail still left a narrow window,
because the bands' swing spans about 2 to 1 from the top of code 0 at ff to the bottom of code
7 at ss. The tail is now set by the amplitude loop, which holds the swing near 0.17 V a side
(0.16 V at 1.14 V, 0.18 V at 1.26 V, since its target follows vdd), so the peak stays near
vdd + 0.18 V at every corner (doc/notes/amplitude-loop.md).
