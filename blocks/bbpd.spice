* bbpd: StrongARM bang-bang detector with SR hold, one-shot pump gating and previous decision
.subckt bbpd vdd vss refd div16 clk_ctl pump_en track up dn dec dec_prev

* complementary inputs, one stage each after a shared inverter
* The two stages also delay div16 by about the latch's own sampling lag, which brings the
* threshold close to the refd edge.
Xa da div16 vdd vss sg13g2_inv_1
Xt dt da vdd vss sg13g2_inv_1
XMgn da vdd db vss sg13_lv_nmos w=0.5u l=0.13u   ; pass gate matches the inverter delay of dt
XMgp da vss db vdd sg13_lv_pmos w=0.5u l=0.13u
XMda vss da vss vss sg13_lv_nmos w=1u l=0.3u     ; gate load on da, trims the threshold by about 10 ps

* StrongARM latch
XM0 tail refd vss vss sg13_lv_nmos w=4u l=0.13u  ; strong tail for a short aperture
XM1 p1 dt tail vss sg13_lv_nmos w=2u l=0.13u    ; wide pair shortens the sampling aperture
XM2 p2 db tail vss sg13_lv_nmos w=2u l=0.13u
XM3 op on p1 vss sg13_lv_nmos w=1.5u l=0.13u    ; regeneration gain against the nand loads
XM4 on op p2 vss sg13_lv_nmos w=1.5u l=0.13u
XM5 op on vdd vdd sg13_lv_pmos w=1u l=0.13u     ; holds the losing side high
XM6 on op vdd vdd sg13_lv_pmos w=1u l=0.13u
XM7 op refd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; precharge within the low half cycle
XM8 on refd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM9 p1 refd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM10 p2 refd vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* decision hold
Xs1 dec op decb vdd vss sg13g2_nand2_1
Xs2 decb on dec vdd vss sg13g2_nand2_1
Xprev dec_prev dec_prev_b refd dec tie vdd vss sg13g2_dfrbp_1
Xtie tie vdd vss sg13g2_tiehi

* gating, captured on the falling refd edge and applied on the rising one
* pump_en and track come from logic on clk_ctl, so the falling edge captures them with half a
* cycle of setup at any refdel code. go then only changes on the rising edge, while the pump
* window is closed.
Xrn rn refd vdd vss sg13g2_inv_1
Xrb rb refd vdd vss sg13g2_buf_1
Xfe armed_f armed_fb rn pump_en tie vdd vss sg13g2_dfrbp_1
Xft trk_f trk_fb rn track tie vdd vss sg13g2_dfrbp_1
Xfa armed armed_b rb armed_f tie vdd vss sg13g2_dfrbp_1
Xfb spent spent_b rb armed tie vdd vss sg13g2_dfrbp_1
Xfr trk trk_b rb trk_f tie vdd vss sg13g2_dfrbp_1
Xgo go armed spent_b trk vdd vss sg13g2_a21o_1

* pump in the low half of refd
* dec has had half a cycle to settle when the window opens, and the window closes on the next
* rising edge before the next decision can reach dec.
Xwin win rn go vdd vss sg13g2_and2_1
Xup up win decb vdd vss sg13g2_and2_1
Xdn dn win dec vdd vss sg13g2_and2_1
.ends bbpd
