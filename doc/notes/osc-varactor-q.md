# Varactor Q in the kit's RF model

The first varactor was one sg13_lv_nmos instance per side with w=200u, l=0.2u and ng=100 in
rfmode=1. An AC run at 3.2 GHz gave it a Q of about 2 and only 60 % of the gate capacitance
expected from its area, and the core's negative conductance fell by 1.7 mS. The same area as
m=100 instances of w=2u, ng=2 gives a Q of 40 to 80 over the vctl range and the full
capacitance. The cause lies in how the RF model treats many fingers in one instance, so we
repeat small varactor units with m and keep ng at 2.
