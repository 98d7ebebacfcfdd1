# Loop phase margin at -20 uA

Read on the loop gain in AC, the translinear loops had 40 to 43 degrees of phase margin at the fast hot corners with -20 uA injected, under the 45 degrees of the stability row. The earlier stability bench had passed them. It fitted a second-order response to the overshoot of y after a 0.5 uA Iy step, and that step reaches y through the input stage and the loop's closed-loop zeros, which hide the loop's peaking.

The stability bench now opens each loop at the gate of its level-shift follower xsf in a copy of the extracted core and reads the loop gain by double injection (benches/stability.py). Worst loop and input before the fix, extracted core:

| Corner | Margin | Loop and input | Crossover |
|---|---|---|---|
| tt | 50.3 deg | xs1_xa, Ix = Iy = -10 uA | 9.1 MHz |
| ss_cold | 55.1 deg | xs1_xa, Ix = Iy = -10 uA | 10.0 MHz |
| ff_hot | 43.2 deg, missed | xs1_xa, Ix = Iy = -10 uA | 8.2 MHz |
| ff_hot_3v0 (crossing) | 47.6 deg | xs1_xa, Ix = Iy = -10 uA | 7.8 MHz |
| ff, 3.0 V, 105 C, low R and C | 40.1 deg, missed | xs1_xa, Ix = Iy = -10 uA | 7.9 MHz |

## Cause

The feed device xmf carries IB plus twice the M10 current, 1.5 IB at +20 uA in the loop and 5.5 IB at -20 uA. Its transconductance sets the loop's gain, so the crossover moves from 4.5 MHz at +20 uA to 8.2 MHz at -20 uA at ff_hot. The poles that follow do not move with it: at ff_hot and -20 uA the follower's stage from y to fg lags by 45 degrees near 40 MHz and the stage from fg to S near 17 MHz, and together they take about 50 degrees at 10 MHz. The zero of the compensation on y (4.3 kOhm res_high_po in series with the 3.2 pF MIM capacitor) sat at 11.5 MHz, above that crossover, so it gave too little lead there.

## Fix

The zero's place against the crossover depends on the product of xmf's gm and the zero resistor, not on the capacitor. The zero resistor was narrowed from 1 to 0.6 um at the same 12 um length, about 7.2 kOhm, which puts the zero near 6.9 MHz and keeps the drawn feed row's height. Too much resistance lifts the loop gain above the zero to where it crosses into the poles at S and fg, and this happens first at ss_cold, where gm and the resistors are both high. The widths were tried on the extracted netlist before the layout was changed, worst loop at Ix = Iy = -10 uA:

| Zero resistor | ss_cold | ff, 3.0 V, 105 C, low R and C |
|---|---|---|
| W = 1 um, L = 12 um (before) | 55.1 deg | 40.1 deg |
| W = 0.7 um | 54.9 deg | 47.0 deg |
| W = 0.6 um (kept) | 52.1 deg | 49.8 deg |
| W = 0.55 um | 49.1 deg | 51.1 deg |
| W = 0.5 um | 46.1 deg, crossover 15.5 MHz | 52.1 deg |

W = 1 um with L = 24 or 36 um gave 51.4 degrees at the low corner but needs a taller feed row. A larger capacitor lowers the crossover at every corner, but 45 x 45 um took the bandwidth from Iy at tt from 6.20 to 5.89 MHz, and was not kept.

## Results

Stability bench with the drawn core extracted (`signoff sim signoff/zarwatt.toml stability --corner CORNER`, and a copy of benches/crossings.toml for the crossings), worst of the four loops at zero and the four full-scale inputs, every worst case at a loop fed -20 uA:

| Corner | Margin | Crossover | Margin at zero input |
|---|---|---|---|
| tt | 56.4 deg | 11.6 MHz | 75.1 deg |
| ss_cold | 52.1 deg | 13.5 MHz | 75.5 deg |
| ff_hot | 52.9 deg | 9.6 MHz | 68.8 deg |
| ff_hot_3v0 (crossing) | 55.4 deg | 9.6 MHz | 72.7 deg |
| ff, 3.0 V, 105 C, low R and C | 49.8 deg | 9.1 MHz | 65.9 deg |
| ss_cold_res_low (crossing) | 48.6 deg | 11.7 MHz | 68.3 deg |
| ss_hot_3v0 (crossing) | 53.8 deg | 9.1 MHz | 71.1 deg |
| ff_cold_3v6 (crossing) | 56.7 deg | 16.2 MHz | 77.4 deg |
| sf_cold (crossing) | 54.5 deg | 13.9 MHz | 75.8 deg |

|T| crosses 1 once in every record. The bandwidth from Iy (ac bench) went from 6.36, 6.38 and 6.40 MHz to 6.20, 6.41 and 6.12 MHz at tt, ss_cold and ff_hot, and from 5.97 to 5.82 MHz at the crossing ss_hot_3v0. The DC rows, noise, power and avg_stability did not move.
