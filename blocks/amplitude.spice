* amplitude: peak detector on the tank and an integrator that adds tail current above the floor
.subckt amplitude vdd vss outp outn floor tail swing_ok

* bias from the floor current
XMf floor floor vss vss sg13_lv_nmos w=8u l=2u  ; 20 uA from bias, every sink below is a fraction of it
XMn nref floor vss vss sg13_lv_nmos w=8u l=2u
XMp nref nref vdd vdd sg13_lv_pmos w=4u l=1u m=2  ; PMOS reference, the same unit as bias's mirrors

* tail current
XMfl tail nref vdd vdd sg13_lv_pmos w=4u l=1u m=4  ; 40 uA floor, below the 0.17 V swing of the strongest tank (ff, band 0)
XMad tail vint vdd vdd sg13_lv_pmos w=4u l=1u m=4  ; 40 uA at start, about 200 uA with vint near ground for the weakest tank
XCi vint nref cap_cmim w=30u l=30u  ; 1.35 pF, about 2 MHz with the integrator, still inside the injection band; to nref, so vint follows it down at enable

* vdd-proportional taps: detector bias, lower window edge, target, upper window edge
XRd1 vss vb vss rppd w=0.5u l=462u  ; vb at 0.8 vdd, 4 uA in the string
XRd2 vb vlo vss rppd w=0.5u l=46.6u
XRd3 vlo vr vss rppd w=0.5u l=4.9u  ; each window step is a tenth of the target swing at the gates
XRd4 vr vhi vss rppd w=0.5u l=4.9u
XRd5 vhi vdd vss rppd w=0.5u l=59.0u

* peak detector
XCcp outp gp cap_cmim w=10u l=10u  ; 0.15 pF, about 16 times the follower's gate
XCcn outn gn cap_cmim w=10u l=10u
XRgp gp vb vss rppd w=0.5u l=200u  ; about 100 kohm, 15 ns against the 0.31 ns period
XRgn gn vb vss rppd w=0.5u l=200u
XMdp vdd gp vpk vss sg13_lv_nmos w=2u l=0.5u
XMdn vdd gn vpk vss sg13_lv_nmos w=2u l=0.5u
XMds vpk floor vss vss sg13_lv_nmos w=1u l=2u  ; 2.5 uA, droops 4 mV per ns on the hold capacitor
XCh vpk vss cap_cmim w=20u l=20u  ; 0.6 pF

* replica followers at the target and window taps
XMr vdd vr vrep vss sg13_lv_nmos w=2u l=0.5u
XMrs vrep floor vss vss sg13_lv_nmos w=1u l=2u
XMrl vdd vlo vrlo vss sg13_lv_nmos w=2u l=0.5u
XMrls vrlo floor vss vss sg13_lv_nmos w=1u l=2u
XMrh vdd vhi vrhi vss sg13_lv_nmos w=2u l=0.5u
XMrhs vrhi floor vss vss sg13_lv_nmos w=1u l=2u

* integrator
XMia ia vpk it vss sg13_lv_nmos w=8u l=2u  ; weak inversion, about 110 uS, long against the kit's DIBL so the static error stays small
XMib vint vrep it vss sg13_lv_nmos w=8u l=2u
XMla ia ia vdd vdd sg13_lv_pmos w=2u l=4u
XMlb vint ia vdd vdd sg13_lv_pmos w=2u l=4u
XMit it floor vss vss sg13_lv_nmos w=3u l=2u  ; 7.5 uA

* window comparators, each a differential pair and a common-source stage balanced against its load
XMla1 la vpk ltail vss sg13_lv_nmos w=8u l=2u
XMlb1 lout vrlo ltail vss sg13_lv_nmos w=8u l=2u
XMlp1 la la vdd vdd sg13_lv_pmos w=2u l=4u
XMlp2 lout la vdd vdd sg13_lv_pmos w=2u l=4u
XMlt ltail floor vss vss sg13_lv_nmos w=1u l=2u
XMlc low lout vdd vdd sg13_lv_pmos w=2u l=4u m=2  ; twice the load at the pair's balance, against twice the sink
XMls low floor vss vss sg13_lv_nmos w=1u l=2u
XMha ha vrhi htail vss sg13_lv_nmos w=8u l=2u
XMhb hout vpk htail vss sg13_lv_nmos w=8u l=2u
XMhp1 ha ha vdd vdd sg13_lv_pmos w=2u l=4u
XMhp2 hout ha vdd vdd sg13_lv_pmos w=2u l=4u
XMht htail floor vss vss sg13_lv_nmos w=1u l=2u
XMhc high hout vdd vdd sg13_lv_pmos w=2u l=4u m=2
XMhs high floor vss vss sg13_lv_nmos w=1u l=2u
XUo swing_ok low high vdd vss sg13g2_nor2_1  ; low and high flag a swing outside the window
.ends amplitude
