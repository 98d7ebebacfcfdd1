# Charge-balance record read at the wrong ends

The model bench's transistor record (`python3 model/bench.py average`, tt, whole circuit in averaging mode, Ix = 8 uA, Iy = 5 uA, d from a flip-flop on comp) first read 3919.5 nA by charge balance against 3995.4 nA from the model, 0.76 % of full scale against the 0.2 % of the row avg_model_agreement. Read over other lengths and phases, the same record gave anything from 3510 to 4190 nA.

## Cause

Two errors of the reading, not of the circuit.

- The reference reaches the sum node some tens of ns after each d edge, while its idle copy's drain and cascode slew back from the rail. Read cycle by cycle, the input implied by the charge balance was 3992 nA in every cycle without an edge, and about 1.85 uA low after a rising edge of d and as much high after a falling one, a lag of about 70 ns. The lag cancels between a rising and a falling edge, so over a record it leaves lag x 25 uA x (d at the end - d at the start), 58 nA over 32 cycles when the two ends differ.
- The first cycles after the hold's release carry the start of the loop, and a record from cycle 1 read 14 to 29 nA below one from cycle 2 or later.

## Fix

The record starts at cycle 3 and ends on the d value that it starts with, 16 to 27 cycles later (the longest run of one d value within full scale is about 11 cycles). From the same simulation this reads 3987.7 to 3988.3 nA for any start from cycle 2 to 6 and any length from 12 to 24 cycles. A test feeds the reader records with a 70 ns lag and three d patterns, which must read their input within 2 nA.

In averaging mode the lag moves at most 70 ns x 25 uA = 1.75 pC from one window into the next, 7 nA at WIN 0 and less at the longer windows, and loses none of it.
