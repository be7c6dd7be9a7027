# Tank stress at ff with the bias block's current

The tail was sized for a constant-gm reference that rises with temperature as about
100 uA x (T/300 K)^1.5, which is 68 uA at -40 C and 141 uA at 105 C. The first bias block
gave an almost flat i_osc instead (98 uA at ff, 102 uA at tt and 108 uA at ss), so osc_tune
at ff put the tank's peak at 1.53 V in the highest band, over the 1.5 V device_stress row,
while code 7 at ss only just started. At the tt process the beta multiplier does rise with
temperature (85 to 125 uA from -40 C to 105 C), but the resistor corner undoes it, because
rppd is low at ff and high at ss and the current goes as about 1/R^2. Another kit resistor
does not help. rhigh has the negative temperature coefficient we would want, but it spreads
about 25 % with the corner in the same wrong direction.

We now derive i_osc in its own branch. A copy of the core current (M15) has the current of
M16 taken away, and the rest is mirrored 1:16 to the output. M16 is a PMOS in strong
inversion with its gate at vdd/4 from a tap on the vmid divider, above its zero-TC point, so
its current is largest at ff and cold and smallest at ss and hot. The difference then follows
the law the tank was sized for, and a higher supply takes a little current away, which is the
direction the stress limit wants. i_cml, i_cp and i_buf still come from the core and moved by
under 1 %. The tail mirror stays at 1:18.

Because i_osc is a difference, it carries the core's mismatch about 2.5 times over at ff. M1,
M2 and the copy M15 were therefore made nine times larger at the same W/L, and R1 was set again
from simulation for the same core current. The bias bench now prints the mismatch spread from
20 seeds of the kit's mismatch models.

The figures below are from the schematic, from `signoff sim build/dev/biasfix.toml` with the
benches bias, osc_tune and osc_op at each corner.

| figure | tt | ss | ff |
|---|---|---|---|
| bias.i_osc_ua | 101.7 | 129.2 | 68.0 |
| bias.i_cml_ua | 50.7 | 54.1 | 48.7 |
| bias.i_osc_sigma_pct | 5.8 | 4.0 | 9.7 |
| osc_tune.vstress_v | 1.435 | 1.358 | 1.476 |
| osc_tune.cover_low_ghz | 2.968 | 2.880 | 3.033 |
| osc_tune.cover_high_ghz | 3.499 | 3.383 | 3.598 |
| osc_tune.overlap_min_pct | 61.5 | 54.2 | 68.1 |
| osc_op.vds_vdsat_m3_mv | 130.6 | 72.1 | 185.5 |
| osc_op.startup_ns | 7.4 | 11.4 | 7.6 |

At ff the stress rises about 1.8 mV per uA of i_osc, so the row holds up to about 80 uA,
about two sigma of the mismatch spread above the nominal current. If mismatch is ever signed
off on the tank, an amplitude limit on the tail is the way to get more margin.
