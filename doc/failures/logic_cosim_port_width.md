# zw_logic in d_cosim

The first start-up bench with zw_logic in place of zw_sar never finished. At tt it ran for over 15 CPU minutes without reaching the end of its 16 us, against about 40 s with zw_sar alone, and it stopped in the same way with the RTL as with the routed netlist. The log showed nothing, so zarwatt went back to zw_sar while the cause was found.

## Cause

The d_cosim wrapper had one output vector of 33 bits: the 11 outputs of the search and the 22 of the averager. ngspice's Icarus shim (ngspice 45) holds each port of the wrapper in one 32-bit word. A port wider than that hangs ngspice at full CPU from the first change of any bit other than bit 0, and bit 32 never reaches the circuit.

## Fix

benches/zw_logic_cosim.sv keeps one input vector of 6 bits and splits the outputs into two ports, search (11 bits, in the order zw_sar's wrapper had) and averager (22 bits). d_cosim takes the ports in their declared order, each from its most significant bit, so the instance in spice/zarwatt.spice lists the search bits first and then the averager's. The lock-step run concatenates the two ports in the gate netlist's bit order.

A test (tests/test_cosim_ports.py) reads the port list of every d_cosim wrapper under benches/ and fails on any port wider than 32 bits. Its parser must flag a case with 33-bit ports in either bit order and must fail on a case with a garbled port list.

## Result

With the split wrapper the start-up bench runs zw_logic to the same trim code and calibration time as with zw_sar alone at tt, ss_cold and ff_hot (code 31 and 10.953 us at each, core extracted), and the offsets before and after trim agree within 2 pA. The averaging controls that zw_logic now drives (avg, hold, d, chop) stand at low, high, low and low from 3.2 ns on, once d_cosim has left its unknown start. The run costs about 14 % more CPU than with zw_sar (both decks side by side at tt), half of it for the output cells of AVG, VALID and OVER.
