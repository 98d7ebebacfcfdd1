# zarwatt

zarwatt is a four-quadrant current-mode multiplier for SKY130 that gives Iout = Ix*Iy/IB for Ix and Iy of either sign up to 10 uA, with IB = 10 uA. It forms the instantaneous power of a bidirectional load-switch and charger channel, so it nulls its own output offset at start-up with a 6-bit trim DAC, a comparator and a successive-approximation search.

The multiplier uses (Ix+Iy)^2 - (Ix-Iy)^2 = 4 Ix Iy. Each square comes from a pair of NMOS/PMOS dual-translinear loops, the technique of "Design of a high-linear, high-precision analog multiplier, free from body effect" (Sections 2 and 3.3). Every loop device has its bulk tied to its own source, so the threshold terms cancel around the loop with no body effect. The two loops of a squarer are fed +Iin and -Iin, which cancels the drift of Kp/Kn over temperature and every odd-order loop error.

Each loop hands the subtractor the sum of its two signal-device currents, IP + IN, from one copy of M12 and one copy of M10. The M10 copy is a PMOS from the loop's node S with its gate on the injection node, folded down into an NMOS diode sized like M12, because S sits above VMID at the fast hot corner. The sum holds no term linear in the injected current, so a DC error e of the input stage reaches the output only as e^2/(8 IB) at zero input, and the offset before trim is set by the loops, their copies and the subtractor mirror.

## Block diagram

```
 IBIAS --[zw_bias]-- vbn vcn vbp vcp to every block
 IX, IY --[zw_input]-- +-(Ix+Iy) --[zw_core: squarer 1 (two zw_loop)]--+
                      +-(Ix-Iy) --[         squarer 2 (two zw_loop)]--+--[zw_subtract, S1-S2]-- ocore
              each zw_loop gives IP + IN: an M12 copy and an M10 copy folded into an NMOS diode
 trim[5:0], half --[zw_lshift x7]--[zw_trimdac, (code-31.5) x 40 nA]------------------------------ ocore
 cal --[zw_lshift]--[zw_steer]-- ocore to IOUT (run) or to sense, 50 kOhm to VMID (calibration)
 sense, VMID --[zw_preamp, loads to VDDL]--[zw_latch, StrongARM]-- comp
 CLK, RST_N --[zw_sar, not built yet]-- trim, cal, half, cmp_clk, DONE
```

zw_analog (spice/zw_analog.spice) holds every analog block and takes trim[5:0], cal, half and cmp_clk as ports, so the benches drive the trim code themselves until the start-up logic exists.

| Port | Kind | Range |
|---|---|---|
| VDDA | supply | 3.0 to 3.6 V |
| VDDL | supply | 1.62 to 1.98 V |
| VSS | ground | 0 V |
| IBIAS | current in | 10 uA sunk |
| IX, IY | current in | -10 to +10 uA, positive into the pin |
| VMID | voltage in | VDDA/2 from outside |
| IOUT | current out | -10 to +10 uA into 2 kOhm and 1 pF to VMID |
| trim0 to trim5, cal, half, cmp_clk | logic in | VDDL levels |
| comp | logic out | VDDL level, high when sense is above VMID |

## Results

Every figure below comes from one whole run of `signoff run signoff/zarwatt.toml`, as CI runs it. The core (zw_core: both squarers and the subtractor) is drawn and simulated as extracted from its layout, with capacitance; every other block is its schematic, with junction areas and estimated wire loads. signoff's table calls such a mixed netlist "schematic". The corner runs are without mismatch; the offset rows take 10 fixed-seed mismatch samples at each corner. The corners are tt (3.3 V, VDDL 1.8 V, 27 C), ss_cold (3.0 V, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (3.6 V, 1.98 V, 105 C, low). The transfer, linearity and start-up benches trim the part first; the first two take the code that best nulls the offset they read at zero input, the start-up bench runs the six-bit search on the comparator.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function, error at the four full-scale points | at most 10 % | 1.03 % | 4.14 % | 1.91 % | transfer |
| nonlinearity | at most 2.5 % | 1.16 % | 0.91 % | 1.61 % | linearity |
| resolution, 2 uA step at Ix = 10 uA | at most 25 % | 0.73 % | 2.78 % | 3.75 % | step |
| offset after calibration, worst of 10 samples | at most 150 nA | 43 nA | 48 nA | 50 nA | startup |
| offset before trim, 10 samples | reported | 2 to 360 nA | 2 to 406 nA | 1 to 323 nA | startup |
| noise, 1 kHz to 1 MHz | at most 25 nA rms | 6.5 nA | 6.3 nA | 6.7 nA | noise |
| bandwidth, Iy to the load at Ix = 10 uA | at least 5 MHz | 6.65 MHz | 6.60 MHz | 6.76 MHz | ac |
| power, both rails, worst input | at most 2.0 mW | 1.88 mW | | | power |
| headroom margin | at least 0 mV | 1085 mV | 566 mV | 1657 mV | headroom |
| stability, worst loop and input | at least 45 deg | 63.1 deg | 68.9 deg | 57.0 deg | stability |
| calibration time | at most 12 us | not measured: no start-up logic yet | | | startup |
| 1.8 V device stress (the project's row v18_rating) | at most 1.98 V | 1.82 V | 1.65 V | 2.02 V | startup |

The offset before trim was also run with 30 samples at tt and ss_cold (`make offset-samples`, outside CI, schematic core): sigma 0.27 and 0.30 uA, worst sample 0.61 and 0.66 uA, against the 1.26 uA trim range. The sensitivity budget of the schematic gives 0.24, 0.28 and 0.22 uA at tt, ss_cold and ff_hot (the plan review, section Offset budget from sensitivities).

The latch's inner nodes overshoot VDDL at its clock edges, and at ff_hot, where the limit equals VDDL, that fails the project's row v18_rating after three recorded attempts. It is listed, as are the start-up logic and the model; signoff/pending gives each open item with its reason, and CI prints it. The crossings of the specification's ranges (the note Crossing corners) were run once outside CI, the whole-circuit benches with the drawn core extracted and the block benches on the schematic; they miss only that row, at the three crossings with VDDL at 1.98 V.

The drawn core signs off on its own in `signoff run signoff/zw_core.toml`: DRC clean in KLayout's deck and Magic's full rules, LVS match, 83,193 um2. Its four loops sit as a common-centroid quad, each squarer's two loops on a diagonal, the NMOS halves of all four in one deep n-well band, each loop's M8, M10 and M10 copy in an n-well tied to its own S, and every matched row closed by dummies.

![The drawn core](doc/zw_core_layout.png)

The transfer curve below comes from the linearity bench at tt (`make`).

![Four-quadrant transfer at tt](doc/transfer.png)

The start-up logic zw_sar (rtl/zw_sar.sv) has a self-checking bench and a reset test in Icarus Verilog, which signoff runs as the bench logic (`make logic` runs the same outside signoff). The bench surrounds the RTL with a behavioural trim DAC and comparator, (code - 31.5) x 40 nA with the half-LSB cell at -20 nA, and runs 491 calibrations from a fixed seed: offsets across and beyond the trim range, both ends, releases at any phase of the clock, a comparator that answers up to 490 ns late, a reset held for 100 us and resets at random points of the search. Each calibration is held cycle by cycle to the sequence of the architecture's section Calibration (code 100000 in reset, cal and half over the settling cycle and six decisions, six cmp_clk pulses in the second halves of those cycles, done on the 11th rising edge and within 12 us of release), and its final code to the ideal search, the residual to 20 nA about the comparator offset, and saturated to codes 0 and 63. The reset test applies reset with the clock undriven, stopped low, stopped high and running, and in mid-search, and counts the output bits that are ever unknown.

| Test | Figure | Limit | Result |
|---|---|---|---|
| self-checking bench | failures | 0 | 0 |
| reset test | unknown outputs | 0 | 0 |

These two results come from `signoff sim signoff/zarwatt.toml logic --corner tt`, not from a whole run.

Two faults are planted in copies of the project, and signoff must catch each: a slip in the input stage (a copy's cascode gate on the wrong bias line, tests/faults/input_cascode_gate.patch), which the function row catches at every corner, and a slip in the core's layout (each loop's PMOS well tied to VDDA, tests/faults/loop_well_on_vdda.patch), which LVS catches.

A third fault is a slip in the start-up logic: the search keeps the trial bit when comp is high, the wrong polarity (tests/faults/sar_comp_polarity.patch), which the row logic_bench catches.


## Model

The Python model of errors and noise (model/, described in doc/model.md) takes its parameters from block simulations at the corner: each loop's transfer curve through the subtractor, the input stage's copy gains, the trim DAC's steps, the comparator's threshold and the output noise density. Its bench, model, also simulates the whole circuit on the linearity bench's grid and prints the difference of the two nonlinearities. One run at each corner (`signoff sim signoff/zarwatt.toml model --corner CORNER`, core extracted):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model_agreement, model against the whole circuit | at most 0.5 pp at tt | 0.008 pp (1.152 % and 1.160 %) | 0.016 pp | 0.018 pp |
| thd, Ix = 10 uA, Iy 20 uA p-p, model (stretch) | at most 1 % | 0.44 % | 0.30 % | 0.57 % |

| Command | What it does |
|---|---|
| `make thd-sweep` | the model bench at tt, THD against amplitude (doc/model_thd.png) and the grid against the whole circuit (doc/model_grid.png); outside CI |
| `make cal-stats` | the bench model_calibration at the three corners and 10,000 offset draws a corner through the start-up search (doc/model_calibration.png); outside CI |

## Tools

The project needs ngspice 45, Magic with the sky130A kit under PDK_ROOT (the layout), KLayout (the layout picture), Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off tool, which judges every row of the specification over corners and mismatch. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | the drawn core's GDS, the whole circuit's transfer on the 11 x 11 grid and the trim search at tt, and doc/transfer.png |
| `make layout` | build/layout/zw_core.gds from layout/zw_core.tcl |
| `make layout-png` | doc/zw_core_layout.png, by KLayout in batch |
| `make test` | the layout, the measurement tests, then `signoff run` on signoff/zarwatt.toml and signoff/zw_core.toml, then the pending list; this is CI (.ci/run), about 9 minutes on 8 cores |
| `make offset-samples` | the start-up bench with 30 mismatch samples at tt and ss_cold, and the mean, sigma and worst of the offset before trim; outside CI |
| `make logic` | the logic bench: the self-checking bench and the reset test of zw_sar in Icarus, about 1 s |
| `make review` | the plan review's figures of one loop and the pair at each corner (benches/review.sp) |
| `make crossings` | the crossing corners, run once outside CI (benches/crossings.toml), recorded in the note Crossing corners; about 16 minutes on two processes, builds the layout first |

## Start-up logic through the flow

zw_sar goes through ORFS's stock flow on sky130hd (flow/config.mk, flow/zw_sar.sdc), timed at the kit's slow Liberty (ss, 1.60 V, -40 C) and fast Liberty (ff, 1.95 V, -40 C) with a 5 % derate on cells and nets, early and late. It needs ORFS under FLOW_HOME, with OpenROAD, Yosys and KLayout on the PATH, and Icarus Verilog 13. No file of the kit matches VDDL exactly: 1.60 V lies below its 1.62 V minimum, and 1.95 V is the kit's highest. The clock is 1 MHz. comp is constrained from the falling edge that fires the comparator, with 300 ns for its decision; trim, cal, half, done and saturated must stand 50 ns after the rising edge, and cmp_clk's enable 20 ns before the falling edge. rst_n is asynchronous into the two-flop synchroniser, bounded to 20 ns with no hold check.

`sh flow/run.sh` runs the flow afresh under build/flow and prints the worst setup and hold slack over both corners, from the final session's report of each corner (checked against the flow's own worst-slack metrics), and the detailed router's violations; it is the bench flow in signoff/zarwatt.toml. One run of `signoff sim signoff/zarwatt.toml flow` took 71 s of wall time and 90 s of CPU, with two threads:

| Row | Limit | Figure | Corner |
|---|---|---|---|
| setup_slack | at least 0 ns | 16.629 ns | slow |
| hold_slack | at least 0 ns | 0.108 ns | fast |
| routing | at most 0 | 0 | |

The routed netlist (6_final.v, which the flow writes without physical-only cells) is compiled with the kit's functional models for ngspice's d_cosim, behind a wrapper with one input vector {comp, rst_n, clk} and one output vector {saturated, done, cmp_clk, half, cal, trim[5:0]} (benches/zw_sar_cosim.sv). In a d_cosim instance the bits are listed from the highest.

| Command | What it does |
|---|---|
| `make flow` | the flow, afresh, and its three figures |
| `make sar` | build/sar/zw_sar.vvp from the routed netlist; runs the flow first if the RTL or the flow's files changed |
| `make sar-rtl` | build/sar/zw_sar_rtl.vvp, the same wrapper on the RTL |
| `make sar-lockstep` | 4000 cycles of the RTL against the routed netlist in one Icarus run, random comp and resets at random times, fixed seed; prints the mismatch count and fails unless it is 0; outside CI |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| layout/ | the Magic script that draws zw_core from the kit's device generators |
| benches/ | the plain ngspice decks that signoff runs, their shared fixture, the measurement module and the offset budget script; benches/blocks/ holds the block benches used while designing, with their own configuration (`signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`) |
| benches/logic/ | the self-checking bench and the reset test of the start-up logic, run by benches/run_logic.py |
| model/ | the Python model of errors and noise, its bench (model/bench.py) and the long records (model/records.py) |
| signoff/ | the configurations (the whole circuit, and the drawn core on its own), the locked limits and the pending list |
| flow/ | the ORFS configuration, SDC and run script of zw_sar, and the parser of its figures |
| doc/ | the plan review, a note on each design failure met, plots |
| tests/ | tests of the measurement scripts; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
