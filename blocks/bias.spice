* bias: constant-gm beta multiplier with start-up and enable, PMOS mirror outputs, a temperature-flat tank floor, CML currents set by vdd/4 across an rppd, and the vdd/2 divider
.subckt bias vdd vss en vmid i_osc i_cml i_cp i_buf

* enable
Xu1 enb en vdd vss sg13g2_inv_1

* beta multiplier, 10 uA a branch
XM1 vbn vbn vss vss sg13_lv_nmos w=6u l=3u  ; large area, so the core's own mismatch stays small beside the mirrors'
XM2 vbp vbn rs vss sg13_lv_nmos w=24u l=3u  ; four times M1, so the current is 1/(2 beta R^2)
XR1 rs vss vss rppd w=1u l=49u  ; about 13 kohm, set from simulation for 10 uA a branch at typical
XM3 vbn vbp vdd vdd sg13_lv_pmos w=4u l=1u  ; unit device of every mirror, about 0.25 V overdrive
XM4 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u

* start-up
XM5 st enb vdd vdd sg13_lv_pmos w=0.3u l=10u  ; weak pull-up, under 1 uA once the core runs
XM6 st vbn vss vss sg13_lv_nmos w=1u l=1u  ; pulls st low as soon as the core conducts
XM7 vbp st vbn vss sg13_lv_nmos w=1u l=0.5u  ; injects current into the core while st is high
XM8 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* power down
XM9 vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; turns every mirror off while en is low
XM10 vbn enb vss vss sg13_lv_nmos w=1u l=0.13u
XM20 vy en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; keeps XM17's leakage at fh (about 0.5 uA) out of i_osc
XM21 vx enb vss vss sg13_lv_nmos w=1u l=0.13u
XM29 vbr en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; turns the CML outputs off
XM33 vo1 enb vss vss sg13_lv_nmos w=1u l=0.13u

* outputs
XM11 i_osc vbp vdd vdd sg13_lv_pmos w=4u l=1u  ; 10 uA, half of the tank's floor, rising with temperature as every constant-gm current does
XM13 i_cp vbp vdd vdd sg13_lv_pmos w=4u l=1u m=1  ; 10 uA

* tank floor, VGS/R half falling with temperature
XM15 vx vbp vdd vdd sg13_lv_pmos w=4u l=1u
XM16 vx vg vss vss sg13_lv_nmos w=32u l=2u  ; deep in weak inversion, so its VGS of about 0.2 V falls by 0.5 mV/K
XM17 vy vx vg vss sg13_lv_nmos w=16u l=1u
XR4 vg vss vss rppd w=1u l=80u  ; about 20 kohm for 10 uA at typical, its length sets the split between the halves and so the temperature slope
XC1 vx vss cap_cmim w=20u l=20u  ; about 0.6 pF to damp the XM16-XM17 loop, which overshot by 100 % on a step without it
XM18 vy vy vdd vdd sg13_lv_pmos w=4u l=1u
XM19 i_osc vy vdd vdd sg13_lv_pmos w=4u l=1u  ; 10 uA into i_osc beside XM11

* CML reference ladder
* The switch sits at the bottom, so that a disabled ladder floats up to vdd and holds the OTA's
* pair off. At the top it left vquarter at 0 V, and the pair then passed 30 uA from XM29 to vss.
XR5 vdd ladder1 vss rppd w=0.5u l=142u  ; four equal units of about 75 kohm, so vquarter is vdd/4 to their matching
XR6 ladder1 ladder2 vss rppd w=0.5u l=142u
XR7 ladder2 vquarter vss rppd w=0.5u l=142u
XR8 vquarter ladder0 vss rppd w=0.5u l=142u
XM30 ladder0 en vss vss sg13_lv_nmos w=8u l=0.13u  ; wide, so its on-resistance moves vquarter by under 0.1 %

* OTA first stage
* A single stage left vr 7 to 25 mV off vquarter, because its output (the mirror gate vbr) sits 0.2 to
* 0.3 V above the load diode. The second stage lets vo1 rest at the diode's voltage instead.
XM22 vtail vbp vdd vdd sg13_lv_pmos w=2u l=1u  ; half a core unit, 2.5 uA a side
XM23 vo1 vr vtail vdd sg13_lv_pmos w=2u l=2u  ; square pair in strong inversion, for a low gm and a source near 0.95 V
XM24 vfb vquarter vtail vdd sg13_lv_pmos w=2u l=2u
XM25 vfb vfb vss vss sg13_lv_nmos w=2u l=2u  ; long, for a low mirror error
XM26 vo1 vfb vss vss sg13_lv_nmos w=2u l=2u

* OTA second stage
XM34 vbr vbp vdd vdd sg13_lv_pmos w=2u l=1u  ; half a core unit, 5 uA
XM31 vbr vo1 vss vss sg13_lv_nmos w=4u l=2u  ; twice XM25 at twice its current, so vo1 rests at vfb
XC2 vo1 vz cap_cmim w=22u l=22u  ; about 0.7 pF of Miller capacitance, a monotonic settling after a supply step
XRz vz vbr vss rppd w=1u l=80u  ; about 20 kohm, near 1/gm of XM31, takes the Miller zero out of the right half-plane

* reference branch
XM27 vdrop vbr vdd vdd sg13_lv_pmos w=2u l=1u  ; half an output unit, 5 uA
XM28 vdrop vdrop vr vss sg13_lv_nmos w=1u l=0.5u  ; lifts XM27's drain one diode above vr, near the consumers' drain voltage
XR9 vr vss vss rppd w=1u l=227u  ; about 60 kohm, set from simulation for 50 uA outputs at typical, the latch loads' width

* CML outputs, I x R of an rppd load held
XM12 i_cml vbr vdd vdd sg13_lv_pmos w=4u l=1u m=5  ; 50 uA, ten times XM27
XM14 i_buf vbr vdd vdd sg13_lv_pmos w=4u l=1u m=5  ; 50 uA

* vdd/2 divider
XR2 vdd vmid vss rppd w=0.5u l=285u  ; about 150 kohm each, 4 uA, left on while disabled so that vmid stays valid
XR3 vmid vss vss rppd w=0.5u l=285u

.ends bias
