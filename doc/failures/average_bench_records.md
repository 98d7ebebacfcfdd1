# Average bench records

The average bench (benches/average.sp) runs the whole circuit with zw_logic through calibration, run mode at zero and the four full-scale points, and averaging mode at the same points, and judges avg_function by the charge balance of each averaging point against IOUT in run mode.

## Records too short for full scale

The first deck gave each averaging point 14 cycles, read from a record of 8 or more. At tt it failed at the point Ix = 10 uA, Iy = -10 uA with "d never reaches a logic high in cycles 55 to 66" (`signoff sim signoff/zarwatt.toml average --corner tt`, 9 min of CPU). Near full scale d holds one value for about ten cycles in eleven, so a record of 8 to 11 cycles can miss the other value altogether and cannot end on the value it starts with.

Fix: 38 cycles a point, three to settle, a record of 32 cycles or more that ends on the d value it starts with, and a spare cycle before the next input, as the row asks. The deck now runs 214 us, 24 min of CPU at tt.

## Chop inside a record

With WIN 0 the window is 256 cycles from the entry into averaging mode, so chop rose at 152 us, inside the record of the fourth point, and the post script refused it ("chop is not low through the record of point 3"). Read with chop taken as low, that point's average differed from IOUT by 16 nA, no more than the others.

Fix: WIN 1, whose chop comes after 512 cycles, beyond the end of the deck, so that every record sees one chop state. avg_function then holds the reference's up and down difference of chop low alone, which chop would cancel over a window: 0.09 % of Iref at tt by the model's reference deck, about 6 nA.

## Cost

The whole deck takes 6.6 s of CPU for each simulated microsecond at tt, against 2.5 s in the start-up bench. Its first 40 us, run alone with ngspice's statistics, held about 290 time points a microsecond (240 accepted), most of them at the clock, comparator and reference edges of every cycle. A copy with the transient's largest step at 100 ns instead of 10 ns took as long (23.5 min of CPU at tt) and moved one point's average by 6 nA, so the step stays at 10 ns. The bench runs once a corner in CI, with signoff's time-out for it raised to 60 minutes.
