# Tuning curves with vctl on the pump

osc_tune used to hold vctl through 10 k from an ideal source beside a 4 pF capacitor. In the
whole IP, vctl floats on the loop capacitor between pump pulses, and the varactor moves it
when the tank starts to swing, so the tank ran about 1.6 MHz away from the bench's tuning
curve. The bench also took about 1000 s of wall time a corner with three ngspice processes.

## Deck

The tank's deck (`deck_body` in benches/osc_tune.py, which osc_op and the cp bench also use)
now holds the real cp with its pump idle. The source vctlsrc feeds
cp's vmid input and pre is high during the operating point, so the pump's own precharge path
puts the loop capacitor at the wanted level. pre falls 40 ps into the transient, and from then
on vctl floats as in the loop. The tank starts 10 mV off balance, which leaves a few mA in the
coil, and the amplitude loop's integrator starts at its preset for the corner.

Once the tank swings, vctl moves from its start by up to +18 mV at the low end and -48 mV
at the high end (ss), so the curve is taken against the mean of vctl over the same whole tank
cycles as the frequency. The two end runs of each code start 35 mV outside the compliance range
(0.3 V to vdd - 0.3 V), and the figures at the range ends are interpolated between the runs, or
extrapolated by at most 30 mV. At ss the top runs end about 13 mV short of vdd - 0.3 V, which
is the case that sets this reach. The precharge buffer works up to vdd - 0.25 V, so the end
runs cannot start much further out.

## Runs

| | before | now |
|---|---|---|
| points per code | 5 | 3 (both ends and vmid) |
| run length, settling | 16 ns, 8 ns | 10 ns, 5 ns |
| time step | 5 ps | 6.25 ps (T0 / 50), as in the loop and injection benches |
| ngspice processes | 8 (three at a time) | 1 |

Cover and overlap need only each code's ends, because the curve is monotonic. The middle run
serves the model's curve and the printed gain. In scratch runs at tt, the frequency over 5 to
8.5 ns and over 8.5 to 12 ns agreed within 0.15 MHz at every level, so 5 ns of settling is
enough after the imbalanced start (build/runs/cp/dev_tune_tt, schematic).

The gains kvco_c*_mhz_per_v are now the slope at vmid of a parabola through the three runs,
which is coarser than before. The cp bench measures the local gain it needs on its own.

## Results

On the blocks of the last commit with only cp changed, the bench at tt gave the same figures
as before within 2 points of overlap (schematic):

| bench | cover_low_ghz | cover_high_ghz | overlap_min_pct | vstress_v | run |
|---|---|---|---|---|---|
| before, vctl through 10 k | 2.965 | 3.503 | 61.5 | 1.427 | build/runs/cp/base/old_tt |
| now, vctl on the pump | 2.965 | 3.499 | 59.9 | 1.429 | build/runs/cp/snap_tune_tt |

With the working tree's blocks (amplitude loop, new bias and core), the rows hold as follows
(signoff sim with build/runs/cp/cp.toml, schematic):

| corner | cover_low_ghz | cover_high_ghz | overlap_min_pct | vstress_v | vctl_shift_mv | run |
|---|---|---|---|---|---|---|
| tt | 2.952 | 3.541 | 59.5 | 1.381 | -21.3 | build/runs/cp/tune2_tt |
| ss | 2.883 | 3.485 | 52.2 | 1.358 | -47.8 | build/runs/cp/tune2_ss |
| ff | 3.034 | 3.597 | 65.4 | 1.549 | -11.7 | build/runs/cp/tune2_ff |

The amplitude loop's integrator started at its preset for the corner in these runs. At ff the
stress row is missed by 49 mV. outn peaks at vdd + 0.29 V at band 0 with vctl at the top, in
the settled part of the run, because the preset was found at band 3 and vmid and the
integrator has no time to settle to band 0 within 10 ns. At band 3 the peak stays at 1.47 V. Earlier
runs with the preset still at 0 V (the largest tail current, 0.57 to 0.72 V a side) met the
range and overlap rows but put 1.82, 1.57 and 2.00 V on the tank's devices at tt, ss and ff
(build/runs/cp/tune_tt, tune_ss and tune_ff), so the stress row depends on that preset.

## CPU time

All figures are user CPU of one process on this machine, schematic. The working tree's tank
takes longer per run than the last commit's, because it holds the amplitude loop, and longer
still at a large swing (498, 403 and 557 s with the integrator at 0 V).

| bench | blocks | corner | CPU | run |
|---|---|---|---|---|
| before | last commit | tt | 482 s | build/runs/cp/base/old_tt |
| now | last commit, new cp | tt | 276 s | build/runs/cp/snap_tune_tt |
| now | working tree | tt | 391 s | build/runs/cp/tune2_tt |
| now | working tree | ss | 365 s | build/runs/cp/tune2_ss |
| now | working tree | ff | 446 s | build/runs/cp/tune2_ff |
