# outbuf: duty-cycle spread under mismatch

The first buffer used one wide device per transistor (output stage 7u/12u, a 2u/4u third stage).
With ten mismatch samples at tt it gave a duty cycle of 50.15 % with a sigma of 0.55 %, so mean
plus three sigma reached 51.8 %, close to the 52 % limit (scratch runs from the schematic).
Probing every stage showed the spread growing mostly in the last two stages: the self-biased first
stage and the latch held sigma near 0.15 %, the third stage raised it to 0.27 % and the output
stage to 0.55 %.

Two things cause it. The kit draws one gate-length error of 2 nm per instance, whatever the width,
which is 1.5 % of drive at l=0.13u and shows up directly as a difference between rise and fall
delay. The third stage was also too small for the output stage it drives, so its slow edges made
that difference larger. Every inverter is now drawn as parallel unit devices (about 1u of NMOS
with 1.75u to 2u of PMOS), and the second and third stages were widened to six units. At tt, sigma
fell to 0.35 % (outbuf bench, schematic, 10 samples). This relies on the units being drawn as
separate devices in the layout, so that their length errors are independent.

The mean duty cycle is set by the output stage's NMOS to PMOS ratio. One micron of total NMOS
width in that stage moves the duty cycle by about 1.2 %. With 1u units the mean sat near 49.7 % at
every corner, so the output stage's NMOS units were trimmed to 0.97u, which centred ss at 50.0 %.
Any change to the load or to that stage must be checked at all three corners.
