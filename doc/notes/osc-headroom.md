# Tail out of saturation at ss

The first core used l=0.13u for M1 to M4 and a 1:25 tail mirror at l=0.26u. At ss (1.14 V,
105 C) the operating point left the tail 4 mV below V_dsat and M3 only 79 mV above it, and
at tt the mirror gave 2.1 mA instead of 2.5 mA. At minimum length the kit's NMOS has the
higher threshold (about 0.58 V against 0.50 V at 10 uA/um, from a Vgs sweep at ss), and M1 also
carries about 0.5 V of source-to-bulk bias. We moved M1 to M4 to l=0.26u, made them wider to
work near weak inversion, and doubled the tail's width, which brought every device of the
core above 50 mV of V_DS - V_dsat at every corner (M3 is the closest, 69 mV at ss).
