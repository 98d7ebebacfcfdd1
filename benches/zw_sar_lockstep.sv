// Lock-step run of zw_sar: the RTL, through the d_cosim wrapper, against the routed netlist.
// Both get the same clock, a random comp after each falling edge and resets at random times;
// their outputs are compared in the middle of each clock phase, X and Z included.
`timescale 1ns / 1ps

module zw_sar_lockstep;

  localparam int Cycles = 4000;
  localparam int Period = 1000;  // 1 MHz
  localparam int Half = Period / 2;
  localparam int Shown = 10;  // mismatches printed in full

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        comp = 1'b0;
  logic [10:0] rtl_out;
  logic [10:0] gate_out;

  zw_sar_cosim rtl (
      .in ({comp, rst_n, clk}),
      .out(rtl_out)
  );

  // routed netlist, module renamed so that both can stand in one run
  zw_sar_gates gates (
      .clk      (clk),
      .rst_n    (rst_n),
      .comp     (comp),
      .trim     (gate_out[5:0]),
      .cal      (gate_out[6]),
      .half     (gate_out[7]),
      .cmp_clk  (gate_out[8]),
      .done     (gate_out[9]),
      .saturated(gate_out[10])
  );

  integer seed = 1;
  int samples = 0;
  int mismatches = 0;
  int resets = 0;
  int searches = 0;
  int saturations = 0;
  int cut_short = 0;

  function automatic int pick(int low, int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic compare(string phase);
    samples++;
    if (rtl_out !== gate_out) begin
      mismatches++;
      if (mismatches <= Shown)
        $display("mismatch at %0t ns (%s): rtl %b gates %b", $time, phase, rtl_out, gate_out);
    end
  endtask

  // comparator: random decisions, or all high or all low to drive the search to 0 or 63
  typedef enum int {RANDOM, HIGH, LOW} decisions_t;
  decisions_t decisions = RANDOM;

  // clock; comp moves 100 ns after the falling edge, as the latch decides; samples mid-phase
  initial begin
    void'($value$plusargs("seed=%d", seed));
    for (int cycle = 0; cycle < Cycles; cycle++) begin
      clk = 1'b1;
      #(Half / 2) compare("high");
      #(Half / 2) clk = 1'b0;
      #100 comp = decisions == RANDOM ? $random(seed) : decisions == HIGH;
      #(Half / 2 - 100) compare("low");
      #(Half / 2);
    end
    $display("cycles = %0d, resets = %0d, searches done = %0d (saturated %0d), cut by reset = %0d",
             Cycles, resets, searches, saturations, cut_short);
    $display("samples = %0d", samples);
    $display("mismatches = %0d", mismatches);
    if (mismatches != 0) $fatal(1, "gate-level netlist differs from the RTL");
    if (searches == 0 || cut_short == 0 || saturations == 0)
      $fatal(1, "the run missed a finished, a saturated or a cut-short search");
    $finish;
  end

  // a random time in a cycle, at least 10 ns from either clock edge
  function automatic int offset();
    return pick(10, Half - 10) + (pick(0, 1) ? Half : 0);
  endfunction

  // reset pulses of 1 to 3 cycles, 3 to 40 cycles apart
  initial begin
    #1 rst_n = 1'b0;
    forever begin
      repeat (pick(1, 3)) @(posedge clk);
      #(offset());
      decisions = pick(0, 7) == 0 ? HIGH : pick(0, 6) == 0 ? LOW : RANDOM;
      rst_n = 1'b1;
      repeat (pick(3, 40)) @(posedge clk);
      #(offset());
      if (rtl_out[6]) cut_short++;
      resets++;
      rst_n = 1'b0;
    end
  end

  always @(posedge rtl_out[9]) begin
    searches++;
    #1 if (rtl_out[10]) saturations++;
  end

endmodule
