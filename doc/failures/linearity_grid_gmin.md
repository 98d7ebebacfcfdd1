# Linearity grid in gmin stepping

The linearity bench's 11 x 11 DC grid (`dc iix ... iiy ...`) fell back to dynamic gmin stepping at every one of its 121 points and took 241 / 325 / 205 s of CPU at tt / ss_cold / ff_hot. The transfer bench and the model bench's whole-circuit grid, which run the same circuit through the same kind of sweep, did the same.

## Cause

signoff's start-up file sets ngspice's HSPICE compatibility mode (`ngbehavior=hsa`), which the SKY130 models need while the deck is read. From ngspice 42 on, the DC sweep reads that flag at run time and solves every point as a new operating point from junction values instead of from the point before. The whole circuit does not converge from there within itl1 iterations, so each point goes through gmin stepping, whatever the sweep order. A serpentine single sweep, tried earlier by hand without the mode, ran fast for that reason and fell back again under signoff.

## Fix

The whole-circuit sweeps (benches/linearity.sp, benches/transfer.sp and the WHOLE deck of the model bench) now clear the flag once the netlist is read, as the headroom bench does:

    unset ngbehavior
    circbyline hs_off
    circbyline .end
    set ngbehavior=hsa
    remcirc
    option reltol=1e-5

Parsing the empty circuit hs_off without the flag clears it for the run, and remcirc returns to the bench's circuit. The tighter reltol keeps the grid on the slow run's figures. The trim (benches/trim.sp) runs its operating point and a `reset` first, and the reset reads the circuit again under the flag, so the lines come after it, at the start of each bench's own control block.

A nested sweep still starts each inner sweep from junction values, so gmin stepping remains at the first point of each of the 11 rows of the grid (12 to 14 notes a run with the trim's operating point, against 122 before) and at 3 of the 4 points of the transfer bench.

## Check

Each bench ran once a corner with the lines and once from the committed decks without them, by `signoff sim signoff/zarwatt.toml BENCH --corner CORNER`, with the schematic blocks and the extracted core. The model bench ran at tt only. Every run found trim code 31. CPU is user plus system time of the whole command.

| Bench | Corner | Figure | With | Without | Difference | CPU with, s | CPU without, s |
|---|---|---|---|---|---|---|---|
| linearity | tt | nonlinearity_pct | 1.16048 | 1.16047 | +0.00001 pp | 41.5 | 241.8 |
| linearity | tt | gain_k | 0.9987497 | 0.9987498 | -0.0000001 | | |
| linearity | ss_cold | nonlinearity_pct | 0.90928 | 0.90928 | +0.000004 pp | 39.6 | 325.4 |
| linearity | ss_cold | gain_k | 1.0320569 | 1.0320569 | below 0.0000001 | | |
| linearity | ff_hot | nonlinearity_pct | 1.61033 | 1.61035 | -0.00002 pp | 28.8 | 204.8 |
| linearity | ff_hot | gain_k | 0.9699386 | 0.9699389 | -0.0000003 | | |
| transfer | tt | error_pct | 1.03400 | 1.03400 | below 0.000001 pp | 19.4 | 20.2 |
| transfer | ss_cold | error_pct | 4.14411 | 4.14411 | below 0.000001 pp | 20.4 | 21.4 |
| transfer | ff_hot | error_pct | 1.90635 | 1.90635 | below 0.000001 pp | 16.9 | 17.2 |
| model | tt | nl_transistor_pct | 1.16048 | 1.16047 | +0.00001 pp | 102.0 | 309.3 |

The transfer bench's four points cost little either way; its time is the trim's operating point and the netlist. The model bench's CPU is the whole bench, block simulations included.

The block-level sweeps of the model bench (each loop alone, the input stage alone) and of the plan review still run under the flag.

## Headroom bench

The headroom bench's sweeps of VDDA take the same lines. Each `dc` command still starts its first point from junction values, about 7 s at tt, so the bench takes v_corner from the source instead of an operating point and runs Ix as the outer sweep of two commands, one for each sign of Iy, in place of four. At tt that took the figures unchanged (535 mV, 0.9688 %/V, 2.46 V) from 71.5 to 51.7 s.

The committed bench without the lines did not finish within signoff's 30-minute limit at tt (335 of its 1364 points in 22 minutes of CPU, each through gmin stepping). For the check, a copy without the lines swept 50 mV steps instead of 5 mV, 140 points in 629 s of CPU (`signoff sim signoff/zarwatt.toml headroom --corner tt` on the copy, whose post script then refuses the coarse steps). At each of its points the four outputs agree with those of the CI run of the committed bench within 0.0084 nA from 3.7 down to 2.0 V, against the row's band of 100 nA; the 5 mV points between them were not compared, and the margin (535 mV) could move only if an output sat within about 0.01 nA of the band's edge at a step. The other corners were not rerun without the lines.

| Bench | Corner | CPU, s |
|---|---|---|
| headroom | tt | 51.7 |
| headroom | ss_cold | 56.3 |
| headroom | ff_hot | 48.2 |
| linearity | tt | 48.4 |
| linearity | ss_cold | 54.1 |
| linearity | ff_hot | 40.2 |

User time of `signoff sim signoff/zarwatt.toml BENCH --corner CORNER`, core extraction included, with the changed loop (the failure note Loop supply window); four such runs shared the machine at a time.
