# Integrator amplifier first cut

Faults found while bringing up zw_avgint on its own benches (benches/avgstability.sp, benches/avgswing.sp).

| Failing case | Cause | Fix |
|---|---|---|
| 13 mV between the sum node and VMID at tt | the floating branch's PMOS source (W 2.4, a tenth of a unit) ran 1.21 uA against the 0.96 uA sink, and the input pair took up the difference | source at W 2, 1.04 uA |
| 54 deg of phase margin at zero input, tt | plain Miller capacitors from vint to both output gates leave a right-half-plane zero near the crossover | a res_high_po of about 50 kOhm in series with each capacitor; 69.5 deg at ff_hot, the worst corner |
| 1.4 uA from VDDA with en low | the control pair's gates floated near two thresholds on their idle diode stacks, so the pair conducted from a, held at VDDA, to b, held at VSS | both control gates pulled to their rails while off; 1 nA at ff_hot |
| vint at VMID - 0.75 V at tt in the first swing pattern | the pattern stepped the sum-node current by 45 uA (+22.5 to -22.5 uA), which no input can do in one edge, and the sum node's dip reached vint through Cint | the pattern now steps by 25 uA, a reference edge, as the loop does |

Still open: at ff_hot, with capacitors low, vint reaches VMID - 0.76 V and VMID + 0.73 V. The charge on Cint accounts for 0.675 V of that; the rest is the sum node's dip of about 0.1 V at each 25 uA reference edge with 10 ns edges, which reaches vint through Cint. The amplifier stays linear there (its range at 3.6 V is about VMID +- 1.6 V).
