// Lock-step run of zw_logic: the RTL, through the d_cosim wrapper, against the routed netlist.
// Both get the same clock, a random comp after each falling edge, and random MODE, WIN and resets;
// a second part runs whole windows at every WIN. Outputs are compared in the middle of each clock
// phase, X and Z included.
`timescale 1ns / 1ps

module zw_logic_lockstep;

  localparam int RANDOM_CYCLES = 4000;
  localparam int WIN1_CYCLES = 3650;     // three windows of 1024
  localparam int WIN2_CYCLES = 4200;     // one window of 4096
  localparam int WINDOW_CYCLES = 26300;  // four at WIN 0, three at WIN 1, one each at WIN 2 and 3
  localparam int PERIOD_NS = 1000;       // 1 MHz
  localparam int HALF_NS = PERIOD_NS / 2;
  localparam int SHOWN = 10;             // mismatches printed in full

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        comp = 1'b0;
  logic        mode = 1'b0;
  logic [1:0]  win = 2'd0;
  logic [32:0] rtl_out;
  logic [32:0] gate_out;

  // the wrapper's two output ports side by side, in the gate netlist's bit order
  zw_logic_cosim rtl (
      .in      ({win, mode, comp, rst_n, clk}),
      .search  (rtl_out[10:0]),
      .averager(rtl_out[32:11])
  );

  // routed netlist, module renamed so that both can stand in one run
  zw_logic_gates gates (
      .clk      (clk),
      .rst_n    (rst_n),
      .comp     (comp),
      .mode     (mode),
      .win      (win),
      .trim     (gate_out[5:0]),
      .cal      (gate_out[6]),
      .half     (gate_out[7]),
      .cmp_clk  (gate_out[8]),
      .done     (gate_out[9]),
      .saturated(gate_out[10]),
      .avg      (gate_out[11]),
      .hold     (gate_out[12]),
      .d        (gate_out[13]),
      .chop     (gate_out[14]),
      .average  (gate_out[30:15]),
      .valid    (gate_out[31]),
      .over     (gate_out[32])
  );

  integer seed = 1;
  int samples = 0;
  int mismatches = 0;
  int resets = 0;
  int searches = 0;
  int saturations = 0;
  int cut_short = 0;
  int entries = 0;
  int results[4] = '{0, 0, 0, 0};        // valid pulses at each WIN
  int overs = 0;

  function automatic int pick(int low, int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic compare(string phase);
    samples++;
    if (rtl_out !== gate_out) begin
      mismatches++;
      if (mismatches <= SHOWN)
        $display("mismatch at %0t ns (%s): rtl %b gates %b", $time, phase, rtl_out, gate_out);
    end
  endtask

  // comparator: random decisions, or held high or low to drive the search to 0 or 63 and to set over
  typedef enum int {RANDOM, HIGH, LOW} decisions_t;
  decisions_t decisions = RANDOM;
  bit windows_part = 1'b0;

  // clock; comp moves 100 ns after the falling edge, as the latch decides; samples mid-phase
  initial begin
    void'($value$plusargs("seed=%d", seed));
    for (int cycle = 0; cycle < RANDOM_CYCLES + WINDOW_CYCLES; cycle++) begin
      if (cycle == RANDOM_CYCLES) windows_part = 1'b1;
      clk = 1'b1;
      #(HALF_NS / 2) compare("high");
      #(HALF_NS / 2) clk = 1'b0;
      #100 comp = decisions == RANDOM ? $random(seed) : decisions == HIGH;
      #(HALF_NS / 2 - 100) compare("low");
      #(HALF_NS / 2);
    end
    $display("cycles = %0d, resets = %0d, searches done = %0d (saturated %0d), cut by reset = %0d",
             RANDOM_CYCLES + WINDOW_CYCLES, resets, searches, saturations, cut_short);
    $display("entries into averaging = %0d, results at WIN 0 to 3 = %0d %0d %0d %0d, with over = %0d",
             entries, results[0], results[1], results[2], results[3], overs);
    $display("samples = %0d", samples);
    $display("mismatches = %0d", mismatches);
    if (mismatches != 0) $fatal(1, "gate-level netlist differs from the RTL");
    if (searches == 0 || cut_short == 0 || saturations == 0)
      $fatal(1, "the run missed a finished, a saturated or a cut-short search");
    if (results[0] < 3 || results[1] < 3 || results[2] < 1 || results[3] < 1 || overs == 0)
      $fatal(1, "the run missed whole windows at some WIN, or a window with over");
    $finish;
  end

  // a random time in a cycle, at least 10 ns from either clock edge
  function automatic int offset();
    return pick(10, HALF_NS - 10) + (pick(0, 1) ? HALF_NS : 0);
  endfunction

  // random part: reset pulses of 1 to 3 cycles, 3 to 40 cycles apart, MODE and WIN changed with them
  initial begin
    #1 rst_n = 1'b0;
    while (!windows_part) begin
      repeat (pick(1, 3)) @(posedge clk);
      #(offset());
      decisions = pick(0, 7) == 0 ? HIGH : pick(0, 6) == 0 ? LOW : RANDOM;
      win = 2'(pick(0, 3));
      rst_n = 1'b1;
      repeat (pick(3, 40)) @(posedge clk);
      #(offset());
      if (rtl_out[6]) cut_short++;
      resets++;
      rst_n = 1'b0;
    end

    // whole windows: calibration, averaging at WIN 0 with MODE dropped once, then WIN 1, 2 and 3
    #(offset());
    decisions = RANDOM;
    win = 2'd0;
    mode = 1'b1;
    rst_n = 1'b1;
    repeat (400) @(posedge clk);
    #(offset()) mode = 1'b0;
    repeat (5) @(posedge clk);
    #(offset()) mode = 1'b1;
    repeat (900) @(posedge clk);
    // comp held low for 40 cycles keeps d high: over
    decisions = LOW;
    repeat (40) @(posedge clk);
    decisions = RANDOM;
    repeat (300) @(posedge clk);
    #(offset()) mode = 1'b0;
    repeat (5) @(posedge clk);
    #(offset()) win = 2'd1;
    mode = 1'b1;
    repeat (WIN1_CYCLES) @(posedge clk);
    #(offset()) mode = 1'b0;
    repeat (5) @(posedge clk);
    #(offset()) win = 2'd2;
    mode = 1'b1;
    repeat (WIN2_CYCLES) @(posedge clk);
    #(offset()) mode = 1'b0;
    repeat (5) @(posedge clk);
    #(offset()) win = 2'd3;
    mode = 1'b1;
  end

  // MODE toggled at random in the random part
  initial begin
    while (!windows_part) begin
      repeat (pick(5, 60)) @(posedge clk);
      if (!windows_part) #(offset()) mode = pick(0, 1);
    end
  end

  always @(posedge rtl_out[9]) begin
    searches++;
    #1 if (rtl_out[10]) saturations++;
  end

  always @(posedge rtl_out[11]) entries++;

  always @(posedge clk) #(HALF_NS / 2) if (rtl_out[31] === 1'b1) begin
    results[win]++;
    if (rtl_out[32]) overs++;
  end

endmodule
