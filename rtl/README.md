# ctrl

ctrl is the logic of Reuvix. It runs on clk_ctl, the reference divided by two (100 MHz at a
200 MHz reference), sequences start-up, picks the band, aligns refdel to the locked div16 edge,
gates the injection pulses for frequency tracking, flags lock and loss of lock, and holds the
register block. The top is `ctrl.sv`; `ctrl_align.sv` holds the alignment, `ctrl_counter.sv`
the div32 counter and its Gray crossing, `ctrl_regs.sv` the registers and `ctrl_sync.sv` the
two-flop synchronisers.

## Ports

| port | direction | width | reuvix.spice port | meaning |
|---|---|---|---|---|
| clk_ctl | in | 1 | clk_ctl | logic clock, ref/2 from refbuf |
| rst_n | in | 1 | | asynchronous reset, released on clk_ctl |
| addr, wdata, we | in | 3, 8, 1 | | register port |
| rdata | out | 8 | | register read data, from addr without a clock |
| swing_ok | in | 1 | (amplitude) | tank swing within 10 % of its target |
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
| lock, lol, cal_fail | out | 1 each | | pins |

dec, dec_prev, win_lo, win_hi, vctl_edge and swing_ok pass through two flops on clk_ctl. div32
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
| | | 4 | lock (read only) | |
| | | 5 | sticky loss of lock, write 1 to clear | |
| | | 7:6 | cause of CAL_FAIL: 0 time-out, 1 band range, 2 compliance end, 3 refdel end | |
| 7 | ID | 7:0 | version, 0x12 | |

The coarse refdel code sits in BAND beside the band, because the fine code fills TRIM.

## Sequence

| state | code | outputs | left when | time-out (clk_ctl cycles) |
|---|---|---|---|---|
| IDLE | 0 | all low, en low | CTRL.en rises | |
| BIAS | 1 | pre | swing_ok has held for 16 cycles | 400, to CAL_FAIL |
| SEARCH | 2 | pre, band on trial | three tries of 8 settling and 128 counting cycles | |
| TRACK | 3 | track, prop and ifine from PUMP | two balanced windows, vctl_edge for 16 cycles, or the time-out | 250 |
| REFINE | 4 | one cycle as TRACK, then pre for 64 cycles after a band step | a band step toward vctl and back to TRACK (at most twice), CAL_FAIL, or INJECT | |
| INJECT | 5 | inj_en | alignment on the fine code and LOCK windows balanced | 300, to CAL_FAIL |
| FTL | 6 | gating, pump_en | LOCK windows balanced, two changes of the gated decision, count steady for 128 cycles | 1000, to CAL_FAIL |
| LOCKED | 7 | as FTL, lock | CTRL.relock | |
| CAL_FAIL | 8 | en only, cal_fail | CTRL.relock, a mode change, CTRL.en | |
| FREE | 9 | pre, band from BAND | a mode change | |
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

In LOCKED, lol is set when the div32 count less the clk_ctl count moves by 2 or more from its
value on entry to FTL, when the gated decision repeats LOCK[7:4] times in a row, on
vctl_edge, when swing_ok falls, or when the alignment reaches an end of refdel. lock then
drops, and the loops run on until CTRL.relock.
