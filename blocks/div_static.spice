* div_static: Johnson divide-by-4 to div16 and a toggle divide-by-2 to div32
.subckt div_static vdd vss in div16 div32

* reset off
xtie rstb vdd vss sg13g2_tiehi

* divide by 4
* A two-stage Johnson counter has no unused state, so it needs no reset, and both
* flip-flops share the clock, so div16 sits one clock-to-Q behind in.
xff1 q1 q1b in q2b rstb vdd vss sg13g2_dfrbp_1
xff2 q2 q2b in q1 rstb vdd vss sg13g2_dfrbp_1

* divide by 2
xff3 q3 q3b q2 q3b rstb vdd vss sg13g2_dfrbp_1

* outputs
xbuf16 div16 q2 vdd vss sg13g2_buf_2                   ; detector input pair and routing, about 15 fF
xbuf32 div32 q3 vdd vss sg13g2_buf_1                   ; two flip-flop clock pins, about 8 fF

* wires
cw_in in vss 2f                                        ; clock to both flip-flops, estimate
.ends div_static
