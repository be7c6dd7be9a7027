# Loop presets at ss and ff

The loop bench first took its band and vctl from the osc_tune deck between 8 and 16 ns after the
tank starts, with vctl held through a resistor. In the whole IP the tank runs elsewhere, because
injection moves it between pulses, the floating vctl takes up the varactor's charge, and the
tank's frequency follows its swing for several ns after the start. With those presets the
lock-point run (schematic, bench loop) left the tank +3.07 MHz off 3.2 GHz between pulses at
ss and -16.6 MHz off at ff, where injection could not hold it (div16 moved 66 ps over four
cycles), so the bench stopped at both corners.

## Presets from the whole IP

The presets now come from the whole IP alone (`presets` in model/bench.py):

1. Two short runs of the free tank, injection off, with vctl starting 75 mV either side of
   vdd/2 and floating from there, read from 2.5 ns to 5 ns. They give the gain and the vctl at
   which the free tank runs at 3.2 GHz. Where that vctl lies more than 0.25 V from vdd/2 the band
   moves by one and the pair is run again.
2. A lock-point run from that vctl, injection on and the pump held, 22 reference cycles after a
   free start of 10 ns. Its last ten cycles give the tank's frequency between pulses (each
   cycle's median edge spacing), the locked phases and the divider's tank edge.
3. Where that run ends more than 0.5 MHz off, a second lock-point run starts from vctl moved by
   the offset over the gain, and serves as the lock point.
4. The loop run starts from the lock point's vctl moved by its remaining offset over the gain.

A bench source on vctl is not used to read the tank, and the lock-point run is not stopped and
resumed (loop-lock-point-steering.md).

## Results

Runs on the committed blocks (schematic, run folders build/runs/loop/scratch/full_tt, pre_ss and
pre_ff, with swing_ok held high in a scratch copy of reuvix.spice, because the amplitude block's
integrator presets in model/amplitude_preset.py were still placeholders of 0 V and the tank then
drifted by about 0.6 MHz a ns):

| corner | band | free tank at 3.2 GHz | first lock point | second lock point (serves) |
|---|---|---|---|---|
| tt | 4 | 0.754 V, 327 MHz/V | +6.88 MHz, div16 moved 96.6 ps | 0.733 V: +1.57 MHz, div16 within 0.40 ps, span 0.22 ps |
| ss | 3 | 0.796 V, 334 MHz/V | -2.42 MHz, div16 moved 22.4 ps | 0.804 V: -0.98 MHz, div16 still moving 7.2 ps |
| ff | 4 | 0.658 V, 231 MHz/V | -16.6 MHz, div16 moved 220 ps | 0.730 V: +10.8 MHz, div16 within 0.13 ps, span 0.02 ps |

All three corners now lock or nearly lock in the whole IP, where the osc_tune presets left ff
unlocked. Three things are still open:

- At ff the tank locks with div16 steady to 0.13 ps, yet its median edge spacing between pulses
  reads +10.8 MHz. Either injection at beta near 0.37 holds that much detune, or the median
  spacing is the wrong reading of the detune at ff. The bench fails there on its 2 MHz limit.
- At ss div16 still moves 0.3 to 0.5 ps a cycle at the end of 22 cycles, and with the committed
  outbuf clk_out never toggles (design-review finding L1), so the loop run was not started.
- The loop run starts from vctl moved to zero detune by the gain, so its locked phase sits
  D/beta away from the lock point's. At tt the clk_out error against the lock point's phase
  settled at +10.7 ps instead of 0, so the settling figure never reads settled.

The loop run at tt (ctrl's RTL through d_cosim, 44 cycles, reference 20 ps late at the first
pulse) gave lock_drift_ps 2.00, dj_pp_ps 8.62 (rising and falling edges, each against its own
line), analog power 6.71 mW and 37.3 mV of vctl ripple. ctrl skipped the pulses of cycles 32
and 33, and its gated decision pumped up at cycle 34, as placed.
