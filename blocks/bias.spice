* bias: constant-gm beta multiplier with start-up and enable, PMOS mirror outputs, a temperature-flat tank floor and the vdd/2 divider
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

* outputs
XM11 i_osc vbp vdd vdd sg13_lv_pmos w=4u l=1u  ; 10 uA, half of the tank's floor, rising with temperature as every constant-gm current does
XM12 i_cml vbp vdd vdd sg13_lv_pmos w=4u l=1u m=5  ; 50 uA
XM13 i_cp vbp vdd vdd sg13_lv_pmos w=4u l=1u m=1  ; 10 uA
XM14 i_buf vbp vdd vdd sg13_lv_pmos w=4u l=1u m=5  ; 50 uA

* tank floor, VGS/R half falling with temperature
XM15 vx vbp vdd vdd sg13_lv_pmos w=4u l=1u
XM16 vx vg vss vss sg13_lv_nmos w=32u l=2u  ; deep in weak inversion, so its VGS of about 0.2 V falls by 0.5 mV/K
XM17 vy vx vg vss sg13_lv_nmos w=16u l=1u
XR4 vg vss vss rppd w=1u l=80u  ; about 20 kohm for 10 uA at typical, its length sets the split between the halves and so the temperature slope
XC1 vx vss cap_cmim w=20u l=20u  ; about 0.6 pF to damp the XM16-XM17 loop, which overshot by 100 % on a step without it
XM18 vy vy vdd vdd sg13_lv_pmos w=4u l=1u
XM19 i_osc vy vdd vdd sg13_lv_pmos w=4u l=1u  ; 10 uA into i_osc beside XM11

* vdd/2 divider
XR2 vdd vmid vss rppd w=0.5u l=285u  ; about 150 kohm each, 4 uA, left on while disabled so that vmid stays valid
XR3 vmid vss vss rppd w=0.5u l=285u

.ends bias
