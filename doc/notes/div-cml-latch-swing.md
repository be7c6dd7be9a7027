# div_cml latch swing on the I x R bias

Each latch of div_cml mirrors i_cml 1:5 into its tail and swings that current across 1u/8.8u
rppd loads. With a constant-gm i_cml the swing followed the devices and not the loads. Now that
the bias holds i_cml x R of that load over the corners (bias-cml-ixr.md), the latches hold
their swing too. Nothing in div_cml itself was changed, so the tank-facing input (xcip, xcin
and the first preamp stage) and the tank's load are as they were.

## Swing figure

The dividers bench prints the swing of each latch as its differential peak, which is half the
peak-to-peak of V(mp) - V(mn) (or V(sp) - V(sn)) in each whole period of the 1.6 GHz output,
averaged over the run after 16 ns. With both sides alike this equals the peak-to-peak swing of
one side. For example, at tt sp swings from 0.773 to 1.133 V and sn from 0.716 to 1.214 V,
and the slave's figure reads 425 mV. sn swings further because it carries no converter.
div_latch_swing_mv is the smaller of the two latches, and the row div_latch_swing holds it
within 300 to 520 mV.

## Results

Schematic, bench dividers through signoff at 3.2 GHz and each corner's least swing. Runs
/work/runs/cml/div_tt, div_ss, div_sc, div_ff and div_fh are after, and /work/runs/cml/base2_div_*
before, the same bench on the constant-gm bias.

| corner | tt | ss | sc | ff | fh |
|---|---|---|---|---|---|
| i_cml (uA), before | 50.7 | 54.1 | 36.6 | 48.7 | 73.0 |
| i_cml (uA) | 50.1 | 42.7 | 44.2 | 58.5 | 57.0 |
| master swing (mV), before | 492 | 467 | 332 | 466 | 643 |
| master swing (mV) | 487 | 397 | 393 | 544 | 540 |
| slave swing (mV), before | 429 | 424 | 302 | 396 | 544 |
| slave swing (mV) | 425 | 356 | 357 | 462 | 459 |
| div_cml_cin_ff, before | 25.634 | 21.476 | 18.430 | 31.848 | 32.534 |
| div_cml_cin_ff | 25.634 | 21.482 | 18.437 | 31.848 | 32.534 |
| div_power_mw, before | 1.435 | 1.151 | 0.759 | 1.797 | 2.328 |
| div_power_mw | 1.433 | 1.078 | 0.831 | 1.893 | 2.193 |
| div_cml_delay_ps | 318 | 440 | 540 | 233 | 224 |

The least swing now spreads 1.30:1 over the corners, against 1.80:1 before. It spreads more
than the bias's I x R (1.10:1) because the latches steer a smaller share of their tail at the
slow corners. The slave reaches about 64 % of 5 x i_cml x R_load at ss and sc, against 73 to
76 % at tt, ff and fh. The input capacitance moved by at most 0.007 fF, far below the 1 fF that moves the lock
points by about 1 MHz. div16 and div32 count correctly at 3.2 GHz and at both ends of the
range at all five corners, and at fh and ff with 1.14 V (runs div_fh114 and div_ff114).

## Limits of the row

We swept the tail reference at sc with a bench current into a kit PMOS mirror in place of the
bias block (scratch runs in /work/runs/cml/scratch/sweep). The chain still divided with 30 uA,
where the slave swung 226 mV and clk1g6 still ran from rail to rail. At 25 uA the latches no
longer regenerated and the slave swung 132 mV with no division. The lower bound of 300 mV
keeps about 1.3 times the least working swing at sc. At fh the chain still divided with 90 uA
and a 599 mV slave, so the upper bound of 520 mV does not come from the chain. It is there to
fail a tail that no longer holds its swing, such as the constant-gm current, which gave 544 mV
at fh.
