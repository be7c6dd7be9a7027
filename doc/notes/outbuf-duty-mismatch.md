# outbuf: duty-cycle spread under mismatch

The kit draws one gate-length error of 2 nm per instance, whatever the width, which is 1.5 % of
drive at l=0.13u and shows up directly as a difference between rise and fall delay. Every device
of the buffer is therefore drawn as parallel unit devices (3 um pair units, 1 um NMOS with 2 um
PMOS in the inverters), so that the errors of the units average out. This relies on the units
being drawn as separate devices in the layout.

The first buffer, with one wide device per transistor, gave a duty-cycle sigma of 0.55 % at tt,
and unit devices brought it to 0.35 % (outbuf bench, schematic, 10 samples). That buffer was
driven at 0.6 V a side, which the tank never gives. At the tank's own swing, the buffer with two
self-biased inverters gave 1.18 % at ss, and four of them now give 0.13 % at tt, 0.23 % at ss
and 0.11 % at ff (runs build/runs/outbuf/outbuf_tt, \_ss and \_ff). doc/notes/outbuf-chain-offset.md
describes that failure and its fix.

A self-biased inverter sets its input at its own trip point, so its threshold mismatch never
reaches the duty cycle, but its output carries that trip point as its DC level. Only a
DC-coupled inverter compares it against a threshold of its own, and the buffer keeps just one,
the output stage, where the swing is largest.

The mean duty cycle is set by the output stage's NMOS to PMOS ratio, about 1.2 % for one micron
of total NMOS width in the first buffer. The output stage has 7 units with 0.97u NMOS, and the
nominal duty cycle is 50.17 % at tt, 50.01 % at ss and 50.26 % at ff. Any change to the load or to
that stage must be checked at all three corners.
