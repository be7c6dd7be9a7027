# Sign runs: bbpd flips later in place than on its bench

The loop bench places refd where bbpd's decision flips for the locked div16 edge, so that the
two sign runs at tt (reference 0.03 % short and long, gated decision at cycle 8) pump the loop
capacitor in opposite directions. The flip is found on the lock-point run's own edges. A bbpd
deck is driven by the refd and div16 waveforms recorded in that run, with div16 moved against
refd, and it carries the loads that bbpd sees in the IP (cp's first inverters on up and dn,
ctrl's synchroniser flop on dec, a pin load on dec_prev). It reads dec when the pump window
opens and bisects the shift as bench bbpd does, in 10 steps over 120 ps. Before the bisection
the deck must repeat the run's own decision with no shift. refd then moves by the flip less
the run's own advance, in fine codes of the lock point's own coarse tap. Where that tap cannot
reach, the lock point runs once more at the code that the runs will use, because the code
moves refd only and not the tank.

The bench prints these figures beside the bench's flip:

| figure (bench loop) | meaning |
|---|---|
| detector_advance_ps | flip from bench bbpd's deck, as div16's advance on refd |
| detector_advance_in_place_ps | flip on the lock-point run's own edges |
| lock_point_advance_ps | div16's advance on refd in the lock-point run |
| refdel_fine_move, lock_point_reruns | fine codes moved, and whether the lock point ran again at another coarse tap |
| sign_fast_advance_ps, sign_slow_advance_ps | div16's advance on refd at each sign run's gated decision |

A negative advance is div16 after refd.

## The failure

The sign runs failed with both gated decisions pumping down, while the locked phase split the
right way by 11.0 ps. Two things put refd on the wrong side of the flip. Both were measured on
the whole IP at tt (schematic).

- On its bench bbpd flips with div16 5.0 ps after refd. The deck on the lock-point run's own
  edges puts the flip at 10.1 ps after. The bench drives both inputs with 49 ps ramps (10 to
  90 %). In place refd rises quickly to vdd/2 and then slowly under the latch's tail, taking
  100 ps from 10 to 90 %, and div16 from div_static's flip-flop takes 44 ps.
- refdel_code scanned the coarse taps from 7 down, so the move from the lock point's code
  (5, 103) went to (6, 15), across a coarse step of the refdel_range deck's table. The lock
  point had div16 11.8 ps after refd at (5, 103), and the table put it 5.0 ps after at (6, 15).
  Halfway between the two sign runs at cycle 8 it sat at refd, so in place that coarse step
  was about 5 ps longer than the table says.

The code now keeps the lock point's own coarse tap wherever its fine range reaches, and the
lock point runs again at the new code otherwise.

## Runs

Every run is bench loop through `signoff sim` on the schematic, with the lock points stored in
model/loop_preset.py. The cheap checks run the bbpd deck alone on a stored lock-point wave.

| run folder | what was run | result |
|---|---|---|
| build/pre/loop_tt (earlier tree) | tt, refd at the bench's flip, code (6, 15) | phase split 11.0 ps, dec high with div16 8.1 ps after refd, both decisions down |
| base_tt | tt, the same code once more | lock point +0.161 MHz, div16 within 0.19 ps, as before; code (6, 15); dec high in every cycle of both sign runs, with div16 from 4.1 ps before refd (cycle 0) to 8.1 ps after (sign_fast, cycle 8); both decisions down; the loop run was stopped |
| dev f1, f5, f6 | the in-place deck on base_tt's lock-point edges | flip with div16 10.09 ps after refd (1 ps step, deck from 1 ns before the edge), 10.12 ps (5 ps step) and 10.14 ps (5 ps step, from 0.3 ns before, PWL within 2 mV); 600, 435 and 82 s of CPU |
| tt1 | tt, refd on the in-place flip, own coarse tap | flip 10.14 ps after refd in place against 5.01 ps on the bench; lock point div16 11.83 ps after refd; code (5, 105), two fine codes on; sign_fast decided up with div16 21.7 ps after refd, sign_slow down with div16 5.3 ps after; phase split 11.04 ps, vctl split 0.431 mV; loop run 1.49 ps drift, 0.89 ps dj, 7.06 mW; the bench passed |
| ss1 | ss, the same code | flip 23.26 ps after refd in place against 8.00 ps on the bench; lock point div16 9.35 ps after refd at (7, 42), code (7, 26); loop run 0.77 ps drift, 1.43 ps dj, 6.50 mW, settled in 42 ns; 41 CPU-minutes |
| ff1 | ff, the same code | flip 11.89 ps after refd in place against 2.00 ps on the bench; lock point div16 1.09 ps after refd at (6, 42), code (6, 24); loop run 0.27 ps drift, 0.88 ps dj, 7.65 mW, settled in 108 ns; 48 CPU-minutes |

The tt loop run gave the same drift, jitter and power as the earlier tree's (1.49 ps, 0.89 ps
and 7.05 mW). At ss and ff every loop row still holds and refd stays on the lock point's coarse
tap (the sign runs are judged at tt only); the earlier tree gave 0.83 and 1.04 ps of drift and
1.39 and 0.86 ps of dj there. The bench took 52 CPU-minutes at tt (38 min of wall time beside other runs), of
which the in-place deck took about 1.4.

## Open: the deck and the whole IP differ near the flip

The deck repeats the lock-point run's own decision, but that run sits 1.7 ps from the deck's
flip on the late side, so the check is weak. The sign runs show more. In tt1's sign_slow run dec
stayed low at cycles 6 and 7, with div16 7.7 and 6.1 ps after refd, and rose at cycle 8 with
div16 5.3 ps after. Driven by those same cycles' recorded edges, the deck decided high at
cycles 6 and 7 (dev c1 to c3). It did so with PWL sources and with behavioural sources on the
IP's own 6.25 ps grid, and with clk_ctl held high as well as low, so neither the step nor the
synchroniser's clock explains it. In base_tt, where dec started high, it stayed high with div16
8.1 ps after refd. In the whole IP the flip therefore lies between 6.1 and 5.3 ps after refd
coming from a low decision, and beyond 8.1 ps coming from a high one, while the deck puts it at
10.1 ps. sign_slow passed 0.7 ps past the whole IP's flip.

The cause is bbpd's slow decision. Even with div16 60 ps early, dec rises 154 ps after refd on
bbpd's bench and 223 ps in the deck, and in the whole IP it rose 226 ps after refd with div16
4.1 ps early and 860 ps after with div16 5.3 ps late. Near the flip the bench's own bisection
runs resolve up to 2.5 ns after refd. A decision that takes that long turns on small
differences of load and history, which a deck of bbpd alone does not carry. A latch that
regenerates within a few tens of ps would make the flip a property of the detector again.
Until then the bench passes at tt with a thin margin on the slow side, and the sign check is
kept as it is. At ss the deck puts the flip 23.3 ps after refd, 15 ps beyond the bench's, and
no sign run checks it there.
