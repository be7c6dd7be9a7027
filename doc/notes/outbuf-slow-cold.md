# outbuf: no clock at the slow process below 70 C

The signoff corners judge the slow process only at 105 C, where the buffer meets every row. At
the slow process with 1.14 V and a lower temperature, clk_out stops following the tank. This
is not fixed yet.

## The failure

Bench outbuf through signoff sim with `--at temp=...`, nominal devices only, schematic.

| corner | clk_out | run |
|---|---|---|
| ss, 105 C | meets every row (delay slope 0.031 ps/%) | build/runs/outbuf/outbuf_ss |
| ss, 70 C | toggles, delay slope 0.042 ps/%, duty cycle 49.49 % | build/runs/outbuf/cross_ss_70 |
| ss, 27 C | a tank crossing has no clk_out edge within one period | build/runs/outbuf/cross_ss_27 |
| ss, -10 C | no whole clk_out period | build/runs/outbuf/cross_ss_-10 |
| ss, -40 C | no whole clk_out period | build/runs/outbuf/cross_ss |
| tt, -40 C, 1.14 V | meets every row, duty cycle 48.98 % | build/runs/outbuf/cross_tt_cold |
| ff, 105 C | meets every row, duty cycle 50.19 % | build/runs/outbuf/cross_ff |

The buffer with two self-biased and three DC-coupled inverters fails in the same way. At ss and
27 C its clk_out swung 0.87 V peak-to-peak around 0.10 V, and at -40 C it stayed at ground
(scratch runs in build/runs/outbuf/scratch, p_base_ssr and p_base_ssc).

## The cause

The self-biased inverters sit at their own trip point, which at the slow process and a low
temperature leaves both devices close to their threshold. Their gain at 3.2 GHz then drops to
about 1. At ss and 27 C the four stages swing 0.38, 0.38, 0.44 and 0.55 V peak-to-peak, against
0.53 to 0.96 V at 105 C, and at -40 C the swing shrinks along the chain (0.26, 0.19, 0.17 and
0.14 V). The first stage draws 23 uA at -40 C against 55 uA at 105 C. The pairs lose swing as
well, because the bias block's constant-gm current falls with temperature (p3 swings 0.29 V
peak-to-peak at -40 C against 0.39 V at 105 C).

## What is open

Each inverter's feedback resistor loads its own output. Three times the resistor (rppd
l=60u) raised the four swings at ss and 27 C to 0.43, 0.45, 0.69 and 1.14 V peak-to-peak, but
clk_out still missed an edge there, gave no clock at -40 C, and moved the nominal duty cycle at
ss and 105 C to 48.50 % (scratch runs rf60_ssr, rf60_ssc and rf60_ss), so it was not kept.

We expect more or wider inverters not to help, because every stage's gain is set by its
current against its own capacitance at the trip point. A fix needs either a larger swing from
the pairs into the first inverter, so that the inverters switch as large-signal stages, or a
conversion to CMOS that does not rely on small-signal inverter gain at 3.2 GHz. Neither has
been tried.
