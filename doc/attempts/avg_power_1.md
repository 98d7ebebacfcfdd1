# avg_power, attempt 1

Change: zw_avgref's PMOS output stops while d is high instead of running into VMID (the gate of xtm on VDDA), as in the reference's first cut.

Figure: 1.997 mW at tt by estimate: the whole circuit's 2.036 mW (average bench, tt, the unchanged circuit) less 3.3 V times the change of VDDA current on the averaging block bench at +10 uA, -11.70 uA. On the same block bench the offset reads 62.5 nA (avg_offset, at most 50 nA) and the linearity 0.241 % (avg_linearity, at most 0.1 %): each PMOS turn-on pulls its drain and cascode back from VDDA out of the sum node, as the failure note Averaging reference first cut found. Dropped.

Run: `signoff sim signoff/zarwatt.toml avgblock --corner tt --samples 0` on a copy with the change and i(vdda) saved, schematic.
