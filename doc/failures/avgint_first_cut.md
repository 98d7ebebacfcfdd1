# Integrator amplifier first cut

Faults found while bringing up zw_avgint on its own benches (benches/avgstability.sp, benches/avgswing.sp).

| Failing case | Cause | Fix |
|---|---|---|
| 13 mV between the sum node and VMID at tt | the floating branch's PMOS source (W 2.4, a tenth of a unit) ran 1.21 uA against the 0.96 uA sink, and the input pair took up the difference | source at W 2, 1.04 uA |
| 54 deg of phase margin at zero input, tt | plain Miller capacitors from vint to both output gates leave a right-half-plane zero near the crossover | a res_high_po of about 50 kOhm in series with each capacitor; 69.5 deg at ff_hot, the worst corner |
| 1.4 uA from VDDA with en low | the control pair's gates floated near two thresholds on their idle diode stacks, so the pair conducted from a, held at VDDA, to b, held at VSS | both control gates pulled to their rails while off; 1 nA at ff_hot |
| vint at VMID - 0.75 V at tt in the first swing pattern | the pattern stepped the sum-node current by 45 uA (+22.5 to -22.5 uA), which no input can do in one edge, and the sum node's dip reached vint through Cint | the pattern now steps by 25 uA, a reference edge, as the loop does |

## Swing at ff_hot

With capacitors low the first cut's vint reached VMID - 0.76 V and VMID + 0.74 V at ff_hot, against the budget of VMID +- 0.7 V. The charge on Cint gives 0.675 V of that (22.5 uA for a cycle and a half into 50 pF). The rest appears at the reference edge that ends the run. While 22.5 uA flows, the sum node sits about 27 mV above VMID, because the first stage must supply the Miller capacitors' share of the ramp. When the edge reverses the current by 25 uA, the node falls to about 80 mV below VMID within 40 ns and settles over a few hundred nanoseconds. vint follows the sum node, since Cint cannot change its charge that fast. The dip is set by how fast the class-AB output can change its current by 25 uA, not by the loop's unity-gain frequency.

Three changes to the amplifier were tried against the design that was kept (swing bench at ff_hot, schematic, Cint already at 63 pF):

| Change | vint low / high (mV) | Phase margin at ff_hot |
|---|---|---|
| input pair W 10 to 40 (more gm at the same 1 uA) | -693 / +676 | 69.3 deg |
| the same, Miller capacitors 16 to 14 um | -698 / +684 | 61.8 deg |
| the same, zero resistors 50 to 25 kOhm | -701 / +682 | 61.9 deg |
| input pair at W 10, kept | -688 / +671 | 72.1 deg |

None of them moved the dip, and the smaller capacitor and resistor cost margin. By estimate only more output current would help: the output device's gate must move by the logarithm of its current ratio, so a quarter less dip needs about twice the output stage's 3.4 uA, which the power budget does not allow.

Fix: Cint from 56 to 63 pF at tt (squares of 44.3 um instead of 41.8 um, 56 pF with capacitors low). The charge part falls to 0.60 V at ff_hot and vint stays within the budget with 12 mV to spare. The footprint grows from about 14,000 to 15,700 um2. A bench or model that takes Cint must take 63 pF.

## Results

Schematic, `signoff sim signoff/zarwatt.toml avgswing --corner C` and `avgstability --corner C`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vint, pattern cases, low / high (mV from VMID) | -612 / +584 | -549 / +511 | -688 / +671 |
| sum node, worst excursion within full scale (mV) | 102 | 96 | 119 |
| step at zero input, Iref T / Cint (mV) | 198 | 176 | 223 |
| phase margin, worst of zero and +-22.5 uA (deg) | 76.8 | 84.9 | 72.1 |
| unity gain at zero input (MHz) | 2.49 | 2.75 | 2.31 |
| DC gain, least at vint = VMID, VMID +- 0.7 V (dB) | 89.1 | 90.0 | 86.7 |
| gain at vint = VMID +- 0.8 V with 22.5 uA through Cint (dB) | 83.5 | 84.3 | 81.9 |
| quiescent current (uA) | 7.46 | 7.05 | 8.16 |
| overload: vint's extreme (mV from VMID) | -1480 | -1510 | -1684 |
| overload: sum node's largest excursion (mV) | 102 | 138 | 119 |
| overload: cycles back within one step of the normal range | 5 | 7 | 5 |

The phase margin is least at zero current through Cint at every corner, where the class-AB output has the least transconductance. The overload figures come from a burst of 20 uA for 10 cycles with the loop closed through the preamp and latch; at ss_cold vint reaches the ground rail before the burst ends.
