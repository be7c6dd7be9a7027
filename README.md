# Reuvix

Reuvix is a 3.2 GHz injection-locked clock multiplier for the base die of a stacked-memory PHY
running 6.4 Gb/s per pin, built in IHP SG13G2 at 1.2 V +-5 % over -40 to 105 C. A gm-boosted
differential drain-to-source feedback Colpitts oscillator is pulled into phase by a narrow
pulse at every rising edge of a 200 MHz reference, so its jitter above a few MHz follows the
reference. A slow bang-bang loop keeps the oscillator's free-running frequency on 16 x fref
with a few picofarads on the varactor, so no large loop-filter capacitor sits beside each
channel. The analog blocks are hand-written SPICE on the kit's devices. The logic (sequencer,
band search, alignment, gating, lock detection and registers) is SystemVerilog in `rtl/`,
checked by a cocotb testbench around the loop plant of `model/loop.py`, and it runs inside the
transistor loop bench through ngspice's d_cosim with Icarus. The z-domain model's own rows, the
drawn core and bank, and the logic's flow are not built yet, and signoff/pending lists them.

## Block diagram

```
 ref_in ─► refbuf ─┬─► injgen ═pulse═► tank: osc_core (+varactor) ║ osc_bank ║ coil ─► outbuf ─► clk_out (50 fF)
  200 MHz          │      ▲ inj_en                 tail ▲        ├─► amplitude (peak detector, integrator) ─► swing_ok
                   │      │                             └────────┘
                   │      │                                     └─► div_cml ÷2 ─► div_tspc ÷2 ─► div_static ÷4 ─┬─ div16 200 MHz
                   ├─► refdel (coarse+fine) ─► bbpd ◄──────────────────────────────────────────────────────────┘  div32 100 MHz
                   │                            │ dec, dec_prev, up/dn ─► cp ─► vctl ─► varactor                     │
                   │                            │                        └─► win_lo, win_hi, edge                  │
                   └─ clk_ctl = ref/2 (pin) ─► ctrl (rtl/): sequencer, band search, alignment, gating, lock, registers
 bias (constant-gm) ─► every analog current, and the tank's 20 uA floor
```

Each block is one subcircuit in `blocks/`, and `blocks/reuvix.spice` holds the whole IP with
the logic's outputs and inputs as ports. The oscillator level is `blocks/osc.spice`.

## Results

Every figure below is from the schematic (blocks of kit devices with estimated wire loads; nothing
is drawn yet) and comes from the bench named beside it, run by `signoff run signoff/reuvix.toml`
on this tree at the corners of the locked limits (tt: 27 C, 1.2 V; ss: 105 C, 1.14 V; ff: -40 C,
1.26 V). The limit is the specification's. Figures of the z-domain model are missing because the
model's own bench is not built yet. A row that misses stands in signoff/pending with its reason.

| row | figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|---|
| range_low | lowest frequency of the lowest band (GHz) | at most 3.12 | 2.968 | 2.883 | 3.034 | osc_tune |
| range_high | highest frequency of the highest band (GHz) | at least 3.28 | 3.551 | 3.485 | 3.597 | osc_tune |
| band_overlap | least overlap of adjacent bands (%) | at least 20 | 58.6 | 52.2 | 65.4 | osc_tune |
| device_stress | largest voltage on a 1.2 V device on the tank (V) | at most 1.5 | 1.470 | 1.358 | **1.549** | osc_tune |
| duty | clk_out duty cycle at the least tank swing, mean of 10 mismatch samples (sigma), % | 48 to 52 at 3 sigma | 50.33 (0.31) | **49.21 (1.18)** | 50.54 (0.22) | outbuf |
| lock_tt, lock_corners | div16 drift over the last ten reference cycles (ps) | at most 5 | **no loop run** | **no loop run** | 1.81 | loop |
| dj | deterministic jitter, rising and falling clk_out edges (ps) | at most 2 | **no loop run** | **no loop run** | 1.86 | loop |
| power | analog part of the loop run (mW; the logic's part needs the flow) | at most 12 | **no loop run** | | 8.02 | loop |
| logic_bench, logic_cases | failed cases, cases | 0, at least 6 | **1**, 27 | | | logic |

The loop bench now takes its presets from the whole IP at the corner: two short probes of the
free tank on either side of vdd/2 give the band and the gain, and up to two lock-point runs with
injection on and the pump held correct vctl. ctrl's RTL then runs in the deck through d_cosim,
started in FTL with K = 32. With the repaired tank blocks, the lock-point runs at tt and ss did
not settle (the tank 2.99 and 0.93 MHz slow between pulses, div16 still moving 18.6 and 6.3 ps
over the last ten cycles), so the bench stops there and every loop row is open. At ff the presets settle, and the loop
run with ctrl acting locks with 1.81 ps of drift and 1.86 ps of deterministic jitter. Before the tank
blocks were repaired the same bench gave 2.00 ps of drift and 8.62 ps of deterministic jitter on
both edges at tt, but its sign runs failed (doc/notes/loop-sign-run-start.md).

The project's own rows (signoff/reuvix.toml) judge each block around the tank. Those below hold
at every corner unless marked.

| block | figure | row | tt | ss | ff | bench |
|---|---|---|---|---|---|---|
| injgen | beta of one pulse | 0.12 to 0.22 | 0.168 | 0.126 | 0.209 | injection |
| injgen | pulse width at the switch gate (ps) | 25 to 40 | 32.7 | 37.8 | 27.2 | injection |
| injgen | crossing shift under the pulse (ps) | at most 0.8 | 0.63 | 0.47 | 0.68 | injection |
| amplitude | least tank swing over the bands, a side (V) | at least 0.1 | 0.148 | **no figure** | 0.173 | osc_op |
| amplitude | largest device stress over the bands (V) | at most 1.5 | 1.451 | **no figure** | **1.511** | osc_op |
| amplitude | start-up and swing_ok from enable (us) | at most 2 | 0.65, 0.84 | **no figure** | 0.42, 0.59 | osc_op |
| osc_core | least V_DS - V_dsat of M3/M4 and the tail (V) | at least 0 | 0.030, 0.117 | **no figure** | 0.097, 0.190 | osc_op |
| cp | fine step up / dn (mV) | at least 0.1 | 0.256 / 0.256 | 0.261 / 0.258 | 0.266 / 0.266 | cp |
| cp | fine step at the local gain (MHz) | at most 0.2 | 0.108 | 0.121 | 0.105 | cp |
| cp | track step at the local gain (MHz) | at most 3.6 | 1.62 | 1.80 | 1.55 | cp |
| cp | fine up / dn mismatch at vmid, 0.35 V, vdd - 0.35 V (%) | within 10 | -0.1, 3.8, 0.3 | 0.9, 2.9, -5.3 | 0.2, 1.5, -4.0 | cp |
| cp | injection kick on the loop capacitor (mV) | within 1 | 0.17 | 0.09 | 0.15 | cp |
| outbuf | toggles at 0.1 V a side | 1 | 1 | 1 | 1 | outbuf |
| outbuf | delay against swing (ps per %) | at most 0.05 | 0.007 | 0.033 | 0.006 | outbuf |
| outbuf | sigma of duty (%) | at most 0.6 | 0.31 | **1.18** | 0.22 | outbuf |
| refdel | span (ps), fine span over the largest coarse step | at least 330, 1 | 579, 1.31 | 791, 1.17 | 424, 1.42 | refdel_range |
| bbpd | early, late, one pump per decision and per pump_en | 1 each | 1 | 1 | 1 | bbpd |
| dividers | divide by 16 and 32 at the least swing, 2 % past either range end | 1 each | 1 | 1 | 1 | dividers |
| refbuf | clk_ctl (MHz) | 100 +- 0.1 | 100 | 100 | 100 | refbuf |

The osc_op bench stops at ss, because its 1 us start-up run ends before swing_ok holds high
(the swing was still rising through 0.144 V a side). At ff the band runs start the amplitude
integrator from the preset found at band 3, so band 0 swings high for the first 0.5 us, and
osc_tune and osc_op both read the stress in that transient (signoff/pending,
amplitude_band_preset). The outbuf's duty mismatch at ss comes from its slow inverter chain at
the tank's least swing of 0.12 V a side (doc/notes/outbuf-duty-mismatch.md).

ctrl's cocotb testbench runs 27 cases around the loop plant of model/loop.py with the tt, ss and
ff parameters, and the Icarus reset test checks every output for X and Z after reset. One case
fails: in the offset sweep the largest |D| reaches 0.48 ps against 0.4 ps, while the settled |D|
stays within 0.34 ps (doc/notes/ctrl-gated-drift.md). The planted fault
(tests/faults/fault_logic_track_in_ftl.patch, every decision pumping in FTL) is caught by two of
the bench's cases.

Other bench figures from the same run:

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| injection-locking bandwidth from beta (MHz) | 5.86 | 4.29 | 7.47 | injection |
| swing dip under the pulse (%) | 0.20 | 0.16 | 0.23 | injection |
| recovery after the pulse, peak to peak (ps) | 0.15 | 0.12 | 0.20 | injection |
| oscillator power (mW) | 2.38 | 2.21 | 2.35 | osc_tune |
| tank supply with the amplitude loop settled (mA) | 1.75 | | | osc_op |
| outbuf power (mW) and delay (ps) | 2.74, 176 | 2.32, 245 | 3.23, 125 | outbuf |
| varactor gain at the lock point (MHz/V) | 423 | 464 | 393 | cp |

![Lock transient at tt](doc/lock_transient.png)

The plot is from a run of the loop bench on the blocks before the repairs above (its caption
names the run), with ctrl acting through d_cosim.

## Using it

`make` runs the closed loop on transistors at the typical corner and prints its figures.
`make test` runs the unit tests and then `signoff run` on each configuration in `signoff/`.
`make bench BENCH=osc_tune CORNER=ss` runs one bench at one corner. `make logic` runs ctrl's
cocotb testbench and reset test. `make dj-fine` repeats the loop at tt with a 1.56 ps step,
outside CI, and writes its output to doc/runs/loop-dj-fine-tt.txt.

The project needs ngspice 45 with the kit's OSDI models and XSPICE's d_cosim, Icarus Verilog
(iverilog and vvp), Python 3.11 with numpy, scipy, matplotlib, cocotb and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command of this machine. `signoff run` ends with one verdict line, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending` with its reason. `.ci/run` installs make and Icarus if they are missing and the Python
packages into a virtual environment of its own, runs `make test`, prints its wall and CPU time and then
`signoff/pending`.

## Repository

| folder | contents |
|---|---|
| blocks/ | one subcircuit per block, and the level files osc.spice and reuvix.spice |
| rtl/ | ctrl in SystemVerilog, one module a file, and its port, register and sequence tables (rtl/README.md) |
| tb/ | ctrl's cocotb testbench, the reset test, and the d_cosim wrapper used by the loop bench (tb/cosim/) |
| benches/ | the benches of the blocks, which write and run plain ngspice decks, and the behavioural loop |
| model/ | measurements (measure.py), the ngspice runner (spice.py), the loop bench (bench.py), the loop plant (loop.py), the amplitude presets, plots |
| signoff/ | reuvix.toml, the locked limits, pending |
| tests/ | unit tests of the measurements and the benches' helpers, cases/, and the planted faults (faults/) |
| doc/ | design_review.rst, notes on design failures, plots |
