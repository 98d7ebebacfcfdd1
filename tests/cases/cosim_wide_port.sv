// d_cosim wrapper with two 33-bit ports, one of each bit order, beside ports that fit
`timescale 1ns / 1ps

module wide_cosim (
    input  logic [31:0] in,
    output logic [32:0] out,        // one bit past the shim's word
    output logic [0:32] ascending,
    output logic        narrow
);

  assign out = {1'b0, in};
  assign ascending = {in, 1'b1};
  assign narrow = in[0];

endmodule
