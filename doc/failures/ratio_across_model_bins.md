# Ratioed devices across the kit's model bins

The kit models nfet_g5v0d10v5 and pfet_g5v0d10v5 in bins of W (edges at 5, 7, 10, 15 and 20 um) and of L (edges at 2, 4, 8 and 20 um), each bin with its own parameters. Two places in the first cut of the folded squarer took a current ratio across a bin edge, and both showed up as systematic errors, not as mismatch.

## Input stage at 16 uA

The input stage first took Idc = 16 uA from bias units scaled to W = 19.2 um (PMOS) and W = 6.4 um (NMOS), one bin below the 24 um and 8 um units of zw_bias. The 2 Idc taken out of i1a by NMOS units then differed from the 2 Idc that came in through the PMOS chain by 0.28 uA at tt. The folded squarer passes such an error e only as Iin*e/(4 IB), but that term is linear in Ix and Iy, so it shows as nonlinearity: 2.76 % at tt (`signoff sim signoff/zarwatt.toml linearity --corner tt`, schematic), against 1.51 % with the old 20 uA units. Units kept in their reference's bin (W = 20 um and W = 8.89 um) left 0.12 uA at tt and 0.19 uA at ff_hot, which still gave 2.82 % at ff_hot, because the vbn and vbp lines themselves differ by 0.35 to 0.6 %.

Fix: i1a gives its 2 Idc back through a replica of the IX pin's own source and diode, so the current leaves through the lineage it came in by. The error on i1a fell to 0.03 uA at ff_hot (benches/blocks/input.sp), and the nonlinearity to 1.16 % at tt, 0.92 % at ss_cold and 1.63 % at ff_hot (linearity bench, schematic). With the replica, Idc can be any value, so it went to 15 uA to pay for the replica's branch.

## Loop IB source at four times the area

The PMOS source of IB into M5 first went from the bias unit (W = 24, L = 4 um) to W = 48, L = 8 um for four times the area. It gave 8 % less current than the unit, so the multiplier's gain moved and the function error at the four full-scale points rose from 0.3 % to 4.2 % at tt and 7.2 % at ss_cold (transfer bench, schematic). L = 7.9 um, just inside the unit's bin, gave the same, and so did two stacks of two units in series, whose upper devices see body effect.

Fix: the loops take IB from a line of their own in zw_core, a bias unit into a W = 12, L = 8 um PMOS diode that each loop copies with the same device. The line's own error is common to the four loops and leaves S1 - S2, and the long device has half the gm/I of a bias unit, so the term fell from 0.15 to 0.07 uA at ff_hot in the sensitivity budget. The function error is 1.2, 1.2 and 2.7 % at tt, ss_cold and ff_hot.
