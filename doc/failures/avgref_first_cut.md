# Averaging reference first cut

Six faults were met while bringing up zw_avgref on its block benches (benches/blocks/avgref.sp, avgref_dc.sp and the sensitivity budget `make avgref-budget`, schematic). The first four were found on the block bench alone, the last two by the budget and by the edge charge, and all six are fixed.

| Failing case | Cause | Fix |
|---|---|---|
| Iref 13.25 uA at tt, 6 % high | each copy's switch sat below a short cascode (W=10 L=1), which held the copy's drain at 0.38 V against 0.26 V on the IBIAS diode; at that drain voltage the diode is close to triode and a copy moves about 1 % for each millivolt | each copy under its own cascode at the diode cascode's density (W=10 L=4), switches above the cascodes; the gain error is now 0.04 to 0.24 % |
| up 0.27 % above down in both chop states, so chopping could not remove it | the feed paths had one switch and the sink paths two, and the drop reached the copies' drains | two switches in every path (and then the switches above the cascodes) |
| 99 fC into sum for each pair of d edges at tt | with the switches above the cascodes an idle device's drain runs to its rail; the PMOS cascode (W=30 L=4) brought back about 0.1 pC on each turn-on | PMOS cascodes W=8 L=1: -30 fC at tt and ss_cold, -34 fC at ff_hot |
| -30 to -34 fC for each pair of d edges, about 15 nA near zero input and a bow of about 0.1 % FS | each idle copy's drain and its cascode's gate charge were restored from sum on turn-on | see below: the idle side runs into VMID |
| 3 sigma of Iref against the IBIAS pin current 2.1 to 3.0 % by sensitivities, 1.28 % worst in 10 samples at ss_cold | the IBIAS diode (W=8 L=4) dominates, and chopping cannot reach it because every copy shares it | see below: the diode and the copies as stacks of bias units; 0.89 % at ss_cold is still above the 0.8 % that the plan gives Iref |

## The idle side runs into VMID

The source and the sink now never stop. In each chop state the PMOS output and the NMOS sink each have two paths behind their cascodes, one to sum and one to VMID, and d picks which of the two goes to sum. Every node of the block then keeps its voltage whatever d does, within the few millivolts between sum and VMID, and a d edge only hands the current from one path to the other. The gates of the two paths of a side are mirror images, driven from d and db, so the break between them is the same at both edges and the charge of a pair of edges cancels. With no node moving, the PMOS cascodes went back to the mirror's density (W=30 L=4), which halved the up and down asymmetry left after chopping at ss_cold and cut it by a quarter at ff_hot.

On the block bench a pair of d edges now leaves -1.0, -3.6 and -2.4 fC at tt, ss_cold and ff_hot, against -30 to -34 fC before (`signoff sim benches/blocks/blocks.toml avgref --corner tt,ss_cold,ff_hot`). A single edge still shows about 52 fC, which is the 4 ns from the bench's d edge to the reference's switching and returns at the next edge.

The reference draws 25.0 uA from VDDA whatever d is (25.04, 25.01 and 25.07 uA at tt, ss_cold and ff_hot): 12.5 uA in the feed and 12.5 uA in the PMOS output. The first cut drew 12.5 uA plus 12.5 uA for each cycle with d low, 18.8 uA at zero input and 23.75 uA at -10 uA, so the cost at the worst input is about 1.3 uA. The idle sink's current comes out of VMID, and VMID takes up to 12.5 uA either way, as much as the run load returns to it in run mode.

## Stacks of bias units

At a fixed current and overdrive the current mismatch of a mirror falls with L at the same W/L, and more width at the same current does not help in strong inversion. The IBIAS diode is therefore four parallel stacks of four W=8 L=4 units (the W/L of one unit at 16 times its area), and each NMOS copy of zw_avgref is five such stacks, so the ratio of 5/4 holds by construction. Units of the same size keep every device in the unit's model bin.

A stack of units does not carry what one unit carries at the same gate voltage. With every bulk at VSS the upper units see body effect and a unit copy of vbn ran 9.5 % high at tt; with every bulk on its own source the stack is 6.5 % too strong. With the top unit of each stack in deep n-well and its bulk on its source, and the three lower units' bulks at VSS, a unit copy of vbn carries within 1 % of 10 uA:

| Corner | Unit copy of vbn against 10 uA |
|---|---|
| tt | -0.35 % |
| ss_cold | +0.32 % |
| ff_hot | -0.91 % |

The multiplier's gain moves by the same amount. The transfer bench at tt gives a function error of 2.71 % against 2.19 % with the single-unit diode (`signoff sim signoff/zarwatt.toml transfer --corner tt`, schematic), with the trim code unchanged at 31.

By the sensitivity budget the 3 sigma of Iref against the IBIAS pin current is now 0.73 % at tt, 0.89 % at ss_cold and 0.62 % at ff_hot. The diode's units give 0.23 % of sigma at ss_cold, the copies' units 0.14 %, the diode's cascode (W=8 L=4) 0.11 % and the copies' cascodes 0.07 %. Ten samples at ss_cold (`signoff sim benches/blocks/blocks.toml avgref_dc --corner ss_cold --samples 10`) gave a gain error from -0.80 to +0.47 %, a sigma of 0.37 %.

The ss_cold figure is still above the 0.8 % that the plan gives Iref. Stacks of eight units (an 8 by 8 diode and 8 by 10 copies) would take the units' terms down by about half, to roughly 0.55 % at ss_cold by the same budget, for four times the gate area (about 7,200 um2 against 1,800 um2). The best stack of eight found, with the top two units on their own sources, puts a unit copy of vbn at +0.43, +1.23 and -0.19 % at tt, ss_cold and ff_hot, a wider spread than the stack of four. Cascodes built as stacks do not help, since they lift the diode's drain by 7 to 16 mV against the unit copies' and move the unit copies by up to 2 %.
