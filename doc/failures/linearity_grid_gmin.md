# Linearity grid in gmin stepping

The linearity bench's nested sweep (`dc iix ... iiy ...`) falls back to dynamic gmin stepping at every one of its 121 points, which costs about 4 minutes of CPU at tt.

A nested sweep starts each inner sweep afresh, so we tried one sweep instead: a swept source `vstep` from 0 to 120 drives Ix and Iy through behavioural current sources on a serpentine path (Iy by rows, Ix up on even rows and down on odd rows), so every point starts from the one before. Run by hand with plain ngspice, the grid took 20 s with gmin stepping only at the first two points, and its nonlinearity agreed with the sign-off figure within 0.001 pp. Those hand runs were without ngspice's HSPICE compatibility mode, which signoff's start-up file sets. Run through signoff, with the mode, the same deck fell back to gmin stepping at every point again, so the change was dropped and the bench is as before.

The cause is not found yet. The note Model of errors and noise traces the same fall-back to zw_bias alone under that mode. Still to try: an initial guess from the last point by `.nodeset` in a loop, and source stepping with the mode.
