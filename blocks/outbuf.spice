* outbuf: tank to CMOS clock through three differential pairs and self-biased inverters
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

* two self-biased inverters on each phase
* Each inverter is AC-coupled and held at its own trip point, so neither its threshold mismatch
* nor the pairs' common mode reaches the duty cycle. With only the first of them, the second
* inverter's threshold mismatch gave a duty-cycle sigma of 0.65 %.
XCap p3 ap cap_cmim w=10u l=10u  ; 150 fF, about ten times the inverter's input
XCan n3 an cap_cmim w=10u l=10u
XRap bp ap vss rppd w=0.5u l=20u  ; sets the coupling corner well below 3.2 GHz
XRan bn an vss rppd w=0.5u l=20u
XNap1 bp ap vss vss sg13_lv_nmos w=1u l=0.13u  ; 4 units, gain at ss
XPap1 bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNap2 bp ap vss vss sg13_lv_nmos w=1u l=0.13u
XPap2 bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNap3 bp ap vss vss sg13_lv_nmos w=1u l=0.13u
XPap3 bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNap4 bp ap vss vss sg13_lv_nmos w=1u l=0.13u
XPap4 bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNan1 bn an vss vss sg13_lv_nmos w=1u l=0.13u
XPan1 bn an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNan2 bn an vss vss sg13_lv_nmos w=1u l=0.13u
XPan2 bn an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNan3 bn an vss vss sg13_lv_nmos w=1u l=0.13u
XPan3 bn an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNan4 bn an vss vss sg13_lv_nmos w=1u l=0.13u
XPan4 bn an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XCcp bp cp cap_cmim w=10u l=10u  ; as the first coupling
XCcn bn cn cap_cmim w=10u l=10u
XRcp dp cp vss rppd w=0.5u l=20u
XRcn dn cn vss rppd w=0.5u l=20u
XNcp1 dp cp vss vss sg13_lv_nmos w=1u l=0.13u  ; 4 units, the same load on both phases
XPcp1 dp cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNcp2 dp cp vss vss sg13_lv_nmos w=1u l=0.13u
XPcp2 dp cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNcp3 dp cp vss vss sg13_lv_nmos w=1u l=0.13u
XPcp3 dp cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNcp4 dp cp vss vss sg13_lv_nmos w=1u l=0.13u
XPcp4 dp cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNcn1 dn cn vss vss sg13_lv_nmos w=1u l=0.13u
XPcn1 dn cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNcn2 dn cn vss vss sg13_lv_nmos w=1u l=0.13u
XPcn2 dn cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNcn3 dn cn vss vss sg13_lv_nmos w=1u l=0.13u
XPcn3 dn cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNcn4 dn cn vss vss sg13_lv_nmos w=1u l=0.13u
XPcn4 dn cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* output chain
XNdp1 ep dp vss vss sg13_lv_nmos w=1u l=0.13u  ; 6 units, fan-out of 1.5
XPdp1 ep dp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNdp2 ep dp vss vss sg13_lv_nmos w=1u l=0.13u
XPdp2 ep dp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNdp3 ep dp vss vss sg13_lv_nmos w=1u l=0.13u
XPdp3 ep dp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNdp4 ep dp vss vss sg13_lv_nmos w=1u l=0.13u
XPdp4 ep dp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNdp5 ep dp vss vss sg13_lv_nmos w=1u l=0.13u
XPdp5 ep dp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNdp6 ep dp vss vss sg13_lv_nmos w=1u l=0.13u
XPdp6 ep dp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNep1 fp ep vss vss sg13_lv_nmos w=1u l=0.13u  ; 8 units, drives the output stage
XPep1 fp ep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNep2 fp ep vss vss sg13_lv_nmos w=1u l=0.13u
XPep2 fp ep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNep3 fp ep vss vss sg13_lv_nmos w=1u l=0.13u
XPep3 fp ep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNep4 fp ep vss vss sg13_lv_nmos w=1u l=0.13u
XPep4 fp ep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNep5 fp ep vss vss sg13_lv_nmos w=1u l=0.13u
XPep5 fp ep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNep6 fp ep vss vss sg13_lv_nmos w=1u l=0.13u
XPep6 fp ep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNep7 fp ep vss vss sg13_lv_nmos w=1u l=0.13u
XPep7 fp ep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNep8 fp ep vss vss sg13_lv_nmos w=1u l=0.13u
XPep8 fp ep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNfp1 clk_out fp vss vss sg13_lv_nmos w=0.97u l=0.13u  ; 8 units, 58 fF with about 25 ps edges
XPfp1 clk_out fp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XNfp2 clk_out fp vss vss sg13_lv_nmos w=0.97u l=0.13u
XPfp2 clk_out fp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XNfp3 clk_out fp vss vss sg13_lv_nmos w=0.97u l=0.13u
XPfp3 clk_out fp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XNfp4 clk_out fp vss vss sg13_lv_nmos w=0.97u l=0.13u
XPfp4 clk_out fp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XNfp5 clk_out fp vss vss sg13_lv_nmos w=0.97u l=0.13u
XPfp5 clk_out fp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XNfp6 clk_out fp vss vss sg13_lv_nmos w=0.97u l=0.13u
XPfp6 clk_out fp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XNfp7 clk_out fp vss vss sg13_lv_nmos w=0.97u l=0.13u
XPfp7 clk_out fp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XNfp8 clk_out fp vss vss sg13_lv_nmos w=0.97u l=0.13u
XPfp8 clk_out fp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1

.ends outbuf
