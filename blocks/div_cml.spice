* div_cml: CML master-slave divide-by-2 from the tank, with an inverter preamp and a CML-to-CMOS stage to clk1g6
.subckt div_cml vdd vss inp inn tail clk1g6

* tail reference and clock common mode
* The bias current drops 0.33 V across xrcm on top of the diode, and that node biases the clock
* pairs. The tails then keep about 0.25 V of drain voltage at the clock crossing, where the clock
* pairs need about 0.6 V of gate drive because of body effect.
xrcm tail ngate vss rppd w=0.5u l=14u                  ; about 7 kohm
xmref ngate ngate vss vss sg13_lv_nmos w=4u l=0.26u ng=2    ; unit of the tail mirror, twice minimum length for matching

* input coupling
* The tank swings only 75 to 250 mV a side, far too little for the clock pairs, so each phase
* goes through three inverters first. Every inverter is built from one unit (1u/2u) so that the
* DC-coupled second and third stages share the trip point of the self-biased first stage.
xcip inp ap cap_cmim w=8u l=8u                         ; 96 fF, about 2.5 x the first stage's Miller load, near 27 fF on the tank
xcin inn an cap_cmim w=8u l=8u
xrip bp ap vss rppd w=0.5u l=60u                       ; about 30 kohm, corner of a few hundred MHz with the Miller-reduced load
xrin bn an vss rppd w=0.5u l=60u

* preamp first stage
xn1p bp ap vss vss sg13_lv_nmos w=1u l=0.13u m=5       ; 5 units, gain near 2 from the tank at 3.6 GHz at ss
xp1p bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=5
xn1n bn an vss vss sg13_lv_nmos w=1u l=0.13u m=5
xp1n bn an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=5

* preamp second stage
xn2p stage2p bp vss vss sg13_lv_nmos w=1u l=0.13u m=2       ; 2 units, a light load keeps the first stage's bandwidth
xp2p stage2p bp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=2
xn2n stage2n bn vss vss sg13_lv_nmos w=1u l=0.13u m=2
xp2n stage2n bn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=2

* preamp third stage
xn3p dp stage2p vss vss sg13_lv_nmos w=1u l=0.13u m=2       ; 2 units into the clock coupling caps
xp3p dp stage2p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=2
xn3n dn stage2n vss vss sg13_lv_nmos w=1u l=0.13u m=2
xp3n dn stage2n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=2

* cross-coupled inverters on the third stage
* Keep these small. At 0.5u/1u they held dp and dn in a static state at ss against the small swing.
xnxp dn dp vss vss sg13_lv_nmos w=0.15u l=0.13u        ; minimum, pulls dp and dn toward complementary edges
xpxp dn dp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnxn dp dn vss vss sg13_lv_nmos w=0.15u l=0.13u
xpxn dp dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* clock coupling
* dp is the inverse of inp, so it clocks the ckn side.
xccp dn ckp cap_cmim w=6u l=6u                         ; 54 fF, about 3 x the two clock gates
xccn dp ckn cap_cmim w=6u l=6u
xrbp tail ckp vss rppd w=0.5u l=40u                    ; about 20 kohm, 1 ns with the coupling cap
xrbn tail ckn vss rppd w=0.5u l=40u

* master latch, transparent while inn is high
xrml1 vdd mp vss rppd w=1u l=8.8u                      ; about 2.3 kohm, 0.36 V a side at 250 uA at tt
xrml2 vdd mn vss rppd w=1u l=8.8u
xmmt1 mn sn mtrack vss sg13_lv_nmos w=2.5u l=0.13u ng=2    ; sn into the positive side closes the divide-by-2 loop
xmmt2 mp sp mtrack vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xmmh1 mn mp mhold vss sg13_lv_nmos w=2.5u l=0.13u ng=2     ; half the width at half the current, so gm x R stays above 1
xmmh2 mp mn mhold vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xmmc1 mtrack ckn mtail vss sg13_lv_nmos w=4u l=0.13u ng=2  ; steered fully by the preamp's swing
xmmc2 mhold ckp mtail vss sg13_lv_nmos w=4u l=0.13u ng=2
xmmtail mtail ngate vss vss sg13_lv_nmos w=4u l=0.26u ng=2 m=5    ; 5 x 50 uA

* slave latch, transparent while inp is high
xrsl1 vdd sp vss rppd w=1u l=8.8u
xrsl2 vdd sn vss rppd w=1u l=8.8u
xmst1 sn mp strack vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xmst2 sp mn strack vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xmsh1 sn sp shold vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xmsh2 sp sn shold vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xmsc1 strack ckp stail vss sg13_lv_nmos w=4u l=0.13u ng=2
xmsc2 shold ckn stail vss sg13_lv_nmos w=4u l=0.13u ng=2
xmstail stail ngate vss vss sg13_lv_nmos w=4u l=0.26u ng=2 m=5

* CML to CMOS
* The first inverter is AC-coupled and biased at its own threshold by xrfb, so its duty cycle
* follows the CML crossing and not the CML common mode.
xcca sp ca cap_cmim w=8u l=8u                          ; 96 fF against about 8 fF of gate
xrfb ca cb vss rppd w=0.5u l=38u                       ; about 20 kohm, short to keep its substrate capacitance low
xmn1 cb ca vss vss sg13_lv_nmos w=1.5u l=0.13u         ; gain for 0.36 V of CML swing at 1.6 GHz
xmp1 cb ca vdd vdd sg13_lv_pmos w=3u l=0.13u
xmn2 cc cb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp2 cc cb vdd vdd sg13_lv_pmos w=3u l=0.13u
xmn3 clk1g6 cc vss vss sg13_lv_nmos w=2u l=0.13u       ; drives the TSPC clock gates, about 10 fF
xmp3 clk1g6 cc vdd vdd sg13_lv_pmos w=4u l=0.13u

* wires
cw_stage2p stage2p vss 1f                                        ; preamp stage to stage, estimate
cw_stage2n stage2n vss 1f
cw_dp dp vss 2f                                        ; preamp to the coupling caps, estimate
cw_dn dn vss 2f
cw_ckp ckp vss 2f                                      ; clock routing to both latches, estimate
cw_ckn ckn vss 2f
cw_sp sp vss 3f                                        ; latch cross wiring, estimate
cw_sn sn vss 3f
cw_mp mp vss 3f
cw_mn mn vss 3f
.ends div_cml
