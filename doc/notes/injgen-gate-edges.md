# injgen: runt pulses on the switch gate at ss

With kit gates driving the switch gate (a NOR2 or NAND3 of the two pulse paths, then an inv_4 or
inv_8 into the 20 um switch), the gate edges took 60 to 160 ps at ss. A 100 ps pulse then never
finished its falling edge, and the gate bottomed at 0.2 V to 0.9 V instead of 0 V. The measured
width also jumped by 50 ps for a 15 % change of the delay resistor, since the buffers were
amplifying a runt.

The switch gate is now driven by its own NAND of two series 20 um NMOS and two parallel 12 um PMOS,
and both of its inputs come from inv_16 cells. In the injection runs from the schematic the pulse
bottoms within 75 mV of ground at every corner.
