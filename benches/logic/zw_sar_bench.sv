// Self-checking bench of zw_sar around a behavioural trim DAC and comparator.
// Each calibration is checked cycle by cycle against the sequence of the architecture's section
// Calibration and its final code against the ideal search; random cases come from a fixed seed.
// The bench prints each failure and ends with the line "failures = N".
`timescale 1ns / 1ps

module zw_sar_bench;

  localparam int PERIOD_NS = 1000;
  localparam int HALF_NS = PERIOD_NS / 2;
  localparam real LSB_NA = 40.0;
  localparam real HALF_LSB_NA = 20.0;
  localparam real RANGE_NA = 31.5 * LSB_NA;
  localparam real TOLERANCE_NA = 1e-6;
  localparam int DECISIONS = 6;
  localparam int CAL_EDGE = 3;                // rising edges from release to cal
  localparam int DONE_EDGE = 11;              // rising edges from release to done
  localparam real DONE_LIMIT_NS = 12000.0;    // the specification's calibration time
  localparam int RANDOM_CASES = 400;
  localparam int ABORT_CASES = 60;
  localparam int REPORTED = 40;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp;                           // latch state unknown until its first decision
  logic [5:0] trim;
  logic       cal, half, cmp_clk, done, saturated;

  zw_sar dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .comp     (comp),
      .trim     (trim),
      .cal      (cal),
      .half     (half),
      .cmp_clk  (cmp_clk),
      .done     (done),
      .saturated(saturated)
  );

  // rising edges at 500 ns + k us, falling edges at k us
  always #(HALF_NS) clk = ~clk;

  // Failures

  int    failures = 0;
  string case_name = "power-up";

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORTED) $display("FAIL at %0t, %s: %s", $realtime, case_name, what);
  endtask

  // Fixed-seed draws

  integer seed = 1;

  function automatic int uniform(input int low, input int high);
    uniform = low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // Behavioural analog part, nA

  real offset_na = 0.0;       // current leaving ocore at code 31.5, half cell off
  real comparator_na = 0.0;   // comparator offset
  int  answer_ns = 1;         // comparator answer after cmp_clk rises

  function automatic real sense_na(input logic [5:0] code, input logic half_cell);
    sense_na = offset_na + (real'(code) - 31.5) * LSB_NA - (half_cell ? HALF_LSB_NA : 0.0);
  endfunction

  always @(posedge cmp_clk) begin : comparator
    logic decision;
    // one call for each signal: Icarus 13 can read $isunknown of a concatenation as 1
    if ($isunknown(trim) || $isunknown(half)) begin
      fail($sformatf("comparator clocked with code %b, half %b", trim, half));
      decision = 1'bx;
    end else decision = sense_na(trim, half) > comparator_na;
    comp <= #(answer_ns) decision;
  end

  // Ideal search: the largest code whose calibration current does not exceed the comparator offset
  function automatic logic [5:0] ideal_code;
    ideal_code = 6'd0;
    for (int code = 0; code < 64; code++)
      if (sense_na(6'(code), 1'b1) <= comparator_na) ideal_code = 6'(code);
  endfunction

  // code under trial in decision 0 to 5: the bits above it as finally decided
  function automatic logic [5:0] trial_code(input logic [5:0] final_code, input int decision);
    int keep;
    keep = 63 & ~((1 << (DECISIONS - decision)) - 1);
    trial_code = 6'((final_code & keep) | (1 << (DECISIONS - 1 - decision)));
  endfunction

  // Run tracking

  logic [5:0] expected_code;
  real        release_ns = 0.0;
  real        reset_ns = 0.0;
  real        pulse_rise_ns = 0.0;
  int         edges = 0;                      // rising clock edges since release
  int         pulses = 0;                     // cmp_clk pulses since release
  int         completed = 0;
  int         aborted = 0;
  int         saturated_ends = 0;
  int         late_answers = 0;

  function automatic bit at_rising_edge;
    at_rising_edge = $realtime - $floor($realtime / PERIOD_NS) * PERIOD_NS == HALF_NS;
  endfunction

  function automatic bit at_falling_edge;
    at_falling_edge = $realtime - $floor($realtime / PERIOD_NS) * PERIOD_NS == 0.0;
  endfunction

  always @(posedge rst_n) begin
    release_ns = $realtime;
    edges = 0;
    pulses = 0;
  end

  // cleared at reset too, for the checks at a release on a falling edge
  always @(negedge rst_n) begin
    reset_ns = $realtime;
    edges = 0;
    pulses = 0;
  end

  always @(posedge clk) if (rst_n === 1'b1) edges++;

  // Reset: code 100000, everything else low, within 1 ns and for as long as rst_n is low

  task automatic check_reset_values(input string when);
    if (trim !== 6'b100000) fail($sformatf("code %b in reset (%s)", trim, when));
    if ({cal, half, cmp_clk, done, saturated} !== 5'b0)
      fail($sformatf("cal half cmp_clk done saturated %b in reset (%s)",
                     {cal, half, cmp_clk, done, saturated}, when));
  endtask

  always @(negedge rst_n) begin
    #1;
    if (rst_n === 1'b0) check_reset_values("1 ns after rst_n fell");
  end

  always @(clk) if (rst_n === 1'b0 && $realtime - reset_ns >= 1.0) check_reset_values("clock edge");

  always @(trim or cal or half or cmp_clk or done or saturated)
    if (rst_n === 1'b0 && $realtime - reset_ns >= 1.0) fail("output moved in reset");

  // Sequence after release, checked in the middle of each cycle

  always @(negedge clk)
    if (rst_n === 1'b1) begin : sequence_check
      logic [5:0] want_code;
      logic want_cal, want_done;
      if (edges <= CAL_EDGE) want_code = 6'b100000;
      else if (edges < CAL_EDGE + 1 + DECISIONS) want_code = trial_code(expected_code, edges - CAL_EDGE - 1);
      else want_code = expected_code;
      want_cal  = edges >= CAL_EDGE && edges < CAL_EDGE + 1 + DECISIONS;
      want_done = edges >= DONE_EDGE;
      if (trim !== want_code)
        fail($sformatf("code %b after %0d rising edges, expected %b", trim, edges, want_code));
      if (cal !== want_cal || half !== want_cal)
        fail($sformatf("cal %b half %b after %0d rising edges, expected %b", cal, half, edges, want_cal));
      if (done !== want_done)
        fail($sformatf("done %b after %0d rising edges, expected %b", done, edges, want_done));
      if (saturated !== (want_done && (want_code == 6'd0 || want_code == 6'd63)))
        fail($sformatf("saturated %b with done %b and code %b", saturated, want_done, want_code));
    end

  // code, cal, half and done move only on a rising clock edge or at reset
  always @(trim or cal or half or done or saturated)
    if (rst_n === 1'b1 && !at_rising_edge()) fail("output moved away from a rising clock edge");

  // cmp_clk: six pulses, each the second half of a decision cycle

  always @(posedge cmp_clk) begin
    pulses++;
    pulse_rise_ns = $realtime;
    if (rst_n !== 1'b1) fail("cmp_clk rose in reset");
    if (!at_falling_edge()) fail("cmp_clk rose away from a falling clock edge");
    if (edges <= CAL_EDGE || edges > CAL_EDGE + DECISIONS)
      fail($sformatf("cmp_clk pulse after %0d rising edges, outside the six decisions", edges));
    if (cal !== 1'b1 || half !== 1'b1) fail("cmp_clk pulse with cal or half low");
  end

  always @(negedge cmp_clk)
    if (rst_n === 1'b1) begin
      if (!at_rising_edge()) fail("cmp_clk fell away from a rising clock edge");
      if ($realtime - pulse_rise_ns != HALF_NS)
        fail($sformatf("cmp_clk pulse of %0.1f ns", $realtime - pulse_rise_ns));
    end

  always @(cmp_clk) if ($isunknown(cmp_clk) && rst_n === 1'b1) fail("cmp_clk unknown");

  always @(posedge done) begin
    if (edges != DONE_EDGE) fail($sformatf("done after %0d rising edges, expected %0d", edges, DONE_EDGE));
    if ($realtime - release_ns > DONE_LIMIT_NS)
      fail($sformatf("done %0.1f ns after release", $realtime - release_ns));
    if (pulses != DECISIONS) fail($sformatf("%0d cmp_clk pulses before done", pulses));
  end

  // Final code, residual in run mode and saturated

  task automatic check_result;
    real residual, seen;
    residual = offset_na + (real'(trim) - 31.5) * LSB_NA;
    seen = offset_na - comparator_na;
    if (trim !== expected_code)
      fail($sformatf("final code %b, ideal search gives %b", trim, expected_code));
    if (seen >= -RANGE_NA && seen <= RANGE_NA) begin
      if (residual - comparator_na > HALF_LSB_NA + TOLERANCE_NA
          || residual - comparator_na < -HALF_LSB_NA - TOLERANCE_NA)
        fail($sformatf("residual %0.3f nA with comparator offset %0.3f nA", residual, comparator_na));
    end else if (trim !== (seen > 0.0 ? 6'd0 : 6'd63) || saturated !== 1'b1)
      fail($sformatf("offset %0.3f nA beyond the range ends at code %b, saturated %b",
                     offset_na, trim, saturated));
    if (offset_na >= -RANGE_NA && offset_na <= RANGE_NA
        && (residual > HALF_LSB_NA + $abs(comparator_na) + TOLERANCE_NA
            || residual < -HALF_LSB_NA - $abs(comparator_na) - TOLERANCE_NA))
      fail($sformatf("residual %0.3f nA beyond 20 nA plus the comparator offset", residual));
    if (saturated !== (trim == 6'd0 || trim == 6'd63)) fail($sformatf("saturated %b at code %b", saturated, trim));
  endtask

  // Scenarios

  task automatic enter_reset(input int hold_ns);
    rst_n = 1'b0;
    #(hold_ns);
  endtask

  task automatic set_case(input string name, input real offset, input real threshold, input int answer);
    case_name = name;
    offset_na = offset;
    comparator_na = threshold;
    answer_ns = answer;
    expected_code = ideal_code();
  endtask

  // release phase_ns after a rising edge, in 1 to 999
  task automatic release_at(input int phase_ns);
    @(posedge clk);
    #(phase_ns) rst_n = 1'b1;
  endtask

  task automatic calibrate(input string name, input real offset, input real threshold,
                           input int answer, input int phase_ns);
    enter_reset(uniform(1, 3) * PERIOD_NS + uniform(0, 999));
    set_case(name, offset, threshold, answer);
    release_at(phase_ns);
    for (int edge_count = 0; edge_count < DONE_EDGE + 3 && done !== 1'b1; edge_count++) @(posedge clk);
    if (done !== 1'b1) fail("no done");
    repeat (2) @(posedge clk);
    #1 check_result();
    completed++;
    if (saturated === 1'b1) saturated_ends++;
    if (answer_ns > 1) late_answers++;
  endtask

  // release, then reset again abort_ns later
  task automatic abort(input string name, input real offset, input real threshold, input int answer,
                       input int phase_ns, input int abort_ns, input int hold_ns);
    enter_reset(uniform(1, 3) * PERIOD_NS + uniform(0, 999));
    set_case(name, offset, threshold, answer);
    release_at(phase_ns);
    #(abort_ns) rst_n = 1'b0;
    #(hold_ns);
    aborted++;
  endtask

  function automatic real random_offset_na(input int span_na);
    random_offset_na = real'(uniform(-span_na * 1000, span_na * 1000)) / 1000.0;
  endfunction

  function automatic int random_answer_ns;
    random_answer_ns = uniform(0, 1) ? uniform(200, 490) : 1;
  endfunction

  initial begin : scenarios
    int planned;
    $timeformat(-9, 0, " ns", 0);
    #1 rst_n = 1'b0;
    #(3 * PERIOD_NS);

    // both ends of the trim range exactly, just inside and beyond
    calibrate("code 0 at the range end", RANGE_NA, 0.0, 1, 300);
    calibrate("code 63 at the range end", -RANGE_NA, 0.0, 1, 300);
    calibrate("code 1 just inside", RANGE_NA - LSB_NA, 0.0, 1, 300);
    calibrate("code 62 just inside", -RANGE_NA + LSB_NA, 0.0, 1, 300);
    calibrate("beyond the range, high", RANGE_NA + 100.0, 0.0, 1, 300);
    calibrate("beyond the range, low", -RANGE_NA - 100.0, 0.0, 1, 300);
    calibrate("far beyond, high", 5000.0, 0.0, 450, 300);
    calibrate("far beyond, low", -5000.0, 0.0, 450, 300);
    calibrate("zero offset", 0.0, 0.0, 1, 300);
    calibrate("comparator offset, high end", RANGE_NA, 15.0, 1, 300);
    calibrate("comparator offset, low end", -RANGE_NA, -15.0, 1, 300);

    // release phases: just after and just before a rising edge, and at the falling edge
    calibrate("release 1 ns after a rising edge", 321.0, 0.0, 1, 1);
    calibrate("release 1 ns before a rising edge", 321.0, 0.0, 1, 999);
    calibrate("release at a falling edge", -321.0, 0.0, 1, 500);

    // late comparator, answering 10 ns before the next rising edge
    calibrate("late comparator", 777.7, 5.0, HALF_NS - 10, 137);
    calibrate("late comparator, low", -777.7, -5.0, HALF_NS - 10, 863);

    // reset held long with the clock running, then a clean calibration
    enter_reset(100 * PERIOD_NS);
    calibrate("after a long reset", 555.5, 0.0, 1, 400);

    // a 3 ns reset pulse and a reset in each cycle of the search, then a clean calibration
    abort("3 ns reset in decision 3", 100.0, 0.0, 300, 250, 7000, 3);
    calibrate("after a 3 ns reset", -900.0, 10.0, 300, 250);
    for (int cycle = 0; cycle <= DONE_EDGE + 1; cycle++) begin
      abort($sformatf("reset in cycle %0d", cycle), 600.0, 0.0, 400, 250, cycle * PERIOD_NS + 600, 2500);
      calibrate($sformatf("after a reset in cycle %0d", cycle), -600.0, 0.0, 400, 250);
    end

    // random resets in mid-search, each followed by a calibration with another offset
    for (int index = 0; index < ABORT_CASES; index++) begin
      abort($sformatf("random reset %0d", index), random_offset_na(2000), random_offset_na(30),
            random_answer_ns(), uniform(1, 999), uniform(1, 12000), uniform(1, 3000));
      calibrate($sformatf("after random reset %0d", index), random_offset_na(2000), random_offset_na(30),
                random_answer_ns(), uniform(1, 999));
    end

    // random offsets across and beyond the range
    for (int index = 0; index < RANDOM_CASES; index++)
      calibrate($sformatf("random case %0d", index), random_offset_na(2000), random_offset_na(30),
                random_answer_ns(), uniform(1, 999));

    planned = 18 + (DONE_EDGE + 2) + ABORT_CASES + RANDOM_CASES;
    case_name = "end";
    if (completed != planned) fail($sformatf("%0d calibrations completed of %0d", completed, planned));
    $display("%0d calibrations, %0d of them saturated, %0d with a late comparator; %0d resets in mid-search",
             completed, saturated_ends, late_answers, aborted);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin : watchdog
    #(20_000 * PERIOD_NS);
    case_name = "watchdog";
    fail("bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
