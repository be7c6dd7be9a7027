# osc_tune at both temperature ends

osc_tune now also runs the band that ctrl chooses at the other temperature end of the corner's
own process (105 C at sc and ff, -40 C at ss and fh). At that temperature the amplitude loop is
held at the preset of the corner that shares the process and supply there. The band is chosen
with ctrl's rule on the measured curves. SEARCH runs with vctl at vmid, REFINE steps on the window
taps (10/24 and 14/24 of vdd), and it steps at most twice. The vctl that holds 3.2 GHz comes from
short runs (6 ns, read from 2.5 ns) near the answer, with a secant between two runs on either side
of it, because the curve through three runs missed the varactor's knee by up to 35 mV. Each run
checks in the ngspice log that the analysis ran at the intended temperature. The row
tune_temp_margin (at least 50 mV) reads the least margin to either compliance end.

tt has no amplitude preset at either end. Starting from its own preset, the swing at -40 C fell
from 0.19 to 0.14 V within 8 ns (run /work/runs/tune/after_tt), which moves the frequency more
than the temperature does. tt is therefore run at 27 C only.

## Results (schematic)

| corner | band | vctl at corner (V) | vctl at other end (V) | least margin (mV) |
|---|---|---|---|---|
| tt | 3 | 0.535 (27 C) | not run | 235 |
| ss | 2 | 0.492 (105 C) | 0.436 (-40 C) | 136 |
| sc | 3 | 0.582 (-40 C) | 0.675 (105 C) | 165 |
| ff | 4 | 0.650 (-40 C) | 0.698 (105 C) | 262 |
| fh | 4 | 0.715 (105 C) | 0.651 (-40 C) | 245 |

The row holds at every corner. The measured drift over the 145 K span is 50 to 95 mV on the
whole tank, with each end's own swing, which is less than the 0.15 V of the threshold alone. At ss
the bands lie 0.25 V apart against the 0.19 V window, and the curve put band 2 14 mV under the
window. The local runs put it 16 mV inside, and ctrl ends in band 2 either way.

## CPU and row figures

The middle run of each code now runs 8 ns, read from 4.5 ns, and starts from a kick of
0.8 x 0.17 V / coil_q. Its stress is read from the same window. The end runs are unchanged.

| corner | range_low (GHz) | range_high (GHz) | band_overlap (%) | device_stress (V) | CPU before, after (min) |
|---|---|---|---|---|---|
| tt | 2.97485, 2.97484 | 3.54111, 3.54110 | 60.0493, 60.0544 | 1.37289, 1.37289 | 8.23, 8.93 |
| ss | 2.89813, 2.89817 | 3.47993, 3.47994 | 52.5603, 52.5720 | 1.31320, 1.31320 | 7.87, 9.08 |
| sc | 2.91487, 2.91488 | 3.48806, 3.48806 | 53.3333, 53.3275 | 1.28872, 1.28872 | 9.04, 9.35 |
| ff | 3.03481, 3.03479 | 3.58426, 3.58424 | 67.0156, 67.0090 | 1.43572, 1.43572 | 10.27, 9.61 |
| fh | 3.02751, 3.02745 | 3.55845, 3.55846 | 60.5050, 60.5086 | 1.47090, 1.47090 | 8.82, 10.02 |

Every row figure stays within 0.06 MHz, 0.012 percentage point and 0 mV. The CPU limit is not
shown to be met. The after runs shared the machine with more other ngspice runs, and the
unchanged end runs took 1.12 to 1.17 times as long as before. Even corrected by that factor, ss
and fh come out about 5 % over. Each run has a large fixed cost, because an 8 ns run costs about
0.86 of a 10 ns one, and every operating point goes through dynamic gmin stepping. The three
short runs at the temperature ends cost more than the shorter middle runs save. A paired
before and after run under the same load was not made.

## Runs

/work/runs/tune: before_* (commit 3a267c6), after2_tt, after2_sc and after2_ff, after3_ss and
after3_fh (this bench; sc, tt and ff take the same runs under the final code), and exp/ and
analysis/ for the kick and read-window trials.
