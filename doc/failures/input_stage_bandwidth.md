# Input stage slower than the core

With L = 4 um input mirrors (NMOS W=32, PMOS W=72) the whole circuit's bandwidth from Iy was 4.6 MHz at tt, against 9 MHz for the core fed by ideal currents. The gate area on the PMOS diode nodes set poles near 3 MHz.

Fix: the input mirrors keep their W/L at L = 2 um (NMOS W=16, PMOS W=36). Their mismatch only scales the inputs, and the bandwidth at the load became 8.4 MHz at tt.
