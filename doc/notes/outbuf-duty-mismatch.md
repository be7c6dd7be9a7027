# outbuf: duty-cycle spread under mismatch

The kit draws one gate-length error of 2 nm per instance, whatever the width, which is 1.5 % of
drive at l=0.13u and shows up directly as a difference between rise and fall delay. Every device
of the buffer is therefore drawn as parallel unit devices (3 um pair units, 1 um NMOS with 2 um
PMOS in the inverters), so that the errors of the units average out. This relies on the units
being drawn as separate devices in the layout.

The first buffer, with one wide device per transistor, gave a duty-cycle sigma of 0.55 % at tt,
and unit devices brought it to 0.35 % (outbuf bench, schematic, 10 samples). That buffer was
driven at 0.6 V a side, which the tank never gives. At the tank's own swing the present buffer
gives 0.31 % at tt, 0.22 % at ff and 1.18 % at ss (runs build/runs/outbuf/duty_tt, \_ff and
\_ss). doc/notes/outbuf-swing-delay.md splits the spread between the pairs and the inverters.

Only the inverter that follows a self-biased one adds much, because it compares a small signal
against its own threshold. Each self-biased inverter sets its input at its own trip point, so its
threshold mismatch never reaches the duty cycle.

The mean duty cycle is set by the output stage's NMOS to PMOS ratio, about 1.2 % for one micron
of total NMOS width in the first buffer. The output stage's NMOS units stay at 0.97u, and the
nominal duty cycle is 50.35 % at tt, 49.30 % at ss and 50.56 % at ff. Any change to the load or to
that stage must be checked at all three corners.
