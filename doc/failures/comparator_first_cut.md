# Comparator first cut

Faults found while bringing up the preamp and the StrongARM latch on their own bench (benches/blocks/comparator.sp).

| Failing case | Cause | Fix |
|---|---|---|
| wrong decisions for inputs up to 30 mV, and by 0.7 mV at ff_hot | default ngspice time-step tolerances on the regenerative nodes | the bench sets `trtol=1 reltol=1e-4`, which agrees with a 0.02 ns fixed step |
| shared vcn line pulled down 0.5 V at each enable, outputs kicked to 2.0 V | the enable switched the tail cascode gates | a series tail switch gated by en |
| 57 uA from VDDL at start | the output latch started metastable | the benches start it from a known state (`.ic`) |
| 7 mV of hysteresis | gates straight on the StrongARM outputs loaded them by state | inverter buffers between the StrongARM and the output latch |
| inner stack nodes of the output latch at -0.24 V | NAND stacks coupled by the set pulses | a ratioed set-reset latch |
| 0.9 mV systematic offset | kickback through unequal source impedances (50 kOhm sense, VMID buffer) | an RC filter at the latch inputs |
| latch offset sigma roughly doubled | precharge devices fought the input pair on the 5 ns clock edge | an internal clock buffer |
| gates 0.5 V and drains 0.8 V above VDDL | fast edges on the large input pair | weak tail and precharge, drain capacitors, a larger input filter |
| outputs kicked 0.25 V above VDDL at each precharge while off | outputs held at VDDL through the loads | loads cut from VDDL and outputs held at VSS while off |
| gain 0.9 at VDDA 3.6 V with VDDL 1.62 V | the pair's bulk on its source pushed it into triode | pair bulk at VSS, loads of 40 kOhm |

Still open: the latch's inner nodes overshoot VDDL by 0.09 V at its clock edges at ff_hot (2.07 V on a 1.8 V device), listed against the project's row v18_rating, and the sense node settles in 330 to 380 ns through 50 kOhm and the preamp's 1.3 to 1.8 pF, against 100 ns planned.
