# cp filter between the loop capacitor and the varactor

The varactor's channel sits on vctl, so every injection pulse kicks vctl through the varactor's
capacitance. In the first cut vctl was the pump's own output node, with the loop capacitor
behind the proportional bypass, and the kick reached the pump's switches in the middle of
each pump pulse, since bbpd's pump window ends just after the next injection.

cp now ends in a low-pass. The pump, its dump buffer, the comparators and the loop capacitor
sit on an inner node, vloop, and XRF (rppd, about 2.1 k) and XCF (cap_cmim, about 2 pF) run
from there to the vctl port. The port list is unchanged. The total capacitance grew from 4.1 to
6.1 pF, which shrinks every pump step by a quarter.

## Kick measurement

The cp bench runs the real tank with its loads, the amplitude loop and injgen, and puts the
pump's vctl on the varactor of osc_core. A first run at vmid finds where injgen's first pulse
falls against the tank, and a second run moves the reference so that the pulse centre lands
on a zero crossing, as in lock. The second run then pumps one fine up pulse that spans the next
injection, as the pump window does. Every figure is a mean over one tank period, taken from a
5 ps print step.

| figure | meaning |
|---|---|
| kick_vctl_mv | largest change of vctl (varactor side) after a lone pulse |
| kick_loop_mv | the same on vloop, the loop capacitor's side |
| kick_shift_ps | the kick's integral on vctl times the local gain, as a shift of the tank's edges |
| inpulse_peak_mv | largest change of vctl during a fine pump pulse that holds an injection |
| inpulse_loop_mv | the same on vloop |

## Sizing

Scratch runs at tt on the blocks of the last commit, with only cp changed (schematic,
build/runs/cp/dev_kick_*), gave:

| cp | kick_vctl_mv | kick_loop_mv | inpulse_peak_mv |
|---|---|---|---|
| first cut, no filter | -2.44 | -2.44 | -1.91 |
| 10 k, 1 pF | -2.51 | 0.11 | -2.29 |
| 5 k, 2 pF | -1.74 | 0.10 | -1.55 |
| 2.1 k, 2 pF | -1.72 | -0.06 | -1.46 |

With 1 pF the kick at the varactor was as large as before, because the first cut's bypass
switch already hid most of the loop capacitor from a nanosecond-long kick. Only the larger
XCF lowers it. The in-pulse peak is mostly the kick itself, since a fine pulse moves vctl by
about 0.3 mV.

The resistor was first 5 k. The fine up and dn steps at vmid then came out -3.4 % apart at tt
against 0.16 % with the first-cut cp, and 10 k gave -8.8 % (scratch runs of the bench's fine
train, build/runs/cp/dev_mis_*). With XRF shorted or XCF removed the balance returned to 0.2 %
and 0.0 %. With a time constant of 7 ns and more, the charge that each pulse leaves on vloop is
still moving to XCF when the next pulse starts, and the dump buffer follows vloop differently
up and down. At 2.1 k (2.7 ns) the steps agree within 0.1 % at tt, and the loop capacitor's
kick stays below a fifth of a fine step.

## Results

The cp bench (signoff sim with build/runs/cp/cp.toml, schematic of the working tree) gave:

| corner | amplitude preset | tank_swing_v | kick_vctl_mv | kick_loop_mv | kick_shift_ps | inpulse_peak_mv | inpulse_loop_mv | run |
|---|---|---|---|---|---|---|---|---|
| tt | in place | 0.12 | -0.37 | 0.06 | -0.004 | -0.33 | 0.62 | build/runs/cp/cp2_tt |
| tt | 0 V | 0.57 | -2.10 | 0.74 | -0.19 | -4.86 | 0.70 | build/runs/cp/cp_tt |
| ss | 0 V | 0.38 | -1.24 | 0.39 | -0.15 | -2.47 | 0.70 | build/runs/cp/cp_ss |
| ff | 0 V | 0.72 | -2.45 | 0.86 | -0.17 | -5.27 | 0.68 | build/runs/cp/cp_ff |

The first injection lands within 0.5 ps of a zero crossing in every run (pulse_phase_ps). The
kick grows steeply with the swing. With the integrator at 0 V (the largest tail current) the
tank swung far above the 0.17 V a side that the amplitude loop holds, and the kick on vloop
still stayed under 1 mV, against 2.4 mV on the first cut's single node at 0.18 V a side. The
in-pulse figures on vloop (0.6 to 0.7 mV) are mostly the fine step itself and the switches'
charge. The bench has not yet been run at ss and ff with the amplitude presets in place.
