# amplitude: a detector and comparators slower than the dwell

With the hold capacitor of the continuous loop (0.6 pF) and the detector's sink under 1 uA, a
step of the tank at ff from rest to 0.187 V a side brought vpk within 10 mV of its final value
only after 20 ns, and vpk was still rising 3 mV after 80 ns. swing_hi had not risen by then,
although vpk ended 3 mV above its replica (schematic, deck w.sp in /work/runs/amp/dev/t_ff).

A follower that peak-detects in weak inversion recharges its capacitor with its sink current
times exp(deficit / n kT/q) - 1, so vpk closes on its final value with a time constant of about
C n kT/q / I. At 0.6 pF and 0.6 to 0.9 uA that is about 17 to 40 ns over the corners, a large
part of the 100 ns dwell. The sink cannot grow, because the replicas' tracking over temperature
needs the followers in weak inversion (doc/notes/amplitude-detector-temperature.md). The
comparators added their own delay. In the same run the output node of the swing_mid pair (8 um
by 2 um, loads of 2 um by 1 um, 5 uA) took about 60 ns to rise from 0.44 to 0.87 V.

## Attempts

**1. 0.3 pF and smaller pairs.** With a 0.3 pF hold capacitor and pairs of 4 um by 1 um on
1 um by 1 um loads, the bench (60 ns from rest, flags over the last 32 cycles) met every row at
five corners, with swing_mid tripping at 0.169 to 0.172 V a side (runs /work/runs/amp/amp_tt2,
amp_ss2, amp_sc2, amp_ff2, amp_fh2). Longer runs at tt showed that this reading lagged. Driven
from rest at 0.170 V a side, vpk was 0.7352 V at 60 ns and settled at 0.7367 V after 100 ns,
3.8 mV above its replica, and swing_mid was high only half the time at 60 ns. Stepped from
0.21 V down to 0.166 V, below the trip that the bench had read, swing_mid stayed high for the
whole 80 ns that followed (decks long_below.sp, long_above.sp and above_*.sp in
/work/runs/amp/dev/above). The settled trip was therefore about 6 mV of swing below the figure
of the bench.

**2. 0.15 pF and a resistor across each mirror.** A 100 kohm rppd between the two mirror nodes
of each pair cut its gain to a few, and with a 0.15 pF hold capacitor vpk settled within 0.1 mV
by 50 to 60 ns from rest and by 80 ns from above, with swing_mid high at 28 ns (new_*.sp in the
same folder). The low gain exposed the common-source stage's imbalance, because the stage's
sink sits at a higher drain voltage than the pair's tail. The DC trips moved 3 mV away from the
replicas at tt (0.4 mV before), and at sc swing_lo tripped only 1.1 mV below swing_mid (runs
amp_tt3, amp_ss3, amp_sc3 and amp_ff3 in /work/runs/amp, fh stopped).

**3. 0.15 pF and 10 uA pairs.** With the resistors removed, the pairs' tails and the
common-source sinks went to 10 uA to double the pairs' transconductance and slew, and the bench
went to 100 ns from rest so that vpk settles from either side before the flags are read. tt, sc
and ff met the rows, but at ss swing_mid tripped at 0.156 V a side, below swing_lo at 0.158 V
(runs amp_tt4, amp_ss4, amp_sc4 and amp_ff4). At 0.160 V a side there, vpk sat 4.7 mV below the
target's replica and the common-source node of swing_mid still stood at 0.52 V, mid-rail, so
swing_mid was high (deck d15.sp in /work/runs/amp/dev/ss_diag). At twice the current the kit's
devices of 1 um length give the stages too little gain at 105 C and 1.14 V, and the sinks'
drain-induced shift then sets the trip.

**4. 0.15 pF and 5 uA pairs.** The comparators are those of the first attempt, whose DC trips
lie within 0.7 mV of their replicas at tt, ss, sc and ff (cmp_*.sp in /work/runs/amp/dev). The
hold capacitor stays at 0.15 pF, so that vpk settles well inside the bench's 100 ns. This is
the block in the tree, with its figures in doc/notes/amplitude-tail-dac.md.

The droop of vpk is now 6 mV/ns when the swing falls, and its ripple between the two peaks of a
cycle about 1 mV. The comparators' input stage filters the ripple.
