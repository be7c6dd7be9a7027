# Lock-point run steered inside one ngspice run

We tried to find the band and vctl of the lock point inside a single run of the whole IP. ngspice
ran in pipe mode, the bench stopped it at chosen times (`stop when time > t`), read the waves so
far, altered bench sources (band bits, inj_en, a hold on vctl) and resumed. The first stops
worked, but at tt (schematic, run folder build/runs/loop/scratch) one resume after another failed
with "timestep too small" at 8.002 ns, with ngspice naming the bias block's vmid or vctl. It
failed at the same instant whether the bench had altered inj_en, the hold's conductance or only
the hold's level, with every change made as a 100 ps PWL ramp that started after the stop, and
with 1 Gohm from every node to ground. An earlier version, which switched a 20 ohm hold open in
one step, failed the same way at 88.9 ns. We did not find the cause, so the bench no longer
stops a run of the IP.

The same work showed that a bench source on vctl is a poor way to read the tank. The free tank
at tt ran 74 MHz below 3.2 GHz with vctl held at 0.525 V through 20 ohm, and about the same with
vctl floating from a `.ic` of 0.525 V, so the hold itself did little harm there. What moved the
figures was the tank's swing, which grows for about 4 ns after the start and a few ns after a
band change, and the frequency follows it (from -107 MHz in the first ns to -75 MHz after 4 ns).
A probe read within 2.5 ns of a band change once gave a negative gain.

The lock point now comes from separate runs (`probe` and `lock_point` in model/bench.py). Two
short runs of the free tank, from vctl presets 75 mV either side of vdd/2, give the gain and the
vctl for 3.2 GHz, each read from 2.5 ns to 5 ns. The lock-point run starts there with injection
on and the pump held. Where it ends more than 0.5 MHz off between pulses, a second lock-point
run starts from vctl moved by that offset over the gain, and serves as the lock point.
