# cp fine step at half a unit

The fine up source and dn sink of cp carry half a mirror unit, about 0.71 uA, so that one
fine pump step moves the tank by about 0.11 MHz instead of 0.29 MHz (0.26 mV on the 6.1 pF
behind the pump, at about 410 MHz/V). When every decision
pumps, the loop's limit cycle grows with the step, and at 0.29 MHz the loop's equations give
4 to 8 ps of div16 drift against the 5 ps lock row. Each half unit is two
mirror units in series (PMOS 2u/2u, NMOS bottom 2u/4u). The four steering switches are 0.5 um
wide, half their width with the full fine unit. The track path still adds seven full units,
15 times the fine current.

## Halving by width

The fine unit was first halved by width alone: a 1u/2u PMOS, a 1u/4u NMOS bottom, and the
cascodes halved with them. Up and dn, which had agreed within about 2 % at vmid
(cp-steering-skew.md), came apart. The cp bench (schematic) gave:

| corner | step_fine_up_mv | step_fine_dn_mv | mismatch_fine_pct | mismatch_fine_low_pct | mismatch_fine_high_pct |
|---|---|---|---|---|---|
| tt | 0.362 | 0.330 | 9.3 | 16.1 | 7.2 |
| ss | 0.361 | 0.336 | 7.2 | 8.3 | -0.4 |
| ff | 0.386 | 0.350 | 9.6 | 10.3 | 1.8 |

## Static cause: narrow devices

With vctl held by a source and the pumps on in DC (scratch operating points, schematic), the
fine up current was 0.772 uA and the dn current 0.693 uA at tt, 10.3 to 11.2 % apart from
0.35 V to 0.85 V, and the same at ss and ff. The track currents agreed within 1.3 %, and from
them a mirror unit carries 1.46 uA. The half-width PMOS therefore gave 0.528 of a unit and the
NMOS 0.474. A lone 1u/2u PMOS next to a 2u/2u one at equal bias gave 0.533 of its current, and
a 1u/4u NMOS next to a 2u/4u one gave 0.483, so this is the kit's narrow-width shift and not a
drain voltage effect of the cascodes. Most of the mismatch in the table is this static error,
and the switching added only -0.8 to -3.6 % at vmid.

A longer device does not fix it. A 2u/4u PMOS and a 2u/8u NMOS moved the balance to -12 to
-15 %, because the long NMOS carries 0.86 uA. Two unit devices in series with their gates and
bulks tied act as one device of twice the length and the same width, and they carry half a unit
to within 0.5 %. With series pairs the static up and dn currents agree within 1.5 % at every
corner and level (0.730 and 0.726 uA at tt and 0.6 V).

## Dynamic cause: switch charge at the ends

The series pairs alone left the ends off. Scratch runs of the bench's fine trains (schematic,
the bench's own decks and measure) gave these mismatches:

| corner | vmid | 0.35 V | vdd - 0.35 V |
|---|---|---|---|
| tt | -1.2 % | +5.3 % | -3.5 % |
| ss | -2.9 % | -1.5 % | -11.3 % |
| ff | -0.6 % | 0.0 % | -8.9 % |

We put a 0 V source in series with each vctl switch and integrated the charge of each pulse.
At ss and vdd - 0.35 V an up pulse moved 1.70 fC where the DC current gives 1.95 fC, and a dn
pulse moved 1.94 fC. Two fixed charges per pulse add up there:

- The dump node sits below vctl near the top (about 15 mV idle and 21 mV during an up train at
  ss), so the up node swings by that much when the pulse starts, as in cp-dump-tracking.md.
  The dump buffer's offset moves by 30 to 50 mV per volt of vctl, opposite to vctl. Forcing
  dump onto vctl with an ideal source brought ss to -5.2 % at the top and tt to +1.4 % at the
  bottom.
- What remained comes from the channel charge of the steering switches. It grows with the
  overdrive, which is largest for the PMOS pair at the top of vctl and for the NMOS pair at the
  bottom.

Neither charge depends on the pump current, so halving the current doubled their share.
Halving the switches halves the channel charge and part of the source node capacitance.
With all four switches at 0.5 um the worst end is -5.4 % (ss, top). Halving only the PMOS pair
left +6.9 % at the bottom at tt, and a 0.7 um PMOS pair left -7.5 % at the top at ss. A narrower
PMOS track switch (1 um) moved the top end by less than 0.5 %, so the track switch's drain is
not a significant part of the up node. The transmission gates of the switch drive were tried
again at 0.3 and 0.6 um with the new switches and gave worst ends of 6.8 % and 6.5 %, so 0.4 um
was kept.

## Results

These tables are from the cp bench at each corner with the varactor filter in place
(cp-varactor-filter.md), which added 2 pF to the 4.06 pF loop capacitor (signoff sim with
build/runs/cp/cp.toml, runs build/runs/cp/cp_tt, cp_ss and cp_ff, schematic). The steps are
taken on the loop capacitor's node, vloop.

| corner | step_fine_up_mv | step_fine_dn_mv | mismatch_fine_pct | mismatch_fine_low_pct | mismatch_fine_high_pct | step_track_up_mv | step_track_dn_mv | leak_mv_per_us | pre_settle_ns |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.256 | 0.256 | -0.09 | 3.75 | 0.26 | 3.81 | 3.84 | 0.364 | 537 |
| ss | 0.261 | 0.258 | 0.91 | 2.92 | -5.28 | 3.83 | 3.87 | 0.277 | 793 |
| ff | 0.266 | 0.266 | 0.23 | 1.50 | -3.96 | 3.94 | 3.95 | 1.448 | 394 |

The track steps are now measured with the proportional path on, as TRACK uses them. The
precharge is slower than before because it charges 6.1 pF instead of 4.1 pF.

## Step at the varactor's gain

The bench prints the step in MHz at the varactor's local gain. It runs the real tank at band 3
with vctl at vmid and 0.1 V above, where the curve is steeper, and scales the slope to 3.2 GHz
(a varactor's share of the tank goes as f^3 for the same capacitance slope). The gain falls as
the swing grows, so it depends on the amplitude loop's preset. With the preset for tt in place
(run build/runs/cp/cp2_tt, tank at 0.12 V a side) the gain was 460 MHz/V and the larger fine
step 0.118 MHz, against the bound of 0.2 MHz, and the track step 1.76 MHz. The runs in the
table above still had the integrator at 0 V, where the tank swung 0.57, 0.38 and 0.72 V a side
at tt, ss and ff and the gain was only 172, 233 and 141 MHz/V. At ss and ff the bench has not
been run with the presets in place. Scratch runs on the blocks of the last commit, with the tank
at 0.16 and 0.15 V a side, gave 403 and 373 MHz/V there (build/runs/cp/dev_cp_ss and
dev_kick_ff), which puts the fine step near 0.11 MHz.
