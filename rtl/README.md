# ctrl

ctrl is the logic of Reuvix. It runs on clk_ctl, the reference divided by two (100 MHz at a
200 MHz reference), sequences start-up, calibrates the tank's amplitude, picks the band, aligns
refdel to the locked div16 edge, gates the injection pulses for frequency tracking, flags lock
and loss of lock, and holds the register block. The top is `ctrl.sv`. `ctrl_amp.sv` holds the
amplitude calibration, `ctrl_align.sv` the alignment, `ctrl_counter.sv` the div32 counter and
its Gray crossing, `ctrl_regs.sv` the registers and `ctrl_sync.sv` the two-flop synchronisers.

## Ports

| port | direction | width | reuvix.spice port | meaning |
|---|---|---|---|---|
| clk_ctl | in | 1 | clk_ctl | logic clock, ref/2 from refbuf |
| rst_n | in | 1 | | asynchronous reset, released on clk_ctl |
| addr, wdata, we | in | 4, 8, 1 | | register port |
| rdata | out | 8 | | register read data, from addr without a clock |
| swing_lo | in | 1 | swing_lo | tank swing below 0.153 V a side, a dead tank included |
| swing_mid | in | 1 | swing_mid | tank swing above the 0.170 V target |
| swing_hi | in | 1 | swing_hi | tank swing above 0.187 V |
| dec, dec_prev | in | 1 each | dec, dec_prev | the detector's latest and previous decisions, 1 when div16 leads refd |
| win_lo, win_hi | in | 1 each | win_lo, win_hi | vctl below vmid - 0.1 V, above vmid + 0.1 V |
| vctl_edge | in | 1 | edge | vctl within 50 mV of a compliance end (`edge` is a Verilog keyword) |
| div32 | in | 1 | div32 | tank / 32, clock of the band counter |
| en | out | 1 | en | bias enable |
| band | out | 3 | b2 b1 b0 | bank code, a higher code is a lower frequency |
| coarse, fine | out | 3, 7 | c2..c0, f6..f0 | refdel codes |
| inj_en | out | 1 | inj_en | injection on; low for one logic cycle at each gate |
| pump_en | out | 1 | pump_en | bbpd pumps the first decision after it rises |
| track | out | 1 | track | bbpd pumps every decision |
| ifine | out | 1 | ifine | fine pump current (low: track current) |
| prop | out | 1 | prop | proportional path of the pump |
| pre | out | 1 | pre | vctl held at vmid |
| amp_code | out | 6 | a5..a0 | tail DAC code, 40 uA + 4 uA x code into the tail mirror |
| lock, lol, cal_fail | out | 1 each | | pins |

dec, dec_prev, win_lo, win_hi, vctl_edge and the three swing flags pass through two flops on
clk_ctl. div32
clocks an 8-bit counter of its own, which crosses in Gray code. inj_en, pump_en and track change
on clk_ctl and are retimed on the falling reference edge by injgen and bbpd.

## Register port

Writes are taken on the rising edge of clk_ctl when we is high. rdata follows addr through
logic only, and the fields it shows change after a rising edge. The flow constrains the port
against the clk_ctl pin as below. These are the constraints the port is designed to; the
logic has not been through the flow or STA yet.

| signal | requirement at the clk_ctl pin |
|---|---|
| addr, wdata, we | setup 2.0 ns before the rising edge |
| addr, wdata, we | hold 0.5 ns after the rising edge |
| rdata | valid 4.0 ns after the rising edge or a change of addr |

## Registers

| addr | name | bits | field | reset |
|---|---|---|---|---|
| 0 | CTRL | 0 | en, the release when it rises | 1 |
| | | 2:1 | mode: 0 ILCM, 1 MANUAL, 2 FREE, 3 OFF | 0 |
| | | 3 | relock, write 1 to restart at SEARCH (MANUAL: TRACK); reads 0 | 0 |
| 1 | BAND | 2:0 | write: band preset (MANUAL, FREE); read: band in use | 4 |
| | | 6:4 | write: coarse refdel preset; read: coarse code in use | 3 |
| 2 | TRIM | 6:0 | write: fine refdel preset; read: fine code in use | 64 |
| 3 | PUMP | 0 | track current in TRACK (else fine) | 1 |
| | | 1 | proportional path in TRACK | 1 |
| | | 2 | fine current in INJECT, FTL and LOCKED | 1 |
| | | 4:3 | fine codes by which a gated pump nudges the alignment | 1 |
| 4 | GATE | 5:0 | K, logic cycles from one gate to the next, held to 8 to 32 | 8 |
| 5 | LOCK | 3:0 | balanced windows of 16 pairs needed for lock (at least 2) | 4 |
| | | 7:4 | equal gated decisions in a row that flag loss of lock (at least 4) | 12 |
| 6 | STATUS | 3:0 | state (read only) | |
| | | 4 | sticky loss of lock, write 1 to clear | |
| | | 7:5 | cause of CAL_FAIL: 0 time-out, 1 band range, 2 compliance end, 3 refdel end, 4 amplitude | |
| 7 | ID | 7:0 | version, 0x13 | |
| 8 | AMP | 5:0 | write: reset code (a band 0 code); read: amplitude code in use | 7 |
| | | 7:6 | dwell, 10 x 2^n clk_ctl cycles (10, 20, 40 or 80) | 0 |

Addresses 9 to 15 read 0. The coarse refdel code sits in BAND beside the band, because the fine
code fills TRIM. STATUS has no lock bit, because the lock pin equals state 7 with the loss-of-lock
bit clear, and the cause needs three bits. The reset code cannot be read back, since AMP shows
the code in use.

## Sequence

| state | code | outputs | left when | time-out (clk_ctl cycles) |
|---|---|---|---|---|
| IDLE | 0 | all low, en low | CTRL.en rises | |
| BIAS | 1 | pre, calibration from the reset code | swing_ok (swing_lo and swing_hi low) has held for 16 cycles | 80 dwells, to CAL_FAIL |
| SEARCH | 2 | pre, band on trial | three tries, each settling for at least 8 cycles and until the amplitude is trimmed (at most 8 dwells), then counting for 128 cycles | |
| TRACK | 3 | track, prop and ifine from PUMP | two balanced windows, vctl_edge for 16 cycles, or the time-out | 250 |
| REFINE | 4 | one cycle as TRACK, then pre for 64 cycles after a band step | a band step toward vctl and back to TRACK (at most twice), CAL_FAIL, or INJECT | |
| INJECT | 5 | inj_en | alignment on the fine code and LOCK windows balanced | 300, to CAL_FAIL |
| FTL | 6 | gating, pump_en | LOCK windows balanced, two changes of the gated decision, count steady for 128 cycles | 1000, to CAL_FAIL |
| LOCKED | 7 | as FTL, lock | CTRL.relock | |
| CAL_FAIL | 8 | en only, cal_fail | CTRL.relock, a mode change, CTRL.en | |
| FREE | 9 | pre, band from BAND, calibration from the reset code | a mode change | |
| OFF | 10 | en low | a mode change | |

The band search sets one bit per try, from bit 2 down. A try keeps its bit when div32 counts
more than 128 in 128 clk_ctl cycles, since the count equals the window at 16 x fref and a
higher code is slower. A band decision that ends at band 7 more than 6 counts fast, or at band
0 with band 1 more than 6 counts slow, is out of range. In REFINE, win_lo seen within the last
16 cycles of TRACK steps the band up (slower), and win_hi down. MANUAL skips SEARCH and keeps
its band in REFINE.

A decision pair (dec, dec_prev) covers the two reference cycles of one logic cycle. A window
of 16 pairs is balanced when it holds between 8 and 24 ones among its 32 decisions and at least
two of its pairs show a change (four in TRACK, where a beat between div16 and refd must not
pass for settled tracking).

## Alignment and gating

INJECT starts with coarse steps. After 8 pairs of settling, each run of 8 pairs in which 6 or
more agree steps the coarse code. A run that does not agree, or turns back, hands over to the
fine code, which steps once per agreeing pair. Near either end (8 codes) a coarse step and an
opposite jump of 92 fine codes, about one coarse step at tt, keep the threshold in place. In
FTL and LOCKED the fine code waits two pairs after each step for the synchronisers' latency.

Every K logic cycles inj_en drops for one logic cycle, so the tank runs three reference cycles
free. In the next logic cycle comes the gated decision, which ends the free run and weighs 2D
against the held refdel code. From the logic cycle before the gate to that decision refdel
holds a code taken from the running average of the fine code (weight 1/8, five fraction
bits), and the alignment ignores those pairs and the one after.

Until the gated decision has changed twice, every gate pumps (pump_en rises, and bbpd pumps
the gated decision) with refdel on the rounded average. After that the frequency loop brackets
the threshold, and each gate is one of these.

| gate | refdel held at | pump_en |
|---|---|---|
| probe | the code below the average and the code above it, in turn | low |
| pump | one code beyond the last probe | high |

A probe on the upper code whose decision is 0 finds D above the bracket, and a probe on the
lower code whose decision is 1 finds it below. Two such probes in a row on the same side make
the next gate a pump, so that its decision has a whole code of margin. D between the two codes
is left alone. After each pump the fine code and the average move by PUMP[4:3] codes, in the
direction in which the pump moves the locked phase.

## Loss of lock

In LOCKED, lol is set by any of the rules below. lock then drops, and the loops run on until
CTRL.relock.

| rule | lol when | catches |
|---|---|---|
| balance | four windows of 16 pairs in a row are not balanced | a phase that slips past the lock points |
| count | the div32 count less the clk_ctl count has moved by 2 or more from its value on entry to FTL | a large frequency error |
| gated run | the gated decision repeats LOCK[7:4] times in a row | a frequency error that injection still holds |
| compliance | vctl_edge | vctl at the end of its range |
| amplitude | the amplitude code sits at an end with its flag high (below) | a tank that no code can trim |
| alignment | the alignment reaches an end of refdel | a lock point that refdel cannot follow |

Beyond the hold range of injection (about 13 MHz at tt) the phase slips from one lock point to
the next, and the ordinary decisions come in runs of 84 to 94 reference cycles. A window (16
counted pairs, 64 reference cycles at K = 8) then holds at most one change and is never
balanced. Four such windows take at least 128 reference cycles at any K, because the window
count restarts on entry to LOCKED, and in a locked loop no case of the bench has seen more than
one unbalanced window in a row. At a 20 MHz offset the balance rule flags after 244 to 308
reference cycles, and the case lol_offset_phases repeats the offset at eight phases of div32
against clk_ctl, both signs and K of 8 and 32.

The count rule alone took 270 to 1330 cycles at the same offset. The slip moves the count by
one about every 370 reference cycles, and the Gray crossing leaves one count of doubt, so its
time depends on where div32 sits within a count when the offset arrives. From about 30 MHz on the
runs fall to about 50 reference cycles, a window can hold two changes, and the count rule
comes first. Between 10 and 14 MHz injection still holds the phase, the gated decision keeps one
sign, and the gated run rule flags. Over offsets of 10 to 50 MHz in 2 MHz steps of either sign,
the slowest flag came after 538 reference cycles (count rule, +34 MHz).

## Amplitude calibration

The tank's tail current is 40 uA plus 4 uA for each step of amp_code, up to about 292 uA at
code 63, and every unit is a mirror of the bias block's flat floor. `ctrl_amp.sv` holds the code
and compares once per dwell (AMP[7:6], 100 ns by default). That is longer than the 50 ns in
which the swing settles at a new code and the two cycles of the synchroniser, and shorter than a
band count. At each dwell's end it takes one step.

| flags at the dwell's end | step |
|---|---|
| swing_hi | one code down |
| swing_lo | one code up |
| inside the window, swing_mid low | one code up |
| inside the window, swing_mid high, the last step was up | none, the code is trimmed |
| inside the window, swing_mid high, otherwise | one code down |
| trimmed, inside the window | none |

So the code ends on the lowest code whose swing is above the target. We end on the
upper of the two codes around the target because a warm-up lowers the swing, and the upper code
leaves the larger margin to swing_lo on that side. One step moves the swing by at most 15.6 mV a
side (fh band 0), so the trimmed swing lies between 0.170 and about 0.186 V and never on a
window edge. A tank coming down from swing_hi first steps below the target and then back up one
code, which costs two dwells.

Calibration runs in every state but IDLE and OFF, FREE included. Each start (release, a mode
change, entry to FREE) loads the reset code (AMP[5:0], 7 by default) on the same edge that
changes the band, so a running code never meets a stronger band. The reset code keeps band 0 at
the strongest corner at least two codes below the code that reaches the stress limit, since the
climb can overshoot by two while the tank builds up. It counts as a band 0 code, and the next
cycle scales it to the band in use like any band change below, but rounded down, so that no
band starts nearer the stress limit than band 0 does. Code 7 thus starts band 4 at 11 and band 7
at 15, which saves the weak bands about a third of their climb. The code carries over through
relock, since the band scaling takes care of the new band.

Every band change outside INJECT, FTL and LOCKED scales the code by the ratio of the band's
tail weight to the old band's, then clears the trimmed flag, so the search re-trims before its
count. With u = code + 10 (the current in 4 uA units), the new code is round(u x r / 256) - 10,
held to 0 to 63, where r = round(256 x weight(new) / weight(old)) is a constant of the 64 band
pairs. Each weight is the mean of (10 + code) / (10 + code at band 0) over the keys of
model/amplitude_code.py (corners and temperature ends) whose codes for both bands come from runs,
or over every key while none does. A unit test checks that the table matches that file.

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| weight (1/256) | 256 | 275 | 292 | 310 | 331 | 346 | 367 | 383 |

For example, a code of 18 trimmed in band 4 moves to band 0 with r = 198, and becomes
round(28 x 198 / 256) - 10 = 12.

The need does not move by the same ratio at every corner, so the scaled code misses the centred
one by a few codes. With the codes in the tree the miss is within one code at tt and fh, -1 to +2
at ff, -2 to +2 at sc and -4 to +3 at ss, whose band 7 needs 1.63 times the current of band 0
against 1.39 at ff. A code k above the target takes k + 2 dwells to trim and one k below takes k + 1, and SEARCH
opens its count after at most 8 dwells, so the unit test requires every measured pair to land
within 6 codes. The cocotb cases search_swing_sc and search_swing_fh check that every count
window sees the swing inside the window, and band_scaling_free checks the RTL against the
arithmetic above.

From INJECT on, each code step is a small frequency step that injection has to absorb, so a
re-trim starts only after swing_lo or swing_hi has been high at 64 dwell ends in a row (6.4 us).
It then runs at one step per dwell until the code is trimmed again. A 20-cycle run of the loop
therefore never sees the code move. Band scaling is off in these states, since the band stays
put there.

A code at 63 with swing_lo high, or at 0 with swing_hi high, for 4 dwell ends in a row is a
fault that no re-trim can mend. From BIAS to FTL it leads to CAL_FAIL with cause amplitude, and
in LOCKED it sets the sticky loss-of-lock flag. A dead tank in BIAS reaches CAL_FAIL after
about 56 dwells, and one that dies in LOCKED raises loss of lock about 11 us later. There are no
outer trips near 0.1 V a side or at the stress swing in this interface, so a swing that drifts
out of the window at a code inside the range is re-trimmed and never raises loss of lock.

## Lock time

The figures below are from ctrl's cocotb testbench around the loop plant of model/loop.py at a
200 MHz reference (bench logic, cases lock_tt, lock_ss and lock_ff). The bench prints the lock
time of those three cases (lock_tt_us, lock_ss_us, lock_ff_us) and the longest over every case
that locks from release (lock_worst_us). The plant's swing follows model/amplitude_code.py,
where the five corners come from osc_op runs (schematic) and the temperature ends are still
partly estimates. Each figure is the time spent in that state, and the lock time runs from
the release to the lock flag with |e| within 5 ps.

| state | budget (us) | tt | ss | ff |
|---|---|---|---|---|
| BIAS | 3 | 0.93 | 2.03 | 0.24 |
| SEARCH | 6.4 | 4.49 | 4.49 | 4.77 |
| TRACK and REFINE | 3 | 2.42 | 1.32 | 0.52 |
| INJECT | 1.5 | 1.15 | 1.47 | 0.99 |
| FTL | 1.5 | 1.30 | 1.30 | 1.30 |
| lock from release | 15.4 (row 20) | 10.29 | 10.61 | 7.83 |

The longest lock over the bench's cases is 12.74 us (ss at a 204 MHz reference). The weakest
state, sc band 7 in MANUAL, leaves BIAS 2.22 us after the start, after a climb of 24 codes. With
sc's swing around tt's loop figures the whole lock takes 11.24 us, and with fh's 9.45 us. The
loop plant holds no sc or fh figures, so the sc and fh cases run tt's loop figures with those
corners' swing tables.
