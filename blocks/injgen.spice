* injgen: pulse from each rising ref edge on a PMOS switch across the tank, inj_en retimed on the falling edge
.subckt injgen vdd vss ref inj_en outp outn

* ref input and retiming
Xref refn ref vdd vss sg13g2_inv_2  ; one load on ref, drives both pulse paths and the flip-flop clock
Xtie en_rst vdd vss sg13g2_tiehi
Xen en en_n refn inj_en en_rst vdd vss sg13g2_dfrbp_1  ; clocked by refn, so inj_en changes only while ref is low

* pulse start
* The MIM load makes this path slow down more at ss than the RC path below does. The difference
* holds the width within 80 to 120 ps from ff to ss, where the RC alone would spread about 1.5:1.
Xa1 a1 refn vdd vss sg13g2_inv_1
XCa a1 vss cap_cmim w=3.5u l=3.5u  ; 18 fF, sets how much of the gate delay spread cancels
Xa2 a2 a1 vdd vss sg13g2_inv_4  ; squares the slow edge of a1
Xa3 start a2 vdd vss sg13g2_inv_16  ; the driver's start inputs are about 45 fF

* pulse end, through an RC delay
XRd refn late vss rppd w=0.5u l=10u  ; about 5 kohm
XCd late vss cap_cmim w=3u l=3u  ; 13.5 fF, an RC of about 70 ps
Xd1 d1 late vdd vss sg13g2_inv_1
Xd2 late_n d1 vdd vss sg13g2_inv_2
Xd3 window_n en late_n vdd vss sg13g2_nand2_2  ; inj_en low holds the window shut
Xd4 window window_n vdd vss sg13g2_inv_16  ; same drive as start, so both edges of the pulse are equally sharp

* switch gate driver: NAND of start and window
XMn1 gate start mid vss sg13_lv_nmos w=20u l=0.13u ng=4  ; two in series, fast enough that the ss pulse still reaches 0 V
XMn2 mid window vss vss sg13_lv_nmos w=20u l=0.13u ng=4
XMp1 gate start vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4  ; restores the gate to vdd after the pulse
XMp2 gate window vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
cw_gate gate vss 5f  ; driver to switch, about 30 um

* injection switch, n-well at vdd
* The tank peaks up to 0.2 V above vdd, so the drain and source junctions to the n-well see that much
* forward bias and stay off. The gate is pulsed to 0 only around a zero crossing, where both tank
* nodes are near vdd, which keeps every terminal pair under 1.5 V.
XMsw outp gate outn vdd sg13_lv_pmos w=24u l=0.13u ng=12  ; about 11 mS at Vgs = vdd, beta 0.27 at tt
cw_outp outp vss 4f  ; switch to tank, about 20 um
cw_outn outn vss 4f
.ends injgen
