# Crossing corners

The specification asks, before the corners count as closed, for each block's shortest bench to be run once outside CI at the crossings that its ranges allow (zarwatt specification; zarwatt architecture, section Verification). The crossings below hold process, supply and temperature against each other beyond the three sign-off corners. Each was run with the whole circuit's transfer, start-up, stability and ac benches and with the block benches of the input stage, the core, the trim DAC, the steering switches and the comparator.

Every figure here comes without mismatch from `make crossings`, which calls `signoff sim benches/crossings.toml BENCH --corner CROSSINGS -j 2 --out build/cross_BENCH` for each bench (`--samples 0` for the start-up bench). The whole-circuit table is from a run with the drawn core extracted from its layout (as in sign-off) and every other block as its schematic: the start-up, transfer, stability and ac benches at `-j 6`, 3 min 52 s of wall time. The block tables are from an earlier run of every bench on the schematic core, 15 min 45 s on two processes; of those, only the core bench holds the core.

## Crossings

| Crossing | Process | VDDA (V) | VDDL (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_hot_3v0 | ss | 3.0 | 1.62 | 105 | typical |
| ff_cold_3v6 | ff | 3.6 | 1.98 | -40 | typical |
| ff_hot_3v0 | ff | 3.0 | 1.62 | 105 | typical |
| sf_cold | sf | 3.3 | 1.8 | -40 | typical |
| sf_hot | sf | 3.3 | 1.8 | 105 | typical |
| fs_cold | fs | 3.3 | 1.8 | -40 | typical |
| fs_hot | fs | 3.3 | 1.8 | 105 | typical |
| ff_hot_res_high | ff | 3.6 | 1.98 | 105 | high |
| ss_cold_res_low | ss | 3.0 | 1.62 | -40 | low |
| rails_hi_lo | tt | 3.6 | 1.62 | 27 | typical |
| rails_lo_hi | tt | 3.0 | 1.98 | 27 | typical |

## Whole circuit

The limits are those of the specification's rows: function error at most 10 %, offset after trim at most 150 nA, the project's v18_rating (max_v18_v) at most 1.98 V, phase margin at least 45 deg and bandwidth at least 5 MHz. Without mismatch the offsets show the search and the trim range, not the sampled offset. The offset before trim is reported only.

| Crossing | Function error (%) | Offset before trim (nA) | Offset after trim (nA) | Trim code | 1.8 V stress, start-up (V) | Phase margin (deg) | Bandwidth (MHz) |
|---|---|---|---|---|---|---|---|
| ss_hot_3v0 | 0.84 pass | 23 | 17 pass | 31 | 1.640 pass | 53.8 pass | 5.81 pass |
| ff_cold_3v6 | 1.86 pass | 36 | 4 pass | 31 | 2.041 **miss** | 56.7 pass | 6.69 pass |
| ff_hot_3v0 | 1.07 pass | 26 | 14 pass | 31 | 1.642 pass | 55.4 pass | 5.89 pass |
| sf_cold | 3.31 pass | 22 | 18 pass | 31 | 1.820 pass | 54.5 pass | 6.54 pass |
| sf_hot | 1.23 pass | 25 | 16 pass | 31 | 1.823 pass | 55.8 pass | 5.74 pass |
| fs_cold | 2.45 pass | 25 | 14 pass | 31 | 1.825 pass | 55.0 pass | 6.79 pass |
| fs_hot | 0.33 pass | 28 | 12 pass | 31 | 1.823 pass | 56.3 pass | 5.95 pass |
| ff_hot_res_high | 1.91 pass | 30 | 10 pass | 31 | 2.004 **miss** | 61.3 pass | 5.69 pass |
| ss_cold_res_low | 4.15 pass | 20 | 20 pass | 32 | 1.671 pass | 48.7 pass | 6.84 pass |
| rails_hi_lo | 0.57 pass | 27 | 13 pass | 31 | 1.648 pass | 58.0 pass | 6.17 pass |
| rails_lo_hi | 1.58 pass | 22 | 18 pass | 31 | 2.006 **miss** | 54.9 pass | 6.20 pass |

The phase margin and bandwidth columns come from a later run on the present circuit, with the loop gain read in AC by double injection (the failure note Loop phase margin at -20 uA), by `signoff sim benches/crossings.toml stability --corner CROSSINGS -j 4` and the same for ac. The worst record is a loop fed -20 uA at every crossing: xs1_xa at Ix = Iy = -10 uA, or xs2_xa at Ix = -10 uA and Iy = +10 uA at ff_cold_3v6 and fs_cold. The other columns are from the earlier run that the paragraph above names.

At ss_cold_res_low the search ends at code 32 with +20 nA, where the other crossings end at 31. Code 31 would leave about -20 nA, so the two codes are half an LSB either side and the choice is a tie.

## Start-up with the logic

The start-up bench was run again at every crossing once the search ran in zw_sar (the routed netlist through d_cosim, each output through the flow's own output cell), by `signoff sim benches/crossings.toml startup --corner CROSSINGS --samples 0 -j 2 --out build/cross_startup_cosim`, 5 minutes on two processes, with the drawn core extracted. Reset is released 50 ns after a rising clock edge, the slowest alignment.

| Crossing | Calibration time (us) | Offset before trim (nA) | Offset after trim (nA) | Trim code | 1.8 V stress, start-up (V) |
|---|---|---|---|---|---|
| ss_hot_3v0 | 10.95 pass | 23 | 17 pass | 31 | 1.663 pass |
| ff_cold_3v6 | 10.95 pass | 36 | 5 pass | 31 | 2.038 **miss** |
| ff_hot_3v0 | 10.95 pass | 26 | 14 pass | 31 | 1.659 pass |
| sf_cold | 10.95 pass | 22 | 18 pass | 31 | 1.859 pass |
| sf_hot | 10.95 pass | 25 | 16 pass | 31 | 1.842 pass |
| fs_cold | 10.95 pass | 25 | 15 pass | 31 | 1.863 pass |
| fs_hot | 10.95 pass | 28 | 12 pass | 31 | 1.845 pass |
| ff_hot_res_high | 10.95 pass | 30 | 10 pass | 31 | 2.025 **miss** |
| ss_cold_res_low | 10.95 pass | 20 | 20 pass | 31 | 1.670 pass |
| rails_hi_lo | 10.95 pass | 27 | 13 pass | 31 | 1.676 pass |
| rails_lo_hi | 10.95 pass | 22 | 18 pass | 31 | 2.032 **miss** |

The search ends at code 31 at every crossing and calibrates within 12 us everywhere. The three crossings with VDDL at 1.98 V still miss the project's row v18_rating, by about as much as with the search in the deck (the section Misses); the clkdlybuf4s15_1 output cell on cmp_clk gives faster clock edges than the deck's 5 ns source, which moved ff_hot_res_high from 2.005 to 2.025 V.

## Power-up

The power-up bench (VDDA, VDDL and the IBIAS reference ramped from 0 V in 2 us and in 50 us, RST_N released 20 us after the supplies are up, then zero and the four full-scale points) was run once at four crossings by `signoff sim benches/crossings.toml powerup --corner CROSSINGS -j 2`, with the drawn core extracted and every other block as its schematic. Both ramps gave the same figures to the digits shown at every crossing, so the table gives one row a crossing.

| Crossing | Function error (%) | Offset after trim (nA) | Trim code | IBIAS pin (uA) |
|---|---|---|---|---|
| ss_cold_res_low | 5.06 pass | 19.7 pass | 31 | 10.000 |
| ff_hot_3v0 | 1.15 pass | 14.5 pass | 31 | 10.018 |
| ss_hot_3v0 | 3.03 pass | 16.9 pass | 31 | 10.005 |
| ff_cold_3v6 | 2.52 pass | 5.3 pass | 31 | 10.068 |

## Blocks

No row of the specification holds a block bench, so each block is judged on whether it still does its job:

| Block | Figure | Judged as working when |
|---|---|---|
| input stage | worst error of its four outputs against +-(Ix+Iy) and +-(Ix-Iy), 3 x 3 grid of -10, 0, +10 uA | within 200 nA, 1 % of the 20 uA swing |
| core | worst error of ocore against Ix*Iy/IB at the four full-scale points, ocore at mid-rail | within the function row's 10 % |
| trim DAC | step (lsb_na) and DNL over the 64 codes | step within 2 nA of 40 nA; DNL under 1 LSB, so every step rises |
| steering | worst leakage of either path (leak_na), on resistance of both paths | leakage under 1 nA, a fortieth of an LSB |
| comparator | trip point, decision time, 1.8 V stress (max_v18_v) | trip within 1 mV; a decision within 100 ns of the clock edge; stress at most 1.98 V |

The input and core benches print vectors, not named figures, so signoff notes that no figure was printed; their figures above were read from the DC tables in each run's log.

| Crossing | Input stage, worst error (nA) | Core, full-scale error (%) | DAC step (nA) | DAC DNL (LSB) | Steering leakage (nA) | Steering on resistance, run / calibration (Ohm) | Sense resistor (kOhm) | Trip point (mV) | Decision (ns) | 1.8 V stress, comparator (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_3v0 | 52 pass | 1.73 pass | 40.1 pass | 0.000 pass | 0.13 pass | 164 / 169 | 49.9 | 0.010 pass | 8.8 pass | 1.645 pass |
| ff_cold_3v6 | 83 pass | 0.55 pass | 40.6 pass | 0.015 pass | 0.00 pass | 56 / 57 | 49.9 | 0.051 pass | 2.8 pass | 2.005 **miss** |
| ff_hot_3v0 | 51 pass | 1.71 pass | 40.7 pass | 0.004 pass | 0.13 pass | 117 / 120 | 49.9 | 0.011 pass | 6.9 pass | 1.643 pass |
| sf_cold | 55 pass | 1.96 pass | 40.2 pass | 0.000 pass | 0.00 pass | 77 / 79 | 49.9 | 0.038 pass | 3.7 pass | 1.824 pass |
| sf_hot | 55 pass | 1.84 pass | 40.5 pass | 0.000 pass | 0.13 pass | 104 / 106 | 49.9 | 0.018 pass | 5.5 pass | 1.823 pass |
| fs_cold | 65 pass | 0.82 pass | 39.7 pass | 0.000 pass | 0.00 pass | 92 / 96 | 49.9 | 0.035 pass | 4.4 pass | 1.830 pass |
| fs_hot | 63 pass | 2.56 pass | 40.2 pass | 0.000 pass | 0.13 pass | 115 / 118 | 49.9 | 0.019 pass | 6.5 pass | 1.826 pass |
| ff_hot_res_high | 76 pass | 2.69 pass | 40.8 pass | 0.010 pass | 0.13 pass | 82 / 81 | 57.4 | 0.085 pass | 4.8 pass | 2.004 **miss** |
| ss_cold_res_low | 55 pass | 1.03 pass | 39.6 pass | 0.000 pass | 0.00 pass | 166 / 183 | 42.4 | 0.002 pass | 5.9 pass | 1.649 pass |
| rails_hi_lo | 69 pass | 1.54 pass | 40.2 pass | 0.000 pass | 0.00 pass | 77 / 77 | 49.9 | 0.023 pass | 6.5 pass | 1.645 pass |
| rails_lo_hi | 41 pass | 0.55 pass | 40.2 pass | 0.000 pass | 0.00 pass | 130 / 136 | 49.9 | 0.035 pass | 3.9 pass | 2.005 **miss** |

Every block works at every crossing. The steering switches turn on and off at every crossing, and a run after calibration returns the same load current (rerun_na = 0). Two figures moved without reaching a limit:

- The trim DAC's output resistance falls to 217 MOhm at ff_cold_3v6 and 326 MOhm at ff_hot_res_high (0.9 to 6.2 GOhm elsewhere), and its offset rises to 8 nA at ff_cold_3v6 (under 1 nA elsewhere). A 0.2 V move of ocore then shifts the output by under 2 nA, far inside an LSB.
- The level shifters' static current, with the inputs high, rises to 48, 40 and 93 nA each at ff_hot_3v0, fs_hot and ff_hot_res_high (under 7 nA at the other crossings).

## Misses

Each miss is open.

| Crossing | Bench | Figure | Value | Limit |
|---|---|---|---|---|
| ff_cold_3v6 | startup | max_v18_v | 2.041 V | 1.98 V |
| ff_cold_3v6 | comparator | max_v18_v | 2.005 V | 1.98 V |
| ff_hot_res_high | startup | max_v18_v | 2.005 V | 1.98 V |
| ff_hot_res_high | comparator | max_v18_v | 2.004 V | 1.98 V |
| rails_lo_hi | startup | max_v18_v | 2.006 V | 1.98 V |
| rails_lo_hi | comparator | max_v18_v | 2.005 V | 1.98 V |
| ff_cold_3v6 | startup with zw_sar | max_v18_v | 2.038 V | 1.98 V |
| ff_hot_res_high | startup with zw_sar | max_v18_v | 2.025 V | 1.98 V |
| rails_lo_hi | startup with zw_sar | max_v18_v | 2.032 V | 1.98 V |

Every miss is at VDDL 1.98 V, where the limit equals the supply and any excursion beyond a rail fails the row.

- **Precharge residual at VDDL 1.98 V** (five of the six, and beneath the sixth). The excess of 24 to 26 mV matches the residual that the design note "Latch overshoot" (section Still open) leaves at ff_hot: the winning a-node rises above VDDL during precharge as its cross-coupled PMOS turns off. At ff_cold_3v6, a rerun of the start-up deck with each latch net's extremes printed at each search step showed a1 and a2 between 15 and 23 mV above VDDL at every step.
- **Kickback onto the latch's input at a large search input** (ff_cold_3v6, start-up, 2.041 V). The same rerun shows the worst step is the second trial (code 16), where sense sits 31 mV below VMID. The cold ff preamp has a gain of 10 (5.8 at ff_hot), so outm rises to 60 mV below VDDL. About 12 ns after the clock's falling edge, at the start of precharge, the latch's input gm is lifted to 59 mV above VDDL. In the first trial (code 32, input under 2 mV), q reached 39 mV above VDDL, a spread of 2.020 V. The comparator bench does not see the 2.041 V case because it drives the preamp with at most 8 mV (trip-point bisection) and 2 mV (sequence), so its max_v18_v is a lower bound for the start-up search. A mend must hold gp and gm below VDDL with the preamp near its swing limit, not only at the trip point.
