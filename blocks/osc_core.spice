* osc_core: gm-boosted differential drain-to-source feedback Colpitts with MOS varactor
.subckt osc_core vdd vss outp outn vctl tail

* switching pair
XM1 outp vg1 sp vss sg13_lv_nmos w=128u l=0.26u ng=64  ; twice minimum length has the lower threshold here, so sp stays high enough for M3 and the tail at ss
XM2 outn vg1 sn vss sg13_lv_nmos w=128u l=0.26u ng=64

* feedback capacitors
* C1/C2 is 38 as drawn, but sp also carries about 1 pF of M1 and M3, so the divider n = C1/(C1+C2)
* is about 0.85. The boost term of the negative conductance goes as n, and gmid and osc_tune showed
* that at C1 = C2 (n near 0.45) the lowest band at ss barely starts. The swing is then held under the
* stress limit by the tail current, not by the ratio.
XC1p outp sp cap_cmim w=62u l=62u  ; 5.8 pF
XC1n outn sn cap_cmim w=62u l=62u
XC2p sp vss cap_cmim w=10u l=10u   ; 0.15 pF beside the device capacitance
XC2n sn vss cap_cmim w=10u l=10u

* boost pair, gates from the opposite drains
XM3 sp g3 cs vss sg13_lv_nmos w=576u l=0.26u ng=288  ; near weak inversion for the most gm per mA (gm/ID about 20 at tt)
XM4 sn g4 cs vss sg13_lv_nmos w=576u l=0.26u ng=288
XCc3 outn g3 cap_cmim w=60u l=60u  ; 5.4 pF, about 4 x the gate of M3
XCc4 outp g4 cap_cmim w=60u l=60u
XRb3 g3 vg3 vss rppd w=0.5u l=20u  ; about 10 kohm, far above the coupling cap's reactance
XRb4 g4 vg3 vss rppd w=0.5u l=20u

* tail mirror, 1:18 from the amplitude loop's current
* vg3 sits low to keep M3/M4 saturated at their current peaks, which leaves the tail little room
* at ss, so both mirror devices are doubled for a lower V_dsat at the same ratio.
XMd tail tail vss vss sg13_lv_nmos w=16u l=0.26u ng=8 m=2
XMt cs tail vss vss sg13_lv_nmos w=16u l=0.26u ng=8 m=36  ; keeps 60 mV over V_dsat over the cycle at ss and 0.17 V a side

* gate bias divider
XRa vdd vg1 vss rppd w=0.5u l=1u   ; vg1 at 0.99 vdd
XRb vg1 vg3 vss rppd w=0.5u l=56u  ; vg3 about 0.58 V below vg1, so M3/M4 stay saturated at their current peaks
XRc vg3 vss vss rppd w=0.5u l=58u  ; about 60 kohm in all, 20 uA
XCg1 vg1 vss cap_cmim w=20u l=20u  ; 0.6 pF decoupling
XCg3 vg3 vss cap_cmim w=20u l=20u

* fixed tank capacitance
XCt outp outn cap_cmim w=14.2u l=14.2u  ; 0.3 pF, sets the band plan's centre

* varactor
* Instances of many fingers in rfmode=1 lose their Q in the kit model, so the varactor is repeated with m.
XMv1 vctl outp vctl vss sg13_lv_nmos w=2u l=0.2u ng=2 m=60 rfmode=1  ; about 160 MHz over the vctl range at tt
XMv2 vctl outn vctl vss sg13_lv_nmos w=2u l=0.2u ng=2 m=60 rfmode=1
.ends osc_core
