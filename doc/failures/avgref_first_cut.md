# Averaging reference first cut

Four faults were met while bringing up zw_avgref on its block bench (benches/blocks/avgref.sp, schematic, `signoff sim benches/blocks/blocks.toml avgref --corner tt,ss_cold,ff_hot`). The last one is still open.

| Failing case | Cause | Fix |
|---|---|---|
| Iref 13.25 uA at tt, 6 % high | each copy's switch sat below a short cascode (W=10 L=1), which held the copy's drain at 0.38 V against 0.26 V on the IBIAS diode; at that drain voltage the diode is close to triode and a copy moves about 1 % for each millivolt | each copy under its own cascode at the diode cascode's density (W=10 L=4), switches above the cascodes; the gain error is now 0.04 to 0.24 % |
| up 0.27 % above down in both chop states, so chopping could not remove it | the feed paths had one switch and the sink paths two, and the drop reached the copies' drains | two switches in every path (and then the switches above the cascodes) |
| 99 fC into sum for each pair of d edges at tt | with the switches above the cascodes an idle device's drain runs to its rail; the PMOS cascode (W=30 L=4) brought back about 0.1 pC on each turn-on | PMOS cascodes W=8 L=1: -30 fC at tt and ss_cold, -34 fC at ff_hot |
| -30 to -34 fC for each pair of d edges, open | the NMOS side now dominates: each idle copy's drain and its cascode's gate charge are restored from sum on turn-on; at 0.5 MHz of pairs near zero input this is about 15 nA, and it falls towards full scale, so it bends the averaged transfer by about 0.1 % FS | not fixed: steering the idle current to a dump keeps every node still but costs 6 to 12 uA of VDDA, over the 35 uA that the averaging blocks share |
