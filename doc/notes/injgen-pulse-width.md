# injgen: pulse width spread over corners

The first pulse generator was ref AND NOT ref delayed by three kit inverters with a MIM load. Its
width at the switch gate ran from 106 ps at ff to 276 ps at ss (scratch runs from the schematic),
because gate delay spreads about 2.6:1 between those corners. Putting the delay into an rppd and
cap_cmim RC did not cure it on its own: the kit's resistor and MIM corners alone move an RC by 0.81
to 1.21, which leaves no room inside 80 to 120 ps for the gates that remain in the path.

We now delay both edges of the pulse. The end comes through the RC, and the start comes through an
inverter loaded with 18 fF of MIM. The loaded inverter slows down more at ss than the RC does, so
the two spreads cancel to first order. The injection runs from the schematic give 102 ps at tt,
98 ps at ss and 91 ps at ff. The MIM load on the start path is the knob: going from 3 um to 3.5 um
on a side took about 40 ps off the ss width in scratch runs, and once the two paths come closer
than about 70 ps at ss the pulse no longer reaches 0 V.
