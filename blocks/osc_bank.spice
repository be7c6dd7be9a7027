* osc_bank: three binary switched cap_cmim units across the tank
.subckt osc_bank vdd vss outp outn b0 b1 b2

* bit 0
XC0p outp a0 cap_cmim w=8.8u l=8.8u  ; 116 fF, about 60 MHz a step once the off switch's junctions are in series
XC0n outn c0 cap_cmim w=8.8u l=8.8u
XS0 a0 b0 c0 vss sg13_lv_nmos w=12u l=0.13u ng=6  ; branch Q near 20 when on, above the coil's
XU0 nb0 b0 vdd vss sg13g2_inv_1
XR0a a0 nb0 vss rppd w=0.5u l=40u  ; 20 kohm to the inverted bit, so an off switch sits at vdd with its junctions reverse biased
XR0c c0 nb0 vss rppd w=0.5u l=40u

* bit 1
XC1p outp a1 cap_cmim w=12.4u l=12.4u  ; twice bit 0
XC1n outn c1 cap_cmim w=12.4u l=12.4u
XS1 a1 b1 c1 vss sg13_lv_nmos w=24u l=0.13u ng=12
XU1 nb1 b1 vdd vss sg13g2_inv_1
XR1a a1 nb1 vss rppd w=0.5u l=40u
XR1c c1 nb1 vss rppd w=0.5u l=40u

* bit 2
XC2p outp a2 cap_cmim w=17.6u l=17.6u  ; four times bit 0
XC2n outn c2 cap_cmim w=17.6u l=17.6u
XS2 a2 b2 c2 vss sg13_lv_nmos w=48u l=0.13u ng=24
XU2 nb2 b2 vdd vss sg13g2_inv_1
XR2a a2 nb2 vss rppd w=0.5u l=40u
XR2c c2 nb2 vss rppd w=0.5u l=40u
.ends osc_bank
