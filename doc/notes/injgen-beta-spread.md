# injgen: beta spread over corners

With a 24 um switch and the pulse width held at 91 to 102 ps, the injection runs from the schematic
give beta 0.19 at ss, 0.27 at tt and 0.37 at ff, against 0.2 to 0.3. beta follows the switch's
on-conductance, and that of a minimum-length PMOS at Vgs = vdd moves about 2:1 from ss (105 C,
1.14 V, slow) to ff (-40 C, 1.26 V, fast), mostly through mobility.

This is not fixed yet. Holding the width flat cannot help, and skewing it within 80 to 120 ps
(wider at ss, narrower at ff) recovers at most 1.5:1 of the 2:1. The way we see is to put rppd in
series with a wider switch, so that the resistor, which moves only 0.9 to 1.1 over the corners,
carries about half of the on-resistance, and then to skew the width for the rest. A scratch run from
the schematic with a 48 um switch between two rppd of 10 um by 0.8 um gave beta 0.18 at ss and 0.29
at ff, so the spread fell from 2:1 to 1.6:1. In that run the doubled gate load left the ss pulse at
92 ps with a 0.2 V bottom, so the driver must grow with the switch before the width is skewed. A
wider switch also adds off-capacitance on the tank (about 1 fF per um of width), which the band
plan must absorb.
