# Behavioural loop

The Reuvix loop closes on ideal stand-ins in `benches/behavioural/run.py`, so that we know how
it behaves, and how to start a run in lock, before the transistor blocks are put into it. The
script writes plain ngspice decks with XSPICE digital parts and B elements, runs them one at a
time into `build/behav/`, and prints what it measured. The deck is not a sign-off bench and is
never listed in a signoff configuration. Its title line says it holds stand-ins. It needs no
kit models. A 100-reference-cycle run takes 7 to 11 s, and the whole script (16 runs) about
three minutes.

## Deck

| block | stand-in | values |
|---|---|---|
| coil and tank | L, R, C per side, centre tap at vdd | 0.75 nH, 3.30 pF and 165.9 ohm a side (1.5 nH differential, Q = 11 at 3.2 GHz) |
| osc_core | B element across the tank, g x vk x tanh(vd / vk) | g = 9.04 mS (three times the tank loss), vk = 0.325 V, so the swing settles at 0.6 V single-ended about vdd |
| varactor and band | B element i = dC x ddt(v) on each side | dC = -0.557 pF/V x (vctl - 0.6 V), measured gain 269 MHz/V, and `band_hz` shifts the whole curve (54.3 MHz measured for 53 MHz) |
| injgen | B conductance across the tank | 9 mS, gated by a 100 ps pulse (20 ps edges) from each rising reference edge |
| div_cml, div_tspc, div_static | adc_bridge, four d_tff, d_buffer | 10 ps bridge, 10 + 1 ps a flip-flop and 200 ps divider delay, 254.7 ps from tank edge to div16 in all |
| refdel | d_buffer on the reference | the threshold, in ps |
| bbpd | d_dff clocked by refd | dec = 1 when div16 is already high at refd (oscillator early) |
| cp | B current into 4 pF | 1.2 uA for 2.5 ns from 1 ns after each reference edge, dn when dec = 1, so 0.75 mV a pulse (0.2 MHz, 0.31 ps of drift a cycle) |

The transient uses trap with a 1.5625 ps step limit (200 steps a tank cycle) and `uic`. The
tank starts at the peak of its swing (outp at vdd + 0.6 V, no coil current), so its rising
zero crossings fall at 0.75 T + j T of the free-running period T.

Note that XSPICE's adc_bridge does not interpolate. The tank's digital edge, and so every
div16 edge and every decision, lands on the simulator's time grid. div16 edge times and the
lock drift taken from them therefore come in steps of 1.56 ps, and the detector has an
uncertainty of the same size. We also report the drift of the tank edge, which is
interpolated.

## Starting in lock

The deck starts every closed-loop run in lock in four steps.

1. vctl is preset from the free-running tank. Two runs at 0.55 V and 0.65 V give the gain, and two
   secant steps give 0.6055 V for 3.200000 GHz.
2. A lock-point run (40 reference cycles, injection on, pump held) gives the locked phase. The
   first tank rising edge after a reference edge comes 210.6 ps later, and div16 follows it
   by 254.7 ps.
3. The first reference edge is placed at 0.75 T + 4 T - 210.6 ps = 1274 ps, so the tank's
   starting phase is already the locked one, and the divider state is set to 5 (d_tff `ic`),
   so that tank edge 4 clocks div16. The adc_bridge's output rises at t = 0 and counts as one
   divider clock, which is why the state is one more than the edge number.
4. refdel is set to 210.6 + 254.7 = 465.3 ps, which puts refd on the locked div16 edge.

The first div16 edge then comes one time step (1.6 ps) after refd. With the pump held, e moves
by 0.65 ps before the step as the tank settles from its starting state, most of it in the
first five cycles and less than 0.1 ps after cycle ten.

## Results

e[n] is the tank's rising edge nearest the middle of reference cycle n minus its ideal time,
less the mean before the step, as `model/measure.py` takes it. The 20 ps late step of the
reference comes at cycle 20 of a 100-cycle run (cycle 40 of 120 in the gated run). D is the
drift per reference cycle, 5 ns - 16 T, positive when the oscillator is fast.

| figure | value | run |
|---|---|---|
| beta, from e[n+1] against e[n] over 8 cycles | 0.213 | step_open |
| injection bandwidth | 7.6 MHz | step_open |
| peak error, first sample after the step | 16.0 ps | step_open |
| settling to 2 ps | 8.9 cycles | step_open |
| settling to 0.5 ps | 15.9 cycles | step_open |
| peak error | 16.2 ps | step_closed |
| settling to 2 ps | 13.9 cycles | step_closed |
| span of e before the step | 2.1 ps | step_closed |
| lock drift, last ten cycles, div16 (tank edge) | 1.56 ps (1.84 ps) | step_closed |
| mean D, last ten cycles | -0.10 ps | step_closed |
| span of e before the step | 0.11 ps | step_gated |
| settling to 2 ps | 7.8 cycles | step_gated |
| shift of e after one gated pump step | 1.3 ps | step_gated |
| run time, 100 reference cycles | 7.4 to 10.6 s, on a shared machine | step_closed |

Injection alone cuts the error by 0.787 each cycle, so the first sample after the step is
already 20 x (1 - beta). With the pump acting on every decision (step_closed) the loop never
rests. Injection lags the pump by about 1 / beta = 4.7 cycles, so vctl swings two to three
steps either way and e cycles by about +-1 ps with a period of eight to nine reference
cycles. After the step the pump runs down for eight cycles, D reaches -1.7 ps, and e
overshoots to +3.2 ps, which is why settling takes five cycles longer than with injection
alone.

The gated run uses K = 32, so the oscillator runs three cycles free every 64 reference cycles
and only the decision after them pumps. Between gated decisions the frequency loop is still,
and e before the step spans 0.11 ps. One fine pump step changes D by 0.31 ps, and the
locked phase follows by about four times as much (D (1 - beta) / beta, plus half a cycle of
drift at mid-cycle). That moved e by 1.3 ps at the gated decision 34 cycles after the step.

## Misplaced threshold and swapped pump

Here refdel is moved from the lock point by tau and the loop runs 200 cycles from the start
in lock (100 for the swapped pump). The figures are over the last ten cycles.

| case | D (ps a cycle) | vctl shift | div16 - nominal refd | lock drift, div16 (tank edge) | run |
|---|---|---|---|---|---|
| tau = +10 ps | -2.62 | -6.4 mV | +10.3 ps | 4.7 ps (3.3 ps) | miss_p10 |
| tau = -10 ps | +2.92 | +6.8 mV | -10.0 ps | 1.6 ps (1.1 ps) | miss_m10 |
| tau = +40 ps | +1.7, swinging -8.3 to +11.3 | +4.1 mV | +156 ps | 9.4 ps (11.1 ps) | miss_p40 |
| tau = -40 ps | +11.1, swinging -10.5 to +15.1 | +25.9 mV | -186 ps | 54.6 ps (54.9 ps) | miss_m40 |
| tau = +10 ps, K = 8 | -1.64 | -4.0 mV | +8.4 ps | 3.9 ps (3.0 ps) | gated_miss_p10 |
| up and dn swapped, cycles 70 to 80 | -23.6 | -57 mV | +812 ps | 228 ps (293 ps) | swapped |

With tau = +-10 ps the loop moves div16 onto the misplaced threshold within about twelve
cycles and holds it there with a detune. The decision then sees the phase just after a pulse,
e+ = D (1 - beta) / beta, so D = beta tau / (1 - beta) = 2.7 ps, as measured. That is seven
times the 0.4 ps we allow, and it shows that the threshold must sit within about 1.5 ps of
the lock point when every decision pumps. Gating with K = 8 lowers the detune to 1.6 ps but
does not remove it. Only the alignment loop does that.

With tau = +-40 ps there is no steady state. The detune the threshold asks for is close to
the hold range of the injection (about 10 ps a cycle, seen in the swapped run), the bang-bang
pump overshoots it, and the tank slips by half a period (div16 hops by 156 ps) onto the next
lock point. The loop then swings vctl over 45 to 60 mV in a cycle of 140 to 150 reference
cycles.

With up and dn swapped the first decision is 0, the pump lowers vctl by one step every cycle,
and the decisions never change. The tank holds lock until D reaches about -10.5 ps (cycle 33,
e near 80 ps) and slips from then on. By cycle 80 vctl has fallen 60 mV and D is about
-24 ps. div16 still has one edge in every reference cycle, and the tank is only 0.47 % slow,
so a div32 count over 128 clk_ctl cycles is off by 0.6, below the 2 counts that set the
loss-of-lock flag. A frequency count
alone would call this locked. The long run of equal decisions, the phase, and vctl heading for
a compliance end all show that it is not.

## Starting the transistor loop in lock

We suggest the following for the loop run, in this order.

1. Preset the band and vctl from the free-running transistor oscillator at the corner, with
   injgen connected and inj_en low, because the switch's capacitance belongs to the tank. A
   secant search over two to four free-running runs of about 40 ns should bring f within
   0.1 MHz of 3.2 GHz (vctl within 0.4 mV, |D| under 0.16 ps). The preset must be this close
   because with K = 32 only one or two gated pumps fall in the run, so the frequency loop
   cannot correct it. A residual D moves the locked phase by about D (1 - beta) / beta and
   shows as a sawtooth of D in every cycle. Set vctl with `.ic` and keep pre low.
2. Make a lock-point run of the same deck with pump_en low, 40 reference cycles long. With beta
   near 0.21 any starting error falls below 0.1 ps within 30 cycles. Read the first tank edge
   after each reference edge and div16 minus the reference edge.
3. Bring div16's edge into refdel's range by moving the reference's first edge by whole tank
   periods. A shift of k x 312.5 ps moves div16 minus the reference edge by -k x 312.5 ps and
   keeps the tank's lock point, so no divider flip-flop needs an `.ic`. In the behavioural
   deck (runs lock_point_shift_1 and lock_point_shift_2) one and two periods moved div16 by
   -312.5 and -624.3 ps, with the lock phase unchanged at 210.6 ps. Setting the divider's
   state does the same job, as the behavioural deck shows, but the internal nodes of div_cml
   and div_tspc are awkward to set.
4. Set refdel's coarse and fine codes so that refd falls on the locked div16 edge, corrected
   for the detector's offset from its own bench, within 1.5 ps (two fine steps).
5. Start the tank with `.ic` at full swing in the locked phase, inject from the first reference
   edge, and hold the pump for the first 30 reference cycles. The ideal tank needed ten. A transistor
   tank started from `.ic` also has C1, C2 and the boost pair's coupling capacitors away
   from their locked state, so we allow three times as long. Then release the pump with gating at
   K = 32 and place the gated window so that the 20 ps step comes 30 cycles after a gated
   decision, which leaves about 110 reference cycles in all.

The step should then peak at 20 x (1 - beta), about 16 ps, and settle within 2 ps after 8 to
9 cycles and within 0.5 ps after 16. The next gated decision falls 34 cycles after the step
and moves e by about 1.3 ps, so the record should be read with that in mind. Pumping every decision in the loop run must be avoided, because its +-1 ps limit cycle
makes e span more than 0.5 ps before the step and voids the run. Note also that with K = 32 a
swapped pump makes only one wrong step in a run and cannot be seen, so the pump's polarity has
to be checked in the cp and bbpd benches or in a run where every decision pumps.

## Limits of the stand-ins

The injection switch is a pure conductance, so the pulse's own disturbance (charge injection
and the gate's coupling through a PMOS switch) is absent, and the tanh limiter gives no
AM-to-PM conversion. The detector has no offset or metastable window besides the 1.56 ps time
grid. The divider delay does not depend on supply or temperature. beta, the hold range and the
settling counts must therefore be taken again from the transistor injection run before they
are used as targets.

The scripts of this note (benches/behavioural/run.py and swap.py) were removed once model/settling.py took over the loop's behavioural run; they are in the history at commit 3a267c6.
