# Sign runs: bbpd flips later in place than on its bench

With the lock points searched outside CI, the loop run at tt starts in lock and locks with
1.49 ps of div16 drift and 0.89 ps of deterministic jitter on both edges (schematic, bench loop
at tt, run build/pre/loop_tt in a worktree of this tree). Its two sign runs still fail, and the
bench fails with them, as the architecture asks, so no tt figure of the bench reaches sign-off.

| run | locked phase at the gated decision | div16 - refd at cycle 8 | dec | gated pump |
|---|---|---|---|---|
| sign_fast | +5.36 ps | +8.1 ps | high every cycle | down |
| sign_slow | -5.62 ps | -8.2 ps | high every cycle | down |

The phases split by 11.0 ps, in the right directions, so the injection path and the reference
detune work. The detector never turned. Two things put refd on the wrong side of its flip.

- The bbpd bench puts the flip at div16 5.0 ps after refd at tt, and the loop bench aimed refd
  there. In place, dec stayed high with div16 8.1 ps after refd, and in an earlier run at 9.3 ps.
  The bbpd bench drives both inputs with its own square waves, while in the IP refd comes from
  refdel's inverters and div16 from the static divider's flip-flop, with other edges and loads.
- The tt lock point ran at refdel code (5, 103), and the loop runs needed (6, 15). The move across
  a coarse step is taken from the refdel_range deck's table, and the runs started with div16
  4.1 ps before refd against 5.0 ps after it, so the table was about 9 ps off in place.

The fix we intend is to find the flip in place: a bbpd deck driven by the refd and div16 edges
recorded in the lock-point run itself, shifted against each other, and a lock point run at the
refdel code that the loop runs use, so that no coarse step of the table enters. Neither is
built yet, and the tt rows of the loop bench stand in signoff/pending.
