# Loop phase margin with the folded M10 copy

The M10 copy hangs a second PMOS of M10's size on S, and the larger matched devices add to it, so S carries about three times the gate area it had. With the level-shift follower at half a unit to save power, the worst phase margin over the four loops and five inputs fell to 46.7 degrees at ff_hot (`signoff sim signoff/zarwatt.toml stability --corner ff_hot`, schematic), under the 50 degrees kept as margin for the drawn core.

Fix: the compensation MIM on y went from 32 x 32 um to 40 x 40 um with the same 12 um res_high_po zero. The stability bench then gave 66.7, 71.8 and 61.9 degrees at tt, ss_cold and ff_hot. Doubling the zero resistor as well gave 69.5 degrees at ff_hot but slowed the loop further, and was not kept. The bandwidth from Iy fell from 7.7 to 7.1 MHz at ss_cold.
