# Loop supply window

Once the headroom bench applied both inputs (the note Headroom bench that never applied Iy), the row failed at ff_hot. In each zw_loop the drain of M8 (node y) sat at VDDA - VSG(xmf) - VSG(xsf), so it followed VDDA one for one while S is held from VSS. As VDDA rose, M8 left saturation (from 3.75 to 3.91 V at ff_hot, by the loop's feed current); as it fell, the lower device of M8's sink stack did (from 2.85 V at ss_cold). The same node set most of the gain's supply sensitivity, with xpb, the loop's uncascoded IB source into M5, next.

| Corner | Margin | Sensitivity | Output moved 1 uA at |
|---|---|---|---|
| tt | 170 mV | 1.74 %/V | 2.465 V |
| ss_cold | 45 mV | 2.41 %/V | 2.69 V |
| ff_hot | -395 mV, missed | 1.51 %/V | 3.9 V |

The first loop, extracted core, headroom bench at each corner (`signoff sim signoff/zarwatt.toml headroom --corner CORNER`).

## Fix

Two changes to zw_loop, with two new bias lines in zw_core:

- xpb gets a cascode, xpbc, whose gate sits on vcl, a narrow long PMOS diode fed by an eighth of a unit. This takes xpb's share of the sensitivity away.
- The level-shift follower xsf keeps its place in the loop, but its well (bw) now sits above its source by a current through a 12-segment res_high_po of about 130 kOhm. The current is a copy (xsh) of the line vshift: a PMOS diode over a long NMOS diode, less 1.25 uA from a vbp copy, so it is near zero at ss_cold below 3.0 V and grows with VDDA, to about 5.4 uA at ff_hot and 4.0 V. The body effect raises xsf's VSG as VDDA rises, which moves y down by about 0.25 V at ff_hot and 4.0 V and by about 40 mV at ss_cold and 3.0 V. A 15 x 15 um MIM capacitor ties bw to fg above the loop's crossover, so the loop's feedback path is unchanged.

| Corner | Margin | Sensitivity | Output moved 1 uA at | Bandwidth | Phase margin |
|---|---|---|---|---|---|
| tt | 535 mV | 0.97 %/V | 2.46 V | 6.45 MHz | 63.7 deg |
| ss_cold | 245 mV | 1.15 %/V | 2.69 V | 6.46 MHz | 66.6 deg |
| ff_hot | 1080 mV | 0.84 %/V | 2.24 V | 6.49 MHz | 57.7 deg |

The changed loop, extracted core, the headroom, ac and stability benches at each corner. Supply power at tt went from 1.88 to 1.92 mW, and the gain rose by about 0.8 %, which takes the function error at ss_cold from 4.14 to 5.41 %.

The gain's supply sensitivity is 0.8 to 1.2 %/V, not the 0.5 %/V that was aimed at; what is left was not broken down by device.

## The other direction

An error amplifier that holds y at a filtered copy of vcn removes the cause: an NMOS pair at 10 uA, a PMOS diode at fg that the feed device copies eight times (feed 48/1), an RC filter on the reference (0.35/60 um res_high_po, 40 x 40 um MIM) and a 28 x 28 um compensation capacitor behind a 36 um resistor. On the schematic core it gave:

| Corner | Margin | Sensitivity | Bandwidth | Phase margin | Function error |
|---|---|---|---|---|---|
| tt | 710 mV | 0.53 %/V | 6.52 MHz | 64.2 deg | 1.77 % |
| ss_cold | 255 mV | 0.46 %/V | 6.79 MHz | 66.7 deg | 0.95 % |
| ff_hot | no figure: flat down to 2.6 V, the bench's bottom then | 0.41 %/V | 6.34 MHz | 54.7 deg | 2.53 % |

It was not taken: without the reference filter the shared vcn line carried each input step into every loop (10 deg at ff_hot), the filter and the larger tails cost two more capacitors a loop and 23 uA of supply (1.969 mW at tt on the schematic), which the averaging mode's share of the power limit does not have, and its phase margin at ff_hot sits about 11 deg under the chosen fix's on the schematic.
