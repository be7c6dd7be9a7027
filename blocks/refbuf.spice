* refbuf: reference receiver, complementary ref and refb, and clk_ctl = ref/2 from a kit flip-flop
.subckt refbuf vdd vss ref_in ref refb clk_ctl

* receiver
XM1 a ref_in vss vss sg13_lv_nmos w=1u l=0.13u  ; restores the edges of the off-chip reference
XM2 a ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u
XM3 s a vss vss sg13_lv_nmos w=1u l=0.13u
XM4 s a vdd vdd sg13_lv_pmos w=2u l=0.13u

* ref, two inversions
XM5 r1 s vss vss sg13_lv_nmos w=1u l=0.13u
XM6 r1 s vdd vdd sg13_lv_pmos w=2u l=0.13u
XM7 ref r1 vss vss sg13_lv_nmos w=2u l=0.13u  ; injgen, refdel and the wire, about 20 fF, with 35 ps edges
XM8 ref r1 vdd vdd sg13_lv_pmos w=4u l=0.13u
cw_ref ref vss 10f  ; route to injgen and refdel, about 60 um

* refb, a pass gate in place of the first inversion to match the delay of ref
XM9 s vdd t vss sg13_lv_nmos w=0.35u l=0.13u  ; always on, narrow to stand in for the delay of the r1 inverter
XM10 s vss t vdd sg13_lv_pmos w=0.35u l=0.13u
XM11 refb t vss vss sg13_lv_nmos w=0.5u l=0.13u  ; a single flip-flop clock pin and its wire
XM12 refb t vdd vdd sg13_lv_pmos w=0.7u l=0.13u
cw_refb refb vss 5f  ; route to its flip-flop, about 30 um

* clk_ctl divider
Xu1 high vdd vss sg13g2_tiehi
Xu2 q qn s qn high vdd vss sg13g2_dfrbp_1
XM13 c1 q vss vss sg13_lv_nmos w=0.5u l=0.13u
XM14 c1 q vdd vdd sg13_lv_pmos w=1u l=0.13u
XM15 clk_ctl c1 vss vss sg13_lv_nmos w=2u l=0.13u  ; 30 flip-flop clock pins (about 110 fF) and the clock route
XM16 clk_ctl c1 vdd vdd sg13_lv_pmos w=4u l=0.13u
cw_clk_ctl clk_ctl vss 30f  ; route to the logic clock input, about 200 um

.ends refbuf
