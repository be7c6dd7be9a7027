* outbuf: tank to CMOS clock through self-biased inverters on both phases and a cross-coupled latch
.subckt outbuf vdd vss inp inn clk_out i_buf

* Every inverter is drawn as parallel unit devices, because the kit draws one length error per
* instance. A single wide device would carry the whole 2 nm length error into the duty cycle.

* input coupling
XCp inp ap cap_cmim w=10u l=10u  ; 150 fF, far above the gate load so the tank swing reaches ap
XCn inn an cap_cmim w=10u l=10u

* self-bias of the first stage at its own trip point
XRp bp ap vss rppd w=0.5u l=95u  ; about 50 kohm, coupling corner near 200 MHz with the Miller-reduced load
XRn bn an vss rppd w=0.5u l=95u

* first stage
XN1p1 bp ap vss vss sg13_lv_nmos w=1u l=0.13u  ; 4 units, wide first stage, its mismatch sets the crossing of every later stage
XP1p1 bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN1p2 bp ap vss vss sg13_lv_nmos w=1u l=0.13u
XP1p2 bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN1p3 bp ap vss vss sg13_lv_nmos w=1u l=0.13u
XP1p3 bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN1p4 bp ap vss vss sg13_lv_nmos w=1u l=0.13u
XP1p4 bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN1n1 bn an vss vss sg13_lv_nmos w=1u l=0.13u
XP1n1 bn an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN1n2 bn an vss vss sg13_lv_nmos w=1u l=0.13u
XP1n2 bn an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN1n3 bn an vss vss sg13_lv_nmos w=1u l=0.13u
XP1n3 bn an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN1n4 bn an vss vss sg13_lv_nmos w=1u l=0.13u
XP1n4 bn an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* second stage
XN2p1 cp bp vss vss sg13_lv_nmos w=1u l=0.13u  ; 6 units, squares the edges of the first stage
XP2p1 cp bp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN2p2 cp bp vss vss sg13_lv_nmos w=1u l=0.13u
XP2p2 cp bp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN2p3 cp bp vss vss sg13_lv_nmos w=1u l=0.13u
XP2p3 cp bp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN2p4 cp bp vss vss sg13_lv_nmos w=1u l=0.13u
XP2p4 cp bp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN2p5 cp bp vss vss sg13_lv_nmos w=1u l=0.13u
XP2p5 cp bp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN2p6 cp bp vss vss sg13_lv_nmos w=1u l=0.13u
XP2p6 cp bp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN2n1 cn bn vss vss sg13_lv_nmos w=1u l=0.13u
XP2n1 cn bn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN2n2 cn bn vss vss sg13_lv_nmos w=1u l=0.13u
XP2n2 cn bn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN2n3 cn bn vss vss sg13_lv_nmos w=1u l=0.13u
XP2n3 cn bn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN2n4 cn bn vss vss sg13_lv_nmos w=1u l=0.13u
XP2n4 cn bn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN2n5 cn bn vss vss sg13_lv_nmos w=1u l=0.13u
XP2n5 cn bn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN2n6 cn bn vss vss sg13_lv_nmos w=1u l=0.13u
XP2n6 cn bn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* third stage
XN3p1 dp cp vss vss sg13_lv_nmos w=1u l=0.13u  ; 6 units, fan-out of about 3 into the output stage
XP3p1 dp cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN3p2 dp cp vss vss sg13_lv_nmos w=1u l=0.13u
XP3p2 dp cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN3p3 dp cp vss vss sg13_lv_nmos w=1u l=0.13u
XP3p3 dp cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN3p4 dp cp vss vss sg13_lv_nmos w=1u l=0.13u
XP3p4 dp cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN3p5 dp cp vss vss sg13_lv_nmos w=1u l=0.13u
XP3p5 dp cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN3p6 dp cp vss vss sg13_lv_nmos w=1u l=0.13u
XP3p6 dp cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN3n1 dn cn vss vss sg13_lv_nmos w=1u l=0.13u
XP3n1 dn cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN3n2 dn cn vss vss sg13_lv_nmos w=1u l=0.13u
XP3n2 dn cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN3n3 dn cn vss vss sg13_lv_nmos w=1u l=0.13u
XP3n3 dn cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN3n4 dn cn vss vss sg13_lv_nmos w=1u l=0.13u
XP3n4 dn cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN3n5 dn cn vss vss sg13_lv_nmos w=1u l=0.13u
XP3n5 dn cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN3n6 dn cn vss vss sg13_lv_nmos w=1u l=0.13u
XP3n6 dn cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* output stage, the inn side into a dummy load equal to clk_out's
XN4p1 clk_out dp vss vss sg13_lv_nmos w=0.97u l=0.13u  ; 8 units, 50 fF with about 25 ps edges, the NMOS width sets the mean duty cycle
XP4p1 clk_out dp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4p2 clk_out dp vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4p2 clk_out dp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4p3 clk_out dp vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4p3 clk_out dp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4p4 clk_out dp vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4p4 clk_out dp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4p5 clk_out dp vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4p5 clk_out dp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4p6 clk_out dp vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4p6 clk_out dp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4p7 clk_out dp vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4p7 clk_out dp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4p8 clk_out dp vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4p8 clk_out dp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4n1 dummy dn vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4n1 dummy dn vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4n2 dummy dn vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4n2 dummy dn vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4n3 dummy dn vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4n3 dummy dn vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4n4 dummy dn vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4n4 dummy dn vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4n5 dummy dn vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4n5 dummy dn vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4n6 dummy dn vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4n6 dummy dn vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4n7 dummy dn vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4n7 dummy dn vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XN4n8 dummy dn vss vss sg13_lv_nmos w=0.97u l=0.13u
XP4n8 dummy dn vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XCd dummy vss cap_cmim w=5.8u l=5.8u  ; 50 fF

* cross-coupled latch, holds cp and cn complementary
XNxp cn cp vss vss sg13_lv_nmos w=1.5u l=0.13u  ; a quarter of the second stage, pulls the edges together without fighting them
XPxp cn cp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XNxn cp cn vss vss sg13_lv_nmos w=1.5u l=0.13u
XPxn cp cn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* bias current sink
XNb i_buf i_buf vss vss sg13_lv_nmos w=2u l=0.5u  ; takes the 50 uA of i_buf, which no stage needs

.ends outbuf
