# Amplitude loop on the tank's tail

This loop is no longer in the tree. The block that replaced it, a tail DAC that ctrl steps from
three window comparators, is described in doc/notes/amplitude-tail-dac.md.

No fixed tail current keeps the tank between 0.1 V a side, where its loads stop working, and
the 1.5 V stress limit at every corner and crossing (doc/notes/osc-bias-flat.md). The block
amplitude therefore sets the tail. It takes the bias block's 20 uA (floor), mirrors 40 uA of it
into osc_core's tail input as a floor, and adds up to about 160 uA more through XMad, whose gate
is the integrator node vint. osc_core multiplies the sum by 18.

| port | direction | function |
|---|---|---|
| outp, outn | in | the tank, through 0.15 pF each |
| floor | in | 20 uA from bias (i_osc), the reference of every current in the block |
| tail | out | floor plus loop current into osc_core's tail mirror |
| swing_ok | out | high while the swing is within about 10 % of the target |

## Detector and target

Both tank nodes are AC-coupled onto the gates of two source followers (XMdp, XMdn) that share
one 2.5 uA sink and a 0.6 pF hold capacitor, so vpk follows the larger peak twice a cycle. The
gates are biased at vb = 0.8 vdd from a resistor string, and a replica follower at the next tap
up (vr) gives vrep, which is what vpk reaches at the target swing. Because the taps are fractions
of vdd, the target follows the supply. The loop settles at 0.168 V a side at ss (1.14 V) and
0.174 V at tt (1.2 V) and ff (1.26 V). Two
more replicas at the taps either side of vr set the window for swing_ok. The follower reads
about 0.64 V per volt of swing with a fixed offset, and the tap was set from closed-loop runs
at tt.

## Integrator

A weak-inversion pair compares vpk with vrep and drives vint onto 1.35 pF. Swing below the target
pulls vint down and turns XMad on harder. The capacitor returns to nref, the gate of the floor
mirror, and not to ground. At enable nref falls from near vdd to its operating point and drags
vint with it, so XMad starts at some current instead of off. The loop settles with a time
constant of roughly 50 to 70 ns (about 2 MHz), still inside the injection band (4 MHz at
beta = 0.12). It was 5.4 pF and 0.2 us until the start at ss overran osc_op's run
(doc/notes/amplitude-ss-start.md).

Short runs of other benches start vint and vpk from model/amplitude_preset.py, which holds
vint for every band and three vctl columns at each corner (doc/notes/amplitude-band-preset.md).

## Failures met on the way

- The first window comparators compared vpk with the taps themselves, about 0.35 V above any
  follower output, so swing_ok never rose. Each comparator now has its own replica follower.
- A pull-down that was meant to hold swing_ok low while the floor is off (an NMOS gated by nref)
  still conducted a few hundred nA at nref = 0.6 V and shifted the low comparator by about a
  tenth of the window. It was removed. swing_ok is valid only once the floor flows, which is the
  case whenever ctrl reads it (the BIAS state starts after en).
- Single-stage comparators driving a kit inverter tripped tens of mV off their balance point,
  because their output at balance sat away from the inverter's threshold. A common-source stage
  balanced against the pair's own load now follows each pair. Its sink must equal twice the load
  current. A sink of four times the unit moved the trip point by about 10 mV at vpk.
- The comparators need about 200 ns to settle after a step. A 100 ns open-loop run read them
  as stuck. ctrl waits for 16 clk_ctl cycles of swing_ok in any case.
- A degenerated integrator pair (10 kohm in each source) with vint returned to vdd slewed
  faster, but at ss it drove vint below the pair's source node while the tank was still dead.
  The output device then sat in triode and held vint there (0.21 V, a 0.29 V swing, 4 mA in the
  tank). We went back to the plain pair and the capacitor to nref, which never reaches that
  region.

## Runs

All figures are from the schematic. osc_op starts the IP's tank, bias and amplitude from enable
with the integrator at rest (band 3, vctl held at vmid, 25 ps step, 0.6 us), then runs six short
runs over the bands (codes 0 and 7 at both vctl ends, codes 2 and 5 at vmid, 14 ns each), each
started from its own preset. The runs are build/runs/amplitude/op4_tt, op4_ss and op4_ff.

| figure | tt | ss | ff |
|---|---|---|---|
| swing_settled_v | 0.174 | 0.168 | 0.174 |
| startup_us (within 10 % of the settled swing) | 0.25 | 0.34 | 0.17 |
| swing_ok_us | 0.38 | 0.45 | 0.29 |
| amp_vint_v | 0.531 | 0.351 | 0.703 |
| amp_vpk_v | 0.701 | 0.649 | 0.754 |
| osc_supply_ma | 1.74 | 2.18 | 1.66 |
| swing over the bands (V) | 0.173 to 0.179 | 0.150 to 0.179 | 0.178 to 0.182 |
| vstress_v | 1.376 | 1.316 | 1.439 |
| least V_DS - V_dsat, M3 / M4 / tail / M1 (V) | 0.115 / 0.120 / 0.116 / 0.231 | 0.053 / 0.058 / 0.037 / 0.222 | 0.178 / 0.183 / 0.190 / 0.229 |
| amp_vint_drift_mv | -3.8 | +18.0 | -4.8 |
| CPU of the bench (s) | 272 | 207 | 345 |

With every band near 0.17 V a side, M3 keeps more than the 50 mV that the architecture asks
for at its current peak at every corner. The 30 mV of the earlier runs came from the top band
swinging 0.26 V on band 3's preset.

osc_tune with the presets by band (build/runs/amplitude/tune4_tt, tune4_ss, tune4_ff) gives:

| figure | tt | ss | ff |
|---|---|---|---|
| device_stress (V) | 1.373 | 1.313 | 1.436 |
| range_low, lowest frequency (GHz) | 2.975 | 2.898 | 3.035 |
| range_high, highest frequency (GHz) | 3.541 | 3.480 | 3.584 |
| band_overlap (%) | 60.1 | 52.5 | 67.0 |

## Integrator range at ss

At ss the loop cannot hold the lowest bands where the held runs put them. The integrator's
output device XMib has its source at about 0.25 to 0.31 V there (it follows vrep down by one
gate-source voltage), so below a vint of about 0.35 V it is in triode. At vint = 0.27 V, the
preset of band 7, it sinks 2.3 uA against the 4.3 uA of its PMOS load even with vpk above vrep
(DC operating point at ss, vint and vpk held). In the band runs vint therefore rises by 14 to
18 mV in bands 5 and 7, so the band run's 0.150 V a side in band 7 at the bottom of vctl is not
yet the settled swing. The same run continued to 150 ns (build/runs/amplitude/dev/long_ss,
schematic) ends at 0.123 V with vint at 0.329 V and still rising by about 0.1 mV/ns, so the
loop settles band 7 at ss near 0.12 V a side. Start-ups from rest confirm it, with vctl held
(build/runs/amplitude/dev/xmad4, 0.6 us, schematic, ss):

| band, vctl | settled swing (V a side) | vint (V) | vpk (V) | swing_ok |
|---|---|---|---|---|
| 3, vmid (osc_op) | 0.168 | 0.351 | 0.649 | high from 0.45 us |
| 4, vmid | 0.151 | 0.347 | 0.640 | high from 0.56 us, at the window's lower edge |
| 5, vmid | 0.139 | 0.343 | 0.634 | never high |
| 7, 0.3 V | 0.117 | 0.337 | 0.623 | never high |

vint hardly moves below band 3's 0.35 V, so the loop runs out of range just below band 3 at
ss. The loads still get more than 0.1 V a side and stress is far from its limit, but swing_ok
stays low in band 5 and below, and band 4 only just reaches the window. At ss a 3.12 GHz
output falls in band 4 or 5, and in LOCKED a falling swing_ok sets loss-of-lock, so this must be
fixed before the ss corner can lock at the bottom of the range.

A larger XMad alone did not fix it. The band 7 start-up with XMad at m = 8
(build/runs/amplitude/dev/xmad8) settled at 0.221 V a side, above the window, with vpk at 0.681 V,
38 mV above vrep, yet vint at 0.367 V still falling by about 2 mV per 100 ns. The integrator
should pull vint up there, and why it does not was not found. The integrator's output range
(an output device that stays saturated down to about 0.25 V at ss) is the next step, with the
presets found again afterwards.

The bias block's floor is 20.5 uA at tt, 22.0 at ss and 19.7 at ff, with a mismatch sigma of
2.5, 2.2 and 2.7 % over 20 seeds (bench bias, build/runs/amplitude/bias_*), against 5.8, 4.0 and
9.7 % for the compensated current it replaces. The bias bench takes 8 to 9 s of CPU.
