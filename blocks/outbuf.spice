* outbuf: tank to CMOS clock through three differential pairs and a chain of self-biased inverters
.subckt outbuf vdd vss inp inn clk_out i_buf

* Devices are drawn as parallel units, because the kit draws one length error per instance.

* tail mirrors
XMb i_buf i_buf vss vss sg13_lv_nmos w=2u l=0.5u  ; takes the 50 uA of i_buf, unit of every tail
XMt1u1 tail1 i_buf vss vss sg13_lv_nmos w=2u l=0.5u  ; 8 units, 400 uA
XMt1u2 tail1 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt1u3 tail1 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt1u4 tail1 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt1u5 tail1 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt1u6 tail1 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt1u7 tail1 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt1u8 tail1 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt2u1 tail2 i_buf vss vss sg13_lv_nmos w=2u l=0.5u  ; 6 units, 300 uA
XMt2u2 tail2 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt2u3 tail2 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt2u4 tail2 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt2u5 tail2 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt2u6 tail2 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt3u1 tail3 i_buf vss vss sg13_lv_nmos w=2u l=0.5u  ; 6 units, 300 uA
XMt3u2 tail3 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt3u3 tail3 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt3u4 tail3 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt3u5 tail3 i_buf vss vss sg13_lv_nmos w=2u l=0.5u
XMt3u6 tail3 i_buf vss vss sg13_lv_nmos w=2u l=0.5u

* input pair
* The gates sit on the tank, so the pair switches at the differential zero crossing and the tank's
* common-mode ripple stays out. Wide devices at low current density keep the switching window
* narrow against the smallest swing.
XM1u1 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2  ; 16 units, 48 um a side at about 4 uA/um
XM1u2 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1u3 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1u4 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1u5 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1u6 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1u7 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1u8 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1u9 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1u10 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1u11 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1u12 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1u13 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1u14 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1u15 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1u16 n1 inp tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u1 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u2 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u3 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u4 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u5 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u6 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u7 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u8 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u9 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u10 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u11 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u12 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u13 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u14 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u15 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2u16 p1 inn tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XR1p vdd p1 vss rppd w=1u l=5u  ; common mode high enough for the second pair's tail
XR1n vdd n1 vss rppd w=1u l=5u

* limiting pairs
* Two more pairs hold the swing into the inverters nearly constant, so their delay cannot follow
* the tank's swing. Each pair on its own is bandwidth-limited to a gain near 1 at 3.2 GHz.
XM3u1 n2 p1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2  ; 8 units, half the input pair's load
XM3u2 n2 p1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM3u3 n2 p1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM3u4 n2 p1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM3u5 n2 p1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM3u6 n2 p1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM3u7 n2 p1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM3u8 n2 p1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM4u1 p2 n1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM4u2 p2 n1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM4u3 p2 n1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM4u4 p2 n1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM4u5 p2 n1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM4u6 p2 n1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM4u7 p2 n1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM4u8 p2 n1 tail2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XR2p vdd p2 vss rppd w=1u l=6u  ; keeps the third pair's tail above 0.3 V at ss
XR2n vdd n2 vss rppd w=1u l=6u
XM5u1 n3 p2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2  ; 8 units, as the second pair
XM5u2 n3 p2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM5u3 n3 p2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM5u4 n3 p2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM5u5 n3 p2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM5u6 n3 p2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM5u7 n3 p2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM5u8 n3 p2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM6u1 p3 n2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM6u2 p3 n2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM6u3 p3 n2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM6u4 p3 n2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM6u5 p3 n2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM6u6 p3 n2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM6u7 p3 n2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XM6u8 p3 n2 tail3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XR3p vdd p3 vss rppd w=1u l=8u  ; largest swing into the inverters
XR3n vdd n3 vss rppd w=1u l=8u

* self-biased inverters
* Every inverter up to the output stage is AC-coupled and held at its own trip point. A DC-coupled
* inverter passes a threshold offset at its full DC gain but the signal only at its gain at 3.2 GHz,
* which is near 1.5 at ss, so the offset grows along the chain faster than the edge does. Four
* coupled stages bring the swing close to the rails before the one DC-coupled input.
XCc1p p3 gp1 cap_cmim w=10u l=10u  ; 150 fF, about ten times the inverter's input
XRf1p sp1 gp1 vss rppd w=0.5u l=20u  ; sets the coupling corner well below 3.2 GHz
XN1pu1 sp1 gp1 vss vss sg13_lv_nmos w=1u l=0.13u  ; 3 units, a light load on p3
XP1pu1 sp1 gp1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN1pu2 sp1 gp1 vss vss sg13_lv_nmos w=1u l=0.13u
XP1pu2 sp1 gp1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN1pu3 sp1 gp1 vss vss sg13_lv_nmos w=1u l=0.13u
XP1pu3 sp1 gp1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

XCc2p sp1 gp2 cap_cmim w=10u l=10u  ; as the first stage's
XRf2p sp2 gp2 vss rppd w=0.5u l=20u  ; as the first stage's
XN2pu1 sp2 gp2 vss vss sg13_lv_nmos w=1u l=0.13u  ; 3 units, fan-out of 1
XP2pu1 sp2 gp2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN2pu2 sp2 gp2 vss vss sg13_lv_nmos w=1u l=0.13u
XP2pu2 sp2 gp2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN2pu3 sp2 gp2 vss vss sg13_lv_nmos w=1u l=0.13u
XP2pu3 sp2 gp2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

XCc3p sp2 gp3 cap_cmim w=10u l=10u  ; as the first stage's
XRf3p sp3 gp3 vss rppd w=0.5u l=20u  ; as the first stage's
XN3pu1 sp3 gp3 vss vss sg13_lv_nmos w=1u l=0.13u  ; 4 units, tapers towards the output stage
XP3pu1 sp3 gp3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN3pu2 sp3 gp3 vss vss sg13_lv_nmos w=1u l=0.13u
XP3pu2 sp3 gp3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN3pu3 sp3 gp3 vss vss sg13_lv_nmos w=1u l=0.13u
XP3pu3 sp3 gp3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN3pu4 sp3 gp3 vss vss sg13_lv_nmos w=1u l=0.13u
XP3pu4 sp3 gp3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

XCc4p sp3 gp4 cap_cmim w=10u l=10u  ; as the first stage's
XRf4p sp4 gp4 vss rppd w=0.5u l=20u  ; as the first stage's
XN4pu1 sp4 gp4 vss vss sg13_lv_nmos w=1u l=0.13u  ; 5 units, drives the output stage
XP4pu1 sp4 gp4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN4pu2 sp4 gp4 vss vss sg13_lv_nmos w=1u l=0.13u
XP4pu2 sp4 gp4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN4pu3 sp4 gp4 vss vss sg13_lv_nmos w=1u l=0.13u
XP4pu3 sp4 gp4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN4pu4 sp4 gp4 vss vss sg13_lv_nmos w=1u l=0.13u
XP4pu4 sp4 gp4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN4pu5 sp4 gp4 vss vss sg13_lv_nmos w=1u l=0.13u
XP4pu5 sp4 gp4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* dummy first stage on the n phase
* It gives n3 the same load as p3. A capacitor stands in for a second stage, sized so that n3
* swings as it did with a whole second stage there, which burnt 0.07 mW at tt.
XCc1n n3 gn1 cap_cmim w=10u l=10u  ; as on the p phase
XRf1n sn1 gn1 vss rppd w=0.5u l=20u  ; as on the p phase
XN1nu1 sn1 gn1 vss vss sg13_lv_nmos w=1u l=0.13u  ; as on the p phase
XP1nu1 sn1 gn1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN1nu2 sn1 gn1 vss vss sg13_lv_nmos w=1u l=0.13u
XP1nu2 sn1 gn1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN1nu3 sn1 gn1 vss vss sg13_lv_nmos w=1u l=0.13u
XP1nu3 sn1 gn1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XCd sn1 vss cap_cmim w=3.5u l=3.5u  ; stands for the second stage's input

* output stage
XNou1 clk_out sp4 vss vss sg13_lv_nmos w=0.97u l=0.13u  ; 7 units, fan-out near 3 into the 58 fF of clk_out
XPou1 clk_out sp4 vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XNou2 clk_out sp4 vss vss sg13_lv_nmos w=0.97u l=0.13u
XPou2 clk_out sp4 vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XNou3 clk_out sp4 vss vss sg13_lv_nmos w=0.97u l=0.13u
XPou3 clk_out sp4 vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XNou4 clk_out sp4 vss vss sg13_lv_nmos w=0.97u l=0.13u
XPou4 clk_out sp4 vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XNou5 clk_out sp4 vss vss sg13_lv_nmos w=0.97u l=0.13u
XPou5 clk_out sp4 vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XNou6 clk_out sp4 vss vss sg13_lv_nmos w=0.97u l=0.13u
XPou6 clk_out sp4 vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XNou7 clk_out sp4 vss vss sg13_lv_nmos w=0.97u l=0.13u
XPou7 clk_out sp4 vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1

.ends outbuf
