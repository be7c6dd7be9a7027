# Sign runs that did not start in lock

The loop bench checks the tracking path with two short runs that start in lock with the
reference period 0.03 % short and 0.03 % long. The locked phase must move by about D/beta to
opposite sides, and the pump must then move vctl toward the frequency that the reference asks
for. In the first run of these (schematic, bench loop at tt, before the fine pump step was
rebalanced) the phase moved +4.4 ps and -4.2 ps as it should, but vctl ended 0.01 mV apart,
because both runs pumped up on all twelve decisions. div16 sat 8.7 ps after refd at the first
decision of both runs and drifted up to 11 and 19 ps over the next four cycles, far past the
threshold of about 5 ps, so neither run ever started in lock.

Two things put the tank off its locked phase at the first pulse.

- The later runs started vctl 3.5 mV below the lock-point run, because the bench took the rise
  that the varactor's charge gives the floating vctl at start-up away from the preset. The
  lock-point run had measured its locked phase with the higher vctl, so the later runs' tank ran
  about 1.8 MHz slower (523 MHz/V) than the one whose phase they were aligned to, which moves
  the tank about 5.6 ps over the 10 ns before the first pulse.
- The first pulse was placed by a line through the free-running tank edges from 2 to 5 ns after
  start, extrapolated by up to 16 tank periods. The tank's period was still falling then (315.9
  ps in the first period, 312.3 ps at 5 ns), so the line ran slow.

The fix keeps every run of the bench on the lock-point run's own vctl, so the whole IP runs
from one preset, and moves the lock-point run's first pulse one reference period later. Its tank
then runs free through every instant at which a later run can start, and a later run starts at
one of those observed edges less the locked tank phase, with no extrapolation. The same run
prints the tank's frequency between pulses in lock (0.1 MHz above 3.2 GHz at tt), which tells
how far the preset is from zero detune.

That was not enough. In the next pass (schematic, bench loop at tt) the first pulse met the
free-running tank on its locked phase, yet the first decision still found div16 38 to 46 ps off
its locked place. The tank edges of the two decks agree to 0.1 ps up to the first pulse. After
it the tank jumps 9.4 ps and then falls further behind by 1.7, 1.5, 1.3 ps and so on at each of
its next edges, because each pulse dips the swing and the tank runs slow while it recovers. The
free-running tank runs at 3.202 GHz, and in lock between pulses at 3.200 GHz. A run therefore
starts about 40 ps off its locked phase, and injection removes that over 10 to 15 cycles, whatever its
start.

The sign runs then held the pump for their first 12 cycles, so this start settled by injection
alone, and then detuned the reference and raised track for 12 more cycles. The pass at tt gave a
split of 3.8 ps in phase and 6.3 mV in vctl, both toward the faster tank with the fast reference.

With ctrl's RTL in the deck the sign runs are 12 cycles long with the reference detuned from the
start, and ctrl gates so that its gated decision falls at cycle 8. Only that decision pumps. The
bench checks that the locked phase of the fast run sits later than that of the slow run, that
each run's gated decision pumps toward the tank its reference asks for (read from up and dn),
and that vctl ends apart that way.

The first pass of these runs at tt (committed blocks, run folder
build/runs/loop/scratch/full_tt) failed the check. The fast run's locked phase sat 7.2 ps later
than the slow run's, as it should, but both gated decisions pumped down. Each run starts with the
tank's own start-up error of about 50 ps, which injection removes at about 20 % a cycle, and at
cycle 8 div16 was still moving about 1 ps a cycle toward its locked place and sat several ps
from the detector's threshold. Three free cycles at D = 1.5 ps add only 4.5 ps, so the gated
decision reads that offset and not the detune. The gate must come later (about cycle 20, which
costs about 12 more cycles a run) or the runs must start closer to lock.
