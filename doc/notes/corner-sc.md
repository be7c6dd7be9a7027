# Slow and cold (sc): blocks that stop working

At sc (ss devices, 1.14 V, -40 C, wcs passives, coil_q 10) every constant-gm current falls to
about 0.73 of its typical value, and stages biased at their own trip point have the least
overdrive. Every short bench was run there on the schematic with `signoff sim --corner sc` (run
folders named below). This note holds the rows that missed and what was seen then.
Every one of them has since been repaired, and the sections below describe the tree before the
repairs.

| failure | repair | note |
|---|---|---|
| bias floor 14.8 uA | a flat floor of a constant-gm half and a V_GS/R half, 19.05 uA at sc | bias-flat-floor.md |
| amplitude loop settles under its window | a tail DAC that ctrl steps, no integrator | amplitude-tail-dac.md |
| precharge never settles | a third follower that runs only while pre is high, a wider precharge gate | cp-precharge-corners.md |
| outbuf gives no clock | current-biased push-pull stages before AC-coupled inverters | outbuf-slow-cold.md |
| CML swings at 0.73 of typical | CML currents set by vdd/4 across an rppd | bias-cml-ixr.md, div-cml-latch-swing.md |

## Bias floor

The bias block gives the tank a floor of 14.8 uA against the 15 to 25 uA of bias_floor, and
29.5 uA at fh. The constant-gm current follows the devices, so a 2:1 spread between the two
corners cannot fit a 25 % window. A floor within the window needs a reference that does not
follow the devices, and none has been tried. Run: /work/runs/five/bias_sc.

## Amplitude loop

osc_op's start-up (band 3, vctl at vmid, integrator from rest) leaves the tank dead for about
0.45 us. swing_ok is high from 31 to 81 ns while the swing is zero, then low. The tank starts
once vint has fallen to about 0.43 V and settles at 0.1487 V a side, below the swing_ok window,
so swing_ok never rises again and swing_ok_time gets no figure. The swing settles 0.47 us after
enable, inside tank_startup's 2 us, but ctrl would leave BIAS only on swing_ok and time out into
CAL_FAIL. Runs: /work/runs/five/osc_op1_sc (start-up before the sc presets existed),
/work/runs/five/osc_op_sc.

The band runs, started from the sc presets (aimed at the 0.1487 V that the start-up settles at),
hold 0.151 to 0.155 V a side with vint moving by -3.9 mV, stress 1.292 V and every margin
positive (the tail's 0.020 V the least).

The floor alone does not start the tank at sc, and the integrator is the only path to more tail
current. The repair planned for the block (one stable state, a start that does not rest on the
floor, a window that holds at every corner) has not been tried.

## Precharge

With pre high, vctl does not reach vmid within 5 mV: it is still 15.5 mV below it at 1 us,
against the 640 ns of cp_precharge. The window trip points from the same bench hold (0.474 and
0.666 V against vmid 0.570 V). Run: /work/runs/five/cp_window_sc.

## Output buffer

At 0.151 V a side clk_out swings only between 0.42 and 0.70 V around 0.60 V and gives one whole
period in the 8-cycle window of the nominal run. None of the 10 mismatch samples follows every
tank cycle either, so duty and delay get no figure. At 0.1 V a side it does not toggle (outbuf_toggles 0). The cause is the one
in doc/notes/outbuf-slow-cold.md: inverters self-biased at their trip point have about unity
gain at 3.2 GHz when slow and cold. A converter that does not rest on that gain has not been
tried. Run: /work/runs/five/outbuf_sc.

## Dividers

The divider chain meets its rows at sc when driven at osc_op's least swing there, 0.151 V a side,
but it starts slowly from rest. div_cml first toggles 3 to 9 ns after the start (against under
1 ns at fh), and div16's delay is still settling a few ns later. With the bench's former 4 ns of
settling, the first div16 period read 16.1 tank periods at 3.2 GHz and the 3.56 GHz run had no
div16 edge in its window, so ratio16 and count_high failed (/work/runs/five/dividers_sc). The
chain runs continuously in the IP long before ctrl counts, so the bench now judges the edges
from 16 ns on, and then every count holds at all five corners (/work/runs/five/div16). No row
bounds the chain's start from rest.
