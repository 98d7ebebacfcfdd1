# Comparator stress in averaging mode

In averaging mode the preamplifier ran on its half-unit tail (5 uA) with the calibration loads, and every decision is a large one (vint 300 mV from VMID). The widest spread among the latch's nets reached 2.14 V at tt, 1.87 V at ss_cold and 2.41 V at ff_hot (benches/blocks/comparator.sp, schematic, figure max_v18_avg_v), against 1.82, 1.65 and 2.00 V in calibration.

## Cause

Three things added up.

| Cause | Effect |
|---|---|
| 2.5 uA a side in 40 kOhm leaves the outputs 0.1 V below VDDL instead of 0.4 V | in a decision one output sits at VDDL, and the latch's precharge kicks its input above the rail |
| with any shared resistor between VDDL and the loads, the outputs' common-mode impedance rises (20 kOhm in calibration) | the latch's common-mode kickback at each precharge reached its inputs 0.1 V above VDDL at ff_hot |
| the bench stepped vint by 0.6 V in 5 ns | the step coupled through the pair's gate-drain capacitance onto one output and put the latch's input 70 mV above VDDL at ff_hot; the integrator's vint moves at 0.45 V/us at most, and 2.5 V/us in the sum node's dip at a reference edge |

## Fix

In averaging mode the loads return to VDDL through a shared 140 kOhm (seven res_high_po of W 1, L 60) and their own switch, decoupled to VDDL by a 0.8 pF MIM. The calibration switch now takes calb instead of the enable, so it is open in averaging mode. The whole tail crosses the shared segment, so the outputs sit about 0.4 V below VDDL as in calibration. The tail is a quarter unit (2.5 uA), so the outputs stay at least 0.35 V below VDDL however far the pair is steered. The preamp's gain in averaging mode is about 1.5, which decides 5 mV of vint.

The bench's vint now ramps 0.6 V in 200 ns (3 V/us), faster than any move of the integrator.

The shared segment was tried at three values (schematic, comparator bench with ramps):

| Shared segment | out_cm_avg_v tt / ff_hot (V) | max_v18_avg_v tt / ff_hot (V) |
|---|---|---|
| 120 kOhm | 1.472 / 1.674 | 1.8221 / 2.0105 |
| 140 kOhm, kept | 1.428 / 1.632 | 1.8238 / 2.0042 |
| 160 kOhm | 1.383 / 1.590 | 1.8267 / 2.0049 |

The spread that is left comes from the latch's own a-node overshoot at precharge (the failure note Latch overshoot), slightly larger after a hard decision. It depends on the output common mode in no simple way.

## Results

Schematic, `signoff sim benches/blocks/blocks.toml comparator --corner C`. Calibration figures are those of the same bench before the change, to within 0.2 mV on max_v18_v.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| out_cm_v, calibration (V) | 1.390 | 1.169 | 1.611 |
| out_cm_avg_v, averaging (V) | 1.428 | 1.227 | 1.632 |
| max_v18_v, calibration (V) | 1.8236 | 1.6498 | 2.0038 |
| max_v18_avg_v, averaging (V) | 1.8238 | 1.6495 | 2.0042 |
| max_v18_avg_v, old preamp with the ramps (V) | 2.0649 | not run | 2.3291 |
| avg_decide_ns | 5.04 | 7.08 | 4.36 |
| avg_errors | 0 | 0 | 0 |
| preamp_avg_ua | 2.24 | 2.14 | 2.33 |

At the crossings of the block benches (cross_hi: tt, VDDA 3.6 V, VDDL 1.62 V; cross_lo: tt, VDDA 3.0 V, VDDL 1.98 V) the spread in averaging mode is 1.6450 and 2.0051 V against 1.6453 and 2.0047 V in calibration, where the old preamp gave 1.8333 and 2.2978 V with the same ramps. Every decision came out right at every corner and crossing.

Still open: in averaging mode the output common mode sits 21 to 58 mV above calibration's, and the spread exceeds calibration's by 0.3 mV at tt and at ff_hot (it is 0.2 mV lower at ss_cold). With the old 5 ns steps the new preamp still puts the latch's input about 70 mV above VDDL at ff_hot.
