# outbuf: duty-cycle spread at sc

Once the push-pull stages gave the inverters enough swing, clk_out toggled at every corner, but
at sc its duty cycle spread over mismatch far beyond the 0.6 % sigma of outbuf_duty_sigma. At sc
the inverters never reach the rails (about 0.9 to 1.0 V pp on a 1.14 V supply), so a stage
driven DC from the one before it turns every shift of that stage's output level into a shift of
both edges. Every inverter is now AC-coupled and held at its own trip point, the output stage
included, and the sigma at sc is 0.35 %.

## What was run

Bench outbuf through signoff sim at sc, 10 mismatch samples, schematic. All but the last row
used the former constant-gm bias.

| inverters after the push-pull stages | sigma at sc (%) | duty row at sc | run |
|---|---|---|---|
| one AC-coupled, then two DC-coupled | 1.47 | 44.9 to 53.7 % | /work/runs/outbuf/r1_sc |
| two AC-coupled, then the DC-coupled output stage | 1.21 | 48.0 to 55.2 % | /work/runs/outbuf/r2_sc |
| three AC-coupled, then the DC-coupled output stage | 0.82 | 46.8 to 51.8 % | /work/runs/outbuf/r3_sc |
| as above, new bias block, dummy stage replaced by a capacitor, input padding | 0.58 | 48.3 to 51.8 % | /work/runs/outbuf/r7_sc |
| all four AC-coupled, new bias block | 0.35 | 48.8 to 50.9 % | /work/runs/outbuf/r9_sc |

In r7 the worst sample (seed 9, 48.81 %) had i3 at a mean of 576 mV against 567 mV in seed 8
(50.80 %), with i3's own duty cycle within 0.3 % in both. The output stage, driven DC, turned
those 9 mV into 2 % of duty cycle. AC-coupled, the same two samples read 49.17 and 50.32 %
(scratch runs r8_sc_min_s9 and r8_sc_min_s8 in /work/runs/outbuf/scratch/out). The output
stage's coupling capacitor is 300 fF, twice the others', so that its larger gate takes less of
the swing.

## Two things that did not work

Balancing the push-pull stages by their NMOS width is not a usable trim. With the second stage's
NMOS at 2.5, 3 and 4 um the nominal duty cycle at sc was 52.4, 50.8 and 43.3 %, while ff moved
only from 51.8 to 52.3 % (scratch runs v7g, v7a and v7f). At sc the stages' rising and falling
slopes depend strongly on how the two devices share the current.

Both phases as full chains, with weak cross-coupled inverters between them, gave 50.14 % at tt
but 2.87 mW, and at sc the cross-coupled pair held its state, so that clk_out swung 0.88 V pp at
a 30.7 % duty cycle (scratch run v9a).

## A hazard of the delay measurement

The bench pairs each tank crossing with the next clk_out edge. With one more inversion in the
chain, the delay at tt was 309.6 ps against the 312.5 ps period, and the mismatch samples read
anywhere from 1.7 to 311.9 ps (/work/runs/outbuf/r1_tt). The chain's polarity is chosen so that
the delay sits between 100 and 250 ps at every corner and in every sample, and a change to the
number of stages must keep it away from both ends of the period.
