# Averaging logic bench, first cut

Two faults of the first cut of the averaging bench (benches/logic/zw_avg_bench.sv), both in the bench and not in zw_avg. The RTL was not changed for either.

## A charge bound of zero input

The first run reported ten windows whose charge balance broke the bound of 1.5 steps, for example 1.6 Iref T against a bound that should have been 2.7 Iref T at 0.8 Iref. The bound took the largest input of the window from a variable that the model clears when the next window starts, and the check runs half a cycle later, so every bound was that of zero input. The peak is now kept with the other figures of the ended window.

## A run that never crossed the window

The scripted run of 40 cycles meant to straddle a window boundary started 20 cycles before the end of a 256-cycle window, but the bench was then averaging at WIN 1, so the run sat in the middle of a 1024-cycle window and the bench could not tell a run count that restarts at each window from one that carries across. The run now starts 20 cycles before the end of the window in use, and a copy of zw_avg whose run count carries across the boundary fails with 9 failures.
