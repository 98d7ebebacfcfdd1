# Model of errors and noise

The model (model/) predicts the multiplier's output from block parameters that it fits at one corner: the input stage's copy gains, the four loops' simulated transfer curves, the trim DAC's steps, the comparator's threshold and the output noise density. It follows Section 3 of "Design of a high-linear, high-precision analog multiplier, free from body effect": input-current mismatch gives HD2 (Section 3.1, Eqs. 11-16) and NMOS/PMOS transconductance mismatch gives HD3 (Section 3.2, Eqs. 17-22). To those it adds what our circuit has and the paper's does not, mainly each loop's approach to cut-off. At typical the mismatch terms are almost zero, and a model of them alone would miss the transistor nonlinearity by more than the 0.5 pp that the specification allows (plan review, finding 8).

The model bench (`signoff sim signoff/zarwatt.toml model --corner CORNER`) simulates each block at the corner, fits the model, and simulates the whole circuit on the linearity bench's 11 x 11 grid in the same run to compare with. The model's nonlinearity never uses that grid.

## Equations

Each loop is fed its injected current u and hands IP + IN to the subtractor. We take its curve y(u) as ocore sees it, through its M12 copy, its folded M10 copy and its side of the subtractor, so squarer 2's curves carry the minus sign and the subtractor's gain. With the other three loops at zero injection,

    ocore = zero + sum over the four loops of [y_k(i_k) - y_k(0)]

where zero is the core's own offset and i_k the current that the input stage injects into loop k. The balanced pair and 2(S1 - S2) then hold by construction, and any mismatch between two loops of a pair shows as the odd terms that no longer cancel.

The input stage is fitted over the 11 x 11 grid as

    i_k = e_k + gx_k Ix + gy_k Iy + (cx_k Ix^2 + cy_k Iy^2) / FS

with gx and gy the copy gains +-(1 + dx) and +-(1 + dy) of Eqs. 11-12, e_k a DC error and cx, cy the change of a copy's gain with its level. A gain error dy on one of squarer 1's two copies puts dy Iy^2 / (4 IB) at the output (Eq. 13 with delta_y = dy/2), a second harmonic of dy im / (8 Ix) of the fundamental.

Each loop's curve is split into terms for the tables below. The even part is a pedestal, the square law G u^2 / (8 IB) and the rest, which is the cut-off term. The odd part follows Eq. 20 to first order in dk, G (dk (u/2 - u^3 / (32 IB^2)) + imbalance u/2), where imbalance is the gain difference between the folded M10 copy and the M12 copy. The asymmetric part of the approach to cut-off also lands in dk. A single-loop squarer would pass dk Iy and give HD3 = dk im^2 / (32 IB Ix). The balanced pair cancels both to first order.

The trim DAC adds D(code) = D(0) + sum of the weights of the set bits to the current that leaves ocore, and the half-LSB cell sinks about 20 nA during calibration. The comparator turns comp high when the ocore current in calibration exceeds its threshold, which the bench finds by bisection on the ocore current itself. The search is that of zw_sar. The code resets to 100000, and in each of six decisions the trial bit is cleared when comp is high and kept when it is low, and the next lower bit is set. The output noise density is white + flicker/f, fitted to a `.noise` run.

## The bench

Every deck includes the corner's header and netlist from signoff, so the core is the drawn one, extracted with capacitance, and every other block is its schematic. The bench fails on a non-zero ngspice exit, an error line, a fall-back to a transient operating point, or a missing or garbled table.

| Deck | Circuit | Analysis | Parameters |
|---|---|---|---|
| core | bias, core, ideal injection, ocore held at VDDA/2 | op, then each loop's input swept over +-22 uA in 2 uA steps | loop curves, core offset, injection-node voltages |
| input | bias, input stage, injection nodes held at those voltages | DC, 11 x 11 grid | copy gains, DC errors, curvature |
| chain | bias, input stage, core | op, `.noise` 1 kHz to 1 MHz | offset at zero input, noise density |
| trim | bias, trim DAC with its switch gates at VDDA levels | op at code 0, each bit alone, the half cell, all on | D(0), weights, half cell, gm of a unit of each kind |
| preamp | bias, steering in calibration, sense resistor, preamp on | op, `.ac` from ocore | sense resistance and pole, preamp gain |
| comparator | the same with the latch, clocked 0.5 us in | 13 transients, bisection on the ocore current | comparator threshold |
| whole | fixture and trim of the linearity bench | DC, 11 x 11 grid | the transistor nonlinearity to compare with |

The whole circuit's grid runs as the linearity bench's does, with ngspice's HSPICE compatibility flag cleared once the deck is read (the failure note Linearity grid in gmin stepping), and the bench takes about 2 minutes of CPU at tt (`signoff sim signoff/zarwatt.toml model --corner tt`, 121 s).

## Results

From the model bench at each corner in the CI run of `make test` on a clean clone (the bench `model` of signoff/zarwatt.toml). Model figures are marked model; the transistor nonlinearity is the whole circuit with the core extracted.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| nonlinearity, whole circuit (%) | 1.166 | 0.921 | 1.615 |
| nonlinearity, model (%) | 1.158 | 0.904 | 1.634 |
| model_agreement, nl_delta_pp (at most 0.5 pp at tt) | 0.008 | 0.016 | 0.019 |
| THD at Ix = 10 uA, Iy 20 uA p-p (stretch, at most 1 %), model | 0.44 % | 0.30 % | 0.58 % |
| HD2, HD3, model | 0.03 %, 0.44 % | 0.01 %, 0.30 % | 0.06 %, 0.57 % |
| nonlinearity with the cut-off term taken out, model (%) | 0.31 | 0.33 | 0.31 |
| trim code, model and whole circuit | 31, 31 | 31, 31 | 31, 31 |
| loop dk, worst | -0.109 | 0.003 | -0.258 |
| cut-off term at 20 uA injection (nA) | 210 | 140 | 293 |
| trim DAC step (nA) | 40.18 | 39.60 | 40.81 |
| half-LSB cell (nA) | -20.09 | -19.80 | -20.42 |
| sense resistor (kOhm) | 49.9 | 57.4 | 42.4 |
| comparator threshold (nA of ocore current) | -0.44 | 0.15 | -1.03 |
| output noise 1 kHz to 1 MHz, input stage and core, `.noise` and model fit (nA rms) | 6.39, 6.43 | 6.15, 6.21 | 6.62, 6.66 |

Most of the nonlinearity is the approach to cut-off. Taking the cut-off term out of the four loops leaves 0.3 %, which is the trim residual of up to half an LSB and the feedthrough of the input stage's DC errors, both linear in the inputs or constant. The third harmonic follows from the same term: a u^4 bend of each loop gives (Ix + Iy)^4 - (Ix - Iy)^4 = 8 Ix^3 Iy + 8 Ix Iy^3, an Iy^3 term at the output. dk is large at ff_hot, but the balanced pair cancels it. The second harmonic stays under 0.1 % at every corner.

The bench took 2 min 1 s of CPU at tt, and runs at all three corners in CI because the row thd holds every corner.

## THD against amplitude

`make thd-sweep` runs the model bench at tt and evaluates the model at Ix = 10 uA over one period of Iy = im sin(wt), 256 points, harmonics 2 to 9. The model is static, which holds at 100 kHz with the bandwidth above 5 MHz.

| Iy (uA p-p) | THD (%) | HD2 (%) | HD3 (%) |
|---|---|---|---|
| 2 | 0.006 | 0.003 | 0.005 |
| 4 | 0.020 | 0.006 | 0.020 |
| 6 | 0.045 | 0.009 | 0.044 |
| 8 | 0.078 | 0.011 | 0.077 |
| 10 | 0.121 | 0.014 | 0.120 |
| 12 | 0.171 | 0.017 | 0.170 |
| 14 | 0.229 | 0.020 | 0.228 |
| 16 | 0.294 | 0.023 | 0.293 |
| 18 | 0.364 | 0.026 | 0.363 |
| 20 | 0.438 | 0.029 | 0.437 |

![THD against amplitude, model at tt](model_thd.png)

The same target plots the deviation from the best-fit k Ix Iy / IB over the grid, the whole circuit against the model.

![Nonlinearity over the grid at tt](model_grid.png)

## Calibration statistics

`make cal-stats` runs the bench model_calibration at tt, ss_cold and ff_hot (1 min 46 s of CPU for the three) and draws 10,000 parts a corner with one fixed seed, the same at each corner. Each draw takes an offset, a comparator offset, the trim DAC's weights and the noise at each decision, runs the six decisions of zw_sar, and reads the offset in run mode after the search. The offset before trim is read at the reset code, as the start-up bench reads it.

The offset sigma comes from the sensitivity of the offset at zero input to every device's threshold in the input stage and the extracted core (`sens`), weighed by the kit's threshold mismatch (benches/offset_budget.py). We use it rather than the start-up bench's 10 fixed-seed samples because 10 samples estimate a sigma only to about 23 %, and seeds 1 to 10 happen to read about 1.35 times low (the failure note Offset budget 1.35 times the sampled sigma); the budget agreed with 400 samples within 0.3 %. The mean offset is the simulated offset at zero input. The comparator's sigma is that of the preamp's input pair, plus the latch's input pair over the preamp's gain, referred to ocore current through the sense resistor; its mean is the simulated threshold. Each trim DAC weight varies by gm times the threshold sigma of each of its units, in quadrature, and the fixed sink likewise; the shared reference is left out because at the codes near 31.5 where the search ends its error moves the weights and the sink alike. The noise at each decision is the output noise density through the sense node's pole, from 1 kHz up, an estimate from `.noise` because ngspice has no periodic noise analysis.

| Corner | offset sigma (nA) | comparator sigma (nA) | decision noise (nA rms) | DAC step (nA) |
|---|---|---|---|---|
| tt | 240 | 9.7 | 9.9 | 40.18 |
| ss_cold | 277 | 8.4 | 8.7 | 39.60 |
| ff_hot | 215 | 11.7 | 11.5 | 40.81 |

| Corner | before: sigma, worst (nA) | beyond the trim range | after: mean, sigma (nA) | after: 99.9 %, worst (nA) | over 150 nA |
|---|---|---|---|---|---|
| tt | 235, 1029 | 0.00 % | 0.0, 18.1 | 52, 73 | 0.00 % |
| ss_cold | 272, 1181 | 0.00 % | 0.1, 16.7 | 51, 60 | 0.00 % |
| ff_hot | 211, 933 | 0.00 % | -0.4, 20.3 | 67, 75 | 0.00 % |

No draw of the 30,000 lies beyond the trim range or ends over 150 nA. At 277 nA of sigma the trim range of 1.26 uA is 4.5 sigma, so about 5 parts in a million would fall outside it.

![Offset before and after calibration](model_calibration.png)

## Averaging mode

model/averaging.py runs the charge-balancing loop half a cycle at a time, as the plan's section Averaging mode describes it. The integrator inverts: vint moves by -(Iin + Iref(d, chop)) t / Cint, less leak x vint, and stops at its clamps. The comparator decides at the half cycle (comp high when vint is above its threshold), d takes the inverse of comp at the next cycle, Iref is up[chop] into the sum node with d low and down[chop] out of it with d high, and chop is high through the second half of each window. The window logic is zw_avg's: AVG = (2 count - N) 16384 / N, OVER when d holds one value for more than 32 cycles or the count ends at 0 or N, and one cycle with Cint shorted after a window with OVER.

The bench `model_average` (`python3 model/bench.py average`, every corner) fits the loop's parameters from three block decks and then runs the windows:

| Deck | Circuit | Analysis | Parameters |
|---|---|---|---|
| reference | bias, zw_avgref with sum held at VDDA/2 | op in each state of chop and d | up and down for each chop state |
| integrator | bias, zw_avgint in averaging mode, the core at zero input through the averaging gate, reference off, 100 kOhm across Cint at DC only | `.ac` at 10 Hz, then a DC sweep of a current into sum with 10 MOhm across Cint | Cint and leakage from Y = -1/v(vint), the clamps of vint |
| threshold | bias, preamp in averaging mode on vint, latch | 12 transients, bisection on vint | threshold |

The bench `model_average_record` (`python3 model/bench.py average_record`, tt) runs the whole circuit in averaging mode at Ix = 8 uA, Iy = 5 uA, with the trim code of the DC benches and d from a flip-flop on comp, and compares its charge-balance average with the model's at the same inputs and code (the failure note Charge-balance record read at the wrong ends).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Iref against IB, mean of the four states | 1.2513 | 1.2506 | 1.2525 |
| up less down, worst chop state (% of Iref) | 0.09 | 0.01 | 0.20 |
| Cint (pF) | 63.23 | 70.80 | 56.03 |
| leakage (pS) | 0.39 | 0.39 | 0.55 |
| clamps of vint from VMID (V) | +-1.65 | +-1.50 | +-1.80 |
| threshold, vint from VMID (mV) | -0.33 | -0.21 | -0.59 |
| avg_overload_flag: OVER in the window of the burst | 1 | 1 | 1 |
| avg_overload: AVG of the next window, WIN 2 (nA) | 6.1 | 0.0 | 12.2 |
| 10-cycle burst of 20 uA: extreme of vint (mV), cycles to recover | -1584, 5 | -1412, 5 | -1791, 5 |
| real power, worst of 1, 10, 100 kHz and 0 to 90 deg against 5 cos(phase) uA (nA) | 89 | 186 | 142 |
| the same against the window's mean of the model's own product (nA) | 21 | 22 | 28 |
| avg_model_agreement: record against the model, tt (% of 10 uA) | 0.023 | | |

Each column is one run of `signoff sim signoff/zarwatt.toml model_average --corner CORNER` (about 1 min of CPU a corner), the last line one run of `model_average_record --corner tt` (transistors 4013.4 nA over 16 cycles, model 4015.7 nA). The real-power figures against 5 cos(phase) uA hold the window's part-periods: 1024 cycles hold 1.024 periods of 1 kHz, so a window reads the product's ripple at 2 kHz as well; against the model's own mean over the window, the averager's error is under 30 nA. The clamps are the rails: the class-AB output reaches them with the 10 MOhm load, and the overload row takes its clamp from that DC sweep.

The plan names the block transient of a 10-cycle burst (benches/avgswing.sp) as the source of the clamp and the recovery. That burst does not reach the clamp: at tt vint ramps steadily to -1.42 V at the burst's end, 0.23 V short of the rail, and -1480 mV is the extreme at the edge that ends it, so the transient gives no clamp to take. Its extreme and its recovery (5, 7 and 5 cycles at tt, ss_cold and ff_hot) stand beside the model's own 10-cycle burst in the table; the item stays on signoff/pending.

## Averaging records

`make avg-records` runs model_average at tt and then `model/records.py averaging` on its blocks: the window error against a DC input over +-12.5 uA, with a fine sweep over +-200 nA in 2 nA steps for dead zones; real power of Ix = Iy = 10 uA peak sinusoids at 1, 10 and 100 kHz against phase from 0 to 90 deg in one 1024-cycle window; the charge of 100 consecutive windows against that of the input; and overload bursts. The records take about 3 s after the bench.

| Record, model at tt | Figure |
|---|---|
| window error, DC input within +-10 uA, 81 inputs, WIN 0 | -132.8 to +89.8 nA; one count of a 256-cycle window is 97.7 nA |
| window error, 10 to 12.5 uA either way | largest 105.5 nA; OVER from 11.75 uA up and at -12.0 uA and beyond |
| fine sweep over +-200 nA in 2 nA steps | -127.3 to +140.0 nA; the widest span of inputs read as one AVG is 26 nA, less than a count, so no dead zone |
| real power, 3 frequencies x 10 phases, WIN 1 | worst against 5 cos(phase) uA +106.4 nA (10 kHz, 50 deg); against the window's mean product -20.7 nA |
| energy, 100 consecutive WIN 0 windows, 10 kHz at 30 deg | input 112,398.8 pC, windows 112,425.0 pC: +26.2 pC, 2.1 Iref T, the charge still on Cint at the ends; none lost between windows |
| bursts of 20 uA at zero input, WIN 2: 10, 33, 100 and 300 cycles, and -20 uA for 100 | OVER 0 for 10 cycles and 1 for the others; the next window reads +6.1 nA in every case |
| burst of 12 uA for 100 cycles | OVER 1 (d held for more than 32 cycles); next window +6.1 nA |

A single window reads within about 1.4 counts of its input, since it starts with whatever charge the window before left on Cint; consecutive windows add up to the input's charge within about two counts over 100 windows. The next window after a burst reads the loop's own offset at zero input, 6.1 nA, whatever the burst.

![Window error against DC input and real power against phase, model at tt](model_averaging.png)

## Planted fault

fault_circuit_model (tests/faults/input_copy_width.patch) draws the mirror device of the IY copy into i1a 37 um wide instead of 36 um. That copy then carries 2.8 % more of Idc + Iy, a gain error of 2.8 % on Iy and a DC error of about 0.4 uA into loop 1a. The model, built from the faulty copy's own block simulations, sees the gain error as HD2 and the DC error as a feedthrough linear in Ix and Iy, and its nonlinearity crosses the specification's limit of 2.5 %, which the project's row model_nonlinearity holds it to.

| Figure, tt | Clean | With the fault |
|---|---|---|
| nonlinearity, model (%) | 1.158 | 4.354 |
| nonlinearity, whole circuit (%) | 1.166 | 4.322 |
| nonlinearity with the cut-off term taken out, model (%) | 0.31 | 3.20 |
| HD2, model (%) | 0.03 | 0.45 |
| THD, model (%) | 0.44 | 0.63 |

Both columns come from the CI run of `make test` on a clean clone: the clean one from the model bench at tt, the faulty one from signoff's faults check, which runs the model bench on a patched copy and judges model_nonlinearity alone.

## What the model leaves out

The model is static and holds below the bandwidth. It carries no mismatch of its own. The comparator's noise, the preamp's loads and tail, the latch's cross-coupled devices and the steering switches' leakage are left out of the calibration statistics.
