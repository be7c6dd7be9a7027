# cp NMOS sinks that drifted with vctl

The lv NMOS in this kit has a strong drain-induced threshold shift at the low current
densities a 1.43 uA unit runs at. A plain mirror unit of 1 um by 2 um carried 1.40 uA at
0.3 V drain and 1.68 uA at 0.9 V, and even 2 um by 8 um moved by 10 % across the compliance
range (DC sweeps at tt, schematic). The PMOS units moved by only 2 to 3 %, so up and dn could
not balance at both ends.

Both mirrors are now self-biased cascodes. i_cp enters at the NMOS cascode gate and crosses
an rppd resistor to the bottom gate, which holds the bottom devices at about 0.2 V, and the
PMOS side does the same from two NMOS units. The static up and dn currents now agree within
1 % from 0.3 V to vdd - 0.3 V at tt and ss (DC operating points, schematic). The cascode
costs about 0.1 V of headroom, and the units still sink their current at 0.25 V.
