* cp: current-steering charge pump with proportional path, precharge, vctl window flags and varactor filter
.subckt cp vdd vss up dn ifine prop pre vmid i_cp vctl win_lo win_hi edge

* switch drive
* Each pair of steering gates must cross at the same instant, so that the gate charge of the dump
* switch cancels that of the output switch on the shared source node. One leg has two inverters, the
* other a transmission gate of about one inverter delay and then an inverter, so both switch gates
* see the same driver. The up/dn balance at the two ends of vctl moves by several percent for 10 ps
* of skew, in opposite directions, so the gate width was set in simulation at both ends.
Xu_up0 upi up vdd vss sg13g2_inv_1
Xu_up1 upm upi vdd vss sg13g2_inv_1
Xu_up2 upb upm vdd vss sg13g2_inv_1
Xu_up3 upt upn vdd vss sg13g2_inv_1
XMT_un upi vdd upn vss sg13_lv_nmos w=0.4u l=0.13u             ; best balance of both vctl ends, 0.2u to 1u tried
XMT_up upi vss upn vdd sg13_lv_pmos w=0.4u l=0.13u             ; equal to the nmos, so rise and fall match
Xu_dn0 dni dn vdd vss sg13g2_inv_1
Xu_dn1 dnm dni vdd vss sg13g2_inv_1
Xu_dn2 dnb dnm vdd vss sg13g2_inv_1
Xu_dn3 dnt dnn vdd vss sg13g2_inv_1
XMT_dn dni vdd dnn vss sg13_lv_nmos w=0.4u l=0.13u             ; as on the up side
XMT_dp dni vss dnn vdd sg13_lv_pmos w=0.4u l=0.13u             ; as on the up side

* control inverters
Xu_fi1 fineb ifine vdd vss sg13g2_inv_1
Xu_fi2 finet fineb vdd vss sg13g2_inv_1
Xu_pr1 propb prop vdd vss sg13g2_inv_1
Xu_pr2 propt propb vdd vss sg13g2_inv_1
Xu_pc1 preb pre vdd vss sg13g2_inv_1
Xu_pc2 pret preb vdd vss sg13g2_inv_1

* nmos bias, self-biased cascode
* i_cp enters at the cascode gate. 10 uA across XRN holds every unit bottom at about 0.2 V,
* so the cascoded units stay saturated down to vctl = 0.25 V.
XRN i_cp nbias vss rppd w=1u l=50u                             ; about 13 k
XMN_rc nbias i_cp nref vss sg13_lv_nmos w=4u l=1u m=7         ; 7 units share 10 uA, 1.43 uA a unit
XMN_rb nref nbias vss vss sg13_lv_nmos w=2u l=4u m=7          ; long bottom for matching and low DIBL

* pmos bias, self-biased cascode fed by two nmos units
XMN_pc pcas i_cp npref vss sg13_lv_nmos w=4u l=1u m=2          ; two units, 2.86 uA into the pmos reference
XMN_pb npref nbias vss vss sg13_lv_nmos w=2u l=4u m=2
XRP pbias pcas vss rppd w=1u l=180u                           ; about 46 k, 0.13 V across at 2.86 uA
XMP_rc pbias pcas pref vdd sg13_lv_pmos w=4u l=0.5u m=2        ; cascode at the density of the up cascodes
XMP_rb pref pbias vdd vdd sg13_lv_pmos w=2u l=2u m=2           ; pmos unit, long for matching

* up sources, half-unit fine plus seven track units
* Each fine half unit is two mirror units in series. A single device of half the width carried
* 6 % more than half a unit in the PMOS and 5 % less in the NMOS (narrow-width shift), which put
* up and dn 11 % apart at every vctl.
XMP_fb upf pbias upfm vdd sg13_lv_pmos w=2u l=2u               ; fine unit, two mirror units in series give half (0.71 uA) for a step near 0.15 MHz
XMP_fs upfm pbias vdd vdd sg13_lv_pmos w=2u l=2u               ; lower half of the series pair, equal to the mirror unit
XMP_fc nup pcas upf vdd sg13_lv_pmos w=1u l=0.5u             ; narrow drain, less charge sharing on nup
XMP_tb upt7 pbias vdd vdd sg13_lv_pmos w=2u l=2u m=7           ; track adds 7 units, 15 times fine
XMP_tc upx pcas upt7 vdd sg13_lv_pmos w=4u l=0.5u m=7          ; cascodes of the track units
XMP_ts nup finet upx vdd sg13_lv_pmos w=2u l=0.13u            ; track units on when ifine is low

* dn sinks, half-unit fine plus seven track units
XMN_fc ndn i_cp dnf vss sg13_lv_nmos w=2u l=1u                 ; fine cascode, half width at the density of the reference cascode
XMN_fb dnf nbias dnfm vss sg13_lv_nmos w=2u l=4u               ; two reference bottoms in series give half, as on the up side
XMN_fs dnfm nbias vss vss sg13_lv_nmos w=2u l=4u               ; lower half of the series pair, equal to the reference bottom
XMN_tc dnx i_cp dnt7 vss sg13_lv_nmos w=4u l=1u m=7            ; track adds 7 units, 15 times fine
XMN_tb dnt7 nbias vss vss sg13_lv_nmos w=2u l=4u m=7           ; bottoms of the track units
XMN_ts ndn fineb dnx vss sg13_lv_nmos w=1u l=0.13u             ; track units on when ifine is low

* steering switches, the idle current goes to the dump node
XMS_uv vloop upb nup vdd sg13_lv_pmos w=0.5u l=0.13u         ; halved with the fine unit, its channel charge sets the balance at the top of vctl
XMS_ud dump upt nup vdd sg13_lv_pmos w=0.5u l=0.13u            ; equal to its vloop switch, so the gate charges cancel
XMS_dv vloop dnt ndn vss sg13_lv_nmos w=0.5u l=0.13u           ; halved with the fine unit, still passes the track current at the top of vctl
XMS_dd dump dnb ndn vss sg13_lv_nmos w=0.5u l=0.13u            ; equal to its vloop switch

* dump buffer
* Two 5-transistor followers in parallel (nmos and pmos input) hold the dump node on vloop from 0.25 V
* to vdd - 0.25 V, so the source nodes never jump when a pulse starts. With pre high its input is
* switched to vmid and the dump node drives vloop, which keeps the high-impedance vmid unloaded.
XMX_vn bufin preb vloop vss sg13_lv_nmos w=0.5u l=0.5u         ; long to keep the off leakage from vloop low
XMX_vp bufin pret vloop vdd sg13_lv_pmos w=1u l=0.5u           ; twice the nmos for a flat on-resistance
XMX_mn bufin pret vmid vss sg13_lv_nmos w=0.5u l=0.5u          ; long, as the vloop side
XMX_mp bufin preb vmid vdd sg13_lv_pmos w=1u l=0.5u            ; twice the nmos
XMB_nt bnt nbias vss vss sg13_lv_nmos w=2u l=4u m=4            ; 5.7 uA tail
XMB_n1 bna bufin bnt vss sg13_lv_nmos w=4u l=1u                ; weak inversion, about 80 uS each side
XMB_n2 dump dump bnt vss sg13_lv_nmos w=4u l=1u                ; follower input, tied to the output
XMB_n3 bna bna vdd vdd sg13_lv_pmos w=2u l=1u                  ; mirror load
XMB_n4 dump bna vdd vdd sg13_lv_pmos w=2u l=1u                 ; mirror load
XMB_pt bpt pbias vdd vdd sg13_lv_pmos w=2u l=2u m=4            ; 5.7 uA tail
XMB_p1 bpa bufin bpt vdd sg13_lv_pmos w=4u l=1u                ; weak inversion, about 80 uS each side
XMB_p2 dump dump bpt vdd sg13_lv_pmos w=4u l=1u                ; follower input, tied to the output
XMB_p3 bpa bpa vss vss sg13_lv_nmos w=1u l=1u                  ; mirror load
XMB_p4 dump bpa vss vss sg13_lv_nmos w=1u l=1u                 ; mirror load
XCD dump vss cap_cmim w=12u l=12u                             ; 0.22 pF absorbs a track pulse beyond the tails

* precharge driver
* At sc the followers alone took vctl to vmid too slowly: their tails fall to 0.73 of nominal and the
* pmos one runs out of headroom near vmid, so the dump node settled with about 11 k of output
* resistance into 6.5 pF. This third follower adds 11.4 uA and runs only while pre is high. Its
* load is wider than the followers' loads to balance their offset at vmid over the corners.
XMD_t drt nbias vss vss sg13_lv_nmos w=2u l=4u m=8             ; 11.4 uA, twice the followers' tails
XMD_s drs pret drt vss sg13_lv_nmos w=2u l=0.13u               ; off with pre low, so the pump's power is unchanged outside pre
XMD_1 dra bufin drs vss sg13_lv_nmos w=8u l=2u                 ; four times the followers' input area, for 1.3 mV of random offset instead of 1.9
XMD_2 dump dump drs vss sg13_lv_nmos w=8u l=2u                 ; follower input, tied to the output
XMD_3 dra dra vdd vdd sg13_lv_pmos w=6u l=2u                   ; W/L 3 keeps the settled vctl within 1.7 mV of vmid at five corners, 2 and 4 tried
XMD_4 dump dra vdd vdd sg13_lv_pmos w=6u l=2u                  ; mirror load

* precharge gate
* Near vmid at sc both devices have little overdrive, and the first 1u and 2u pair
* measured some 50 k there. The nmos carries the precharge, and the pmos stays narrow because its
* drain junction sets most of the off leakage onto vloop at 105 C.
XMS_pn vloop pret dump vss sg13_lv_nmos w=12u l=0.13u          ; about 2 k near vmid at sc
XMS_pp vloop preb dump vdd sg13_lv_pmos w=2u l=0.13u           ; passes the top of vctl, where the nmos is off

* loop capacitor and proportional resistor
XCL vcap vss cap_cmim w=52u l=52u                             ; 4.06 pF
XRZ vcap vloop vss rppd w=1u l=11u                            ; about 2.9 k, prop step about 3 integral steps in track
XMZ_n vloop propb vcap vss sg13_lv_nmos w=20u l=0.13u          ; bypass, at most 0.5 k at ss
XMZ_p vloop propt vcap vdd sg13_lv_pmos w=40u l=0.13u          ; twice the nmos

* varactor filter
* Each injection pulse pulls vctl down for about a nanosecond through the varactor, by 0.4 mV at
* 0.12 V a side and 2 mV at 0.6 V. The filter keeps that kick off the loop capacitor and the pump's
* switches, and XCF keeps it small at the varactor. Its time constant stays under 3 ns, so that a
* pump step has settled before the next reference cycle. With 5 k and 10 k, up and dn steps in a
* train came out 3 % and 9 % apart.
XRF vloop vctl vss rppd w=1u l=8u                             ; about 2.1 k, 2.7 ns with XCF in series with XCL
XCF vctl vss cap_cmim w=36u l=36u                             ; about 2 pF, cuts the kick at the varactor by 30 %

* reference ladder, 24 units of about 25 k (2 uA)
XRL1 ref_el vss vss rppd w=0.5u l=336u                        ; 7/24 vdd, 0.35 V at 1.2 V
XRL2 ref_wl ref_el vss rppd w=0.5u l=144u                     ; 10/24 vdd, vmid - 0.1 V
XRL3 ref_wh ref_wl vss rppd w=0.5u l=192u                     ; 14/24 vdd, vmid + 0.1 V
XRL4 ref_eh ref_wh vss rppd w=0.5u l=144u                     ; 17/24 vdd, vdd - 0.35 V
XRL5 vdd ref_eh vss rppd w=0.5u l=336u                         ; 7 units

* win_lo comparator, pmos pair (vctl below ref_wl)
XMCa_t cat pbias vdd vdd sg13_lv_pmos w=2u l=2u                 ; 1.43 uA tail
XMCa_1 caa vloop cat vdd sg13_lv_pmos w=2u l=1u                ; 2 um by 1 um for a few mV of offset
XMCa_2 ca1 ref_wl cat vdd sg13_lv_pmos w=2u l=1u               ; matched to XMCa_1
XMCa_3 caa caa vss vss sg13_lv_nmos w=1u l=1u                  ; mirror load
XMCa_4 ca1 caa vss vss sg13_lv_nmos w=1u l=1u                  ; mirror load
XMCa_5 ca2 ca1 vss vss sg13_lv_nmos w=2u l=1u                   ; twice the load, so it balances at 1.43 uA
XMCa_6 ca2 pbias vdd vdd sg13_lv_pmos w=2u l=2u                ; 1.43 uA load of the gain stage
Xu_ca win_lo ca2 vdd vss sg13g2_buf_1

* win_hi comparator, nmos pair (vctl above ref_wh)
XMCb_t cbt nbias vss vss sg13_lv_nmos w=2u l=4u                ; 1.43 uA tail
XMCb_1 cba vloop cbt vss sg13_lv_nmos w=2u l=1u                ; 2 um by 1 um for a few mV of offset
XMCb_2 cb1 ref_wh cbt vss sg13_lv_nmos w=2u l=1u               ; matched to XMCb_1
XMCb_3 cba cba vdd vdd sg13_lv_pmos w=2u l=1u                  ; mirror load
XMCb_4 cb1 cba vdd vdd sg13_lv_pmos w=2u l=1u                  ; mirror load
XMCb_5 cb2 cb1 vdd vdd sg13_lv_pmos w=4u l=1u                  ; twice the load, so it balances at 1.43 uA
XMCb_6 cb2 nbias vss vss sg13_lv_nmos w=2u l=4u                ; 1.43 uA load of the gain stage
Xu_cb win_hi cb2 vdd vss sg13g2_inv_1

* low edge comparator, pmos pair (vctl below ref_el), sized as win_lo
XMCc_t cct pbias vdd vdd sg13_lv_pmos w=2u l=2u
XMCc_1 cca vloop cct vdd sg13_lv_pmos w=2u l=1u
XMCc_2 cc1 ref_el cct vdd sg13_lv_pmos w=2u l=1u
XMCc_3 cca cca vss vss sg13_lv_nmos w=1u l=1u
XMCc_4 cc1 cca vss vss sg13_lv_nmos w=1u l=1u
XMCc_5 cc2 cc1 vss vss sg13_lv_nmos w=2u l=1u
XMCc_6 cc2 pbias vdd vdd sg13_lv_pmos w=2u l=2u

* high edge comparator, nmos pair (vctl above ref_eh), sized as win_hi
XMCd_t cdt nbias vss vss sg13_lv_nmos w=2u l=4u
XMCd_1 cda vloop cdt vss sg13_lv_nmos w=2u l=1u
XMCd_2 cd1 ref_eh cdt vss sg13_lv_nmos w=2u l=1u
XMCd_3 cda cda vdd vdd sg13_lv_pmos w=2u l=1u
XMCd_4 cd1 cda vdd vdd sg13_lv_pmos w=2u l=1u
XMCd_5 cd2 cd1 vdd vdd sg13_lv_pmos w=4u l=1u
XMCd_6 cd2 nbias vss vss sg13_lv_nmos w=2u l=4u

* edge = below ref_el or above ref_eh
Xu_cc ccb cc2 vdd vss sg13g2_inv_1
Xu_ce edge ccb cd2 vdd vss sg13g2_nand2_1

* wire loads
cw_loop vloop vss 15f                                         ; loop capacitor to the comparators and the filter
cw_vctl vctl vss 5f
cw_dump dump vss 5f

.ends cp
