# bbpd: slow flip of the SR latch and a split pump pulse

With the pump window opened about 390 ps after the rising refd edge, a decision 20 ps late that
followed an early one gave a short dn pulse and then a long up pulse. div16 kept moving after
the edge, so the input pair fed the losing side of the StrongARM and its outputs hung near
0.6 V and 0.8 V for up to 400 ps before the NAND latch flipped. Two attempts to cut the input
off after the aperture (NOR gates on the inputs, and a cross-coupled pair to the tail) moved the
threshold and made the latch pick one side. We kept the latch and moved the pump pulse into the
low half of refd, so dec has had half a cycle to settle. pump_en and track are now captured on
the falling edge and applied on the rising edge, so go never changes while the window is open.
