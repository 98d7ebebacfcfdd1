# zarwatt

zarwatt is a four-quadrant current-mode multiplier for SKY130 that gives Iout = Ix*Iy/IB for Ix and Iy of either sign up to 10 uA, with IB = 10 uA. It forms the instantaneous power of a bidirectional load-switch and charger channel, so it nulls its own output offset at start-up with a 6-bit trim DAC, a comparator and a successive-approximation search. In averaging mode (MODE high) it integrates the product current on a capacitor, balances it cycle by cycle against a reference of 1.25 IB, and reports the signed average power of each window on AVG[15:0], with no charge lost between windows.

The multiplier uses (Ix+Iy)^2 - (Ix-Iy)^2 = 4 Ix Iy. Each square comes from a pair of NMOS/PMOS dual-translinear loops, the technique of "Design of a high-linear, high-precision analog multiplier, free from body effect" (Sections 2 and 3.3). Every device of the translinear loop has its bulk tied to its own source, so the threshold terms cancel around the loop with no body effect. The two loops of a squarer are fed +Iin and -Iin, which cancels, as far as the two loops match, the drift of Kp/Kn over temperature and every odd-order loop error.

Each loop hands the subtractor the sum of its two signal-device currents, IP + IN, from one copy of M12 and one copy of M10. The M10 copy is a PMOS from the loop's node S with its gate on the injection node, folded down into an NMOS diode sized like M12, because S sits above VMID at the fast hot corner. The sum holds no term linear in the injected current while the M12 and M10 copies match, so a DC error e of the input stage reaches the output only as e^2/(8 IB) at zero input, and the offset before trim is set by the loops, their copies and the subtractor mirror.

## Block diagram

```
 IBIAS --[zw_bias]-- vbn vcn vbp vcp to every block
 IX, IY --[zw_input]-- +-(Ix+Iy) --[zw_core: squarer 1 (two zw_loop)]--+
                      +-(Ix-Iy) --[         squarer 2 (two zw_loop)]--+--[zw_subtract, S1-S2]-- ocore
              each zw_loop gives IP + IN: an M12 copy and an M10 copy folded into an NMOS diode
 trim[5:0], half --[zw_lshift x7]--[zw_trimdac, (code-31.5) x 40 nA]------------------------------ ocore
 cal, avg --[zw_lshift]--[zw_steer]-- ocore to IOUT (run), to sense, 50 kOhm to VMID (calibration), or to sum (averaging)
 sum --[zw_avgint: amplifier holding sum at VMID, Cint from sum to vint]-- vint
 d, chop --[zw_lshift]--[zw_avgref: 12.5 uA into sum (d low) or out of it (d high)]-- sum
 sense or vint, VMID --[zw_preamp with input selector, loads to VDDL]--[zw_latch, StrongARM]-- comp
 CLK, RST_N, MODE, WIN[1:0], comp --[zw_logic: zw_sar + zw_avg]-- trim[5:0], cal, half, cmp_clk, avg, hold, d, chop,
                                                          DONE, SATURATED, AVG[15:0], VALID, OVER
```

zw_analog (spice/zw_analog.spice) holds every analog block and takes trim[5:0], cal, half and cmp_clk as ports, so that the DC, AC and noise benches set the trim code themselves. zarwatt (spice/zarwatt.spice) is zw_analog with its logic zw_logic (rtl/zw_logic.sv: the start-up search zw_sar and the averager zw_avg), which ngspice runs through d_cosim as the routed netlist from the kit's stock OpenROAD flow, each output through the flow's own output cell as a transistor netlist on VDDL.

| Port | Kind | Range |
|---|---|---|
| VDDA | supply | 3.0 to 3.6 V |
| VDDL | supply | 1.62 to 1.98 V |
| VSS | ground | 0 V |
| IBIAS | current in | 10 uA sunk |
| IX, IY | current in | -10 to +10 uA, positive into the pin |
| VMID | voltage in | VDDA/2 from outside |
| IOUT | current out | -10 to +10 uA into 2 kOhm and 1 pF to VMID |
| CLK | logic in | VDDL levels, 1 MHz |
| RST_N | logic in | VDDL levels; low holds reset, the rising edge starts calibration |
| DONE | logic out | VDDL levels; high once the code is final and the output is back on IOUT |
| SATURATED | logic out | VDDL levels; high with DONE when the search ended at code 0 or 63 |
| MODE | logic in | VDDL levels; low instantaneous (IOUT), high averaging |
| WIN[1:0] | logic in | VDDL levels; window of 2^(8+2 WIN) cycles, 256 to 16384 |
| AVG[15:0] | logic out | VDDL levels; two's complement, +16384 is +Iref = 12.5 uA whatever WIN |
| VALID | logic out | VDDL levels; high for one cycle when AVG takes a new window |
| OVER | logic out | VDDL levels; with VALID, the window held a run of one d value over 32 cycles or reached an end stop |

The [datasheet](doc/datasheet.md) gives the pins, operating conditions, calibration sequence, every row with its minimum, typical and maximum, and the main curves.

## Results

Every figure below comes from one whole run of `signoff run signoff/zarwatt.toml` as CI makes it (`.ci/run` on a clean clone of commit 7e1778f, which differs from this one only in this README and the plots of doc/ redrawn from that run; the runs of a12c8b4 and f2cdfdb gave the same figures). The core (zw_core: both squarers and the subtractor) is simulated as extracted from its layout, with capacitance; every other block is its schematic, with junction areas and estimated wire loads, and zw_logic runs as its routed netlist. signoff's table calls such a mixed netlist "schematic". The corner runs are without mismatch; the offset rows take 10 fixed-seed mismatch samples at each corner. The corners are tt (3.3 V, VDDL 1.8 V, 27 C), ss_cold (3.0 V, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (3.6 V, 1.98 V, 105 C, low).

| Row | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| function, error at the four full-scale points | at most 10 % | 2.71 % | 5.07 % | 1.05 % | transfer |
| nonlinearity | at most 2.5 % | 1.17 % | 0.92 % | 1.62 % | linearity |
| resolution, Iy step from 0 to 2 uA at Ix = 10 uA | at most 25 % | 0.91 % | 3.67 % | 1.33 % | step |
| offset after calibration, worst of 10 samples | at most 150 nA | 32 nA | 31 nA | 41 nA | startup |
| offset before trim, 10 samples | reported | 15 to 582 nA | 31 to 712 nA | 5 to 479 nA | startup |
| calibration time, reset release to DONE | at most 12 us | 10.95 us | 10.95 us | 10.95 us | startup |
| noise, 1 kHz to 1 MHz | at most 25 nA rms | 6.5 nA | 6.3 nA | 6.7 nA | noise |
| bandwidth, Iy to the load at Ix = 10 uA | at least 5 MHz | 6.36 MHz | 6.38 MHz | 6.40 MHz | ac |
| power, both rails, worst input | at most 2.0 mW | 1.92 mW | | | power |
| headroom margin | at least 0 mV | 530 mV | 245 mV | 1095 mV | headroom |
| gain's supply sensitivity at the corner supply (reported) | none | 0.97 %/V | 1.14 %/V | 0.84 %/V | headroom |
| supply at which an output has moved 1 uA (reported) | none | 2.46 V | 2.69 V | 2.24 V | headroom |
| stability, loop gain of the worst loop and input | at least 45 deg | 56.4 deg | 52.1 deg | 52.9 deg | stability, `signoff sim` (below) |
| model agreement, nonlinearity | at most 0.5 pp | 0.008 pp | | | model, against the transistors |
| model nonlinearity (the project's row model_nonlinearity) | at most 2.5 % | 1.16 % | | | model |
| THD, Ix = 10 uA, Iy 20 uA p-p (stretch; the model is quasi-static, no frequency enters it) | at most 1 % | 0.44 % | 0.30 % | 0.57 % | model |
| logic bench, failed checks | 0 | 0 | | | logic, RTL in Icarus |
| reset test, unknown outputs | 0 | 0 | | | logic, RTL in Icarus |
| setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 15.44 ns | | | flow, routed |
| hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.093 ns | | | flow, routed |
| detailed-routing violations | 0 | 0 | | | flow, routed |
| 1.8 V device stress (the project's row v18_rating) | at most 1.98 V | 1.85 V | 1.67 V | 2.03 V, missed | startup |

The headroom bench sweeps VDDA by `.dc` from the corner supply plus 0.4 V down to 2.0 V at the four full-scale points and reads both inputs back from their ammeters. Its first version, a transient ramp, never applied Iy (the failure note Headroom bench that never applied Iy); the honest sweep missed the row at ff_hot by 395 mV, because each loop's feedback node followed VDDA, and the loop's level shift was changed to mend it (the failure note Loop supply window). The whole-circuit DC sweeps clear ngspice's HSPICE flag once the deck is read, which takes the linearity bench from 205 to 325 s of CPU a corner to 40 to 54 s and the headroom bench to 48 to 56 s (the failure note Linearity grid in gmin stepping).

The stability bench opens each translinear loop at the gate of its level-shift follower in a copy of the extracted core and reads the loop gain in AC by double injection, for the four loops at zero and the four full-scale inputs. Its row comes from `signoff sim signoff/zarwatt.toml stability --corner CORNER` on the present loop, not from the CI run above, which was made with the loop's earlier 1 um wide zero resistor (the failure note Loop phase margin at -20 uA). With the present 0.6 um resistor the bandwidth row reads 6.20, 6.41 and 6.12 MHz at tt, ss_cold and ff_hot, and the other rows, rerun at their worst corners, did not move.

The latch's inner nodes overshoot VDDL at its clock edges, and at ff_hot, where the limit equals VDDL, that misses the project's row v18_rating after three recorded attempts (the failure note Latch overshoot). The row carries out_of_reach with the records of those three attempts (doc/attempts/) and stays on signoff/pending, which CI prints, beside the averaging row avg_power and two averaging items. The crossings of the specification's ranges (the note Crossing corners) were run once outside CI; they miss only that row, at the three crossings with VDDL at 1.98 V.

The offset before trim has a sigma of 240, 277 and 215 nA at tt, ss_cold and ff_hot by device sensitivities of the extracted core, and 30 samples of the schematic core at tt and ss_cold (`make offset-samples`) gave 0.27 and 0.30 uA. The model's 10,000 draws a corner (`make cal-stats`, the note Model of errors and noise) find no part beyond the 1.26 uA trim range and none over 150 nA after calibration.

The drawn core signs off on its own in `signoff run signoff/zw_core.toml`: DRC clean in KLayout's deck and Magic's full rules, LVS match, 87,664 um2. Its four loops sit as a common-centroid quad, each squarer's two loops on a diagonal, the NMOS halves of all four in one deep n-well band, each loop's M8, M10 and M10 copy in an n-well tied to its own S, and every matched row closed by dummies.

![The drawn core](doc/zw_core_layout.png)

![Calibration by zw_logic at tt](doc/calibration.png)

## Start-up logic

zw_sar follows the calibration sequence in the datasheet: two synchronising flops, a settling cycle with the output on the sense resistor, six decisions with the comparator clocked at each falling edge, and one cycle to steer back before DONE. Its self-checking bench (benches/logic/) surrounds the RTL with a behavioural trim DAC and comparator and runs 491 calibrations from a fixed seed, across and beyond the trim range, with late comparator answers, unaligned releases and resets in mid-search; the reset test counts outputs ever unknown after reset. Beside it, the averager zw_avg has a self-checking bench with a behavioural inverting integrator (every WIN, chop, overload bursts, MODE changes and resets in mid-window, charge of consecutive windows), and the reset test covers every output of zw_logic. All run in Icarus as the bench logic.

The flow (flow/config.mk, flow/zw_logic.sdc, flow/run.sh) takes zw_logic through ORFS's stock flow on sky130hd, timed at the kit's slow Liberty (ss, 1.60 V, -40 C) and fast Liberty (ff, 1.95 V, -40 C) with a 5 % derate on cells and nets and a hold margin of 0.1 ns. No Liberty file of the kit matches VDDL's ends exactly. The routed netlist (6_final.v) is compiled with the kit's functional Verilog models behind a wrapper with one input vector {win[1:0], mode, comp, rst_n, clk} and two output ports, {saturated, done, cmp_clk, half, cal, trim[5:0]} and {over, valid, average[15:0], chop, d, hold, avg} (benches/zw_logic_cosim.sv): ngspice's Icarus shim keeps each port in one 32-bit word and hangs on a wider one, which tests/test_cosim_ports.py guards (the failure note zw_logic in d_cosim). In a d_cosim instance the bits are listed from the highest. CI also runs the routed netlist against the RTL for 30,300 cycles in Icarus, whole windows at every WIN among them (`make sar-lockstep`, 0 mismatches).

## Averaging mode

After calibration, with MODE high, zw_avg raises avg: zw_steer moves ocore from IOUT to the sum node, which zw_avgint holds at VMID with Cint (63 pF at tt, a stacked MIM) from sum to vint. The integrator inverts. The comparator reads vint through the preamp's input selector at each falling clock edge, and d takes the inverse of comp at the next rising edge; d high takes Iref out of the sum node and d low puts it in. zw_avg counts the cycles with d high over a window and sets AVG = (2 count - N) 16384 / N with a one-cycle VALID. The charge left on Cint at a window's end carries into the next, so consecutive windows add up to the input's charge. chop swaps the roles of zw_avgref's two NMOS copies and two PMOS mirror devices at the middle of each window, which cancels the difference between its up and down currents. IOUT is left open in averaging mode.

| Block | Design | Current at tt |
|---|---|---|
| zw_avgint | NMOS pair on sum and VMID, mirror load, class-AB output with a floating control pair, Miller capacitors with zero resistors; a hold switch across Cint | 7.4 uA from VDDA |
| zw_avgref | two NMOS copies of the IBIAS diode (five stacks of four units against its four), a 1:1 cascoded PMOS mirror; one copy feeds the mirror and the other sinks, and the idle side of each runs into VMID | 25.0 uA from VDDA whatever d does |
| zw_preamp | input selector for sense or vint, a quarter of its tail current in averaging mode | 2.2 uA from VDDL |
| zw_avg | window counter, count of d, chop at the half window, OVER, one cycle of clearing after a window with OVER (rtl/zw_avg.sv) | dynamic only |

The averaging rows are the project's own, in signoff/zarwatt.toml. avg_function runs the whole circuit with zw_logic (benches/average.sp, 214 us at each corner): calibration, run mode at zero and the four full-scale points, then MODE high and the same points again, 38 cycles each, judged by the charge balance over a record of 32 cycles or more (the count of d with Iref as 1.25 times the IBIAS pin current, plus Cint times the change of vint) against IOUT in run mode at the same inputs. The block rows run zw_avgint, zw_avgref, the preamp and the latch in a closed loop fed by a bench current source behind the core's output impedance (benches/avgblock.sp), with a record of 8 cycles in each chop state (the failure note Averaging block bench: cost and short records).

| Row | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| avg_function, worst of zero and the four full-scale points | at most 1 % FS | 0.18 % | 0.07 % | 0.35 % | average: whole circuit, extracted core, routed zw_logic |
| avg_offset, worst of 10 samples | at most 50 nA | 6.3 nA | 1.1 nA | 12.8 nA | avgblock, schematic |
| avg_gain, worst of 10 samples | at most 1 % | 0.43 % | 0.47 % | 0.46 % | avgblock, schematic |
| avg_linearity, nine inputs over +-10 uA | at most 0.1 % FS | 0.017 % | 0.013 % | 0.021 % | avgblock, schematic |
| avg_stability, phase margin with Cint and the sum node's neighbours | at least 60 deg | 76.8 deg | 85.0 deg | 72.0 deg | avgstability, extracted core |
| avg_overload, window after a 100-cycle burst of 20 uA, WIN 2 | at most 50 nA | 6.1 nA | 0.0 nA | 12.2 nA | model_average |
| avg_overload_flag, OVER in the burst's window | set | 1 | 1 | 1 | model_average |
| avg_power, worst input, 3.3 V, 27 C | at most 2.0 mW | 2.036 mW, missed | | | average |
| avg_model_agreement, Ix 8 uA, Iy 5 uA | at most 0.2 % FS | 0.023 % | | | model_average_record, whole circuit |
| 1.8 V device stress in averaging mode (reported) | | 1.85 V | 1.68 V | 2.03 V | average |

avg_power misses the limit by 36 uW: the multiplier draws 581 uA at Ix = Iy = +10 uA, and the reference's 25 uA runs whatever d does. Three recorded attempts (the attempt records of avg_power, and the failure note Averaging power) reached 2.0 mW only by losing avg_offset, avg_linearity and avg_stability, so the row stays on signoff/pending with its figure. The model's long records of averaging (window error against DC input, real power against phase, energy over 100 windows, overload bursts) run by `make avg-records` and are recorded in the note Model of errors and noise.

## Model

The Python model of errors and noise (model/, described in the note Model of errors and noise) takes its parameters from block simulations at the corner: each loop's transfer curve with its approach to cut-off, the input stage's copy gains, the trim DAC's steps, the comparator's threshold and the output noise density. Its bench also simulates the whole circuit on the linearity bench's grid and prints the difference of the two nonlinearities, and the model runs the long records outside CI.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| fault_circuit | an input-stage copy's cascode gate on the wrong bias line (tests/faults/input_cascode_gate.patch) | function, every corner |
| fault_circuit_model | the IY copy into i1a drawn 37 um wide instead of 36 um, which the model sees as HD2 (tests/faults/input_copy_width.patch) | model_nonlinearity at tt: the model built from the faulty copy's block simulations reads 4.35 % against 2.5 % (1.16 % without the fault), the transistor grid in the same run 4.32 % |
| fault_logic | the search keeps the trial bit when comp is high (tests/faults/sar_comp_polarity.patch) | logic_bench |
| fault_avg_logic | the averager's d follows comp instead of its inverse (tests/faults/avg_d_polarity.patch) | logic_bench |
| fault_avg_circuit | the zero resistors of the integrator's Miller capacitors drawn 1.5 um long instead of 150 um (tests/faults/avgint_zero_resistor.patch) | avg_stability, every corner: 56.4 / 57.9 / 56.8 deg at tt / ss_cold / ff_hot against 60 |
| fault_layout | each loop's PMOS well tied to VDDA in the drawn core (tests/faults/loop_well_on_vdda.patch) | LVS of zw_core |

## Tools

The project needs ngspice 45 with its d_cosim and Icarus libraries, Icarus Verilog 13, Magic and KLayout with the sky130A kit under PDK_ROOT, ORFS under FLOW_HOME with OpenROAD and Yosys, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off tool, which judges every row of the specification over corners and mismatch. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | its own Python in build/venv (numpy, scipy, pytest, matplotlib), the drawn core's GDS, the routed zw_logic for d_cosim, the whole circuit's transfer on the 11 x 11 grid (doc/transfer.png) and a calibration by zw_logic at tt (doc/calibration.png) |
| `make test` | build/venv, the layout, the routed zw_logic, the tests, then `signoff run` on signoff/zarwatt.toml and signoff/zw_core.toml, the lock-step run, then the pending list; this is CI (.ci/run), 42 to 52 minutes and 178 to 211 CPU minutes on 8 cores in three runs, about 75 CPU minutes of it in the average bench |
| `make plots` | the datasheet's transfer, nonlinearity, response and calibration plots from the last `make test` |
| `make layout` | build/layout/zw_core.gds from layout/zw_core.tcl |
| `make layout-png` | doc/zw_core_layout.png, by KLayout in batch |
| `make flow` | the OpenROAD flow of zw_logic, afresh, and its three figures |
| `make sar` | build/cosim/zw_logic.vvp from the routed netlist; runs the flow first if the RTL or the flow's files changed |
| `make sar-rtl` | the same wrapper on the RTL, in build/cosim/ |
| `make sar-lockstep` | the RTL against the routed netlist in Icarus, 30,300 cycles |
| `make logic` | the logic benches outside signoff |
| `make avgref-budget` | the mismatch budget of the averaging reference Iref against the IBIAS pin, three corners |
| `make avg-records` | the model's averaging records at tt (doc/model_averaging.png); outside CI |
| `make logic-power` | OpenROAD's power estimate of the routed zw_logic at the typical Liberty |
| `make thd-sweep` | the model bench at tt, THD against amplitude and the grid against the whole circuit; outside CI |
| `make cal-stats` | 10,000 offset draws a corner through the search; outside CI |
| `make offset-samples` | the start-up bench with 30 mismatch samples at tt and ss_cold; outside CI |
| `make review` | the plan review's figures of one loop and the pair at each corner (benches/review.sp) |
| `make crossings` | the crossing corners, run once outside CI (benches/crossings.toml), recorded in the note Crossing corners |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| rtl/ | the logic in SystemVerilog: zw_sar, zw_avg and zw_logic |
| layout/ | the Magic script that draws zw_core from the kit's device generators |
| benches/ | the plain ngspice decks that signoff runs, the stability and power-up benches (Python around ngspice decks, since each needs a copy of the extracted core or a fresh ngspice a run), their shared sources and fixture, the d_cosim wrapper and lock-step bench of zw_logic, the measurement module and the offset budget script; benches/blocks/ holds the block benches used while designing, with their own configuration (`signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`) |
| benches/logic/ | the self-checking bench and the reset test of the start-up logic, run by benches/run_logic.py |
| model/ | the Python model of errors and noise, its bench (model/bench.py) and the long records (model/records.py) |
| signoff/ | the configurations (the whole circuit, and the drawn core on its own), the locked limits and the pending list |
| flow/ | the ORFS configuration, SDC and run script of zw_logic, and the parser of its figures |
| doc/ | the datasheet, the plan review, the notes on the model and the crossings, a note on each design failure met, the plots and their scripts |
| tests/ | tests of the measurement, flow, logic-bench and model scripts; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
