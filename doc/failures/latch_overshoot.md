# Latch overshoot

The comparator latch is a StrongARM stage with a set-reset latch behind it, all 1.8 V devices on VDDL. The row v18_rating bounds the widest spread among the latch's nets at any instant to 1.98 V. Both benches that print it (max_v18_v) start the spread at VDDL and VSS, so at ff_hot (ff, 105 C, VDDL 1.98 V) any excursion beyond either rail fails the row.

## Cause

The comparator block bench's 9 us sequence transient was rerun at each corner with every latch net's extremes printed (schematic). The preamp is off for the first 4 us, with the clock running. At ff_hot the largest excursions were:

| Net | Edge | Excursion | Mechanism |
|---|---|---|---|
| a1, a2 | ck rising | +86 mV | channel charge of the precharge PMOS (w=0.42 l=1) leaves into a1 and a2 as they turn off; with the preamp off nothing takes it off |
| di1, di2 | ck rising | +66 mV | the input pair's channel forms as the tail falls from 1.39 V and draws electrons from the drains |
| q, qb | decision | -56 mV (-76 mV at tt) | the falling side couples into the low side through the keeper's gate (w=0.42 l=0.5) |
| tail | ck falling, preamp off | -38 mV | the floating tail is coupled down by the tail device's gate |
| gp, gm | ck falling | 2.5 mV below VDDL | the pair's drains and tail rise under its gates during precharge |
| ck, ckb, comp | edges | 1 to 9 mV (up to 28 mV at ss_cold) | inverter feedthrough |

The widest spread was 2.0704 V on the comparator block bench and 2.0688 V on the start-up bench at ff_hot, against 1.98 V.

## Fix

| Device | Before | After | Reason |
|---|---|---|---|
| xr1, xr2 (a-node precharge) | l=1 | l=0.15 | about a seventh of the channel charge |
| xcp, xcm (input filter caps) | 12 x 12 um | 15 x 15 um | hold gp and gm under the faster a-node precharge; at 12 um they reached VDDL + 32 mV |
| xe1, xe2 (new drain dummies) | none | PMOS w=1.4 l=1, source and drain on di, gate on ckb | their channels form on the falling ckb, just before the tail, and take back about the charge the pair draws from the drains |
| xq0n (clock buffer) | w=1 | w=2 | drives the dummies' gates |
| xct (new tail cap) | none | MIM 7 x 7 um, 0.1 pF | holds the floating tail |
| xk1p, xk2p (keepers) | l=0.5 | l=0.15 | a third of the gate capacitance; the set devices still outdrive them five to nine times |
| cw3, cw4 (q, qb) | 5 fF | 10 fF | the rest of the set-edge coupling |

## Results

From the schematic. Comparator figures come from `signoff sim benches/blocks/blocks.toml comparator --corner CORNER`, start-up figures from `signoff sim signoff/zarwatt.toml startup --corner CORNER --samples 0`.

| Figure | ff_hot before | ff_hot after | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|---|---|
| max_v18_v, comparator (V) | 2.0704 | 2.0038 | 1.8759 | 1.8236 | 1.6905 | 1.6498 |
| max_v18_v, start-up (V) | 2.0688 | 2.0074 | 1.8666 | 1.8298 | 1.6641 | 1.6534 |
| trip_mv | -0.036 | -0.005 | 0.002 | 0.027 | 0.031 | 0.049 |
| gain | 5.760 | 5.760 | 7.927 | 7.927 | 10.909 | 10.909 |
| decide_ns | 4.150 | 4.027 | 5.025 | 4.865 | 7.596 | 7.153 |
| settle_ns | 325.9 | 339.7 | 350.0 | 358.7 | 365.3 | 368.7 |

The start-up bench's trim codes (29, 30, 31) and offsets before and after trim are unchanged. The larger filter caps slow the sense node's settling by 1 to 4 %.

## Still open

The row is still missed at ff_hot. What is left there is +24 mV on the winning a node during precharge: as the losing side rises, the winner's cross-coupled PMOS (w=4 l=0.5) turns off, and its channel charge reaches the node faster than the precharge device can return it. Shrinking that PMOS costs latch offset, and more a-node load costs decision time. Inverter feedthrough of a few mV on ck, ckb and comp remains at every corner. Because the spread starts at VDDL, at ff_hot the limit equals the supply, which leaves no margin.

Three attempts, all on the schematic, with max_v18_v from the comparator block bench:

| Attempt | Change | max_v18_v, ff_hot / tt / ss_cold | decide_ns, ff_hot / tt / ss_cold |
|---|---|---|---|
| 1 | drain dummies, a-node precharge at l=0.15, 17 um filter caps | 2.0349 / 1.8769 / 1.6939 | 4.31 / 5.16 / 7.71 |
| 2 | as 1, with a 0.2 pF tail cap, set devices at w=0.42, 15 fF on q and 10 fF on qb | 2.0024 / 1.8309 / 1.6513 | 5.03 / 5.95 / 8.79 |
| 3, kept | as in Fix | 2.0038 / 1.8236 / 1.6498 | 4.03 / 4.86 / 7.15 |

Attempt 2 was dropped because it decided 16 to 21 % slower.

## With the logic's own output cell

Once zw_sar ran in the start-up bench, cmp_clk came from the cell that the flow puts on every output port (clkdlybuf4s15_1, a transistor netlist on VDDL) instead of the deck's 5 ns source behind 500 Ohm. Its edges are faster, and max_v18_v on the start-up bench rose from 2.019 to 2.025 V at ff_hot and from 1.82 to 1.85 V at tt, both with the core extracted (the earlier figures from the last sign-off run with the search in the deck, the later from `signoff sim signoff/zarwatt.toml startup --corner CORNER --samples 0`). A sharp clock edge is what the latch needs to turn its precharge devices off before the tail conducts (see the clock buffer's comment in spice/zw_latch.spice), so the edge was kept and the row stays open.
