// zw_sar with one input and one output vector, for ngspice's d_cosim
`timescale 1ns / 1ps

// d_cosim lists a vector's bits from the highest: [comp rst_n clk], [saturated done ... trim0]
module zw_sar_cosim (
    input  logic [2:0]  in,   // comp, rst_n, clk
    output logic [10:0] out   // saturated, done, cmp_clk, half, cal, trim[5:0]
);

  zw_sar sar (
      .clk      (in[0]),
      .rst_n    (in[1]),
      .comp     (in[2]),
      .trim     (out[5:0]),
      .cal      (out[6]),
      .half     (out[7]),
      .cmp_clk  (out[8]),
      .done     (out[9]),
      .saturated(out[10])
  );

endmodule
