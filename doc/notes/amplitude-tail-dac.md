# amplitude: tail DAC and window comparators

The amplitude block no longer holds a loop. It sources the tank's tail current from a six-bit
DAC of floor units, and three comparators tell ctrl where the swing sits against the window.
ctrl steps the code one unit a dwell while swing_lo or swing_hi is high, and ends on the code at
which swing_mid changes (architecture, Amplitude calibration).

| port | direction | function |
|---|---|---|
| outp, outn | in | the tank, through 0.15 pF each |
| floor | in | i_osc from bias, about 20 uA |
| tail | out | 40 uA plus 4 uA a code, sourced into osc_core's tail diode, which mirrors it 1:18 |
| a0 to a5 | in | the code, a0 the LSB, CMOS levels on vdd |
| swing_lo | out | high while the swing is below 0.153 V a side, a dead tank included |
| swing_mid | out | high while the swing is above 0.170 V a side, the target |
| swing_hi | out | high while the swing is above 0.187 V a side |

## Tail DAC

The floor enters a self-biased cascode (XRf, XMfc, XMf), and XMnc and XMn copy it into a PMOS
reference of five units, so one unit of 4 um by 2 um carries 4 uA. The base is ten units and
bit k switches 2^k units. Every branch has a series PMOS switch of one 1 um by 0.13 um device a
unit, driven low by a kit inverter when its bit is high, and the base's switch is held on. The
switches carry the same current a device, so every unit's drain sits at the same voltage. At sc
a switch's VSG reaches 0.69 V, and the switches then also act as cascodes with their gates at
ground. The tail node sits at 0.24 to 0.44 V at code 0 and at 0.53 V at code 63 at sc, where
the units still keep 0.45 V across them. For example, code 20 gives about 119 uA at tt, and
osc_core's tail about 2.1 mA.

Because every unit is a mirror of the flat floor, a code means nearly the same current at every
corner. The cascode keeps the unit's ratio to the floor within 0.195 to 0.202
(doc/notes/amplitude-dac-unit.md), and what is left is the floor's own spread.

## Detector, taps and comparators

The detector's tank side is that of the continuous loop: 0.15 pF from each tank node, about
100 kohm of rppd to vb and the follower pair of 2 um by 0.5 um, so the tank sees the same load.
The followers share a sink of about 0.9 uA, which keeps them in weak inversion while they
conduct, and a 0.15 pF hold capacitor, so that vpk settles within about 60 ns of a change of
the swing (doc/notes/amplitude-detector-settling.md). Three replicas
of the follower pair sit at the taps vlo, vmid and vhi, each at four times the detector's
current density, so that their extra VGS follows the detector's loss over temperature
(doc/notes/amplitude-detector-temperature.md).

The taps and vb are points of one rppd string that hangs from vdd. Two thirds of its current
come from a cascoded floor mirror at vb and a third from XRb to ground, which keeps the voltage
that the target needs within about 1 % at every corner (doc/notes/amplitude-tap-reference.md).
vb sits about 0.24 V below vdd, the lower tap about 0.13 V above vb, and each window step is
about 14 mV at the taps, 17 to 19 mV of swing.

Each comparator is a 4 um by 1 um NMOS pair on 5 uA with a 1:1 PMOS mirror, followed by a
common-source PMOS stage of twice the load against a sink equal to the pair's tail and a kit
inverter. The stage balances where the pair does, so the trip points stay within 0.7 mV of the
replicas at DC. The swing_lo comparator takes vpk on its output side and the other two on their
mirror side, which gives the polarities of the table above from one circuit. With a dead tank
vpk sits about 65 mV below the lower replica, so swing_lo is high, and it stays high while the
floor flows.

## Bench and results

Bench amplitude runs the bias block into the floor pin and the tail into a copy of osc_core's
tail diode (16 um by 0.26 um, 8 fingers, m=2). Operating points at codes 0, 1, 2, 4, 8, 16, 32
and 63 give the base, the mean unit (codes 0 to 63), the largest tail and the worst step error.
The step error is built from the six bit weights for all 63 transitions. The comparators see a
differential 3.2 GHz sine about vdd through 150 ohm a side, about the tank's parallel resistance.
Each run is 100 ns from rest at a 9.8 ps step, and every flag is read as its mean over the last
32 cycles. A dead tank and swings of 0.145, 0.160, 0.178 and 0.195 V bracket each trip, and
three halvings bring it within about 1 mV, 14 runs and about 3.5 CPU-minutes a corner. A trip
is given as the swing at the pins.

Schematic, run folders /work/runs/amp/amp_tt6, amp_ss6, amp_sc6, amp_ff6 and amp_fh6:

| figure | tt | ss | sc | ff | fh |
|---|---|---|---|---|---|
| floor into the block (uA) | 19.65 | 18.81 | 18.73 | 20.75 | 21.81 |
| base, code 0 (uA) | 39.56 | 37.67 | 37.19 | 42.09 | 44.92 |
| unit (uA) | 3.954 | 3.763 | 3.717 | 4.207 | 4.443 |
| worst step error (LSB) | 0.0035 | 0.0047 | 0.0051 | 0.0027 | 0.0016 |
| code 63 (uA) | 288.7 | 274.8 | 271.3 | 307.1 | 324.8 |
| trip of swing_lo (V a side) | 0.1525 | 0.1488 | 0.1544 | 0.1544 | 0.1506 |
| trip of swing_mid (V a side) | 0.1713 | 0.1691 | 0.1736 | 0.1736 | 0.1736 |
| trip of swing_hi (V a side) | 0.1886 | 0.1865 | 0.1886 | 0.1885 | 0.1907 |
| window, hi minus lo (V) | 0.0360 | 0.0377 | 0.0342 | 0.0342 | 0.0400 |
| swing_lo high with a dead tank | yes | yes | yes | yes | yes |

Each trip is known to about 1 mV, the half-width of the search's last bracket. sc and ff land
in the same bracket for every flag, so their trips differ only by the pins' swing.

The floor into the block is 1 to 1.7 % below the bias bench's i_osc, because the cascoded input
sits at 0.53 to 0.64 V where the bias bench's consumer diode sits near 0.4 V.

The step error has no mismatch in it. At fh the base and the unit are the largest, so the code
that reaches a given current there is the lowest. A reset code chosen from 4 uA units gives
about two codes more current there than planned (code 8 gives 80.4 uA at fh, against 72 uA).

## From above

The bench approaches every swing from rest. We checked the other direction once, at ss. With the
swing stepped from 0.21 V down to 0.166 V a side, vpk settled about 70 ns after the step and
swing_mid fell about 65 ns after it. Stepped down to 0.173 V, swing_mid stayed high and swing_hi
fell. vpk settled 2.5 mV below its replica at 0.166 V and 2.1 mV above it at 0.173 V, which puts
the settled trip near 0.1697 V, against 0.1691 V from the bench (schematic, decks fa_*.sp in
/work/runs/amp/dev/final).

## Not checked here

A code step on a running tank and the crossings of supply and process are not run by this
bench. The code table and the swing per code come from osc_op on the whole tank.
