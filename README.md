# zarwatt

zarwatt is a four-quadrant current-mode multiplier for SKY130 that gives Iout = Ix*Iy/IB for Ix and Iy of either sign up to 10 uA, with IB = 10 uA. It forms the instantaneous power of a bidirectional load-switch and charger channel, so it nulls its own output offset at start-up with a 6-bit trim DAC, a comparator and a successive-approximation search.

The multiplier uses (Ix+Iy)^2 - (Ix-Iy)^2 = 4 Ix Iy. Each square comes from a pair of NMOS/PMOS dual-translinear loops, the technique of "Design of a high-linear, high-precision analog multiplier, free from body effect" (Sections 2 and 3.3). Every loop device has its bulk tied to its own source, so the threshold terms cancel around the loop with no body effect. The two loops of a squarer are fed +Iin and -Iin, which cancels the drift of Kp/Kn over temperature and every odd-order loop error.

## Block diagram

```
 IBIAS --[zw_bias]-- vbn vcn vbp vcp to every block
 IX, IY --[zw_input]-- +-(Ix+Iy) --[zw_core: squarer 1 (two zw_loop)]--+
                      +-(Ix-Iy) --[         squarer 2 (two zw_loop)]--+--[zw_subtract, 2(S1-S2)]-- ocore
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

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads, no layout yet), from one whole run of `signoff run signoff/zarwatt.toml`, as CI runs it. The corner runs are without mismatch; the offset rows take 10 fixed-seed mismatch samples at each corner. The corners are tt (3.3 V, VDDL 1.8 V, 27 C), ss_cold (3.0 V, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (3.6 V, 1.98 V, 105 C, low). The transfer, linearity and start-up benches trim the part first; the first two take the code that best nulls the offset they read at zero input, the start-up bench runs the six-bit search on the comparator.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function, error at the four full-scale points | at most 10 % | 0.72 % | 2.53 % | 2.81 % | transfer |
| nonlinearity | at most 2.5 % | 1.62 % | 1.03 % | 2.29 % | linearity |
| resolution, 2 uA step at Ix = 10 uA | at most 25 % | 1.70 % | 1.12 % | 3.86 % | step |
| offset after calibration, worst of 10 samples | at most 150 nA | 62 nA | 422 nA | 17 nA | startup |
| offset before trim, 10 samples | reported | 58 to 1307 nA | 20 to 1650 nA | 35 to 1027 nA | startup |
| noise, 1 kHz to 1 MHz | at most 25 nA rms | 11.5 nA | 11.8 nA | 11.3 nA | noise |
| bandwidth, Iy to the load at Ix = 10 uA | at least 5 MHz | 8.43 MHz | 8.70 MHz | 8.22 MHz | ac |
| power, both rails, worst input | at most 2.0 mW | 1.89 mW | | | power |
| headroom margin | at least 0 mV | 789 mV | 474 mV | 985 mV | headroom |
| stability, worst loop and input | at least 45 deg | 60.0 deg | 66.4 deg | 53.2 deg | stability |
| calibration time | at most 12 us | not measured: no start-up logic yet | | | startup |
| 1.8 V device stress (the project's row v18_rating) | at most 1.98 V | 1.87 V | 1.66 V | 2.07 V | startup |

At ss_cold one sample of ten starts 1.65 uA off, beyond the 1.26 uA trim range, and ends at code 63 with 422 nA. The latch's inner nodes overshoot VDDL at its clock edges at ff_hot. Both are open, as are the start-up logic, the model, the drawn core and the planted faults; signoff/pending lists each with its reason, and CI prints it.

The transfer curve below comes from the linearity bench at tt (`make`).

![Four-quadrant transfer at tt](doc/transfer.png)


## Tools

The project needs ngspice 45, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off tool, which judges every row of the specification over corners and mismatch. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | the whole circuit's transfer on the 11 x 11 grid and the trim search at tt, and doc/transfer.png |
| `make test` | the measurement tests, then `signoff run signoff/zarwatt.toml`, then the pending list; this is CI (.ci/run) |
| `make review` | the plan review's figures of one loop and the pair at each corner (benches/review.sp) |
| `make crossings` | the crossing corners, run once outside CI (benches/crossings.toml), recorded in doc/crossings.md; about 16 minutes on two processes |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| benches/ | the plain ngspice decks that signoff runs, their shared fixture, the measurement module and the offset budget script; benches/blocks/ holds the block benches used while designing, with their own configuration (`signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the plan review, a note on each design failure met, plots |
| tests/ | tests of the measurement module; tests/cases/ holds inputs written here |
