* refdel: reference delay, binary-switched fine load ahead of an 8-tap coarse line
.subckt refdel vdd vss ref c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 refd

* input buffer
Xin n1 ref vdd vss sg13g2_inv_1

* fine driver
XMfp nf n1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; rising-edge drive, sets about 0.75 ps a unit
XMfn nf n1 vss vss sg13_lv_nmos w=0.74u l=0.13u ; falling edge only resets the node

* fine load units
* Each unit is one gate cap that a switch grounds through its source and drain, repeated
* 2^k times for bit k, so that the load grows by the same unit at every code.
XMc0 x0 nf x0 vss sg13_lv_nmos w=0.3u l=0.17u m=1  ; gate cap about 1 fF, inverted at vdd/2
XMs0 x0 f0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1  ; small drain keeps the off unit light
XMc1 x1 nf x1 vss sg13_lv_nmos w=0.3u l=0.17u m=2
XMs1 x1 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
XMc2 x2 nf x2 vss sg13_lv_nmos w=0.3u l=0.17u m=4
XMs2 x2 f2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
XMc3 x3 nf x3 vss sg13_lv_nmos w=0.3u l=0.17u m=8
XMs3 x3 f3 vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
XMc4 x4 nf x4 vss sg13_lv_nmos w=0.3u l=0.17u m=16
XMs4 x4 f4 vss vss sg13_lv_nmos w=0.3u l=0.13u m=16
XMc5 x5 nf x5 vss sg13_lv_nmos w=0.3u l=0.17u m=32
XMs5 x5 f5 vss vss sg13_lv_nmos w=0.3u l=0.13u m=32
XMc6 x6 nf x6 vss sg13_lv_nmos w=0.3u l=0.17u m=64
XMs6 x6 f6 vss vss sg13_lv_nmos w=0.3u l=0.13u m=64

* restore
Xr1 n2 nf vdd vss sg13g2_inv_1
Xr2 t0 n2 vdd vss sg13g2_inv_1

* coarse line
Xd1a d1 t0 vdd vss sg13g2_inv_1
Xd1b t1 d1 vdd vss sg13g2_inv_1
Xd2a d2 t1 vdd vss sg13g2_inv_1
Xd2b t2 d2 vdd vss sg13g2_inv_1
Xd3a d3 t2 vdd vss sg13g2_inv_1
Xd3b t3 d3 vdd vss sg13g2_inv_1
Xd4a d4 t3 vdd vss sg13g2_inv_1
Xd4b t4 d4 vdd vss sg13g2_inv_1
Xd5a d5 t4 vdd vss sg13g2_inv_1
Xd5b t5 d5 vdd vss sg13g2_inv_1
Xd6a d6 t5 vdd vss sg13g2_inv_1
Xd6b t6 d6 vdd vss sg13g2_inv_1
Xd7a d7 t6 vdd vss sg13g2_inv_1
Xd7b t7 d7 vdd vss sg13g2_inv_1
Xdum dum t7 vdd vss sg13g2_inv_1  ; gives t7 the same load as the other taps
XMl1 vss d1 vss vss sg13_lv_nmos w=0.3u l=0.3u  ; gate load stretches a step to 45 ps or more at ff
XMl2 vss d2 vss vss sg13_lv_nmos w=0.3u l=0.3u
XMl3 vss d3 vss vss sg13_lv_nmos w=0.3u l=0.3u
XMl4 vss d4 vss vss sg13_lv_nmos w=0.3u l=0.3u
XMl5 vss d5 vss vss sg13_lv_nmos w=0.3u l=0.3u
XMl6 vss d6 vss vss sg13_lv_nmos w=0.3u l=0.3u
XMl7 vss d7 vss vss sg13_lv_nmos w=0.3u l=0.3u

* tap select
Xmlo mlo t0 t1 t2 t3 c0 c1 vdd vss sg13g2_mux4_1
Xmhi mhi t4 t5 t6 t7 c0 c1 vdd vss sg13g2_mux4_1
Xmsel msel mlo mhi c2 vdd vss sg13g2_mux2_1
Xout refd msel vdd vss sg13g2_buf_2   ; sharp edge into the bbpd latch tail
.ends refdel
