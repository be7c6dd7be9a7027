# Swapping transistor blocks into the behavioural loop

We closed the loop of `benches/behavioural/run.py` with its stand-ins replaced by the
transistor blocks one step at a time, at tt, to see which block or which part of the start-up
recipe breaks the lock. `benches/behavioural/swap.py` writes one plain deck a step and runs it
as a command bench with the corner's header, so the kit models and the signoff netlist of
every block are used. The decks and waveforms are scratch files under `build/swap/`, named
after the runs below.

## Deck

Every deck holds the real tank (`blocks/osc.spice`, fed by the bias block's i_osc at band 4)
with its real loads: div_cml, outbuf into 50 fF, injgen's switch and the 25 fF wires of each
tank node. The real divider chain always runs beside the tank, so a step that keeps the
divider stand-in still shows whether div_cml divides. The stand-ins are those of run.py: a
gated 9 mS conductance for injgen, adc_bridge and d_tff for the divider (200 ps delay), a
d_buffer for refdel, a d_dff for bbpd and a 1.2 uA, 2.5 ns current into 4 pF for cp.

| step | on transistors | loop run |
|---|---|---|
| 1 | tank, bias | loop_step1 |
| 2 | + refbuf and injgen | loop_step2 |
| 3 | + div_cml, div_tspc, div_static | loop_step3 |
| 4 | + refdel and bbpd | loop_step4 |
| 5 | + cp | loop_step5 |

Each step starts in lock as `model/bench.py` does. The tank is started from a 10 mV imbalance
with vctl preset by `.ic`, a lock-point run with the pump held gives the locked tank phase and
the free-running tank before the first pulse, and the reference is then placed so that the
free-running tank meets the first pulse already in phase. The threshold (refdel) is put on the
div16 edge that the unpulled tank will give. The loop run then has the reference 20 ps late
from the first pulse and the pump acting on every decision. Step 1 has its own lock-point run
(lock_point_stand_in_injection). Steps 2 to 5 share one (lock_point_transistor_injection),
made with every block but cp on transistors and refdel at coarse 3, fine 64.

## Results

Every run is at tt (27 C, 1.2 V, coil_q 11) and mixed: the blocks of its step are schematics of
kit devices and the rest are behavioural stand-ins. e is the tank's first rising zero crossing
after each reference edge, less its mean over the last four cycles.

| step | run | cycles, step | locked | settling to 2 ps | drift, last 4 cycles | what broke |
|---|---|---|---|---|---|---|
| 1 | loop_step1 | 12, 4 ps | no | not within the run | 16.0 ps | the start-up faults below, and a stand-in injection weaker on the real tank |
| 2 | loop_step2 | 10, 4 ps | no | not within the run | 8.0 ps | as step 1, while injgen and refbuf work |
| 3 | loop_step3 | 10, 4 ps | no | not within the run | 8.6 ps | as step 2, while the real divider divides with a steady delay |
| 4 | loop_step4 | 10, 4 ps | no | not within the run | 8.2 ps | as step 3, while refdel and bbpd pump the right way |
| 5 | loop_step5 | 10, 4 ps | no | not within the run | 6.3 ps | as step 4, while cp pumps the right way but dips vctl in each pulse |

No step locked within its run, for the same reasons at every step. The loop itself moves the
right way. div16 was early at the first decision (20 ps late reference), every decision was dn,
and the stand-in pump lowered vctl by 0.57 to 0.59 mV a pulse in steps 1 to 4. The tank
phase followed by only 2.2 to 2.7 ps a cycle, so ten to twelve cycles are too few to reach the
threshold. In loop_step1 the decision turned at cycle 10 and e overshot to +8.9 ps a cycle
later, the bang-bang limit cycle of the behavioural loop, only larger. In loop_step4 the real
refdel (shifted by four tank periods to coarse 1, fine 55) and bbpd gave ten dn pulses of
2.38 ns, and div16 minus refd went from -27.6 ps at the first decision to -0.1 ps at the last.
Of those 27.6 ps, 20 ps are the step and the rest is the alignment error explained below.
In loop_step5 the real cp moved vctl by 0.73 mV net a fine dn pulse, close to the 0.75 mV of
its specification.

## What broke, and why

**The preset vctl moves when the tank starts.** vctl floats on the loop capacitor, and the MOS
varactor's charge changes as the swing builds up. In the lock-point runs vctl rose from its
`.ic` by 3.2 to 3.7 mV within 2 ns and stayed there. The osc_tune deck that `tank_preset`
uses holds vctl through 10 kohm, so its preset (0.7255 V, 500 MHz/V at band 4) came out
2.6 MHz fast in the first lock-point runs (first_lock_point_stand_in_injection and
first_lock_point_transistor_injection). We lowered the `.ic` to 0.7203 V for the runs above.
The bias block was revised between those runs and these, so the loop runs still start with
the tank 0.58 MHz slow (D = -0.9 ps a reference cycle at a 4 ps step). A preset must either be
taken with vctl floating or lowered by this shift.

**The time step changes the tank's period.** With trap, the free-running period was 312.667 ps
at a 6.25 ps step limit (both lock-point runs) and 312.557 ps at 4 ps (every loop run). That
is 1.7 ps a reference cycle of detune, and about 2.5 ps of phase at the first pulse. The
lock point taken at one step does not hold at the other. `model/bench.py` has the same fault,
since its lock_point runs at OUT_PERIOD / 50 and its loop at OUT_PERIOD / 100. The lock-point
run and the loop run must use the same step.

**Injection is weaker near lock than the block comments say.** From the lock-point runs, the
fraction of the phase error removed per pulse (beta) was 0.28 at 60 ps of error and fell to
0.17 below 15 ps with the real PMOS switch (lock_point_transistor_injection). The 9 mS stand-in
gave 0.19 falling to 0.12 on the real tank (lock_point_stand_in_injection), against 0.21 on the
ideal tank of run.py. injgen's comment gives 0.27, which holds only for large errors. Near lock
beta = 0.17 is an injection bandwidth of about 6 MHz, and ten lock-point cycles leave the phase
still moving 1.5 ps a cycle, so the mean of the last cycles (what `model/bench.py` takes) is
about 10 ps short. swap.py extrapolates the end from the last steps, which is only good to a
few ps.

**A fine pump step is large for this beta.** At 500 MHz/V one 0.59 mV step changes the tank by
0.3 MHz, which moves the locked phase by about 2 ps at beta = 0.17. With every decision
pumping, the loop therefore walks the locked phase by 2 ps a cycle, which is what the runs show,
and overshoots by a similar amount once the decision turns.

**vctl dips in every pulse of the real cp.** In loop_step5 vctl fell by 2.7 mV during each
2.38 ns dn pulse and rose again by 1.8 mV over the next 2.5 ns, with prop low. The tank
therefore sees a step of 3.7 times the net one for the length of the pulse, about 1 ps of phase
at 500 MHz/V. Only vctl was saved, so we cannot yet say whether the charge lands first on
vctl's own capacitance, behind the bypass switch, or comes from charge sharing when the steering
switches change over. The cp bench should look at the vctl waveform within a pulse and not only
at the net step.

**div_cml divides.** The div_cml in the netlist of these runs (the one with an inverter
preamp ahead of the latches) divided at the real tank's swing of 0.35 V peak-to-peak a side.
div16 had a period of 5002 +- 1 ps, and its delay from the tank's rising edge stayed within
147.5 to 147.9 ps over loop_step3 (147.5 to 148.6 ps in lock_point_transistor_injection).

## What remains

The recipe needs three changes before the loop can be judged on transistors. The lock point and
the loop must share one step, the vctl preset must allow for the start-up shift, and the lock
point needs 25 to 30 cycles (at beta = 0.17, 20 ps falls to 0.2 ps in 26 cycles). A closed run then needs
about 40 reference cycles, and at about 30 time steps a second on this deck (loop_step3,
loop_step4) that is 25 to 35 minutes a step. With the pump on every decision the limit cycle
will be about +-2 ps, so the settling figure should be taken with gating, as
`doc/notes/behavioural-loop.md` recommends.

benches/behavioural/run.py and swap.py were removed once model/settling.py took over the loop's behavioural run; they are in the history at commit 3a267c6.
