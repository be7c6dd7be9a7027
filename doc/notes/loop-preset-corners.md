# Loop presets at ss and ff

The loop bench at ss and ff did not lock. Its threshold run pumped the same way for all 28
cycles, because the tank never reached the detector's threshold. At ff the lock-point run
showed the whole IP's free-running period at 313.9 to 314.2 ps, about 16 MHz below 3.2 GHz,
so injection could not hold it and div16 slipped against the reference. At ss the first
decision found div16 16 ps further from the threshold than the lock-point run predicted, and
the phase then ran away by about 100 ps before the fine pump started to pull it back.

The cause is the tank preset. It takes band and vctl from the osc_tune deck between 8 and
16 ns after the tank starts, with vctl held through a resistor. In the whole IP the tank's
frequency keeps moving for tens of nanoseconds after start, while the AC-coupled bias of the
boost pair settles and the floating vctl takes up the varactor's charge (8 mV at ff). At tt
the two happened to agree within about 0.5 MHz and the loop locked. One fine pump step is
0.19 MHz, so a preset several MHz off takes far longer to pull in than the run lasts.

The fix is to preset vctl from free-running runs of the whole IP, measured after the bias has
settled, with a secant step on vctl as the behavioural loop does. Until then the row
lock_corners stays open in signoff/pending. These figures come from the schematic, bench
loop at ss and ff.
