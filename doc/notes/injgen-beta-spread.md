# injgen: beta spread over corners

With a 24 um switch and the pulse width held at 91 to 102 ps, the injection runs from the schematic
give beta 0.19 at ss, 0.27 at tt and 0.37 at ff, against 0.2 to 0.3. beta follows the switch's
on-conductance, and that of a minimum-length PMOS at Vgs = vdd moves about 2:1 from ss (105 C,
1.14 V, slow) to ff (-40 C, 1.26 V, fast), mostly through mobility.

This is not fixed yet. Holding the width flat cannot help, and skewing it within 80 to 120 ps
(wider at ss, narrower at ff) recovers at most 1.5:1 of the 2:1. The way we see is to put rppd in
series with a wider switch, so that the resistor, which moves only 0.9 to 1.1 over the corners,
carries about half of the on-resistance, and then to skew the width for the rest. A wider switch
means more gate capacitance for the driver and more off-capacitance on the tank (about 1 fF per um
of width), which the band plan must absorb.
