# Amplitude loop on the tank's tail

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
of vdd, the target follows the supply, about 0.16 V a side at 1.14 V and 0.18 V at 1.26 V. Two
more replicas at the taps either side of vr set the window for swing_ok. The follower reads
about 0.64 V per volt of swing with a fixed offset, and the tap was set from closed-loop runs
at tt.

## Integrator

A weak-inversion pair compares vpk with vrep and drives vint onto 5.4 pF. Swing below the target
pulls vint down and turns XMad on harder. The capacitor returns to nref, the gate of the floor
mirror, and not to ground. At enable nref falls from vdd to its operating point and drags vint
with it, so XMad starts at about the floor's current instead of off. The loop's time constant
in the runs below is 0.2 to 0.25 us (about 0.7 MHz).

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
with the integrator at rest (code 3, vctl at vmid, 15 ps step, 1 us), then runs six short runs
over the bands (codes 0 and 7 at both vctl ends, codes 2 and 5 at vmid, 20 ns each) with the
integrator started at the value that the start-up run settled to.

| figure | tt | ss | ff |
|---|---|---|---|
| swing_settled_v | 0.167 | 0.155 | 0.179 |
| startup_us (within 10 % of the settled swing) | 0.65 | 0.75 | 0.42 |
| swing_ok_us | 0.84 | 0.93 | 0.59 |
| amp_vint_v | 0.540 | 0.406 | 0.702 |
| osc_supply_ma | 1.75 | 2.13 | 1.52 |
| swing over the bands, from the preset (V) | 0.147 to 0.257 | not run | 0.215 to 0.252 (3 of 6 runs) |
| vstress_v | 1.451 | not run | 1.511 (3 of 6 runs) |
| least V_DS - V_dsat over the cycle (V) | M3 0.030, M4 0.035, tail 0.117, M1 0.158 | not run | M3 0.098, M4 0.103, M1 0.153, tail 0.211 |

The ff column is bench run build/runs/amplitude/op2_ff, which the 20-minute limit stopped
during the fourth band run, so its band figures come from the three band runs it finished,
read back with the bench's own functions. The ss column is the scratch run
build/runs/amplitude/dev/closed_ss of the same circuit and step, with vctl held through 10 kohm
instead of the pump. The tt column is
build/runs/amplitude/op2_tt.

The bench itself at ss (build/runs/amplitude/op2_ss, with the pump holding vctl) settled more
slowly. Its swing was still rising at 1 us (0.144 V over the last 100 ns, startup_us 0.80 against
that value), swing_ok had not held high by the end, and the bench stopped there with no band
figures. At ss the floor and XMad's start current lie below what code 3 needs to start, so the
tank waits for the integrator. A larger start current or a faster integrator is the next step,
and the start-up run must then show swing_ok within the 2 us BIAS state.

The margins at tt are above zero but M3 and M4 keep only 30 to 35 mV at their current peaks,
under the 50 mV that the architecture asks for. They were measured with osc_core as it stood
during the run (vg3 about 0.58 V below vg1, tail mirror 2:36).

The band runs show the limit of one preset per corner. At ff, code 0 at the top of vctl swings
0.25 V a side from code 3's preset (a 1.51 V peak) until the loop, 0.5 us later, brings it back
to 0.18 V. The same happens for about half a microsecond after each band step during the search.
The short runs of other benches need a preset per band as well as per corner, or a run long
enough for the loop to settle, before their stress and swing figures mean the settled tank.

The bias block's floor is 20.5 uA at tt, 22.0 at ss and 19.7 at ff, with a mismatch sigma of
2.5, 2.2 and 2.7 % over 20 seeds (bench bias, build/runs/amplitude/bias_*), against 5.8, 4.0 and
9.7 % for the compensated current it replaces.

The start-up run dominates the bench's CPU time. osc_op took 989 s of CPU at tt and stopped at
its 20-minute limit at ff (1178 s), against about 4 minutes budgeted for osc_op, bias and
amplitude together. The bias bench takes 8 to 9 s.
