# outbuf: inverter offsets that grew along the chain

The buffer turns the limited pair output into a CMOS level through four AC-coupled, self-biased
inverters on the p phase (3, 3, 4 and 5 units of 1 um NMOS and 2 um PMOS) and one output stage
of 7 units into clk_out. Only the output stage is DC-coupled. The n phase carries a single
self-biased inverter, so that n3 is loaded as p3 is, and a 3.5 um by 3.5 um cap_cmim stands in
for the rest of that chain.

## The failure

With two self-biased inverters and three DC-coupled ones after them, the duty-cycle sigma at ss
was 1.18 % against the specification's 0.6 %, and mean +- 3 sigma spanned 45.7 to 52.8 % (bench
outbuf, schematic, 10 samples, run build/runs/outbuf/duty_ss). Power was 2.74 mW at tt against
the buffer's 2.5 mW share of the power budget.

## The cause

We switched the kit's mismatch off (mm_ok=0) on all devices but one group and ran six seeds of
each at ss. The sums overshoot the 1.18 % of ten full samples, but the order is clear.

| mismatch only in | duty-cycle sigma (%) |
|---|---|
| the three pairs | 0.44 |
| the pairs' load resistors | 0.10 |
| first self-biased inverter | 0.02 |
| second self-biased inverter | 0.90 |
| the three DC-coupled inverters | 1.44 |

The second self-biased inverter hands its own trip point on as the DC level of its output, and
the next inverter compares that level against its own threshold. A 5 mV source in series with
that inverter's input moved the duty cycle by 2.18 %, about 0.44 % per mV. A threshold error
seen only against the edge's slope at that node (7.6 V/ns, 0.62 V peak-to-peak) would give
0.08 % per mV. The rest comes from the stages after it. Each passes the offset at its full DC
gain but the 3.2 GHz signal at a gain of only 1.2 to 1.7 at ss, so the offset outgrew the edge
at every stage until the swing reached the rails (0.98 V and then 1.21 V peak-to-peak at ss).

## The fix

Every inverter up to the output stage is now AC-coupled and held at its own trip point, so no
threshold offset reaches the next stage as DC. At ss the four stages swing 0.53, 0.63, 0.80 and
0.96 V peak-to-peak. A 5 mV source at the output stage's input now moves the duty cycle by
0.48 % at ss, and the same source at the input pair by 0.36 %. The tank's own slope at 0.12 V
a side would turn the input pair's 5 mV into 0.66 %, so the chain after the pair passes only
about half of it.

The extra coupled stages made room for a lighter chain. The first two stages dropped from 4 to
3 units, the n phase lost its second inverter, and the output stage went from 8 to 7 units.
clk_out's edges are slower for it, 15 V/ns at vdd/2 at ss against 19 V/ns before.

The shares below come from a copy of the bench's deck with a supply source for each group
(build/runs/outbuf/scratch, schematic, tt).

| supply share at tt (mW) | before | now |
|---|---|---|
| the three pairs | 1.20 | 1.20 |
| self-biased inverters, both phases | 0.55 | 0.83 |
| DC-coupled inverters | 0.99 | 0.38 |
| total | 2.74 | 2.40 |

On an earlier cut of this chain (3, 3, 4 and 6 units, an 8-unit output stage), cutting the
second and third pairs' tails from 300 to 250 uA, with their loads raised to keep the common
mode, saved another 0.12 mW. It doubled the duty cycle's sensitivity to an offset at the input
pair (0.51 % to 1.09 % for 5 mV at ss) and gave a sigma of 0.71 % at ss, because
those pairs then had more DC gain against less gain at 3.2 GHz, so it was not kept.

## Results

Bench outbuf through signoff sim, schematic, 10 mismatch samples at each corner (runs
build/runs/outbuf/outbuf_tt, \_ss and \_ff). The split and offset runs above are in
build/runs/outbuf/scratch and come from the schematic as well. The delay slope and toggling rows
stay met at every corner (doc/notes/outbuf-swing-delay.md).

| figure | tt | ss | ff |
|---|---|---|---|
| duty-cycle sigma (%) | 0.13 | 0.23 | 0.11 |
| duty cycle, mean +- 3 sigma (%) | 49.72 to 50.52 | 49.36 to 50.72 | 49.87 to 50.56 |
| power (mW) | 2.40 | 2.01 | 2.81 |

The input pair is unchanged. Each tank side sees 86.4 fF and 0.727 mS at 3.2 GHz, against
85.6 fF and 0.729 mS before (AC at the operating point, tt, schematic, decks in
build/runs/outbuf/scratch/cin).
