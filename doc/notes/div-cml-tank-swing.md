# div_cml did not divide from the real tank swing

div_cml was sized for a tank swinging 0.5 to 0.8 V a side, but the tank sits at vdd and the
1.5 V stress limit holds it to about 0.1 to 0.25 V a side. Through the 150 fF coupling caps the
clock pairs then saw about 0.13 V a side, which does not steer the 500 uA tails, and in the
whole IP at tt div16 gave only 3 edges in 65 ns.

We put a preamp of three inverters on each phase ahead of the latches, in the way outbuf
receives the tank. The first stage is AC-coupled (96 fF) and self-biased through about
30 kohm, and the second and third stages are DC-coupled. Every inverter is built from the same
1u/2u unit, because DC-coupled stages of different shapes have different trip points. An early
version with 2u/4u and 3u/6u stages sat with both third-stage outputs near vss at ss. Two
minimum-size cross-coupled inverters keep the third-stage outputs complementary. At 0.5u/1u they
held those outputs in a static state at ss, so they must stay small. The preamp drives the clock
pairs through 54 fF and steers them fully, so we halved the latches (250 uA tails, 2.3 kohm
loads) to stay within the power budget. The first stage has 5 units, which sets both the gain
at ss and the load on the tank.

These figures are from the schematic, in the dividers bench (signoff sim build/dev/div.toml
dividers). Delay, power and input capacitance are taken at 0.1 V a side and 3.2 GHz, and the
count at 75 and 250 mV a side and 2.9, 3.2 and 3.5 GHz.

| corner | divides in every case | div_cml_delay_ps | div_delay_ps | div_cml_power_mw | div_cml_cin_ff |
|---|---|---|---|---|---|
| tt | yes | 334 | 786 | 1.28 | 26.3 |
| ss | yes | 440 | 1072 | 0.96 | 21.6 |
| ff | yes | 253 | 579 | 1.66 | 31.6 |

The input capacitance moves with corner because the first stage's gain multiplies its Miller
capacitance. The preamp adds about 160 ps to the stage delay at tt. In osc_tune at tt (signoff sim
build/dev/osc.toml osc_tune, schematic) the bands cover 2.965 to 3.503 GHz with 61.5 % overlap,
within 5 MHz of the run with the old divider.

Note that the chain does not count correctly while the tank is still building up. With no input
the preamp rests at its trip point and clk1g6 sits near mid-rail. In a scratch run at ss with the
tank growing slowly from zero, clk1g6 followed the tank itself for a few cycles at about 35 mV a
side, when clock feedthrough on the slave outputs was enough for the converter. It divided by 2
from about 67 mV on. Counts taken before the oscillator has settled must therefore be discarded.

## Drive from the whole tank

The dividers bench now drives the chain at the least swing that the whole tank gives at each
corner, which is half of osc_op's swing_v (band 7 at vctl 0.3 V, where the tank's loss is
highest). It counts at 3.2 GHz with the detector on div16, and again without it at the ends of
that corner's tuning range widened by 2 %, since the band search counts div32 in every band.
The 75 and 250 mV cases are gone, because the tank never gives either. The figures below are
from the schematic (signoff sim signoff/reuvix.toml dividers, with osc_op run the same way at
each corner for the drive).

| corner | drive (mV a side) | divides by 16 and 32 at 3.2 GHz | counted at (GHz) | div_cml_delay_ps | div_delay_ps | div_cml_power_mw | div_cml_cin_ff |
|---|---|---|---|---|---|---|---|
| tt | 143 | yes | 2.90 and 3.57, both correct | 321 | 773 | 1.30 | 25.9 |
| ss | 120 | yes | 2.82 and 3.46, both correct | 434 | 1066 | 0.99 | 21.7 |
| ff | 124 | yes | 2.97 and 3.67, both correct | 247 | 573 | 1.66 | 31.8 |

Once the amplitude loop holds the tank near 0.17 V a side, the drive table in the bench must
follow osc_op again.
