# amplitude: detector and replica that drifted apart over temperature

This was found in the first recorded attempt at the five-corner loop, which is not in the tree (doc/notes/amplitude-five-corners.md).
With the replicas built as exact copies of the detector (the same follower pair and the same sink
current), the detector still read a 0.17 V swing about 30 mV lower at fh than at sc. A follower
that peak-detects conducts only near the top of each cycle, so it needs more gate-source voltage
than its DC replica at the same mean current. In weak inversion the difference grows with
n kT/q, and from -40 C to 105 C that moved the loop's target swing by about 0.05 V a side. The
first closed-loop runs settled band 0 at 0.212 V a side at fh and 0.177 V at sc.

We measured it with the tank replaced by two sine sources at 3.2 GHz and the amplitude block
biased by the constant-gm bias block as it was before its flatter floor (14.8 uA at sc, 29.5 uA at
fh), reading vpk - vrep after 130 ns (schematic, run folder /work/runs/amp/dev, decks det_*):

| replica sink against the detector's | vpk - vrep at 0.17 V a side, sc | fh | fh - sc |
|---|---|---|---|
| equal (detector sink 1 um by 2 um) | -1.5 mV | -38.5 mV | -37 mV |
| equal (detector sink 1 um by 8 um) | +3.3 mV | -26.1 mV | -29 mV |
| four times (replica sink 1 um by 2 um) | +22.9 mV | +26.0 mV | +3 mV |
| eight times (replica sink 2 um by 2 um) | +45.9 mV | +62.4 mV | +17 mV |

The replicas now run the same follower pair at four times the detector's current density. Their
extra n kT/q ln 4 of gate-source voltage follows the detector's loss over temperature, and the
offset left between sc and fh is 3 mV at the detector, about 5 mV of swing. The detector's sink
went down to 1 um by 8 um (about 0.6 uA at tt) so that its followers stay in weak inversion
while they conduct. The taps were then moved by 11.5 um of rppd between vb and vlo to put the
target back at 0.17 V a side.
