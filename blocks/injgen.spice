* injgen: pulse from each rising ref edge on a PMOS switch across the tank, inj_en retimed on the falling edge
.subckt injgen vdd vss ref inj_en outp outn

* ref input and retiming
Xref refn ref vdd vss sg13g2_inv_2  ; one load on ref, drives both edge paths and the flip-flop clock
Xtie en_rst vdd vss sg13g2_tiehi
Xen en en_n refn inj_en en_rst vdd vss sg13g2_dfrbp_1  ; clocked by refn, so inj_en changes only while ref is low

* pulse start, a rising edge on start
* The width is the start path's delay subtracted from the end path's. The MIM load on a1 makes the start
* path spread more over the corners than the end path does, which holds the width to 26 ps at ff and
* 38 ps at ss where gate delay alone spreads 1.9:1. XCa and the length of XRd are the two knobs.
* Every stage after a1 is skewed toward the edge that starts the pulse.
Xa1 a1 refn vdd vss sg13g2_inv_1
XCa a1 vss cap_cmim w=1.45u l=1.45u  ; about 3 fF, sets how much of the gate delay spread cancels
Xa2 a2 a1 vdd vss sg13g2_inv_2
XMa3p a3 a2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4  ; a3 rises on the pulse's start
XMa3n a3 a2 vss vss sg13_lv_nmos w=1u l=0.13u
XMa4n a4 a3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6  ; a4 falls on the pulse's start, a fan-out of 4 into the start driver
XMa4p a4 a3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMa5p start a4 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16  ; start rises in 21 ps at tt into XMn1
XMa5n start a4 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* pulse end, a falling edge on window
XRd refn late vss rppd w=0.5u l=1.5u  ; about 0.9 kohm, a small delay that spreads less than the gates
XCd late vss cap_cmim w=2u l=2u  ; about 6 fF
Xe1 e1 late vdd vss sg13g2_inv_1  ; two gate delays that the start path does not have
Xe2 e2 e1 vdd vss sg13g2_inv_1
Xd1 d1 e2 vdd vss sg13g2_inv_2
XMd2e wa en_n vss vss sg13_lv_nmos w=6u l=0.13u ng=4  ; NOR with en_n, inj_en low holds the window shut
XMd2d wa d1 vss vss sg13_lv_nmos w=6u l=0.13u ng=4
XMd2p wmid en_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMd2q wa d1 wmid vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMd3p wb wa vdd vdd sg13_lv_pmos w=28u l=0.13u ng=11  ; wb rises on the pulse's end, a fan-out of 2 into the window driver
XMd3n wb wa vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMwn window wb vss vss sg13_lv_nmos w=52u l=0.13u ng=14  ; window falls in 22 ps at tt into XMn2, XMp3 and XMp2
XMwp window wb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5

* switch gate driver: NAND of start and window
* The gate must fall and rise within about 20 ps at ss, or a pulse under 40 ps never reaches 0 V.
* XMp3 pulls mid up as the window closes, so that the gate's rise no longer charges mid through XMn1.
XMn1 gate start mid vss sg13_lv_nmos w=36u l=0.13u ng=18  ; series pair, about a 14 ps fall at ff
XMn2 mid window vss vss sg13_lv_nmos w=36u l=0.13u ng=18
XMp3 mid window vdd vdd sg13_lv_pmos w=22u l=0.13u ng=11  ; twice as wide slows the window and gains 1 ps
XMp1 gate start vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; holds the gate high while start is low, never ends a pulse
XMp2 gate window vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28  ; ends the pulse, about a 14 ps rise at ff
cw_gate gate vss 5f  ; driver to switch, about 30 um

* injection switch, n-well at vdd
* The tank peaks up to 0.2 V above vdd, so the drain and source junctions to the n-well see that much
* forward bias and stay off. The gate is pulsed to 0 only around a zero crossing, where both tank
* nodes are near vdd, which keeps every terminal pair under 1.5 V.
XMsw outp gate outn vdd sg13_lv_pmos w=23u l=0.13u ng=18  ; beta 0.14 at ss to 0.21 at ff with the widths above
cw_outp outp vss 4f  ; switch to tank, about 20 um
cw_outn outn vss 4f
.ends injgen
