# amplitude: calibration's climb at the slow corners

The reset code is set by the strongest tank. At fh, band 0 with vctl at vdd - 0.3 V passes 1.5 V
between codes 9 and 10, so the reset code is 7 (doc/notes/amplitude-code-table.md). The weakest
tank needs far more. Band 7 takes code 39 at ss and 38 at sc, and calibration climbs one code a
dwell of 100 ns. Climbing in band 7 from the reset code itself would take 3.1 to 3.2 us, more
than the whole 3 us of the BIAS state, which also holds the bias start-up and swing_ok's 16
cycles. osc_op's first bound did exactly that and missed amp_climb at both corners.

ctrl does not start band 7 at the reset code. It counts the reset code as a band 0 code and scales
it by the band's weight in its table (rtl/ctrl_amp.sv), rounded down so that no band starts nearer
the stress limit than band 0 does. Band 7's weight is 383/256, so band 7 starts at code 15 and the
climb is 24 codes at ss and 23 at sc. osc_op now reads the weights from the RTL and bounds the climb
from that start.

| corner | band 7 code | climb from the reset code (us) | climb from ctrl's start, code 15 (us) |
|---|---|---|---|
| tt | 24 | 1.71 | 0.91 |
| ss | 39 | 3.21 | 2.41 |
| sc | 38 | 3.11 | 2.31 |

The bound is the dwells from the start code to band 7's code plus that code's own start-up from
rest in band 7 with vctl at 0.3 V (10.7 ns at tt, 13.1 ns at ss and 8.1 ns at sc). The row
amp_climb asks for 2.6 us, so ss keeps about 0.2 us. The tank itself is not what takes the time.
Once it runs, a code settles within 10 to 30 ns, so most of each 100 ns dwell is spent waiting,
and a shorter dwell while swing_lo has been high since the start would win the most if the margin
is needed.

## Runs

Schematic, bench osc_op: /work/runs/op/ci2_ss and ci2_sc for the bound from the reset code (sc's run
was voided by signoff for a retry message, its figures stand in its command.log), and
ci4_* for the bound from ctrl's start, with the code table of model/amplitude_code.py.
