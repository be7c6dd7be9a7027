* div_tspc: TSPC divide-by-2, 1.6 GHz to 800 MHz
.subckt div_tspc vdd vss in out

* first stage, transparent while in is low
xmp1 n1a q vdd vdd sg13_lv_pmos w=1u l=0.13u           ; stacked pull-up, twice the NMOS
xmp2 n1 in n1a vdd sg13_lv_pmos w=1u l=0.13u
xmn1 n1 q vss vss sg13_lv_nmos w=0.5u l=0.13u          ; n1 drives one gate only

* precharged second stage, evaluates while in is high
xmp3 n2 in vdd vdd sg13_lv_pmos w=1u l=0.13u           ; precharge within the low phase at 1.8 GHz, ss
xmn2 n2 n1 n2a vss sg13_lv_nmos w=1u l=0.13u           ; evaluation stack, discharges n2 early in the high phase
xmn3 n2a in vss vss sg13_lv_nmos w=1u l=0.13u

* third stage, q is the inverse of the sampled state and feeds back as data
xmp4 q n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u          ; one pull-up against a stacked pull-down
xmn4 q in n3a vss sg13_lv_nmos w=1u l=0.13u
xmn5 n3a n2 vss vss sg13_lv_nmos w=1u l=0.13u

* output buffer
xmn6 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u          ; small, q is a dynamic node during the low phase
xmp6 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn7 out qb vss vss sg13_lv_nmos w=1u l=0.13u          ; two kit clock pins and wire, about 10 fF
xmp7 out qb vdd vdd sg13_lv_pmos w=2u l=0.13u

* wires
cw_q q vss 1f                                          ; feedback to the first stage, estimate
cw_out out vss 3f                                      ; route to div_static, estimate
.ends div_tspc
