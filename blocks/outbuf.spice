* outbuf: tank to CMOS clock through two differential pairs, three current-biased push-pull stages and an inverter chain
.subckt outbuf vdd vss inp inn clk_out i_buf

* Devices are drawn as parallel units, because the kit draws one length error per instance.

* tank load padding
* The push-pull stages load the second pair less than a third pair did, and the input
* capacitance fell by 1.4 to 2.2 fF. These restore the load that the tank's band and lock-point
* tables were measured with.
XCpadp inp vss cap_cmim w=1.14u l=1.14u  ; about 2.1 fF, the smallest MIM the kit draws
XCpadn inn vss cap_cmim w=1.14u l=1.14u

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

* second pair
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
XR2p vdd p2 vss rppd w=1u l=6u  ; about 0.25 V pp a side at sc, as much as its bandwidth allows
XR2n vdd n2 vss rppd w=1u l=6u

* push-pull bias
* Each push-pull stage is an inverter whose PMOS gate is AC-coupled and held at the gate voltage
* of XPb, and whose NMOS gate is AC-coupled and fed back from its own output. Its current then
* follows i_buf instead of the trip-point current of an inverter, which at sc leaves both devices
* near threshold with a gain near 1 at 3.2 GHz.
XMx bp i_buf vss vss sg13_lv_nmos w=2u l=0.5u  ; one tail unit, 50 uA
XPb bp bp vdd vdd sg13_lv_pmos w=2u l=0.13u  ; unit of every push-pull PMOS, so each unit carries 50 uA

* push-pull stage 1
XCn1 p2 gn1 cap_cmim w=10u l=10u  ; 150 fF, about ten times the gate it drives
XCp1 p2 gp1 cap_cmim w=10u l=10u  ; as XCn1
XRb1 bp gp1 vss rppd w=0.5u l=20u  ; about 10 kohm, a coupling corner near 0.1 GHz
XRf1 q1 gn1 vss rppd w=0.5u l=20u  ; as XRb1
XN1u1 q1 gn1 vss vss sg13_lv_nmos w=3u l=0.13u  ; 2 units, wide so that the output sits near 0.6 V and the PMOS stays saturated at sc
XN1u2 q1 gn1 vss vss sg13_lv_nmos w=3u l=0.13u
XP1u1 q1 gp1 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; 2 units, 100 uA at tt
XP1u2 q1 gp1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* dummy load on the n phase
XCdum n2 vss cap_cmim w=5u l=5u  ; about 37 fF, so that n2 swings as p2 does, in place of a dummy push-pull stage and its 0.12 mW at tt

* push-pull stage 2
XCn2 q1 gn2 cap_cmim w=10u l=10u  ; as stage 1's
XCp2 q1 gp2 cap_cmim w=10u l=10u  ; as stage 1's
XRb2 bp gp2 vss rppd w=0.5u l=20u  ; as stage 1's
XRf2 q2 gn2 vss rppd w=0.5u l=20u  ; as stage 1's
XN2u1 q2 gn2 vss vss sg13_lv_nmos w=3u l=0.13u  ; as stage 1's
XN2u2 q2 gn2 vss vss sg13_lv_nmos w=3u l=0.13u
XP2u1 q2 gp2 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; as stage 1's
XP2u2 q2 gp2 vdd vdd sg13_lv_pmos w=2u l=0.13u

* push-pull stage 3
XCn3 q2 gn3 cap_cmim w=10u l=10u  ; as stage 1's
XCp3 q2 gp3 cap_cmim w=10u l=10u  ; as stage 1's
XRb3 bp gp3 vss rppd w=0.5u l=20u  ; as stage 1's
XRf3 q3 gn3 vss rppd w=0.5u l=20u  ; as stage 1's
XN3u1 q3 gn3 vss vss sg13_lv_nmos w=3u l=0.13u  ; as stage 1's
XN3u2 q3 gn3 vss vss sg13_lv_nmos w=3u l=0.13u
XP3u1 q3 gp3 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; as stage 1's
XP3u2 q3 gp3 vdd vdd sg13_lv_pmos w=2u l=0.13u

* inverter chain
* Every inverter is AC-coupled and held at its own trip point, so neither a threshold offset nor
* the push-pull stages' output level moves the duty cycle. The first one sees about 0.9 V pp at
* sc and switches as a large-signal stage. At sc the inverters do not reach the rails, and
* DC-coupled ones there spread the duty cycle by 1.2 % sigma over mismatch.
XCi q3 gi cap_cmim w=10u l=10u  ; as the push-pull stages'
XRi i1 gi vss rppd w=0.5u l=20u  ; as the push-pull stages'
XNiu1 i1 gi vss vss sg13_lv_nmos w=1u l=0.13u  ; 2 units, a light load on q3
XNiu2 i1 gi vss vss sg13_lv_nmos w=1u l=0.13u
XPiu1 i1 gi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPiu2 i1 gi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

XCj i1 gj cap_cmim w=10u l=10u  ; as the push-pull stages'
XRj i2 gj vss rppd w=0.5u l=20u  ; as the push-pull stages'
XNju1 i2 gj vss vss sg13_lv_nmos w=1u l=0.13u  ; 3 units, tapers towards the output stage
XNju2 i2 gj vss vss sg13_lv_nmos w=1u l=0.13u
XNju3 i2 gj vss vss sg13_lv_nmos w=1u l=0.13u
XPju1 i2 gj vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPju2 i2 gj vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPju3 i2 gj vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

XCk i2 gk cap_cmim w=10u l=10u  ; as the push-pull stages'
XRk i3 gk vss rppd w=0.5u l=20u  ; as the push-pull stages'
XNku1 i3 gk vss vss sg13_lv_nmos w=1u l=0.13u  ; 5 units, drives the output stage
XNku2 i3 gk vss vss sg13_lv_nmos w=1u l=0.13u
XNku3 i3 gk vss vss sg13_lv_nmos w=1u l=0.13u
XNku4 i3 gk vss vss sg13_lv_nmos w=1u l=0.13u
XNku5 i3 gk vss vss sg13_lv_nmos w=1u l=0.13u
XPku1 i3 gk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPku2 i3 gk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPku3 i3 gk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPku4 i3 gk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPku5 i3 gk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* output stage
* It is AC-coupled as well. Driven DC from i3 at sc, a 9 mV shift of i3's level moved the duty
* cycle by 2 %, because the output stage switches slowly there.
XCo i3 go cap_cmim w=14u l=14u  ; about 300 fF, twice the others' because the output stage's gate is larger
XRo clk_out go vss rppd w=0.5u l=20u  ; as the push-pull stages'
XNou1 clk_out go vss vss sg13_lv_nmos w=0.97u l=0.13u  ; 7 units, fan-out near 3 into the 58 fF of clk_out
XNou2 clk_out go vss vss sg13_lv_nmos w=0.97u l=0.13u
XNou3 clk_out go vss vss sg13_lv_nmos w=0.97u l=0.13u
XNou4 clk_out go vss vss sg13_lv_nmos w=0.97u l=0.13u
XNou5 clk_out go vss vss sg13_lv_nmos w=0.97u l=0.13u
XNou6 clk_out go vss vss sg13_lv_nmos w=0.97u l=0.13u
XNou7 clk_out go vss vss sg13_lv_nmos w=0.97u l=0.13u
XPou1 clk_out go vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XPou2 clk_out go vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XPou3 clk_out go vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XPou4 clk_out go vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XPou5 clk_out go vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XPou6 clk_out go vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1
XPou7 clk_out go vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1

.ends outbuf
