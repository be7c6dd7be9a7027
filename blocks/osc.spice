* osc: oscillator tank level, core with bank and coil
.subckt osc vdd vss outp outn vctl tail b0 b1 b2
Xcore vdd vss outp outn vctl tail osc_core
Xbank vdd vss outp outn b0 b1 b2 osc_bank
Xcoil outp outn vdd coil
.ends osc
