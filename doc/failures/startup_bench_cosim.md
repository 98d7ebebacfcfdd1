# Start-up bench with d_cosim

Two faults of the first cut of the start-up bench with zw_sar in d_cosim, both found at tt before any corner ran.

## The logic never left reset

The first d_cosim instance listed its input nodes in the order of the wrapper's bit numbers, clk first. The search sat at code 100000 with cal low for the whole run, and DONE never rose. A $monitor in a scratch copy of the wrapper showed the clock arriving on in[2], the comparator's bit. d_cosim fills a vector from its most significant bit, so the instance now lists [comp rst_n clk] and [saturated done cmp_clk half cal trim5 ... trim0], as spice/zarwatt.spice and the wrapper's comment say.

## A flag that read 4.7e-9

The saturation flag was written as `let saturated_flag = v(saturated)[...] > half_rail` in the control section. ngspice takes `>` in a control line as output redirection: the line wrote a file named after the rest of the expression, and the vector held the last value of v(saturated), 4.7 nV. The deck now compares with `gt`, and the same applies to the code it writes for the calibration plot.
