# bbpd: latch threshold far from the refd edge

The first latch compared div16 with a vdd/2 reference from an rhigh divider. The reference side
had only 0.6 V of gate drive, so the latch took 50 to 80 ps after the refd edge to start
regenerating, and a full-swing div16 that rose even 60 ps after refd still won the decision. The
threshold lay outside the 120 ps bisection span at tt. We now drive the pair with complementary
copies of div16, one inverter and a pass gate after a shared inverter. These two stages delay
div16 by about the latch's own lag. That left the threshold at -13.5 ps at tt and -18.6 ps at
ss, so at ss a div16 edge 20 ps late was too close to call after an early decision. A gate load
of 1 um by 0.3 um on the shared node slows div16 by about 10 ps more. The threshold is now -5.0 ps
at tt, -8.0 ps at ss and -2.0 ps at ff (bench bbpd, schematic).
