* reuvix: the whole IP, ctrl's outputs and inputs as ports
.subckt reuvix vdda vddd vss ref_in clk_out clk_ctl en b0 b1 b2 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6
+ inj_en pump_en track ifine prop pre a0 a1 a2 a3 a4 a5 dec dec_prev win_lo win_hi edge div32
+ swing_lo swing_mid swing_hi

* bias and reference
xbias vdda vss en vmid i_osc i_cml i_cp i_buf bias
xrefbuf vddd vss ref_in ref refb clk_ctl refbuf

* tank and injection
xosc vdda vss outp outn vctl tail b0 b1 b2 osc
xamp vdda vss outp outn i_osc tail a0 a1 a2 a3 a4 a5 swing_lo swing_mid swing_hi amplitude
xinjgen vdda vss ref inj_en outp outn injgen

* divider chain
xdivcml vdda vss outp outn i_cml clk1g6 div_cml
xdivtspc vddd vss clk1g6 clk800 div_tspc
xdivstatic vddd vss clk800 div16 div32 div_static

* tracking loop
xrefdel vddd vss ref c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 refd refdel
xbbpd vddd vss refd div16 clk_ctl pump_en track up dn dec dec_prev bbpd
xcp vdda vss up dn ifine prop pre vmid i_cp vctl win_lo win_hi edge cp

* output
xoutbuf vdda vss outp outn clk_out i_buf outbuf

* wire loads
cw_outp outp vss 25f $ tank to divider, buffer and switch, about 150 um of Metal5 each side
cw_outn outn vss 25f $ same run as outp
cw_vctl vctl vss 10f $ pump to varactor, about 80 um
cw_refd refd vss 5f $ refdel to bbpd, abutted
cw_div16 div16 vss 6f $ divider to bbpd, about 50 um
cw_clk1g6 clk1g6 vss 4f $ CML stage to TSPC, abutted
cw_clkout clk_out vss 8f $ buffer to the IP's edge, about 70 um
.ends reuvix
