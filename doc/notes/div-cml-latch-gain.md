# div_cml latches without enough gain

The first div_cml had 3 um latch pairs, 6 um clock pairs and tails of 2 um at 0.26 um. In the
tt bench (dividers) its slave outputs stayed within 10 mV of each other for 6 ns and never
divided. The clock pairs need about 0.67 V of gate drive at 140 uA because of body effect, so
the tails were left with 0.19 V and ran in triode at about 280 uA instead of 400 uA. At that
current the hold pairs' gm times the 1 kohm load was near 1, which is too little for the latch
to regenerate within half a tank period.

We doubled the tail and reference widths at the same length (4 um, lower saturation voltage),
widened the latch pairs to 5 um and the clock pairs to 8 um, and raised the clock common mode
from 0.76 V to 0.81 V with a longer xrcm. The divider then left the balanced state within
about 1.2 ns and swung 0.3 V a side. Tails and loads were raised once more for the converter's
sake (div-cml-converter-delay.md).
