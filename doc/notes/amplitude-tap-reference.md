# amplitude: window taps that moved with the supply

The continuous loop took its detector bias and its window taps from one rppd string between vdd
and ground, so every tap sat a fixed fraction of vdd above the detector bias vb. We kept that
string for the first cut of the calibrated block and measured what the taps must be. Two sine
sources at 3.2 GHz drove the detector through 150 ohm a side, with vb held at 0.8 vdd and the
floor from the bias block, and a DC sweep of a replica's gate found the tap that matches vpk
after 150 ns (schematic, scratch decks in /work/runs/amp/dev, det.py):

| corner | tap above vb for 0.170 V a side | as a fraction of vdd |
|---|---|---|
| tt | 147.3 mV | 0.1227 |
| ss | 150.6 mV | 0.1321 |
| sc | 146.0 mV | 0.1280 |
| ff | 144.1 mV | 0.1144 |
| fh | 150.3 mV | 0.1193 |

The voltage that the taps need is nearly the same everywhere (144 to 151 mV), because the
replicas at four times the detector's current density follow its loss over temperature. As a
fraction of vdd it spreads by 15 %. A tap near 0.12 vdd gives about 0.78 mV of tap per mV of
swing, so a string set at tt would have put the target near 0.157 V a side at ss and 0.183 V at
ff, outside 0.160 to 0.180 V.

## Fix

The string now hangs from vdd and is pulled down at vb by a cascoded mirror of the floor (about
5 uA), so the taps sit a fixed I R above vb. I R alone follows the floor and rppd's sheet
together, which still left ss and sc about 4.5 % high and ff 3.6 % low against the table above.
A resistor from vb to ground (XRb, 762 um of 0.5 um rppd) adds about a third of the string's
current in proportion to the supply. Its error runs the other way at every corner, and the mix
puts the tap for the target within 1.2 % of the table at all five corners (operating points of
the block, schematic, /work/runs/amp/dev/op.sp).

Because the supply and the passives are tied together in the project's corners, the same mix
does not cancel as well where they are crossed (slow devices at 1.26 V, for example). The
window rows are checked at the five corners only.
