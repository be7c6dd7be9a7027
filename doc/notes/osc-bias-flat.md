# Tank stress at ff with the bias block's current

The tail was sized for a constant-gm current that rises about 2x from -40 C to 105 C, which
gives about 68 uA at ff. The bias block as it stands delivers 102 to 104 uA on i_osc at tt,
ss and ff, so the tail runs at 1.87 mA at ff instead of 1.36 mA, and osc_tune at ff puts the
tank's peak at 1.53 V in the highest band (device_stress row, 1.5 V). Cutting the tail to
1:14 brings ff back to 1.50 V, but then the lowest band at ss no longer starts (13 mV a side
at 16 ns). With a current that is flat over corners, the swing spread from the top of
code 0 at ff to the bottom of code 7 at ss is larger than this tail ratio can cover. Either
the bias current follows the architecture's temperature law, or the tank gets an amplitude
limit (for example a swing detector on the tail) before the tail can move back up.
