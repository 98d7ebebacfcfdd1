# Square law lost at the edge of the loop's range

At 0.24 V overdrive the signal device that carries IB/4 at full scale was in moderate inversion and carried 2.85 uA against 2.5 uA, so the pair read 7 % high at the four full-scale points.

Fix: loop devices at 0.3 V overdrive (M5 and M12 W=12 L=6, M8 and M10 W=36 L=6) and a feed device of W=96 L=2, so that the stack still clears 3.0 V at ss_cold. The error at the full-scale points fell to 1.2 % at tt.
