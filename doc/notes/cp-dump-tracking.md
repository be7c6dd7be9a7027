# cp up steps that shrank near the top of vctl

With 2 um steering switches and a 4 um cascode on the up node, the fine up step at
vctl = 0.85 V was 17 % smaller than the dn step in a scratch run at tt (schematic, 200 MHz
trains). Near the top only the nmos-input follower of the dump buffer works, and the dump
node sits about 11 mV below vctl even when idle. Each up pulse spends the charge of the up
node's capacitance across that difference before any reaches vctl. The dn side is not
affected, since its switch runs as a follower near the top and its source node hardly moves.

We narrowed the up cascode to 2 um, the steering switches to 1 um (PMOS) and the track
switches to 2 um (PMOS) and 1 um (NMOS), which brought the top end to about -7 % at tt.
Isolated pulses 40 ns apart give the same mismatch as the trains (scratch runs at tt and ff),
so the buffer's lag during a train is not the cause. What is left at the ends comes mostly
from the drive skew (see cp-steering-skew.md) and then from this offset. A buffer with a
smaller offset at the ends would remove the second part.

These sizes were halved again with the fine current (cp-fine-step.md). The fine up cascode
is now 1 um and all four steering switches 0.5 um. The dump buffer now follows vloop, the
loop capacitor's node behind the varactor filter (cp-varactor-filter.md). The top end sits
at 0.3, -5.3 and -4.0 % at tt, ss and ff (cp bench, schematic, build/runs/cp/cp_tt, cp_ss
and cp_ff).
