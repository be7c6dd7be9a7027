* div_cml: CML master-slave divide-by-2 from the tank, with a CML-to-CMOS stage to clk1g6
.subckt div_cml vdd vss inp inn tail clk1g6

* tail reference and clock common mode
* The bias current drops 0.33 V across xrcm on top of the diode, and that node biases the clock
* pairs. The tails then keep about 0.25 V of drain voltage at the clock crossing, where the clock
* pairs need about 0.6 V of gate drive because of body effect.
xrcm tail ngate vss rppd w=0.5u l=14u                  ; about 7 kohm
xmref ngate ngate vss vss sg13_lv_nmos w=4u l=0.26u ng=2    ; unit of the tail mirror, twice minimum length for matching

* clock coupling
xccp inp ckp cap_cmim w=10u l=10u                      ; 150 fF, about 5 x the gate load, 0.5 V of clock at the gates
xccn inn ckn cap_cmim w=10u l=10u
xrbp tail ckp vss rppd w=0.5u l=40u                    ; about 20 kohm, 3 ns with the coupling cap
xrbn tail ckn vss rppd w=0.5u l=40u

* master latch, transparent while inn is high
xrml1 vdd mp vss rppd w=1u l=4.4u                      ; about 1.2 kohm, 0.45 V a side at 500 uA
xrml2 vdd mn vss rppd w=1u l=4.4u
xmmt1 mn sn mtrack vss sg13_lv_nmos w=5u l=0.13u ng=2  ; sn into the positive side closes the divide-by-2 loop
xmmt2 mp sp mtrack vss sg13_lv_nmos w=5u l=0.13u ng=2
xmmh1 mn mp mhold vss sg13_lv_nmos w=5u l=0.13u ng=2   ; gm x R well above 1 with the whole tail, so the hold phase regenerates
xmmh2 mp mn mhold vss sg13_lv_nmos w=5u l=0.13u ng=2
xmmc1 mtrack ckn mtail vss sg13_lv_nmos w=8u l=0.13u ng=4   ; wide for low gate drive, 0.6 V at the crossing
xmmc2 mhold ckp mtail vss sg13_lv_nmos w=8u l=0.13u ng=4
xmmtail mtail ngate vss vss sg13_lv_nmos w=4u l=0.26u ng=2 m=10   ; 10 x 50 uA

* slave latch, transparent while inp is high
xrsl1 vdd sp vss rppd w=1u l=4.4u
xrsl2 vdd sn vss rppd w=1u l=4.4u
xmst1 sn mp strack vss sg13_lv_nmos w=5u l=0.13u ng=2
xmst2 sp mn strack vss sg13_lv_nmos w=5u l=0.13u ng=2
xmsh1 sn sp shold vss sg13_lv_nmos w=5u l=0.13u ng=2
xmsh2 sp sn shold vss sg13_lv_nmos w=5u l=0.13u ng=2
xmsc1 strack ckp stail vss sg13_lv_nmos w=8u l=0.13u ng=4
xmsc2 shold ckn stail vss sg13_lv_nmos w=8u l=0.13u ng=4
xmstail stail ngate vss vss sg13_lv_nmos w=4u l=0.26u ng=2 m=10

* CML to CMOS
* The first inverter is AC-coupled and biased at its own threshold by xrfb, so its duty cycle
* follows the CML crossing and not the CML common mode.
xcca sp ca cap_cmim w=8u l=8u                          ; 96 fF against about 8 fF of gate
xrfb ca cb vss rppd w=0.5u l=38u                       ; about 20 kohm, short to keep its substrate capacitance low
xmn1 cb ca vss vss sg13_lv_nmos w=1.5u l=0.13u         ; gain for 0.45 V of CML swing at 1.6 GHz
xmp1 cb ca vdd vdd sg13_lv_pmos w=3u l=0.13u
xmn2 cc cb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp2 cc cb vdd vdd sg13_lv_pmos w=3u l=0.13u
xmn3 clk1g6 cc vss vss sg13_lv_nmos w=2u l=0.13u       ; drives the TSPC clock gates, about 10 fF
xmp3 clk1g6 cc vdd vdd sg13_lv_pmos w=4u l=0.13u

* wires
cw_ckp ckp vss 2f                                      ; clock routing to both latches, estimate
cw_ckn ckn vss 2f
cw_sp sp vss 3f                                        ; latch cross wiring, estimate
cw_sn sn vss 3f
cw_mp mp vss 3f
cw_mn mn vss 3f
.ends div_cml
