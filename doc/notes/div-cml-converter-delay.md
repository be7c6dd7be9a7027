# Slow CML-to-CMOS stage in div_cml

With a 0.7/1.4 um self-biased first inverter behind a 50 kohm feedback resistor, the path from
the slave output to clk1g6 took about 250 ps at tt, and the stage delay of div_cml came to
297 ps against a 312.5 ps tank period. We then sized the inverters to 1.5/3 um, cut the resistor
to about 20 kohm (38 um, less substrate capacitance) and raised the coupling cap to 96 fF to keep
the high-pass corner near 500 MHz. That gave 214 ps at tt, but at ss the latch swung only 0.15 V
a side, the inverters stayed in their linear region, and the stage took about 317 ps. The bench
then took clk1g6 to follow the next tank edge and printed 4 ps.

Two changes fixed it. The latch tails went from 400 to 500 uA and the loads from about 1 to
1.2 kohm, so the slave swings about 0.45 V a side at tt and 0.38 V at ss and the first inverter
is driven harder. The bench now steps back from clk1g6 through the slave latch's own zero
crossing, which follows the tank edge by about 50 ps, so a stage delay above one tank period
is still measured correctly.
