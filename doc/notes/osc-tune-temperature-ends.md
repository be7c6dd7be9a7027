# osc_tune at both temperature ends

osc_tune runs the band that ctrl chooses at the corner's own temperature and again at the other
temperature end of the corner's process (-40 C at ss and fh, 105 C at sc and ff). tt is run at
both ends. At every temperature the amplitude DAC holds the code that calibration finds there
(model/amplitude_code.py, keys such as tt_cold and ss_cold), because ctrl re-trims the code in
LOCKED as the die warms or cools. The band is chosen with ctrl's rule on the measured curves.
SEARCH runs with vctl at vmid, REFINE steps on the window taps (10/24 and 14/24 of vdd), and it
steps at most twice. The vctl that holds 3.2 GHz comes from short runs (6 ns, read from 2.5 ns)
near the answer, with a secant between two runs on either side of it, because the curve through
three runs missed the varactor's knee by up to 35 mV. Each run checks in the ngspice log that the
analysis ran at the intended temperature. The row tune_temp_margin (at least 50 mV) reads the
least margin to either compliance end.

With the continuous amplitude loop, tt ran at 27 C only. That loop had presets for the five
corners alone, and from tt's own preset the swing at -40 C fell from 0.19 to 0.14 V within 8 ns,
which moved the frequency more than the temperature did. With the code calibrated at each end the
local runs hold 0.164 to 0.178 V a side at every corner and end, so tt now runs at -40 and 105 C
as well.

## Results (schematic)

Each corner's run of the bench gives both tables, with every band at its calibrated code. The
least swing is found in the run that starts at the low compliance end (vctl about 0.28 V) at
every corner.

| corner | band | vctl at -40 C (V) | vctl at 27 C (V) | vctl at 105 C (V) | least margin (mV) |
|---|---|---|---|---|---|
| tt | 3 | 0.546 | 0.540 | 0.620 | 239.9 |
| ss | 2 | 0.412 | | 0.497 | 112.1 |
| sc | 3 | 0.574 | | 0.672 | 167.7 |
| ff | 4 | 0.653 | | 0.701 | 258.7 |
| fh | 4 | 0.653 | | 0.716 | 243.5 |

| corner | range_low (GHz) | range_high (GHz) | band_overlap (%) | device_stress (V) | least swing (V) | greatest swing (V) |
|---|---|---|---|---|---|---|
| tt | 2.9739 | 3.5444 | 61.27 | 1.394 | 0.1627 | 0.1990 |
| ss | 2.9009 | 3.4840 | 53.73 | 1.327 | 0.1610 | 0.1943 |
| sc | 2.9201 | 3.4990 | 55.64 | 1.327 | 0.1588 | 0.1914 |
| ff | 3.0342 | 3.5883 | 67.56 | 1.456 | 0.1664 | 0.2011 |
| fh | 3.0238 | 3.5592 | 61.35 | 1.450 | 0.1698 | 0.2018 |

Every row holds at every corner. At tt the band sits 6 mV higher at -40 C than at 27 C, and 80 mV
higher at 105 C. ss has the least room, 112 mV to the low compliance end at -40 C, where band 2 lies
0.085 V below its position at 105 C.

## Secant span

The first sc run stopped at -40 C with "the two runs do not show frequency rising with vctl". Its
local run landed 0.7 mV from the sweep's middle run of band 3 and read 1.07 MHz lower, because a
6 ns run read from 2.5 ns catches the swing up to 3 % below its settled value. A secant through two
runs that close follows that offset and not the curve. The two runs of a secant now stay at least
30 mV apart, which holds the offset's effect on the answer under about 4 mV, and the second local
run is moved out to 30 mV when the curve aims it closer. With that change sc ran through.

## Run length

Every run of the code sweep now holds its band's code, runs 8.5 ns and is read from 4.5 ns. It
starts from a kick of 0.8 x 0.17 V / coil_q, which puts the tank within about 10 % of its swing in
the first cycle. The swing then changes by less than 1.1 % between the two halves of the read
window in every run at the five corners (swing_drift_pct). Before this, the end runs ran 10 ns
from a 10 mV kick and were read from 5 ns. Both forms were run at tt on the same tree and code
table (an earlier one, in which six of tt's codes were still estimates):

| figure | 8.5 ns, scaled kick | 10 ns, 10 mV kick |
|---|---|---|
| range_low (GHz) | 2.96739 | 2.96747 |
| range_high (GHz) | 3.54732 | 3.54709 |
| band_overlap (%) | 59.0337 | 59.0193 |
| device_stress (V) | 1.41444 | 1.41379 |
| swing_min_v (V) | 0.13858 | 0.13890 |
| code sweep, wall time under the same load (s) | 275 | 332 |

The local runs at the temperature ends start from the same kick. From the 10 mV kick their 6 ns
runs put the vctl for 3.2 GHz 3 to 7 mV higher.

## Runs

/work/runs/tune/final (osc_tune at the five corners, made by `make corner-tables`, each with the
code table it read), /work/runs/tune/tables/osc_tune_sc (the stopped sc run), /work/runs/tune/exp/a
and exp/b (the two run forms at tt). The whole bench took 24.8 CPU-minutes for the five corners,
about 5 a corner with tt's two ends included. The 47 CPU-minutes before were read from a
clean-clone CI run, and these runs shared the machine with up to ten other ngspice runs.
