* bias: constant-gm beta multiplier with start-up and enable, PMOS mirror outputs and the vdd/2 divider
.subckt bias vdd vss en vmid i_osc i_cml i_cp i_buf

* enable
Xu1 enb en vdd vss sg13g2_inv_1

* beta multiplier, 10 uA a branch
XM1 vbn vbn vss vss sg13_lv_nmos w=6u l=3u  ; large area, because i_osc carries the core's mismatch about 2.5 times over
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

* oscillator current
* The core current alone is nearly flat over the corners, because rppd is low at ff and high at ss.
* The tank needs about 70 uA at ff and 140 uA at ss, so we take M16's current away from a copy of
* the core. M16 runs in strong inversion at a fixed fraction of vdd, above its zero-TC point, so its
* current is largest at ff and cold and smallest at ss and hot.
XM15 vosc vbn vss vss sg13_lv_nmos w=6u l=3u  ; copy of M1, about 11 uA
XM16 vosc vlow vdd vdd sg13_lv_pmos w=2u l=5.8u  ; about 4.5 uA at 0.75 vdd, sets the temperature law
XM17 vosc vosc vdd vdd sg13_lv_pmos w=4u l=2u  ; the remaining 6.3 uA, long so that M16 keeps 40 mV over V_dsat
XM18 vosc en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; holds the i_osc mirror off while en is low
XM11 i_osc vosc vdd vdd sg13_lv_pmos w=4u l=2u m=16  ; 100 uA

* outputs
XM12 i_cml vbp vdd vdd sg13_lv_pmos w=4u l=1u m=5  ; 50 uA
XM13 i_cp vbp vdd vdd sg13_lv_pmos w=4u l=1u m=1  ; 10 uA
XM14 i_buf vbp vdd vdd sg13_lv_pmos w=4u l=1u m=5  ; 50 uA

* vdd/2 divider
XR2 vdd vmid vss rppd w=0.5u l=285u  ; about 150 kohm each, 4 uA, left on while disabled so that vmid stays valid
XR3 vmid vlow vss rppd w=0.5u l=142.5u  ; tapped at vdd/4 for the gate of M16
XR4 vlow vss vss rppd w=0.5u l=142.5u

.ends bias
