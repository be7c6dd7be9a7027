# outbuf: delay that followed the tank's swing

The buffer now takes the tank on the gates of an NMOS differential pair, so it switches at the
differential zero crossing. Two more pairs limit the signal, and four AC-coupled self-biased
inverters on the p phase turn it into a CMOS level before one output stage drives clk_out. There
is no latch anywhere in the path.

## The failure

The first buffer AC-coupled each tank side into a self-biased inverter and held the two phases
together with a cross-coupled latch. Its bench drove 0.6 V a side, while the whole tank gives
0.12 to 0.14 V a side at the corners (osc_op, band 7, vctl 0.3 V, schematic, runs
build/runs/outbuf/osc_op_tt, \_ss and \_ff: 0.143 V at tt, 0.121 V at ss, 0.124 V at ff). At those
swings the latch held clk_out at ss, and at tt the delay moved 0.54 ps for every % of swing. Each
injection pulse dips the swing by about 11 %, so that slope put 5.6 to 13.8 ps of deterministic
jitter on clk_out.

## What we measured on the way

The bench now drives the buffer from sine sources behind each coil winding and the capacitance
that tunes it to 3.2 GHz, so the buffer sees the tank's impedance, and it sets the sources in a
first run so that the buffer's own input swings as the tank does. Every run below is from the
schematic, with scratch decks in build/runs/outbuf/scratch.

| version | tt slope (ps/%) | ss | what we saw |
|---|---|---|---|
| one pair, one self-biased inverter, three inverters | 0.146 | | the pair's gain at 3.2 GHz was about 1.3, so the last stages still saw a sine whose amplitude followed the tank |
| two pairs | 0.030 | no clock | at ss the inverters gave 0.76 V peak-to-peak at clk_out and a duty cycle of 32.5 % |
| two pairs, four inverters, cross-coupled phases | | 0.139 | the cross-coupled inverters add hysteresis, and the delay at their node moved 1 ps for a 1.4 % change of its input |
| three pairs, cross-coupled phases | 0.004 | 0.049 | duty-cycle sigma 1.04 % at tt (10 samples) |
| three pairs, two self-biased inverters, three DC-coupled inverters | 0.007 | 0.033 | duty-cycle sigma 1.18 % at ss (doc/notes/outbuf-chain-offset.md) |
| three pairs, four self-biased inverters, one output stage | 0.009 | 0.031 | the present buffer |

The slope comes from the stages that go from linear to clipped. A pair that limits fully hands
on an edge whose shape hardly depends on the tank, and the delay of the RC that follows it moves
only with the width of the switching window. A pair at 3.2 GHz has a gain near 1 in this process,
so one pair is not enough, and three keep the swing into the inverters within 2 % over a 20 %
change of the tank's swing at ss.

Mismatch was split by switching off the kit's mismatch (mm_ok=0) on either the pairs or the
inverters, five seeds each at tt. The pairs gave a duty-cycle sigma of 0.18 % and the inverters
0.65 %. The inverter after the self-biased one compared the self-biased output against its own
threshold, which carries about 5 mV of mismatch for a 4-unit stage. A second AC-coupled
self-biased inverter took the inverters' share to 0.16 % at tt, but not at ss, which
doc/notes/outbuf-chain-offset.md takes up.

## Results

Bench outbuf through signoff sim, schematic. The swing row is the swing measured at the buffer's
input, which lands about 1.5 % under the target because the tank keeps settling after the first
run. doc/notes/outbuf-chain-offset.md gives the duty cycle under mismatch and the power.

| figure | tt | ss | ff |
|---|---|---|---|
| drive swing (mV a side) | 140.7 | 119.6 | 121.1 |
| toggles at 0.1 V a side | 1 | 1 | 1 |
| delay slope (ps/%) | 0.009 | 0.031 | 0.001 |
| delay to the next clk_out edge of the same direction (ps) | 163 | 232 | 112 |
| duty cycle, nominal (%) | 50.17 | 50.01 | 50.26 |

All figures come from the nominal runs in build/runs/outbuf/outbuf_tt, \_ss and \_ff.

The buffer loads each tank side with about 86 fF and 0.73 mS at 3.2 GHz (AC at the operating
point, tt), against 22 fF and 0.18 mS for the first buffer. osc_tune, osc_op, the injection bench
and the loop bench have not been run with it, so the bands and the tank's smallest swing above
still belong to the first buffer. Note that clk_out now rises on the falling zero crossing of
outp - outn, half a period from where the first buffer put it.
