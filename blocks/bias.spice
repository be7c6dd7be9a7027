* bias: constant-gm beta multiplier with start-up and enable, PMOS mirror outputs and the vdd/2 divider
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

* outputs
XM11 i_osc vbp vdd vdd sg13_lv_pmos w=4u l=1u m=2  ; 20 uA, the tank's floor through amplitude
XM12 i_cml vbp vdd vdd sg13_lv_pmos w=4u l=1u m=5  ; 50 uA
XM13 i_cp vbp vdd vdd sg13_lv_pmos w=4u l=1u m=1  ; 10 uA
XM14 i_buf vbp vdd vdd sg13_lv_pmos w=4u l=1u m=5  ; 50 uA

* vdd/2 divider
XR2 vdd vmid vss rppd w=0.5u l=285u  ; about 150 kohm each, 4 uA, left on while disabled so that vmid stays valid
XR3 vmid vss vss rppd w=0.5u l=285u

.ends bias
