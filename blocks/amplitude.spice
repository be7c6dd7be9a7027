* amplitude: peak detector and three window comparators on the tank, tail DAC of floor units set by ctrl
.subckt amplitude vdd vss outp outn floor tail a0 a1 a2 a3 a4 a5 swing_lo swing_mid swing_hi

* floor reference
* The floor enters a self-biased cascode, so every cascoded mirror bottom sits at the drain voltage
* of its reference. The kit's NMOS at 2 um moved the DAC's unit by about 4 % per 0.1 V of drain.
XRf floor fb vss rppd w=1u l=35u  ; about 9 kohm, 0.18 V at 20 uA, holds fx near 0.25 V
XMfc fb floor fx vss sg13_lv_nmos w=4u l=0.5u m=4  ; wide and short, so its VGS leaves the bottom saturated
XMf fx fb vss vss sg13_lv_nmos w=2u l=2u m=4  ; 20 uA from bias, every current below is a fraction of it
XMnc nref floor nc vss sg13_lv_nmos w=4u l=0.5u m=4  ; copy of XMfc, so nc sits at fx
XMn nc fb vss vss sg13_lv_nmos w=2u l=2u m=4  ; copy of XMf, 20 uA into the PMOS reference
XMp nref nref vdd vdd sg13_lv_pmos w=4u l=2u m=5  ; five units share the 20 uA, so a unit is 4 uA

* tail DAC
* Every branch has a series switch of the same width per unit, so every unit sees the same drain
* voltage and the binary steps stay matched. The base switch is held on.
XMb db nref vdd vdd sg13_lv_pmos w=4u l=2u m=10  ; 40 uA base, two floor units, below what the strongest tank needs for 0.1 V a side
XSb tail vss db vdd sg13_lv_pmos w=1u l=0.13u m=10  ; one device a unit, as in the switched branches
XM0 d0 nref vdd vdd sg13_lv_pmos w=4u l=2u m=1  ; one unit for a0, doubling up to 32 for a5
XM1 d1 nref vdd vdd sg13_lv_pmos w=4u l=2u m=2
XM2 d2 nref vdd vdd sg13_lv_pmos w=4u l=2u m=4
XM3 d3 nref vdd vdd sg13_lv_pmos w=4u l=2u m=8
XM4 d4 nref vdd vdd sg13_lv_pmos w=4u l=2u m=16
XM5 d5 nref vdd vdd sg13_lv_pmos w=4u l=2u m=32
XS0 tail b0 d0 vdd sg13_lv_pmos w=1u l=0.13u m=1  ; minimum length, one device a unit
XS1 tail b1 d1 vdd sg13_lv_pmos w=1u l=0.13u m=2
XS2 tail b2 d2 vdd sg13_lv_pmos w=1u l=0.13u m=4
XS3 tail b3 d3 vdd sg13_lv_pmos w=1u l=0.13u m=8
XS4 tail b4 d4 vdd sg13_lv_pmos w=1u l=0.13u m=16
XS5 tail b5 d5 vdd sg13_lv_pmos w=1u l=0.13u m=32
XU0 b0 a0 vdd vss sg13g2_inv_1  ; a switch conducts while its bit is high
XU1 b1 a1 vdd vss sg13g2_inv_1
XU2 b2 a2 vdd vss sg13g2_inv_1
XU3 b3 a3 vdd vss sg13g2_inv_1
XU4 b4 a4 vdd vss sg13g2_inv_1
XU5 b5 a5 vdd vss sg13g2_inv_1

* reference string
* The string hangs from vdd. Two thirds of its current come from a floor mirror and a third from
* XRb, because taps on the floor alone followed the passives, and taps as fractions of the supply
* moved the target by 13 mV a side between ss and ff.
XRs1 vdd vhi vss rppd w=1u l=39.95u  ; vb about 0.24 V below vdd, the detector bias
XRs2 vhi vmid vss rppd w=1u l=6.85u  ; each window step about 14 mV at the taps, 17 to 19 mV of swing
XRs3 vmid vlo vss rppd w=1u l=7.9u  ; set with XRs2 and XRs4 from the block bench's trips at five corners
XRs4 vlo vb vss rppd w=1u l=69.85u  ; lower edge about 0.13 V above vb, the replicas' extra VGS and the detector's gain
XMssc vb floor ns vss sg13_lv_nmos w=4u l=0.5u  ; cascoded like XMnc, so its share follows the floor and not vb
XMss ns fb vss vss sg13_lv_nmos w=2u l=2u  ; 5 uA through the string
XRb vb vss vss rppd w=0.5u l=762u  ; about 2.5 uA, a third of the string's current from vdd
XCb vb vss cap_cmim w=20u l=20u  ; 0.6 pF, keeps the tank's kick through the gate resistors off the taps

* peak detector
XCcp outp gp cap_cmim w=10u l=10u  ; 0.15 pF, about 16 times the follower's gate
XCcn outn gn cap_cmim w=10u l=10u
XRgp gp vb vss rppd w=0.5u l=200u  ; about 100 kohm, 15 ns against the 0.31 ns period
XRgn gn vb vss rppd w=0.5u l=200u
XMdp vdd gp vpk vss sg13_lv_nmos w=2u l=0.5u  ; the continuous loop's follower, so the tank's load is unchanged
XMdn vdd gn vpk vss sg13_lv_nmos w=2u l=0.5u
XMds vpk fb vss vss sg13_lv_nmos w=1u l=8u  ; about 0.9 uA, the followers stay in weak inversion while they conduct
XCh vpk vss cap_cmim w=10u l=10u  ; 0.15 pF, settles within about 60 ns from rest, droops 6 mV/ns and ripples 1 mV

* replicas of the follower pair
* Each replica runs at four times the detector's current density. Its extra n kT/q ln 4 of VGS
* tracks the detector's rectification loss over temperature.
XMlo1 vdd vlo rlo vss sg13_lv_nmos w=2u l=0.5u  ; copies of the follower pair
XMlo2 vdd vlo rlo vss sg13_lv_nmos w=2u l=0.5u
XMlos rlo fb vss vss sg13_lv_nmos w=1u l=8u m=4  ; four detector sinks
XMmd1 vdd vmid rmid vss sg13_lv_nmos w=2u l=0.5u
XMmd2 vdd vmid rmid vss sg13_lv_nmos w=2u l=0.5u
XMmds rmid fb vss vss sg13_lv_nmos w=1u l=8u m=4
XMhi1 vdd vhi rhi vss sg13_lv_nmos w=2u l=0.5u
XMhi2 vdd vhi rhi vss sg13_lv_nmos w=2u l=0.5u
XMhis rhi fb vss vss sg13_lv_nmos w=1u l=8u m=4

* comparators
* Each is a pair with a 1:1 mirror, then a common-source stage whose sink equals the pair's tail,
* so it balances at the pair's own trip point and swings rail to rail into the inverter.
* swing_lo: vpk on the output side, high below the lower edge
XMla lpa rlo lt vss sg13_lv_nmos w=4u l=1u  ; weak inversion, small so that its drain and Miller load on lpb stay light
XMlb lpb vpk lt vss sg13_lv_nmos w=4u l=1u
XMlm1 lpa lpa vdd vdd sg13_lv_pmos w=1u l=1u  ; small, so lpb carries little capacitance
XMlm2 lpb lpa vdd vdd sg13_lv_pmos w=1u l=1u
XMlt lt fb vss vss sg13_lv_nmos w=2u l=2u  ; 5 uA, at 10 uA the kit's low output resistance left the stages offset by several mV at ss
XMlc lcs lpb vdd vdd sg13_lv_pmos w=1u l=1u m=2  ; twice the load, against a sink of the whole tail
XMlk lcs fb vss vss sg13_lv_nmos w=2u l=2u  ; equal to the tail
XUl swing_lo lcs vdd vss sg13g2_inv_1

* swing_mid: vpk on the diode side, high above the target
XMma mpa vpk mt vss sg13_lv_nmos w=4u l=1u
XMmb mpb rmid mt vss sg13_lv_nmos w=4u l=1u
XMmm1 mpa mpa vdd vdd sg13_lv_pmos w=1u l=1u
XMmm2 mpb mpa vdd vdd sg13_lv_pmos w=1u l=1u
XMmt mt fb vss vss sg13_lv_nmos w=2u l=2u
XMmc mcs mpb vdd vdd sg13_lv_pmos w=1u l=1u m=2
XMmk mcs fb vss vss sg13_lv_nmos w=2u l=2u
XUm swing_mid mcs vdd vss sg13g2_inv_1

* swing_hi: as swing_mid, against the upper edge
XMha hpa vpk ht vss sg13_lv_nmos w=4u l=1u
XMhb hpb rhi ht vss sg13_lv_nmos w=4u l=1u
XMhm1 hpa hpa vdd vdd sg13_lv_pmos w=1u l=1u
XMhm2 hpb hpa vdd vdd sg13_lv_pmos w=1u l=1u
XMht ht fb vss vss sg13_lv_nmos w=2u l=2u
XMhc hcs hpb vdd vdd sg13_lv_pmos w=1u l=1u m=2
XMhk hcs fb vss vss sg13_lv_nmos w=2u l=2u
XUh swing_hi hcs vdd vss sg13g2_inv_1
.ends amplitude
