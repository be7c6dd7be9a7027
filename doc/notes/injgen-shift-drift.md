# injgen: phase shift that depends on the averaging window

The first injection bench took the shift of a pulse as the mean displacement of the tank's zero
crossings against the free run, over the crossings from three tank periods after the pulse to the
end of the run. At tt the crossings kept moving by about 0.2 ps each half period for the whole
2.5 ns after the pulse, so the mean, the lock point found from it, and the early and late betas
(0.10 to 0.23 at tt, scratch run from the schematic) all depended on where the run stopped.

The pulse takes energy out of the tank, and while the amplitude and the AC-coupled bias of the
boost pair recover, the tank runs at a slightly different frequency. The bench now fits a line to
the displacement after the pulse. Its value at the pulse centre is the shift that beta and the lock
point use, and its slope is printed as pulse_drift_ps (per reference period, extrapolated from the
first 2 ns, so an upper bound). In the tt injection run from the schematic the drift is 5.8 ps at
zero error, 6.2 ps at 10 ps of error and 7.4 ps at 20 ps, alike on both sides. Because it is even in
the error, it drops out of beta, but it is part of the pulse's own disturbance.
