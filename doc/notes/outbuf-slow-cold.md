# outbuf: no clock at the slow process below 70 C

The buffer now takes the tank through two differential pairs into three push-pull stages whose
current is set by i_buf, and then through four inverters, each AC-coupled and held at its own
trip point. The first inverter sees about 0.9 V pp at sc, so it switches as a large-signal
stage. clk_out follows the tank at every corner and at ss from -40 to 105 C. The buffer meets
its rows with the bias block that holds I x R of an rppd in i_buf, and not with the former
constant-gm bias (see the end of this note).

## The failure

With three pairs and four self-biased inverters, clk_out stopped following the tank at ss (1.14
V) below about 70 C and at sc. Bench outbuf through signoff sim with `--at temp=...`, nominal
devices only, schematic:

| corner | clk_out | run |
|---|---|---|
| ss, 105 C | meets every row (delay slope 0.031 ps/%) | build/runs/outbuf/outbuf_ss |
| ss, 70 C | toggles, delay slope 0.042 ps/%, duty cycle 49.49 % | build/runs/outbuf/cross_ss_70 |
| ss, 27 C | a tank crossing has no clk_out edge within one period | build/runs/outbuf/cross_ss_27 |
| ss, -10 C | no whole clk_out period | build/runs/outbuf/cross_ss_-10 |
| ss, -40 C | no whole clk_out period | build/runs/outbuf/cross_ss |
| sc | one whole period in 8 cycles, no toggling at 0.1 V a side | /work/runs/outbuf/base_sc |

## The cause

A self-biased inverter sits at its own trip point, and at ss and 1.14 V a low temperature puts
both of its devices near threshold there. Its gain at 3.2 GHz then drops to about 1. At sc the
first inverter's gate swung 0.28 V pp, and the four stages' outputs 0.26, 0.20, 0.17 and 0.14 V
pp (schematic, /work/runs/outbuf/scratch/out/v0_sc_min). More swing from the pairs alone did not
help. A third pair at 600 uA with half the load resistance gave p3 0.34 to 0.44 V pp at sc, and
an inverter of one unit then swung 0.21 V pp from 0.43 V pp at its gate, a gain of 0.5 (runs
v1a, v2c and v2d in the scratch folder). A third pair with PMOS loads and a resistive
common-mode feedback gave no more swing (0.31 to 0.35 V pp, v3a and v3b), because its output
capacitance limits it just as the resistors' does.

## The fix

A push-pull stage is an inverter with both gates AC-coupled. The PMOS gate is held at the gate
voltage of a PMOS diode that carries one i_buf unit, and the NMOS gate is fed back from the
output through 10 kohm. Each stage therefore carries a current set by i_buf (100 uA at tt)
instead of the trip-point current, which at sc was about 8 uA a unit in the former first stage.
One stage gave a gain of 2.2 to 2.9 at sc from p3 (v4a and v4b). The NMOS must be wide enough
that the output sits near 0.6 V, since with narrow devices the output rose to 0.85 V, the PMOS
left saturation and the gain fell to 0.9 (v5c).

Three push-pull stages replace the third pair, so the chain is pair 1, pair 2, push-pull 1 to 3
and then the inverters. At sc the swing grows as 0.32, 0.27, 0.48, 0.67 and 0.99 V pp (p1, p2,
q1, q2, q3), and the first inverter's gate sees 0.94 V pp. The input pair and its load are
unchanged. Every inverter, the output stage included, is AC-coupled and self-biased, for the
reason in doc/notes/outbuf-duty-spread.md. The n phase of pair 2 is loaded by a 37 fF MIM
capacitor in place of a dummy push-pull stage, which saved 0.12 mW at tt and left the duty cycle
within 0.01 %.

The stages behind the input pair load pair 2 less than the third pair did, and the input
capacitance fell by 1.4 to 2.2 fF. A 2.1 fF MIM capacitor on each input (the smallest the kit
draws) brings it back within 1 fF of the former buffer at every corner:

| corner | former buffer, former bias (fF) | former buffer, new bias (fF) | this buffer, new bias (fF) |
|---|---|---|---|
| tt | 71.74 | 71.48 | 71.70 |
| ss | 69.73 | 65.03 | 65.96 |
| sc | 64.96 | 67.92 | 68.74 |
| ff | 74.77 | 79.00 | 78.77 |
| fh | 85.21 | 76.37 | 76.43 |

These come from scratch runs of the bench's deck with the same measurement (nominal devices,
schematic, /work/runs/outbuf/scratch/out, v0 and r9). Note that the new bias block moves the
input capacitance by itself, by -8.8 fF at fh, -4.7 fF at ss and +4.2 fF at ff, because the
input pair's tail current follows i_buf.

The bench now prints cin_ff and the peak-to-peak swing at p1, p2, gn1, q1, q2, q3 and gi, and
the row outbuf_inverter_drive asks for at least 800 mV pp at gi.

## Results

Bench outbuf through signoff sim, schematic, with the new bias block, run folders
/work/runs/outbuf/r9_CORNER. Duty is the nominal run, sigma is over the 10 mismatch samples, and
the duty range is the locked row's mean +- 3 sigma.

| corner | duty (%) | sigma (%) | mean +- 3 sigma (%) | toggles at 0.1 V | delay slope (ps/%) | power (mW) | gi (mV pp) | cin (fF) |
|---|---|---|---|---|---|---|---|---|
| tt | 50.26 | 0.10 | 49.98 to 50.56 | 1 | 0.016 | 2.34 | 995 | 71.6 |
| ss | 50.19 | 0.22 | 49.50 to 50.83 | 1 | 0.017 | 1.79 | 870 | 65.8 |
| sc | 49.88 | 0.35 | 48.79 to 50.89 | 1 | 0.006 | 1.81 | 944 | 68.6 |
| ff | 50.12 | 0.07 | 49.91 to 50.34 | 1 | 0.019 | 2.96 | 1081 | 78.6 |
| fh | 50.10 | 0.07 | 49.88 to 50.32 | 1 | 0.041 | 2.91 | 1025 | 75.9 |
| ss, 27 C | 49.89 | 0.28 | 49.01 to 50.71 | 1 | 0.011 | 1.80 | 917 | 67.1 |
| ss, -10 C | 49.85 | 0.32 | 48.86 to 50.77 | 1 | 0.009 | 1.81 | 933 | 67.8 |
| ss, -40 C | 49.89 | 0.35 | 48.80 to 50.89 | 1 | 0.008 | 1.81 | 944 | 68.4 |

The power row holds at tt only. The largest delay slope is at fh, 0.041 ps/% against 0.05. Ten
other mismatch samples (`--seed 11`) gave a sigma of 0.37 % at sc and 0.28 % at ss
(/work/runs/outbuf/r9seed11_sc and r9seed11_ss).

## The bias block

With the former constant-gm bias, i_buf at sc is 0.73 of nominal, and the same chain (before the
output stage was AC-coupled) gave a duty-cycle sigma of 0.82 % at sc and a low end of 46.8 % for
the duty row (/work/runs/outbuf/r3_sc). With the bias that holds I x R of an rppd it gave 0.30 %
(/work/runs/outbuf/r4_sc). The buffer therefore needs that bias block in the IP.
