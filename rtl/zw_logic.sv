// zarwatt's logic: the start-up search zw_sar and the averaging logic zw_avg.
// zw_avg waits in reset until zw_sar raises done, and both share the comparator, whose clock is the
// OR of their two clocks; they never clock it in the same cycle, since zw_sar ends its decisions
// before done rises.
`timescale 1ns / 1ps

module zw_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        comp,
    input  logic        mode,
    input  logic [1:0]  win,
    output logic [5:0]  trim,
    output logic        cal,
    output logic        half,
    output logic        cmp_clk,
    output logic        done,
    output logic        saturated,
    output logic        avg,
    output logic        hold,
    output logic        d,
    output logic        chop,
    output logic [15:0] average,
    output logic        valid,
    output logic        over
);

  logic search_clk, average_clk;

  zw_sar sar (
      .clk      (clk),
      .rst_n    (rst_n),
      .comp     (comp),
      .trim     (trim),
      .cal      (cal),
      .half     (half),
      .cmp_clk  (search_clk),
      .done     (done),
      .saturated(saturated)
  );

  // reset release synchroniser of zw_avg, asserted at once
  logic [1:0] sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  zw_avg averager (
      .clk    (clk),
      .rst_n  (sync[1]),
      .mode   (mode),
      .win    (win),
      .comp   (comp),
      .done   (done),
      .avg    (avg),
      .hold   (hold),
      .d      (d),
      .chop   (chop),
      .cmp_clk(average_clk),
      .average(average),
      .valid  (valid),
      .over   (over)
  );

  assign cmp_clk = search_clk | average_clk;

endmodule
