# bias: CML currents that hold I x R

i_cml and i_buf used to be five units each of the constant-gm mirror. Like every current of
the beta multiplier they fall to 0.73 of nominal at sc and rise to 1.44 at fh, while the rppd
loads they feed follow the passives instead. On div_cml's latch load (rppd 1u/8.8u) one
output's I x R therefore ran from 93 mV at sc to 156 mV at fh, against 118 mV at tt.

Both outputs now come from a V/R reference. A ladder of four equal rppd units gives vquarter
= vdd/4, and a two-stage OTA forces it across XR9, an rppd of the loads' width (1 um), through
the half-unit PMOS XM27. The output mirrors (XM12, XM14) share XM27's gate, so

    I x R_load = 10 x (vdd / 4) x R_load / R9

which follows only the supply and the ratio of two rppd resistors. We took a fraction of vdd
rather than a bandgap because a CML stage hangs its swing from vdd, so its headroom scales
with the supply anyway, and four resistors cost almost nothing. The ±5 % of the supply is the
spread that remains. XM28 lifts XM27's drain one diode above vr, so that XM27 sees about the drain voltage
of the consumers' diodes and the 1:10 ratio holds. i_osc, i_cp, vmid and the start-up are
untouched. The OTA's tail and its second stage each take half a core unit.

## Results

Figures from the schematic, bench bias through signoff, with i_cml into its consumer diode and
an on-bench rppd 1u/8.8u for the I x R (runs /work/runs/cml/bias_tt, bias_ss, bias_sc, bias_ff
and bias_fh; before in /work/runs/cml/base_bias_*).

| corner | tt | ss | sc | ff | fh |
|---|---|---|---|---|---|
| i_cml, before (uA) | 50.68 | 54.14 | 36.60 | 48.75 | 73.03 |
| i_cml (uA) | 50.06 | 42.71 | 44.19 | 58.48 | 56.95 |
| I x R, before (mV) | 118.1 | 140.3 | 92.9 | 101.9 | 155.7 |
| I x R (mV) | 116.7 | 110.6 | 112.1 | 122.2 | 121.4 |
| i_cml_sigma_pct | 2.13 | 2.01 | 2.42 | 2.25 | 1.86 |
| bias_power_mw, before | 0.212 | 0.209 | 0.157 | 0.220 | 0.302 |
| bias_power_mw | 0.234 | 0.204 | 0.192 | 0.271 | 0.294 |
| startup_ns, before | 143 | 169 | 161 | 119 | 145 |
| startup_ns | 205 | 173 | 181 | 225 | 197 |
| off_current_ua | 4.18 | 3.77 | 3.61 | 4.88 | 6.20 |

i_buf equals i_cml at every corner. I x R divided by vdd stays within 96.3 to 98.4 mV/V, so the
supply is nearly the whole spread. The rows bias_cml_ixr and bias_buf_ixr hold the figure within 105 to
130 mV, which a constant-gm current misses at sc and fh. i_osc, i_cp and vmid are unchanged
within 1 nA and 1 mV.

The crossings were run the same way with `--at` (runs bias_fh114, bias_ff114, bias_ss126,
bias_sc126, bias_ttm40 and bias_tt105 in /work/runs/cml). I x R reads 109.7 and 110.6 mV at fh and ff
with 1.14 V, 122.4 and 123.6 mV at ss and sc with 1.26 V, and 117.2 and 116.1 mV at tt at
-40 C and 105 C. Every bias row holds there.

## Attempts

**Single-stage OTA.** The first cut drove the mirror gate vbr straight from a PMOS-input OTA
with an NMOS mirror load. vr sat 2 to 25 mV above vquarter (25 mV at fh), because vbr rests
0.2 to 0.3 V above the load diode, and at fh the pair's output-side device had only 0.13 V
across it. A square 2u/2u pair raised the pair's source to about 1 V, but the offset stayed
between 2 and 28 mV, now set by the OTA's low gain, and I x R spread 1.14 to 1.19:1 over these
versions against 1.10:1 now (scratch operating points in /work/runs/cml/scratch/a1, a4, a5 and
a6).

**Ladder switch at the top.** With en low the ladder's PMOS switch left vquarter at 0 V, which
turned the OTA's pair fully on and passed 30 uA from XM29 through the pair and its load
mirror (off_current_ua 30.0 at tt, /work/runs/cml/a4_bias_tt). The switch is now an NMOS at the
bottom, so that a disabled ladder floats to vdd and holds the pair off.

**Second stage into a diode.** An NMOS second stage into a diode-connected PMOS removed the
offset (vr within 1.6 mV of vquarter), but the loop then had three poles close together. In the
start-up run i_cml swung between 17 and 148 uA with a period of about 550 ns and never
settled (/work/runs/cml/a3_bias_tt). The second stage now has a current-source load, and a
Miller capacitor with a zero-nulling resistor (XC2, XRz) makes vo1 the dominant pole.

**Miller capacitance.** With 0.34 pF, a 30 mV supply step rang at about 25 MHz for three
cycles. With 0.7 pF it settles without undershoot at ff and sc, within 5 % in 56 and 74 ns
(scratch runs /work/runs/cml/scratch/s1 and s2). The start-up then takes 173 to 225 ns, still
far inside the 1000 ns of bias_startup.

## Consumers

outbuf mirrors i_buf 1:8, 1:6 and 1:6 and div_cml mirrors i_cml 1:5 a latch, so both now see
a tail that follows their loads. div_cml's own figures on the new current are in
div-cml-latch-swing.md.
