# zarwatt datasheet

zarwatt is a four-quadrant current-mode multiplier IP for SKY130. It gives Iout = Ix*Iy/IB for input currents Ix and Iy of either sign up to 10 uA, with IB = 10 uA, so full scale is 10 uA in and 10 uA out. It forms the instantaneous power of a bidirectional load-switch and charger channel from a sensed current and a sensed voltage, and it nulls its own output offset once at start-up with a 6-bit trim DAC, a comparator and a successive-approximation search. In averaging mode it integrates the product current instead and reports the signed average power of each window as a 16-bit code.

The core squares Ix+Iy and Ix-Iy in two pairs of body-effect-free NMOS/PMOS dual-translinear loops ("Design of a high-linear, high-precision analog multiplier, free from body effect", Sections 2 and 3.3) and takes the difference, (Ix+Iy)^2 - (Ix-Iy)^2 = 4 Ix Iy. Every device of the translinear loop (M5, M8, M10, M12) has its bulk on its own source, NMOS in deep n-well and PMOS in n-wells of their own, so the thresholds cancel around each loop with no body effect. Each squarer is a balanced pair of loops fed +Iin and -Iin, which cancels, as far as the two loops match, the drift of Kp/Kn over temperature and every odd-order loop error.

## Block diagram

```
 VDDA 3.0-3.6 V                                                            VDDL 1.62-1.98 V
 IBIAS 10 uA --[zw_bias]-- bias lines to every analog block
 IX, IY --[zw_input]-- +-(Ix+Iy) --[zw_core: squarer 1, two loops]--+
                      +-(Ix-Iy) --[         squarer 2, two loops]--+--[subtractor, S1 - S2]-- ocore
 [zw_trimdac, (code - 31.5) x 40 nA, half-LSB cell] ---------------------------------------- ocore
 ocore --[zw_steer]-- IOUT (run), sense, 50 kOhm res_xhigh_po to VMID (calibration), or sum (averaging)
 sum --[zw_avgint: amplifier and Cint]-- vint;  sum <-- +-12.5 uA from [zw_avgref] by d, chop
 sense or vint, VMID --[zw_preamp]--[zw_latch, StrongARM]-- comp
 CLK, RST_N, MODE, WIN[1:0], comp --[zw_logic: zw_sar + zw_avg, sky130_fd_sc_hd]-- trim[5:0], cal, half, avg, hold, d, chop
                                        (through zw_lshift to VDDA), cmp_clk, DONE, SATURATED, AVG[15:0], VALID, OVER
```

## Pins

| Pin | Kind | Range | Notes |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog rail, 5 V devices only |
| VDDL | supply | 1.62 to 1.98 V | logic rail: zw_logic, the latch, the preamp loads, the level shifters' inputs |
| VSS | ground | 0 V | one substrate ground for both rails |
| IBIAS | current in | 10 uA sunk | reference of every bias current |
| IX, IY | current in | -10 to +10 uA | positive into the pin, held by a diode biased at 15 uA, under 20 kOhm. The bandwidth row is given for an ideal current source; capacitance on IX or IY adds a pole with the pin's resistance and lowers it. |
| VMID | voltage in | VDDA/2 | from outside; return of the load and the sense resistor, comparator reference |
| IOUT | current out | -10 to +10 uA | positive out of the pin, into 2 kOhm res_high_po and 1 pF to VMID |
| CLK | logic in | VDDL levels, 1 MHz | start-up clock |
| RST_N | logic in | VDDL levels | low holds reset; its rising edge starts calibration |
| DONE | logic out | VDDL levels | high once the trim code is final and the output is back on IOUT |
| SATURATED | logic out | VDDL levels | high with DONE when the search ended at code 0 or 63, so the offset may lie beyond the trim range |
| MODE | logic in | VDDL levels | low: instantaneous mode, output on IOUT; high: averaging mode after DONE |
| WIN[1:0] | logic in | VDDL levels | averaging window of 2^(8+2 WIN) cycles: 256, 1024, 4096 or 16384 |
| AVG[15:0] | logic out | VDDL levels | two's complement average of the last window, +16384 is +Iref = 12.5 uA at any WIN |
| VALID | logic out | VDDL levels | high for one cycle when AVG takes a new window |
| OVER | logic out | VDDL levels | high with VALID when that window held one d value for more than 32 cycles or its count reached an end stop |

## Operating conditions

| Condition | Min | Typical | Max |
|---|---|---|---|
| VDDA | 3.0 V | 3.3 V | 3.6 V |
| VDDL | 1.62 V | 1.8 V | 1.98 V |
| Temperature | -40 C | 27 C | 105 C |
| IBIAS | | 10 uA | |
| Ix, Iy | -10 uA | | +10 uA |
| CLK | | 1 MHz | |
| Load | | 2 kOhm res_high_po and 1 pF MIM to VMID | |

The sign-off corners are tt (3.3 V, VDDL 1.8 V, 27 C), ss_cold (3.0 V, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (3.6 V, 1.98 V, 105 C, low). Eleven crossings of these ranges were also run once outside sign-off (the note Crossing corners).

## Performance

Every transistor figure below comes from one whole sign-off run as CI makes it (`make test`, which calls `signoff run signoff/zarwatt.toml`). The core is simulated as extracted from its layout, with capacitance, and every other block as its schematic with junction areas and estimated wire loads; the start-up logic runs as its routed netlist through d_cosim. Corner runs are without mismatch. Mismatch between the loops leaves feedthrough of Ix and Iy, which the offset trim does not remove. Under mismatch the nonlinearity exceeds the 2.5 % limit and the error at full scale can exceed 10 %. The offset rows take 10 fixed-seed mismatch samples at each corner, so min and max there span 30 parts. Typical is tt without mismatch, or the range of its 10 samples.

| Row | Limit | Min | Typical | Max | Worst at | Source |
|---|---|---|---|---|---|---|
| function, error at the four full-scale points | at most 10 % | 1.05 % | 2.71 % | 5.07 % | ss_cold | extracted core |
| nonlinearity, Ix and Iy over +-10 uA | at most 2.5 % | 0.92 % | 1.17 % | 1.62 % | ff_hot | extracted core |
| resolution, Iy step from 0 to 2 uA at Ix = 10 uA | at most 25 % | 0.91 % | 0.91 % | 3.67 % | ss_cold | extracted core |
| offset after calibration | at most 150 nA | 0.9 nA | 1.0 to 32.2 nA | 41.3 nA | ff_hot, sample 4 | extracted core, 30 samples |
| offset before trim (reported) | none | 4.6 nA | 15 to 582 nA | 712 nA | ss_cold | extracted core, 30 samples |
| calibration time, reset release to DONE | at most 12 us | 10.95 us | 10.95 us | 10.95 us | every corner | extracted core, routed logic |
| noise, 1 kHz to 1 MHz, Ix = Iy = 0 | at most 25 nA rms | 6.26 nA | 6.48 nA | 6.70 nA | ff_hot | extracted core, `.noise` |
| bandwidth, Iy to the load at Ix = 10 uA | at least 5 MHz | 6.36 MHz | 6.36 MHz | 6.40 MHz | tt | extracted core |
| power, both rails, worst input, 3.3 V, 27 C | at most 2.0 mW | | 1.917 mW | | tt | extracted core |
| headroom margin at the corner supply | at least 0 mV | 245 mV | 530 mV | 1095 mV | ss_cold | extracted core |
| gain's supply sensitivity at the corner supply (reported) | none | 0.84 %/V | 0.97 %/V | 1.14 %/V | ss_cold | extracted core |
| supply at which an output has moved 1 uA (reported) | none | 2.24 V | 2.46 V | 2.69 V | ss_cold | extracted core |
| stability, loop gain of the worst loop and input | at least 45 deg | 52.1 deg | 56.4 deg | 56.4 deg | ss_cold | extracted core, stability bench |
| model agreement, nonlinearity | at most 0.5 pp | | 0.008 pp | | tt | model against extracted core |
| model nonlinearity, model_nonlinearity (the project's row) | at most 2.5 % | | 1.16 % | | tt | model |
| THD, Ix = 10 uA, Iy 20 uA p-p (stretch; the model is quasi-static, no frequency enters it) | at most 1 % | 0.30 % | 0.44 % | 0.57 % | ff_hot | model |
| logic bench, failed checks | 0 | | 0 | | | RTL, Icarus |
| reset test, unknown outputs | 0 | | 0 | | | RTL, Icarus |
| setup slack, slow and fast, 5 % derate | at least 0 ns | | 15.44 ns | | slow | routed zw_logic, OpenROAD |
| hold slack, slow and fast, 5 % derate | at least 0 ns | | 0.093 ns | | fast | routed zw_logic, OpenROAD |
| detailed-routing violations | 0 | | 0 | | | routed zw_logic, OpenROAD |
| 1.8 V device stress, v18_rating (the project's row) | at most 1.98 V | 1.67 V | 1.85 V | 2.03 V | ff_hot, missed | extracted core |

The drawn core signs off on its own (`signoff run signoff/zw_core.toml`, the same CI): DRC clean, LVS match, 87,664 um2, and its product at the core's own pins 10.07, 10.37 and 9.80 uA against the ideal 10 uA at tt, ss_cold and ff_hot.

Power is that of the analog blocks after calibration, from the power bench. The logic adds about 6.8 uW at 1 MHz, an estimate by OpenROAD's report_power on the routed zw_logic at the typical Liberty with the inputs toggling at 10 % (`make logic-power`).

The headroom bench sweeps VDDA by `.dc` from the corner supply plus 0.4 V down to 2.0 V at the four full-scale points, with both inputs read back from their ammeters. All four outputs stay within 1 % of full scale of their value at the top of the sweep down to 2.77 V at tt, 2.76 V at ss_cold and 2.51 V at ff_hot, and the gain changes by 0.8 to 1.2 % per volt near the corner supply. Each loop's level-shift follower has its well lifted above its source by a current that grows with VDDA, which keeps M8 and its sink in saturation over that range (the failure note Loop supply window). The stability row is the phase margin of each translinear loop's gain in AC, with the loop opened at the gate of its level-shift follower in the extracted core and read by double injection, worst of the four loops at zero and at the four full-scale inputs. The whole analog block runs at the trim code that the DC benches use, with 0.5 pF on IX and IY and the run load on IOUT. The worst case is a loop fed -20 uA, where the feed device runs at 5.5 IB: 56.4, 52.1 and 52.9 deg at tt, ss_cold and ff_hot, with crossovers of 11.6, 13.5 and 9.6 MHz, and 49.8 deg at ff, 3.0 V, 105 C with low resistors and capacitors (the failure note Loop phase margin at -20 uA). At zero input it is 68.8 deg or more at the three corners. These figures come from `signoff sim signoff/zarwatt.toml stability --corner CORNER` on the present loop, not from the sign-off run above, which was made with the loop's earlier 1 um wide zero resistor. With the present 0.6 um resistor the bandwidth row reads 6.20, 6.41 and 6.12 MHz at tt, ss_cold and ff_hot, and the other rows, rerun at their worst corners, did not move.

The offset before trim has a sigma of 240, 277 and 215 nA at tt, ss_cold and ff_hot by device sensitivities (the note Model of errors and noise), so the 1.26 uA trim range is 4.5 sigma at ss_cold. The 10,000-draw runs of the model find no part beyond the trim range and none over 150 nA after calibration (worst 75 nA, ff_hot).

## Calibration

With both inputs at zero, zw_sar nulls the output offset once after reset. The comparator reads the sense node, where ocore meets the 50 kOhm res_xhigh_po to VMID, and comp is high when sense is above VMID, that is when too much current leaves ocore. The trim DAC adds (code - 31.5) x 40 nA to the current that leaves ocore, and during calibration the half-LSB cell takes 20 nA from it, so that the residual left in run mode is centred within +-20 nA plus the comparator's offset.

| CLK rising edge after RST_N rises | Action |
|---|---|
| RST_N low | code 100000, cal and half low, output on IOUT, preamp off, DONE low |
| 1, 2 | RST_N passes the two synchronising flops |
| 3 | cal and half rise: ocore to the sense resistor, preamp and half-LSB cell on; sense settles for one cycle |
| 4 | trial code 100000 stands; cmp_clk rises at the falling edge 0.5 us later and the latch decides |
| 5 to 9 | the bit under trial is kept when comp is low and cleared when it is high, and the next bit is set; the latch decides again 0.5 us later |
| 10 | bit 0 is kept or cleared; cal and half fall, ocore returns to IOUT, the preamp turns off |
| 11 | DONE rises, and SATURATED with it if the code is 0 or 63 |

DONE rises ten clock cycles after a release just before a rising edge and eleven after one just past it. The start-up bench releases RST_N 50 ns after a rising edge. A low RST_N at any time returns every output to its reset state at once and restarts the search.

At power-up, RST_N must stay low for at least 20 us after VDDA and VDDL have reached their final levels. zw_bias leaves its zero-current state by itself from any supply ramp: a start-up path feeds its NMOS cascode line while the IBIAS pin sits at VDDA and turns off once the cell conducts. The bias lines, the trim DAC's lines and the zero-input output then settle, within 10 nA of their final value in at most 8.3 us after a 2 us ramp ends and 1.5 us after a 50 us ramp (schematic blocks with the extracted core, `signoff sim signoff/zarwatt.toml powerup` at tt, ss_cold and ff_hot with RST_N held for 100 us). The power-up rows judge the whole circuit with RST_N released 20 us after the supplies are up.

zw_sar is part of zw_logic (rtl/zw_logic.sv), which goes through the kit's stock OpenROAD flow on sky130hd, and the start-up bench runs its routed netlist in ngspice through d_cosim (Icarus Verilog), with each output driven by the flow's own output cell, clkdlybuf4s15_1, as a transistor netlist on VDDL.

The plot below is the start-up bench at tt in the same sign-off run: the trim code, sense against VMID with the comparator's clock and decision, and the load current.

![Calibration at tt](calibration.png)

## Averaging mode

In averaging mode the product current goes to the sum node of an integrator instead of IOUT. zw_avgint holds the sum node at VMID with Cint (63 pF at tt, a stacked MIM) from the sum node to vint; zw_avgref puts Iref = 12.5 uA into the sum node while d is low and takes it out while d is high; the comparator reads vint at each falling clock edge, and zw_avg sets d to the inverse of comp at the next rising edge. Over a window of N cycles AVG = (2 count - N) 16384 / N, where count is the number of cycles with d high, so AVG reads the mean product against Iref: AVG = 16384 <Iout> / 12.5 uA. The charge left on Cint at the end of a window carries into the next, so consecutive windows add up to the input's charge. At the middle of each window chop swaps the reference's two NMOS copies and its two PMOS mirror devices, which cancels the difference between its up and down currents.

| Event, rising CLK edge | Action |
|---|---|
| DONE high and MODE high after two synchronising flops | avg rises: ocore to the sum node, Cint released, the first window starts |
| each cycle | d from the comparator's decision at the last falling edge, inverted; the count adds d |
| cycle N/2 of a window | chop rises |
| cycle N of a window | AVG takes the window's value, VALID high for one cycle, OVER with it; the next window starts with no cycle dropped, after one cycle with Cint shorted if OVER |
| MODE low, or RST_N low | the averager stops and clears; a new entry restarts it, and the first VALID comes one full window after entry |

WIN is sampled at the start of each window. IOUT is left open in averaging mode; the external load holds it at VMID.

| Row (the project's own) | Limit | Min | Typical | Max | Worst at | Source |
|---|---|---|---|---|---|---|
| avg_function, charge balance against IOUT in run mode, zero and the four full-scale points | at most 1 % FS | 0.066 % | 0.184 % | 0.345 % | ff_hot | whole circuit, extracted core, routed logic |
| avg_offset, 10 samples a corner | at most 50 nA | 0.2 nA | 4.8 to 6.3 nA | 12.8 nA | ff_hot | averaging blocks, schematic |
| avg_gain, 10 samples a corner | at most 1 % | 0.01 % | 0.04 to 0.43 % | 0.47 % | ss_cold | averaging blocks, schematic |
| avg_linearity, nine inputs over +-10 uA | at most 0.1 % FS | 0.013 % | 0.017 % | 0.021 % | ff_hot | averaging blocks, schematic |
| avg_stability, phase margin | at least 60 deg | 72.0 deg | 76.8 deg | 85.0 deg | ff_hot | integrator with the extracted core |
| avg_overload, window after a 100-cycle burst of 20 uA | at most 50 nA | 0.0 nA | 6.1 nA | 12.2 nA | ff_hot | model |
| avg_power, worst input, 3.3 V, 27 C | at most 2.0 mW | | 2.036 mW | | tt, missed | whole circuit |
| avg_model_agreement | at most 0.2 % FS | | 0.023 % | | tt | model against the whole circuit |

Each averaging block row comes from `signoff sim signoff/zarwatt.toml avgblock --corner CORNER` (ten samples and the nine-input run a corner), avg_stability from the avgstability bench, the overload rows from model_average and avg_function and avg_power from the average bench, in the runs that the README's results name. The averaging mode draws 2.036 mW at tt at Ix = Iy = +10 uA against the row's 2.0 mW: the multiplier draws 581 uA there, the reference 25 uA whatever d does and the amplifier 7.4 uA. The row stays open after three recorded attempts (the failure note Averaging power).

The model's averaging records (`make avg-records`, the note Model of errors and noise) give a window within about 1.4 counts of a DC input, no dead zone wider than a count near zero, real power of 10 uA peak sinusoids at 1 to 100 kHz within 106 nA of 5 cos(phase) uA, and 100 consecutive windows within 2.1 Iref T of the input's charge.

## Curves

The transfer, nonlinearity and response curves come from the sign-off run (`make test`, then `make plots`), with the core extracted from its layout. THD and the offset distributions come from the model (`make thd-sweep`, `make cal-stats`), described in the note Model of errors and noise.

![Four-quadrant DC transfer at tt](transfer.png)

![Deviation from the best-fit k Ix Iy over the grid](nonlinearity.png)

![Response from Iy at Ix = 10 uA](response.png)

The THD at Ix = 10 uA is mostly third harmonic, from each loop's approach to cut-off. At 20 uA p-p it is 0.44 % at tt, 0.30 % at ss_cold and 0.57 % at ff_hot (model bench at each corner).

![THD against amplitude, model at tt](model_thd.png)

The offset distributions come from 10,000 draws a corner through the search of zw_sar, with the offset sigma from the device sensitivities of the input stage and the extracted core, and the DAC steps, comparator offset and decision noise from block simulations at the corner. No draw of the 30,000 lies beyond the trim range or ends over 150 nA; the worst after trim is 73, 60 and 75 nA at tt, ss_cold and ff_hot.

![Offset before and after calibration, model](model_calibration.png)

## Layout

The core (both squarers and the subtractor) is drawn by layout/zw_core.tcl from the kit's device generators: 87,664 um2, DRC clean in KLayout's deck and Magic's full rules, LVS match (`signoff run signoff/zw_core.toml`). The four loops sit as a common-centroid quad, each squarer's two loops on a diagonal, with the NMOS halves in one deep n-well band and each loop's M8, M10 and M10 copy in an n-well tied to its own S. Each loop's feed row also holds xpb's cascode, the level-shift follower in a well of its own, the shift resistor as twelve segments and the well capacitor over the feed device. zw_logic is placed and routed by the kit's stock OpenROAD flow on a 130 x 130 um die. The other analog blocks are not drawn yet.

![The drawn core](zw_core_layout.png)

## Logic

zw_logic is synthesisable SystemVerilog (rtl/zw_logic.sv) on sky130_fd_sc_hd: the start-up search zw_sar with its two-flop reset synchroniser and the averager zw_avg behind one of its own. The kit's stock OpenROAD flow (flow/) places and routes it on a 130 x 130 um die, timed at the kit's slow Liberty (ss, 1.60 V, -40 C) and fast Liberty (ff, 1.95 V, -40 C) with a 5 % derate and a hold margin of 0.1 ns. The kit has no Liberty at exactly 1.62 or 1.98 V, so the slow corner is taken below VDDL's minimum. The flow puts clkdlybuf4s15_1 on every output port, and the start-up and average benches drive each analog control from that cell's transistor netlist.

| Check | Figure | Run |
|---|---|---|
| self-checking bench of zw_sar, 491 calibrations from one seed (both ends of the range, beyond it, late comparator, unaligned releases, resets in mid-search and held long) | 0 failures | logic bench, RTL in Icarus |
| self-checking bench of zw_avg with an inverting behavioural integrator: every WIN, chop, overload bursts, MODE changes and resets in mid-window, consecutive windows against the total charge | 0 failures | logic bench, RTL in Icarus |
| reset test of zw_logic, clock undriven, stopped and running | 0 unknown outputs | logic bench, RTL in Icarus |
| routed netlist against the RTL, 30,300 cycles, whole windows at every WIN | 0 mismatches | `make sar-lockstep`, in CI |
| setup slack, worst of slow and fast | 15.44 ns | flow bench, routed layout |
| hold slack, worst of slow and fast | 0.093 ns | flow bench, routed layout |
| detailed-routing violations | 0 | flow bench, routed layout |

## Model

The Python model (model/) predicts the output from block simulations at the corner: each loop's simulated transfer curve with its approach to cut-off, the input stage's copy gains (HD2, "Design of a high-linear, high-precision analog multiplier, free from body effect", Section 3.1), the NMOS/PMOS transconductance mismatch of each loop (HD3, Section 3.2), the trim DAC's steps, the comparator's threshold and the output noise density. Against the whole circuit's 11 x 11 grid in the same run it gives 1.158 % nonlinearity where the transistors give 1.166 % at tt, a difference of 0.008 pp. The project's row model_nonlinearity holds the model's own figure to the specification's 2.5 %, and the planted fault fault_circuit_model (the IY copy into i1a one micron too wide) takes it to 4.35 %. The model runs the long records: THD against amplitude and 10,000 offset draws a corner through the search.

## Open items

The project's own row v18_rating bounds the widest spread among the StrongARM latch's nets at any instant to 1.98 V, the top of VDDL. At ff_hot, where VDDL is 1.98 V itself, the latch's inner nodes overshoot the rail by up to 45 mV at its clock edges, and the row reads 2.025 V; the crossings with VDDL at 1.98 V read up to 2.038 V. Three recorded attempts (the failure note Latch overshoot) did not bring it under the rail without slowing the decision, and the row stays open on the pending list. The project's row avg_power stays open too (Averaging mode above). Every other row is met at every corner.
