// zw_logic with one input vector and two output vectors, for ngspice's d_cosim
`timescale 1ns / 1ps

// ngspice's Icarus shim holds each port in one 32-bit word and hangs on a wider one, so the
// 33 outputs are split in two. d_cosim takes the ports in this order, each from its highest bit:
// [win1 win0 mode comp rst_n clk], [saturated done cmp_clk half cal trim5 ... trim0],
// [over valid average15 ... average0 chop d hold avg].
module zw_logic_cosim (
    input  logic [5:0]  in,        // win[1:0], mode, comp, rst_n, clk
    output logic [10:0] search,    // saturated, done, cmp_clk, half, cal, trim[5:0]
    output logic [21:0] averager   // over, valid, average[15:0], chop, d, hold, avg
);

  zw_logic logic_top (
      .clk      (in[0]),
      .rst_n    (in[1]),
      .comp     (in[2]),
      .mode     (in[3]),
      .win      (in[5:4]),
      .trim     (search[5:0]),
      .cal      (search[6]),
      .half     (search[7]),
      .cmp_clk  (search[8]),
      .done     (search[9]),
      .saturated(search[10]),
      .avg      (averager[0]),
      .hold     (averager[1]),
      .d        (averager[2]),
      .chop     (averager[3]),
      .average  (averager[19:4]),
      .valid    (averager[20]),
      .over     (averager[21])
  );

endmodule
