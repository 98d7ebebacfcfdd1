# Averaging block bench: cost and short records

The averaging block bench (benches/avgblock.sp, schematic) closes the loop of zw_avgint, zw_avgref, the preamp and the latch with a flip-flop in place of zw_logic, and gives the rows avg_offset, avg_gain and avg_linearity.

## Too slow to run in CI

The first cut ran each input as its own transient from its own operating point, with records of 32 cycles in each chop state. At tt the ten samples and the nine-point run took 2057 s of CPU (`signoff sim signoff/zarwatt.toml avgblock --corner tt`), about 0.8 s for each 1 us cycle: some 230 time points a cycle, most of them in the 50 ns after each clock edge.

The bench now runs every input level in one transient. A level is a gap cycle, a record with chop low, a gap cycle and a record with chop high; the input steps and chop toggles in the gap cycles. Charge balance needs no settling, so the gaps only keep the edges out of the records.

## Short records read the reference's error

With records of 4 cycles, the same run took 3 min of CPU, but the offset of the ten samples at tt spread from -18.9 to +31.7 nA, against 4.1 to 6.1 nA with 32 cycles. Records of 8 cycles still read 26.3 nA for one sample.

The cause is the count. Within one chop state the reference's up and down currents differ by up to 2 % (12.38 against 12.49 uA with chop low in that sample, 12.66 against 12.53 uA with chop high, from the reference's ammeter). Chop cancels the difference over a window, because each half of a window holds d high in the share of cycles that its own balance needs. A record of a few cycles holds a whole number of them and misses its share by up to a cycle; the charge balance with Iref taken as 1.25 IBIAS both ways then reads the up and down difference times that miss, divided by the record's length. In the sample above the two records held d high in 5 and 3 of 8 cycles at zero input.

## Fix

Records of 8 cycles, and each record read for what a long window would report in its chop state:

| Step | From |
|---|---|
| current that the loop saw from all but the reference | Cint times the change of vsum - vint over the record, less the reference's charge at its settled currents |
| settled up and down currents | the reference's ammeter, mean over 0.2 to 0.95 of every record cycle with that d and chop |
| share p of d high in a long window | seen + up (1 - p) - down p = 0 |
| average | Iref (2 p - 1), Iref = 1.25 times the IBIAS pin current |

The reference's edges, its lag and the input's leakage stay in the current that the loop saw, so they reach the figures as they would in a window. The offset is the mean of the two chop states' averages at zero input, less the input read back.

At tt, on the same simulation of 8-cycle records, the ten samples' offsets now lie between 4.8 and 6.3 nA. Against a run with records of 32 cycles (`--samples 0 --at records=32`, nine inputs), the 8-cycle records agree within a fifth of each limit:

| Figure at tt, nominal | Records of 8 | Records of 32 | Difference | Fifth of the limit |
|---|---|---|---|---|
| offset | 5.760 nA | 5.385 nA | 0.38 nA | 10 nA |
| gain error | -0.112 % | -0.107 % | 0.006 % | 0.2 % |
| linearity | 0.0166 % | 0.0063 % | 0.010 % | 0.02 % |

The bench takes about 5 min of CPU a corner for the ten samples and the nine inputs.
