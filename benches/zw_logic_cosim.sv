// zw_logic with one input and one output vector, for ngspice's d_cosim
`timescale 1ns / 1ps

// d_cosim lists a vector's bits from the highest: [win1 win0 mode comp rst_n clk], [over valid ... trim0]
module zw_logic_cosim (
    input  logic [5:0]  in,   // win[1:0], mode, comp, rst_n, clk
    output logic [32:0] out   // over, valid, average[15:0], chop, d, hold, avg, saturated, done, cmp_clk, half, cal, trim[5:0]
);

  zw_logic logic_top (
      .clk      (in[0]),
      .rst_n    (in[1]),
      .comp     (in[2]),
      .mode     (in[3]),
      .win      (in[5:4]),
      .trim     (out[5:0]),
      .cal      (out[6]),
      .half     (out[7]),
      .cmp_clk  (out[8]),
      .done     (out[9]),
      .saturated(out[10]),
      .avg      (out[11]),
      .hold     (out[12]),
      .d        (out[13]),
      .chop     (out[14]),
      .average  (out[30:15]),
      .valid    (out[31]),
      .over     (out[32])
  );

endmodule
