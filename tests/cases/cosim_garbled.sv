// d_cosim wrapper cut short in its port list
`timescale 1ns / 1ps

module garbled_cosim (
    input  logic [5:0] in,
    output logic [10:0 search,
    output logic [21:0] averager
);

endmodule
