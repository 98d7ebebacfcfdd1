# Comparator stress in averaging mode

In averaging mode the preamplifier runs on its half-unit tail (5 uA) and every decision is a large one (vint 300 mV from VMID). The widest spread among the latch's nets reached 2.14 V at tt, 1.87 V at ss_cold and 2.41 V at ff_hot (benches/blocks/comparator.sp, schematic, figure max_v18_avg_v), against 1.82, 1.65 and 2.00 V in calibration.

The cause is the preamplifier's output common mode: 2.5 uA a side in 40 kOhm leaves the outputs 0.1 V below VDDL instead of 0.4 V, so one output sits at VDDL during a large decision and the latch's inputs and inner nodes are kicked above the rail. Not fixed yet. Two candidates, neither tried: a second load segment switched in with avg so that the output common mode matches calibration, or a full bias unit (10 uA) as the averaging tail, which costs 5 uA of VDDL.
