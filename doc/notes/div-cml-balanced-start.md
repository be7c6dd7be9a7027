# div_cml held at its balanced point in simulation

We first loaded the slave's unused output with a copy of the CML-to-CMOS input (coupling cap and
self-biased inverter) so that both outputs saw the same capacitance. The circuit was then exactly
symmetric, the operating point put every latch at its balanced point, and the transient kept it
there: ngspice has no noise in transient, so nothing broke the symmetry. In silicon, mismatch and
noise do that at once, since the balanced point is unstable.

We removed the copy. The converter's load on sp alone now tips the slave within the first clock
cycles, which also saves the copy's 100 uA. The cost is a small mismatch in the slave's load,
which the self-biased converter does not see in its duty cycle.
