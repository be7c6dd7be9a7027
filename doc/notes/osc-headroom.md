# Boost pair in triode at its current peaks

The first core used l=0.13u for M1 to M4 and a 1:25 tail mirror at l=0.26u. At ss (1.14 V,
105 C) the operating point left the tail 4 mV below V_dsat and M3 only 79 mV above it. At
minimum length the kit's NMOS has the higher threshold (about 0.58 V against 0.50 V at 10 uA/um,
from a Vgs sweep at ss), and M1 also carries about 0.5 V of source-to-bulk bias. We moved M1 to
M4 to l=0.26u and made them wider to work near weak inversion, which put every device above
50 mV of V_DS - V_dsat at the operating point.

The operating point was not enough. Over the cycle M3 and M4 conduct most when the opposite
drain, and so their own gate, is at its top while their drain (sp or sn) follows the near
drain down through C1. With vg3 0.35 V below vg1 they sat inside triode for part of every
cycle, so the tank's capacitance moved with the swing, and a pulse that dipped the swing moved
the tank's frequency for a few ns after it.

| corner | swing a side | M3 over the cycle, least | M3 at its current peak | tail, least |
|---|---|---|---|---|
| tt, vg3 0.35 V below vg1 | 0.167 V | -61 mV | -16 mV | 304 mV |
| ss, vg3 0.58 V below vg1, tail 1:18 at m=36 | 0.170 V | 55 mV | 80 mV | 60 mV |
| tt, same | 0.150 V | 158 mV | 183 mV | 133 mV |
| ff, same | 0.175 V | 193 mV | 228 mV | 203 mV |
| ss, integrator at its preset | 0.125 V | 115 mV | 125 mV | 56 mV |
| tt, same | 0.113 V | 206 mV | 218 mV | 128 mV |
| ff, same | 0.208 V | 150 mV | 205 mV | 204 mV |

We lowered vg3 to 0.58 V below vg1 (XRb 56u, XRc 58u, the same 20 uA in the string). The
tail's source node cs follows vg3, so the tail gave up the same 0.23 V, and at ss it went
below 50 mV. Both mirror devices were doubled (XMd m=2, XMt m=36), which keeps the 1:18 ratio
that the amplitude loop expects and lowers the tail's V_dsat. ss is now the tight corner for
both M3 and the tail. The tank runs about 30 MHz higher at tt than before, since less of the
boost pair's capacitance is in triode.

The figures come from the schematic in a free-running deck of the injection bench (band 4,
vctl on the pump at vdd/2, amplitude loop on the tail) with V_DS and V_dsat of M1 to M4 and
the tail saved over the last 3 ns of a 12 ns run (build/runs/injection/m_tt_0.6 before, and
m4_ss, m4_tt and m4_ff after the change). The first four rows had the integrator started by
hand near the amplitude loop's target (vint 0.35 V at ss, 0.6 V at tt and 0.75 V at ff), and
the last three (m5_ss, m5_tt, m5_ff) at its presets, which give 0.11 to 0.21 V a side here.
The tail at ss is the tightest margin of the core. None were repeated at the crossings.

osc_tune at tt after the change (schematic, build/runs/injection/osc_tune_tt) covered 2.94 to
3.35 GHz with 46.8 % least overlap. Its 1.83 V of stress came with the integrator started at
0 V, about 0.43 V a side, before the presets were set, and that run was not repeated. ss and ff
were not run.
