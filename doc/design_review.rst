Plan review
===========

The plan was reviewed before design work by reading the specification and the plan against the kit's model files, with hand calculation and no simulation. A second reading, after the first transistor circuit, added cases 10 to 14 on the squarer output and the offset before trim, a third, of the averaging mode, cases 15 to 19, case 20 came from the headroom bench's own data, cases 21 and 22 from the cost of the whole-circuit benches, case 23 from mismatch samples of the whole circuit, case 24 from a power-up of the whole circuit, and case 25 from the loop gain in AC. The table keeps each failing case, how severe it was, what the design does about it and the run that covers it. Rows of the specification are named as in the limits file.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Loops biased at IB and fed 2(Ix +- Iy) leave one signal device exactly at cut-off at the four full-scale points; in moderate inversion it still carries about 0.4 uA, 2.4 to 3.2 % of full scale.
     - high
     - Unit injection, so full scale uses half of each loop's range and the edge device keeps IB/4. The subtractor took 2(S1 - S2) from two M12 copies a loop; it now takes S1 - S2 from each loop's IP + IN (case 10). The overdrive was raised to 0.3 V after the first bench (the failure note Square law lost at the edge of the loop's range).
     - nonlinearity at every corner; the review bench prints edge_ua, the smaller signal-device current at full scale
   * - 2
     - Kp/Kn of the 5 V devices moves 6 to 10 % between 27 C and either end of the range, and the kit's ss and ff corners do not move mobility; one loop passes dk*Iy to the output, about 3 % of full scale.
     - high
     - Each squarer is a balanced pair of loops fed +Iin and -Iin, which cancels the dk term and every odd-order error.
     - nonlinearity at ss_cold and ff_hot; the review bench prints the vertex of one loop and of the pair (vertex_loop_ua, vertex_pair_ua)
   * - 3
     - Preamp loads returned to VDDA put 3.0 to 3.6 V on the 1.8 V latch gates in run mode, in reset and with VDDA up first; signoff does not check device voltages.
     - high
     - Preamp loads returned to VDDL, so no preamp output can rise above VDDL.
     - the start-up bench prints max_v18_v, the widest spread among the latch's nets, held at 1.98 V by the project's row v18_rating; rail crossings VDDA 3.6 V with VDDL 1.62 V and 3.0 V with 1.98 V
   * - 4
     - A headroom figure referenced to the output at the corner supply is zero or more by construction and cannot fail.
     - medium
     - The reference is the output at the corner supply plus 0.4 V, so a circuit already compressing at the corner supply gives a negative margin.
     - headroom
   * - 5
     - The conductance at S falls with the nearly-off device while the feed current rises, so a margin of 60 degrees at zero input could fall to a few degrees at full scale.
     - medium
     - Compensation on the feedback node y with a series zero, independent of S; with finding 1 the edge device carries IB/4.
     - stability at zero and at the four full-scale points, every loop
   * - 6
     - The matched loop devices put 1.65 pF on the injection node, a pole near 13 MHz, and output copies on that node would bring the bandwidth near 5.5 MHz at ff_hot.
     - medium
     - 0.3 V overdrive shrinks the loop devices. The output copies are M12 mirrors with their own cascodes, so the node carries their gates but no output current.
     - bandwidth at every corner; the review bench prints injection_pole_mhz
   * - 7
     - At ff_hot the sense resistor falls to about 35 kOhm, so a 1 mV comparator sigma is 28 nA and the after-trim budget reached 165 nA; the plain search leaves a one-sided residual of up to one LSB.
     - medium
     - Comparator sigma at most 0.6 mV, and a half-LSB cell that takes 20 nA from ocore during calibration, so the residual is centred within +-20 nA.
     - offset, 10 samples at each corner
   * - 8
     - With Kn = Kp at typical the mismatch terms are near zero, so a model built from them alone misses the transistor nonlinearity by 1.5 points or more.
     - medium
     - The model takes each loop's simulated transfer curve, cut-off included, at the corner, and adds the input stage's copy gains and the loops' dk (the note Model of errors and noise). Taking the cut-off term out of its loops leaves 0.3 % of the 1.15 % at tt, so the case was real.
     - model_agreement: 0.008 pp at tt on the model bench (model 1.152 %, whole circuit 1.160 %)
   * - 9
     - The path to the load passes a fully-on nfet_g5v0d10v5, which the kit gives negative thermal noise, so .noise can read low or nan.
     - low
     - The noise figure sums each device's contribution by its magnitude and fails on a nan or on contributions that do not add up to the total; it also prints negative_na.
     - noise
   * - 10
     - The pre-trim offset budget left out the output copies: the copies carry 2 IB at zero input, and with matching areas that keep the bandwidth, the offset sigma comes to about 0.5 uA, so the 1.26 uA trim range is only 2.4 sigma.
     - high
     - The first transistor circuit confirmed it (0.63, 0.76 and 0.53 uA at tt, ss_cold and ff_hot, 10 samples each, one ss_cold sample outside the trim range). The output copies mirrored M12 alone, so every DC error of the injected currents passed to the output. Each loop now hands the subtractor IP + IN, one M12 copy and one M10 copy folded into an M12-sized NMOS diode, which holds no term linear in the injected current. With the matching areas of case 11 the sensitivity budget gives 0.24, 0.28 and 0.22 uA at tt, ss_cold and ff_hot.
     - offset and offset_before_trim, 10 samples at each corner (met); the sensitivity budget at each corner and 30 samples at tt and ss_cold (below)
   * - 11
     - With the folded copies, the loops, their IB sources, the copies and the subtractor mirror still sum to about 0.43 uA at tt and 0.51 uA at ss_cold in a hand budget, so about 1.3 % of parts fall outside the trim range at ss_cold.
     - high
     - Larger matched devices where the node allows: M10, M12 and their copies at W = 48 and 16 um with L = 8 um, M5 at L = 12 um, the fold diodes and the subtractor mirror at L = 8 um, the IB sinks at four times the area. The PMOS source of IB into M5 keeps the bias unit's size but takes its gate from a long-L line of the core's own, at half the unit's gm/I; a larger source in the unit's line gave a 4 to 8 % gain error (the failure note Ratioed devices across the kit's model bins). Sensitivity budget at most 0.30 uA at every corner.
     - offset; the sensitivity budget at each corner; 30 samples at tt and ss_cold by ``make offset-samples`` (outside CI)
   * - 12
     - A lower Idc lowers the input diodes' gm, and the M10 copy draws each change of IP from S a second time above the loop's crossover, so the bandwidth at ff_hot falls from 8.2 MHz to about 7 MHz before extraction.
     - medium
     - Idc of 15 uA. The larger matched devices cost bandwidth too: 7.1 to 7.3 MHz on the schematic over the three corners, above the 6.5 MHz kept for extraction, and 6.60 to 6.76 MHz with the drawn core extracted. The compensation capacitor grew for the loop's margin (the failure note Loop phase margin with the folded M10 copy).
     - bandwidth at every corner, with the drawn core extracted
   * - 13
     - With Idc of 12 uA the input diode carries 2 uA at -10 uA, about 30 kOhm at the pin, and its pole falls near 12 MHz at ff_hot.
     - medium
     - Idc of 15 uA. The input stage takes 2 Idc back out of i1a through a replica of the IX source and diode, since sinks from the NMOS bias line left a ratio error that showed as nonlinearity (the failure note Ratioed devices across the kit's model bins).
     - the review bench prints input_resistance_kohm, the largest dV/dI at IX or IY at +-10 uA: 14.3, 11.5 and 17.5 kOhm at tt, ss_cold and ff_hot
   * - 14
     - The first circuit gives 2.29 % nonlinearity at ff_hot on the schematic, 8 % under the limit, before the drawn core.
     - medium
     - At most 2.0 % on the schematic at every corner. The replica sink of case 13 removed the input-stage term that dominated at ff_hot: 1.14, 0.90 and 1.63 % at tt, ss_cold and ff_hot on the schematic, and 1.16, 0.91 and 1.61 % with the drawn core extracted.
     - nonlinearity at every corner, with the drawn core extracted
   * - 15
     - avg_function at ss_cold judged against the ideal Ix Iy/IB holds the multiplier's own 4.14 % error at the full-scale points.
     - high
     - The averaged output is judged against the same circuit's IOUT in run mode for the same inputs.
     - avg_function at every corner, whole circuit with zw_logic (benches/average.sp): 0.18 / 0.07 / 0.35 % at tt / ss_cold / ff_hot against 1 %
   * - 16
     - Iref through the IBIAS diode, a unit copy and a PMOS step has about 1.4 % sigma, so ten samples almost never pass a 0.5 % gain limit.
     - high
     - Iref is mirrored from the IBIAS pin's own diode with no branch of its own (zw_avgref), and the diode is four parallel stacks of four W 8 L 4 units in zw_bias against five such stacks in each copy; 3 sigma of Iref against the IBIAS pin is 0.73 / 0.89 / 0.62 % at tt / ss_cold / ff_hot by the sensitivity budget (``make avgref-budget``, schematic), the ss_cold figure above the plan's 0.8 % (the failure note Averaging reference first cut).
     - avg_gain with 10 samples at every corner (benches/avgblock.sp): worst 0.47 % at ss_cold against 1 %
   * - 17
     - A 20 uA burst leaves charge that reads 117 to 420 nA in the next window, and a 100-cycle burst inside a window never reaches an end stop, so the overload goes unflagged.
     - medium
     - OVER when d holds one value for more than 32 cycles or the count reaches an end stop, and one clear cycle of Cint after such a window (rtl/zw_avg.sv).
     - the logic bench's overload bursts (logic_bench); avg_overload and avg_overload_flag in the model at every corner: OVER set, next window 6.1 / 0.0 / 12.2 nA against 50 nA; ``make avg-records`` for bursts of 10 to 300 cycles
   * - 18
     - An inverting integrator needs d to follow the inverse of comp, and the half cycle of delay lets vint reach VMID - 0.78 V with 35.6 pF.
     - medium
     - d follows the inverse of comp (rtl/zw_avg.sv); Cint of 63 pF at tt in zw_avgint (56 pF with capacitors low). benches/avgswing.sp gives vint within -688 / +671 mV at ff_hot (schematic).
     - logic_bench with its inverting behavioural integrator, and the planted fault fault_avg_logic; the whole circuit closes the loop through zw_logic in avg_function
   * - 19
     - The multiplier leaves 35 uA of the 2.0 mW at 3.3 V for the averaging blocks, and the plan's table summed to 58 uA.
     - medium
     - Amplifier 7.4 uA quiescent, reference 25.0 uA whatever d does (its idle side runs into VMID, so that d edges move no charge), preamp 2.2 uA in averaging mode on VDDL. The multiplier itself draws 581 uA at Ix = Iy = +10 uA, 10 uA more than the plan's figure, so averaging mode reads 2.036 mW at tt. Three recorded attempts (the attempt records of avg_power) reach 1.988 mW only by losing avg_offset, avg_linearity and avg_stability; the row stays open.
     - avg_power at tt (benches/average.sp): missed, on signoff/pending
   * - 20
     - The headroom bench set Iy by alter before each transient, but the fixture's Iy source is a pulse that a transient follows from its first value, so Iy stayed at zero and the four full-scale outputs were 23 to 36 nA; the row judged an output that was zero, and the true margin at ff_hot was -395 mV.
     - high
     - The bench is a DC sweep of VDDA at the four full-scale points with both input ammeters in its data, and its post script fails when an input is not within 1 % of +-10 uA. The honest sweep showed the loop's supply window (the failure note Loop supply window), which the loop was changed to mend.
     - headroom at every corner, extracted core; tests/test_measure.py feeds the post script a written case with Iy at zero, which must fail
   * - 21
     - zw_logic's 33-bit output vector in d_cosim: ngspice's Icarus shim keeps each port in one 32-bit word and hangs from the first change of a bit other than bit 0.
     - high
     - The wrapper's outputs split into two ports of 22 and 11 bits (the failure note zw_logic in d_cosim).
     - the start-up and average benches with zw_logic through d_cosim; tests/test_cosim_ports.py fails on any wrapper port wider than 32 bits
   * - 22
     - Under the kit's hs compatibility mode every ``.dc`` point restarts from junction values and falls into gmin stepping: the linearity grid took 244 s of CPU at tt.
     - medium
     - The whole-circuit DC sweeps clear the flag once the deck is read, with a tighter reltol (the failure note Linearity grid in gmin stepping).
     - linearity and headroom benches, 40 to 56 s of CPU a corner
   * - 23
     - Under mismatch the inputs feed through to the output and the trim removes none of it, while the documents claimed full cancellation.
     - low
     - Documents corrected; the resolution row names its step and the bandwidth row its ideal source.
     - none, documents only
   * - 24
     - A supply ramp left zw_bias in its zero-current state, which benches starting from the operating point never showed.
     - high
     - Start-up path in zw_bias, faster trim DAC sink line, 20 us wait before RST_N.
     - powerup rows, every corner
   * - 25
     - The step-overshoot stability bench hid loop peaking; in AC a loop fed -20 uA had 40 to 43 deg at fast and hot.
     - medium
     - Loop gain by double injection; zero resistor narrowed to about 7 kOhm.
     - stability, every corner

Results of the review bench
---------------------------

The figures that no row of the specification holds come from the review bench (benches/review.sp), run on the schematic with no mismatch by ``signoff sim signoff/zarwatt.toml review --schematic --corner tt --at temp=-40,105`` and ``--corner tt,ss_cold,ff_hot``, after the loop's supply-window change (the failure note Loop supply window). The vertex is where a fitted parabola of the output against the injected current has its minimum, so a shift of 1 uA passes about 1 uA times Iy/IB/8 to the output of a lone loop. The loop's output is read from an M12 copy, as before, so the vertex figures compare with the first circuit's.

.. list-table::
   :header-rows: 1

   * - Run
     - Vertex, one loop (uA)
     - Vertex, pair (uA)
     - Smaller signal-device current at 20 uA (uA)
     - Injection-node pole (MHz)
     - Input resistance at +-10 uA (kOhm)
   * - tt, 27 C
     - 0.61
     - 0.00
     - 2.41
     - 36.1
     - 14.3
   * - tt, -40 C
     - -0.64
     - 0.00
     - 2.36
     - 42.9
     - 11.4
   * - tt, 105 C
     - 1.97
     - 0.00
     - 2.14
     - 31.1
     - 17.6
   * - ss_cold
     - -0.59
     - 0.00
     - 2.26
     - 41.8
     - 11.5
   * - ff_hot
     - 1.89
     - 0.00
     - 2.24
     - 31.4
     - 17.5

A lone loop moves its vertex by about 1.3 uA between 27 C and either end of the range, while the pair stays at zero. The two loops of the pair are identical here, so its zero shows the cancellation of the Kp/Kn term and says nothing of mismatch, which the offset rows cover. The injection-node pole stays above the 20 MHz target at every corner, and the input resistance under 20 kOhm. These poles are the schematic core's; with the drawn core (``signoff sim signoff/zarwatt.toml review --corner tt``, extracted) the pole is 27.6 MHz at tt, still above the target, and the other figures are unchanged.

The start-up bench prints max_v18_v, the widest spread between any two nets of the StrongARM latch at any instant, through the offset reading, the six decisions and the trimmed run. The latch was changed to cut its overshoot at the clock edges (the failure note Latch overshoot), which took the figure at ff_hot from 2.07 V to 2.007 V on the start-up bench. With zw_sar in the bench, its own output cell clocks the latch with faster edges, and the figure is 2.025 V at ff_hot in the sign-off run. The figure starts at VDDL, 1.98 V at ff_hot, so the project's row v18_rating stays open there after three recorded attempts, and is listed with its best figure. In the 30-sample run at tt (below) one mismatch sample reached 2.04 V, so the latch's overshoot also depends on its matching; the row itself is judged without mismatch.

The noise bench counts each device's contribution by its magnitude; the contributions that came out negative add up to 0.006 nA rms at tt, against 6.5 nA in all.

Offset budget from sensitivities
--------------------------------

The pre-trim offset is budgeted per device from DC sensitivities. ``signoff sim benches/blocks/blocks.toml sens --corner CORNER`` runs ngspice's ``.sens`` on the output current of the input stage and core at zero input, with ocore held at mid-rail, and ``python3 benches/offset_budget.py SENS_FILE benches/blocks/sens.sp spice/*.spice`` weighs each device's vth0 sensitivity by the kit's threshold spread (sw_mm_vth0 over the square root of W L) and adds them in quadrature. Note that ``.sens`` perturbs every model parameter, and some perturbations (of the channel-length offset) end in a fatal message, so signoff reports the run as failed; the vth0 lines that the budget reads are written all the same. Both budgets below are of the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - First circuit, sensitivities (nA)
     - First circuit, 10 samples (nA)
     - Folded copies, sensitivities (nA)
     - Folded copies, 30 samples (nA)
   * - tt
     - 860
     - 631
     - 242
     - 269 (mean 22, worst 614)
   * - ss_cold
     - 1040
     - 759
     - 282
     - 304 (mean 18, worst 657)
   * - ff_hot
     - 723
     - 531
     - 216
     - not run

The samples come from ``make offset-samples``, the start-up bench with 30 fixed-seed mismatch samples at tt and at ss_cold, summarised by benches/samples.py (the sigma is of the signed offset). The first circuit's sensitivity figure ran about 1.35 times its ten samples. The budget itself was checked against a few hundred samples of the same circuit and agrees within 1 %; the ten seeds that signoff uses happen to draw about 0.74 of the true sigma, the same at every corner because the draws repeat (the failure note Offset budget 1.35 times the sampled sigma). With 30 samples the two agree within 11 %, inside the spread expected of a 30-sample sigma.

With the folded copies, the budget meets the 0.30 uA target at every corner. The 30 samples give 0.269 uA at tt and 0.304 uA at ss_cold, just above the 0.30 uA target there and inside the 0.35 uA bound, at which 3.6 sigma fits the trim range. At 0.304 uA three sigma is 0.91 uA, and the worst of the 30 samples at ss_cold, 0.66 uA, lies well inside the 1.26 uA trim range. The largest groups are now the subtractor's PMOS mirror (0.07 to 0.09 uA a side), the M12 and fold copies (0.05 to 0.07 uA each), the four loops (0.04 to 0.06 uA each) and the fold diodes; the input stage and the bias lines fell to a few nA each, since a DC error of the injected currents now reaches the output only as e^2/(8 IB).
