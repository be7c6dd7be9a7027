# Loop presets at ss and ff

The loop bench does not lock at ss and ff yet. Its tank preset takes band and vctl from the
osc_tune deck between 8 and 16 ns after the tank starts, with vctl held through a resistor.
In the whole IP the tank runs elsewhere, because injection slows it between pulses, the
floating vctl takes up the varactor's charge, and the AC-coupled bias of the boost pair keeps
moving for tens of nanoseconds after start. One fine pump step is about 0.18 MHz, so a preset
several MHz off takes far longer to pull in than a run lasts.

The lock-point run now prints the tank's frequency between pulses in lock (the median spacing
of its edges within each of the last reference cycles). In the last runs (schematic, bench loop)
it was:

| corner | tank between pulses | lock-point run |
|---|---|---|
| tt | +0.11 MHz | locked, div16 within 0.18 ps over the last four cycles |
| ss | +3.07 MHz | locked, within 1.1 ps, and the threshold run lost lock |
| ff | -16.6 MHz | not locked, div16 moved 66 ps over the last four cycles |

At ss the threshold run's chirp adds up to 7.5 ps a cycle to the 4.8 ps that the 3 MHz offset
already gives, more than injection holds at beta 0.19, so the phase ran away and the decision
never flipped. At ff injection cannot hold the tank at all. The bench now fails right after the
lock-point run when that run has not locked or its tank ran more than 1 MHz off 3.2 GHz between
pulses, which saves the rest of the corner's runs.

The fix is to take the preset from the whole IP: step vctl by the measured offset over the
tank's gain and repeat the lock-point run until the tank runs within a fraction of a MHz of
3.2 GHz between pulses. Until then lock_corners stays open in signoff/pending.
