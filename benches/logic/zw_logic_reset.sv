// Reset test of zw_logic: no output may be unknown (x or z) once reset is applied.
// Reset is applied with the clock undriven, stopped low, stopped high and running, MODE and WIN unknown;
// then a calibration runs to done and into averaging, which is left by MODE and by reset in mid-window,
// and a calibration is reset in mid-search. Each phase counts the output bits seen unknown in it, and
// the test ends with the line "unknown_outputs = N", the sum over the phases.
`timescale 1ns / 1ps

module zw_logic_reset;

  localparam int PERIOD_NS = 1000;
  localparam int SAMPLE_NS = 50;
  localparam int OUTPUTS = 33;

  logic       clk = 1'bz;
  logic       rst_n;                          // unknown until the test drives it
  logic       comp = 1'bx;                    // latch state unknown until its first decision
  logic       mode = 1'bx;
  logic [1:0] win = 2'bxx;
  logic       running = 1'b0;
  logic [5:0] trim;
  logic       cal, half, cmp_clk, done, saturated;
  logic       avg, hold, d, chop, valid, over;
  logic [15:0] average;

  zw_logic dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .comp     (comp),
      .mode     (mode),
      .win      (win),
      .trim     (trim),
      .cal      (cal),
      .half     (half),
      .cmp_clk  (cmp_clk),
      .done     (done),
      .saturated(saturated),
      .avg      (avg),
      .hold     (hold),
      .d        (d),
      .chop     (chop),
      .average  (average),
      .valid    (valid),
      .over     (over)
  );

  always #(PERIOD_NS / 2) if (running) clk = ~clk;

  // comparator: code above 20 counts as too much current; in averaging, fixed-seed decisions
  integer seed = 1;
  always @(posedge cmp_clk) comp <= #100 (cal ? trim > 6'd20 : $random(seed) % 3 != 0);

  // Unknown outputs, a bit mask for each phase

  int              unknown_outputs = 0;
  int              samples = 0;
  logic [OUTPUTS-1:0] seen = '0;
  string           phase = "";

  function automatic string output_name(input int bit_index);
    case (bit_index)
      6: output_name = "cal";
      7: output_name = "half";
      8: output_name = "cmp_clk";
      9: output_name = "done";
      10: output_name = "saturated";
      11: output_name = "avg";
      12: output_name = "hold";
      13: output_name = "d";
      14: output_name = "chop";
      31: output_name = "valid";
      32: output_name = "over";
      default:
        output_name = bit_index < 6 ? $sformatf("trim[%0d]", bit_index) : $sformatf("average[%0d]", bit_index - 15);
    endcase
  endfunction

  // one call for each bit: Icarus 13 can read $isunknown of a concatenation as 1
  task automatic sample;
    logic [OUTPUTS-1:0] outputs;
    outputs = {over, valid, average, chop, d, hold, avg, saturated, done, cmp_clk, half, cal, trim};
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if ($isunknown(outputs[bit_index])) seen[bit_index] = 1'b1;
    samples++;
  endtask

  task automatic start_phase(input string name);
    phase = name;
    seen = '0;
    samples = 0;
  endtask

  task automatic end_phase;
    string list;
    int count;
    list = "";
    count = 0;
    if (samples == 0) $fatal(1, "phase %s took no samples", phase);
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if (seen[bit_index]) begin
        count++;
        list = {list, " ", output_name(bit_index)};
      end
    unknown_outputs += count;
    $display("%s: %0d samples, %0d outputs unknown%s", phase, samples, count, list);
  endtask

  // sample every SAMPLE_NS for duration_ns
  task automatic watch(input int duration_ns);
    repeat (duration_ns / SAMPLE_NS) begin
      #(SAMPLE_NS);
      sample();
    end
  endtask

  initial begin
    #10 rst_n = 1'b0;

    start_phase("reset, clock undriven");
    #1 sample();
    watch(2000);
    end_phase();

    start_phase("reset, clock stopped low");
    clk = 1'b0;
    #1 sample();
    watch(2000);
    end_phase();

    start_phase("reset, clock stopped high");
    clk = 1'b1;
    #1 sample();
    watch(2000);
    end_phase();

    start_phase("reset, clock running");
    running = 1'b1;
    watch(20 * PERIOD_NS);
    end_phase();

    start_phase("calibration to done, then two windows of averaging");
    mode = 1'b1;
    win = 2'd0;
    #(PERIOD_NS / 4) rst_n = 1'b1;
    watch(15 * PERIOD_NS);
    if (done !== 1'b1) $display("%s: done did not rise", phase);
    watch(520 * PERIOD_NS);
    if (avg !== 1'b1) $display("%s: avg did not rise", phase);
    end_phase();

    start_phase("MODE low in mid-window");
    mode = 1'b0;
    watch(10 * PERIOD_NS);
    if (avg !== 1'b0) $display("%s: avg did not fall", phase);
    mode = 1'b1;
    watch(100 * PERIOD_NS);
    end_phase();

    // rst_n falls in a cmp_clk pulse of the averaging loop
    start_phase("reset in mid-window, clock running");
    @(posedge cmp_clk);
    #(PERIOD_NS / 4) rst_n = 1'b0;
    #1 sample();
    watch(5 * PERIOD_NS);
    end_phase();

    // rst_n falls in a cmp_clk pulse
    start_phase("reset in mid-search, clock running");
    rst_n = 1'b0;
    #(PERIOD_NS) rst_n = 1'b1;
    @(posedge cmp_clk);
    #(PERIOD_NS / 4) rst_n = 1'b0;
    #1 sample();
    watch(5 * PERIOD_NS);
    end_phase();

    start_phase("reset in mid-search, clock then stopped high");
    rst_n = 1'b1;
    repeat (6) @(posedge clk);
    #(PERIOD_NS / 4) rst_n = 1'b0;
    running = 1'b0;
    #1 sample();
    watch(3 * PERIOD_NS);
    end_phase();

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
