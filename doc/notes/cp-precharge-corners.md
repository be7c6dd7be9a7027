# cp precharge that did not settle at sc

With pre high the dump buffer's input is switched to vmid and the dump node drives vloop
through the precharge gate (XMS_pn, XMS_pp). REFINE holds pre for 64 logic cycles (640 ns)
after a band step, and cp_precharge asks vctl to come from 0.3 V to within 5 mV of vmid in
that time. The first pump took 534 ns at tt and 793 ns at ss, and at sc vctl was still
15.5 mV below vmid after 1 us (runs /work/runs/cp/base_CORNER).

| corner | tt | ss | sc | ff | fh |
|---|---|---|---|---|---|
| from 0.3 V, first pump (ns) | 534 | 793 | never | 395 | 368 |

## Cause

We probed the precharge deck of cp_window at sc (dump, vloop and the follower tails). The
precharge had two slow stages in series.

- The precharge gate. Near vmid at 1.14 V and -40 C both of its devices have little
  overdrive. The voltage across it against the current into the 6.5 pF on vloop gives about
  27 k at 82 mV below vmid and 57 k at 19 mV below, so the last 60 mV settled with a time
  constant of some 400 ns. At 1 us the gate still held 11 mV.
- The dump buffer. Its two followers run on 5.7 uA tails, 0.73 of that at sc, and the pmos
  follower's tail sat 63 mV below vdd with vctl at vmid, out of saturation. The dump node
  itself was still 4.2 mV below vmid at 1 us, about 11 k of output resistance against the
  current it delivered.

At ss the same two stages set the 793 ns. The gate still held 13 mV at 400 ns there.

## Attempts

1. The gate alone widened to 8u and 16u. sc settled in 552 ns, now limited by the followers
   (run /work/runs/cp/a1_sc).
2. Both follower tails tripled while pre is high, by eight more units each behind a switch.
   vctl came up fast, but it settled 7.1 mV below vmid at ss and about 4 mV below at tt, sc
   and fh, so ss never entered the band. At three times the current the followers' mirror
   loads sit at a drain voltage far from their outputs', and both followers then pull low
   (runs /work/runs/cp/a3_CORNER).
3. A third follower that runs only while pre is high, with its own 11.4 uA tail and its own
   load, beside the two followers, which are left as they were. Its offset at vmid moves with
   the W/L of its pmos load. On its own, W/L 2 gave -4.0 mV at ss and +2.7 mV at ff, and W/L 4
   gave +0.8 and +5.1 mV. W/L 3 was kept. With a 4u by 1u input pair it met every row
   (runs /work/runs/cp/a5_CORNER), but one of 10 mismatch samples at fh settled 5.7 mV above
   vmid (run /work/runs/cp/mc_fh). Over 16 mismatch seeds the settled offset had a sigma of
   1.9 mV, and an 8u by 2u pair brings it to 1.3 mV (operating points with pre high, seeds 1
   to 16 at fh, ss and sc, /work/runs/cp/probe/var_*). The first pump had 1.8 mV at fh.

The gate was set to a 12u nmos with the original 2u pmos. With a 16u pmos cp's own leakage
onto vctl rose by 13 to 16 % at 105 C, because the pmos drain junction leaks in from the
n-well. The nmos junction leaks the other way, and its width costs nothing at 0.35 V.

## Result

cp_window now also starts vctl at vdd - 0.3 V (pre_settle_high_ns, row cp_precharge_high),
since REFINE steps the band either way. The settled offset is read from an operating point
with pre high. Runs /work/runs/cp/final_cp_window_CORNER (schematic) and, for the mismatch
ranges, /work/runs/cp/mc2_CORNER (10 samples each).

| corner | tt | ss | sc | ff | fh |
|---|---|---|---|---|---|
| from 0.3 V (ns) | 194 | 262 | 260 | 156 | 151 |
| from vdd - 0.3 V (ns) | 193 | 240 | 309 | 156 | 163 |
| from 0.3 V, 10 mismatch samples (ns) | 182 to 203 | 236 to 283 | 238 to 277 | 147 to 161 | 144 to 156 |
| from vdd - 0.3 V, 10 samples (ns) | 185 to 215 | 231 to 265 | 295 to 343 | 149 to 179 | 154 to 197 |
| settled vctl against vmid (mV) | +0.1 | -1.6 | -1.0 | +1.5 | +1.7 |
| win_lo, win_hi trip (V) | 0.499, 0.701 | 0.473, 0.665 | 0.474, 0.666 | 0.524, 0.736 | 0.524, 0.735 |
| edge low, high trip (V) | 0.348, 0.851 | 0.331, 0.808 | 0.331, 0.808 | 0.367, 0.893 | 0.366, 0.893 |

The slowest case, sc from the high end, leaves about 300 ns of the 640 ns hold. The trip
points did not move.

The driver's tail is switched off with pre low, so the pump draws the same supply current as
before outside pre (0.024 mW at sc to 0.054 mW at fh at the settled point). While pre is high
the driver adds 0.010 mW at sc to 0.022 mW at fh. cp's own current into a held vctl with pre
low (osc_core removed) is the same as before within 0.04 nA at every corner. The pump's other
rows were run again at five corners and all hold. The steps moved by at most 0.7 %, the up and
dn balance by at most 0.17 percentage point and the kick on the loop capacitor by at most
0.13 mV (fh, now -0.10 mV against the 1 mV limit).

## Runs

- cp_window before the change: /work/runs/cp/base_CORNER, and the whole pump before the
  change from a copy of the tree: /work/runs/cp/orig_cp_CORNER, orig_cp_ends_CORNER
- probes of the precharge deck, operating points, leakage and supply current:
  /work/runs/cp/probe
- attempts: /work/runs/cp/a1_sc, a3_CORNER, a5_CORNER, mc_CORNER
- final: /work/runs/cp/final_cp_window_CORNER, final_cp_ends_CORNER, final_cp_CORNER,
  mc2_CORNER
