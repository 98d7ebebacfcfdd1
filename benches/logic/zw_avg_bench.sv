// Self-checking bench of the averaging logic, on zw_logic around a behavioural integrator.
// The integrator inverts like the circuit: each half cycle with avg high and hold low, vint falls
// by (Iin - (2 d - 1) Iref) T/2 / Cint, and the comparator reads vint against VMID at the falling
// edge. A cycle-by-cycle model of the window checks every output; each window's average is checked
// against its own count of d and against the charge injected. The bench ends with "failures = N".
`timescale 1ns / 1ps

module zw_avg_bench;

  localparam int PERIOD_NS = 1000;
  localparam int HALF_NS = PERIOD_NS / 2;
  localparam real PERIOD_S = 1e-6;
  localparam real IREF_A = 12.5e-6;         // 1.25 IB
  localparam real CINT_F = 56e-12;
  localparam real SWING_V = 0.8;            // amplifier's range about VMID
  localparam real FULL_SCALE = 16384.0;     // code of +Iref
  localparam int RUN_LIMIT = 32;
  localparam int DONE_EDGE = 11;            // rising edges from release to done
  localparam int REPORTED = 40;
  localparam int RANDOM_SESSIONS = 40;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        mode = 1'b0;
  logic [1:0]  win = 2'd0;
  logic        comp;
  logic [5:0]  trim;
  logic        cal, half, cmp_clk, done, saturated;
  logic        avg, hold, d, chop, valid, over;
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

  // rising edges at 500 ns + k us, falling edges at k us
  always #(HALF_NS) clk = ~clk;

  // Failures

  int    failures = 0;
  string case_name = "power-up";

  int checks = 0;

  function automatic bit missed(input bit condition);
    checks++;
    missed = condition;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORTED) $display("FAIL at %0t, %s: %s", $realtime, case_name, what);
  endtask

  integer seed = 1;

  function automatic int uniform(input int low, input int high);
    uniform = low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // Input current: a steady value and bursts, in units of Iref

  real input_x = 0.0;          // steady input
  real burst_x = 0.0;          // input during a burst
  int  burst_start = -1;       // burst from this cycle of the session, for burst_cycles
  int  burst_cycles = 0;
  real sink_error = 0.0;       // reference's sink device against its source, chopped
  real applied_x = 0.0;        // input of the present cycle
  int  session_cycle = 0;      // counted and clear cycles since entry

  // Behavioural integrator and comparator

  real vint = 0.0;             // against VMID
  bit  clamped = 1'b0;         // vint reached the amplifier's range since the last clear
  real injected = 0.0;         // charge into the sum node since the last clear, Iref T units
  real sense_na = 0.0;         // calibration: current into the sense resistor
  int  answer_ns = 100;        // comparator answer after cmp_clk rises

  // scripted decisions: d at forced_value from session cycle forced_start for forced_length cycles,
  // the other value in the cycles either side, alternating elsewhere
  bit  forcing = 1'b0;
  bit  forced_value = 1'b1;
  int  forced_start = 0;
  int  forced_length = 0;

  function automatic bit forced_d(input int at_cycle);
    if (at_cycle >= forced_start && at_cycle < forced_start + forced_length) forced_d = forced_value;
    else if (at_cycle == forced_start - 1 || at_cycle == forced_start + forced_length) forced_d = !forced_value;
    else forced_d = at_cycle % 2;
  endfunction

  always @(posedge cmp_clk) begin : comparator
    logic decision;
    #1;
    if (cal === 1'b1) decision = sense_na + (real'(trim) - 31.5) * 40.0 - 20.0 > 0.0;
    else if (avg === 1'b1 && hold === 1'b0) decision = forcing ? !forced_d(session_cycle + 1) : vint > 0.0;
    else begin
      fail($sformatf("comparator clocked with cal %b, avg %b, hold %b", cal, avg, hold));
      decision = 1'bx;
    end
    comp <= #(answer_ns - 1) decision;
  end

  // one half cycle with the values that stood in it
  task automatic integrate;
    real reference;
    if (avg !== 1'b1 || hold !== 1'b0) begin
      vint = 0.0;
      return;
    end
    if ($isunknown(d) || $isunknown(chop)) begin
      fail($sformatf("d %b, chop %b while integrating", d, chop));
      return;
    end
    // d high: Iref out through the sink device, which chop swaps with the source's partner
    reference = d ? -(1.0 + (chop ? -sink_error : sink_error)) : 1.0;
    vint = vint - (applied_x + reference) * IREF_A * (PERIOD_S / 2.0) / CINT_F;
    injected += applied_x / 2.0;
    if (vint > SWING_V) begin
      vint = SWING_V;
      clamped = 1'b1;
    end else if (vint < -SWING_V) begin
      vint = -SWING_V;
      clamped = 1'b1;
    end
  endtask

  // Model of the averaging logic

  typedef enum {OFF, COUNTING, CLEARING} phase_t;

  phase_t phase = OFF;
  logic   mode_meta = 1'b0, mode_sync = 1'b0;
  int     window_cycles = 256;
  int     cycle = 0;               // position in the window
  int     ones = 0;                // cycles with d high
  int     run = 0;
  bit     last_d = 1'b0;
  bit     overrun = 1'b0;
  bit     comp_at_edge = 1'b0;

  // result of the window just ended, due with valid in the next cycle
  bit     result_due = 1'b0;
  logic [15:0] want_average = '0;
  bit     want_over = 1'b0;
  logic [15:0] held_average = '0;  // result standing between windows
  bit     held_over = 1'b0;
  real    result_edge_ns = 0.0;
  real    window_mean_x = 0.0;
  real    peak_at_end = 0.0;
  real    window_x_sum = 0.0;
  real    window_x_peak = 0.0;
  real    injected_at_end = 0.0;
  real    vint_at_end = 0.0;
  bit     clamped_at_end = 1'b0;
  bit     chopped_error = 1'b0;
  bit     skewed = 1'b0;           // a chopped sink error or scripted decisions since the last clear
  bit     window_forced = 1'b0;
  bit     forced_at_end = 1'b0;
  bit     after_forced = 1'b0;
  int     window_at_end = 256;

  // charge reported since the last clear, Iref T units
  real    reported = 0.0;
  real    worst_balance_lsb = 0.0;
  int     windows = 0;
  int     windows_over = 0;
  int     entries = 0;
  real    entry_ns = 0.0;
  bit     first_result = 1'b0;
  event   edge_done;               // the model has taken the rising edge

  function automatic real burst_or_steady(input int at_cycle);
    burst_or_steady = at_cycle >= burst_start && at_cycle < burst_start + burst_cycles ? burst_x : input_x;
  endfunction

  function automatic logic [15:0] ideal_average(input int count, input int cycles);
    ideal_average = 16'(((2 * count - cycles) * 16384) / cycles);
  endfunction

  task automatic start_window;
    cycle = 0;
    ones = 0;
    run = 0;
    overrun = 1'b0;
    window_cycles = 256 << (2 * win);
    window_x_sum = 0.0;
    window_x_peak = 0.0;
    window_forced = 1'b0;
  endtask

  task automatic clear_charge;
    injected = 0.0;
    reported = 0.0;
    clamped = 1'b0;
    skewed = 1'b0;
    after_forced = 1'b0;
  endtask

  // rising edge: the half cycle, then the window's count for the cycle just ended
  task automatic rising_edge;
    bit entering;
    integrate();
    comp_at_edge = comp === 1'b1;
    result_due = 1'b0;
    case (phase)
      COUNTING: begin
        ones += d === 1'b1;
        run = cycle != 0 && d === last_d ? run + 1 : 1;
        if (run > RUN_LIMIT) overrun = 1'b1;
        last_d = d === 1'b1;
        if (forcing) window_forced = 1'b1;
        window_x_sum += applied_x;
        if ($abs(applied_x) > window_x_peak) window_x_peak = $abs(applied_x);
        cycle++;
        session_cycle++;
        if (cycle == window_cycles) begin
          result_due = 1'b1;
          result_edge_ns = $realtime;
          want_average = ideal_average(ones, window_cycles);
          want_over = overrun || ones == 0 || ones == window_cycles;
          window_mean_x = window_x_sum / window_cycles;
          peak_at_end = window_x_peak;
          injected_at_end = injected;
          vint_at_end = vint;
          clamped_at_end = clamped;
          chopped_error = sink_error != 0.0;
          forced_at_end = window_forced;
          if (chopped_error || window_forced) skewed = 1'b1;
          window_at_end = window_cycles;
          windows++;
          if (want_over) begin
            phase = CLEARING;
            windows_over++;
          end else start_window();
        end
      end
      CLEARING: begin
        session_cycle++;
        start_window();
        phase = COUNTING;
      end
      default: ;
    endcase

    // avg follows done and the synchronised MODE; rst_n low is handled at its edge
    entering = done === 1'b1 && mode_sync && rst_n === 1'b1;
    if (!entering) begin
      phase = OFF;
      result_due = 1'b0;
    end
    else if (phase == OFF) begin
      phase = COUNTING;
      start_window();
      clear_charge();
      session_cycle = 0;
      entries++;
      held_average = '0;
      held_over = 1'b0;
      entry_ns = $realtime;
      first_result = 1'b1;
    end
    if (rst_n === 1'b1) begin
      mode_sync = mode_meta;
      mode_meta = mode;
    end
    applied_x = phase == COUNTING ? burst_or_steady(session_cycle) : 0.0;
    -> edge_done;
  endtask

  always @(negedge rst_n) begin
    phase = OFF;
    mode_meta = 1'b0;
    mode_sync = 1'b0;
    applied_x = 0.0;
    #1 check_off("1 ns after rst_n fell");
  end

  task automatic check_off(input string when);
    if (missed({avg, hold, d, chop, valid, over} !== 6'b010000 || average !== 16'd0))
      fail($sformatf("avg hold d chop valid over %b average %h out of averaging (%s)",
                     {avg, hold, d, chop, valid, over}, average, when));
  endtask

  // Checks in the middle of each cycle

  task automatic check_result;
    real balance, bound, error_x;
    if (missed(valid !== 1'b1)) fail($sformatf("valid %b after a window of %0d cycles", valid, window_at_end));
    if (missed(average !== want_average))
      fail($sformatf("average %0d, count gives %0d", $signed(average), $signed(want_average)));
    if (missed(over !== want_over)) fail($sformatf("over %b, expected %b", over, want_over));
    held_average = want_average;
    held_over = want_over;
    if (first_result) begin
      if (missed(result_edge_ns - entry_ns != real'(window_at_end) * PERIOD_NS))
        fail($sformatf("first valid %0.0f ns after entry, window %0d cycles", result_edge_ns - entry_ns,
                       window_at_end));
      first_result = 1'b0;
    end
    if (want_over) begin
      clear_charge();
      return;
    end
    // scripted decisions leave Cint off balance into the next window too
    if (forced_at_end || after_forced) begin
      after_forced = forced_at_end;
      return;
    end

    // the window's average against the input, within the charge at both ends and the chop residual
    error_x = real'($signed(average)) / FULL_SCALE - window_mean_x;
    bound = (3.0 * (1.0 + peak_at_end) + (chopped_error ? 2.0 : 0.0)) / window_at_end;
    if (missed($abs(error_x) > bound))
      fail($sformatf("average %0d for a mean input of %0.5f Iref (error %0.6f, bound %0.6f)",
                     $signed(average), window_mean_x, error_x, bound));

    // windows since the last clear against the charge injected, what Cint holds making up the rest
    reported += real'($signed(average)) / FULL_SCALE * window_at_end;
    if (!skewed && !clamped_at_end) begin
      balance = injected_at_end - reported;
      if (missed($abs(balance - (-vint_at_end * CINT_F / (IREF_A * PERIOD_S))) > 1e-6))
        fail($sformatf("charge since the last clear %0.4f Iref T, reported %0.4f, Cint holds %0.4f",
                       injected_at_end, reported, -vint_at_end * CINT_F / (IREF_A * PERIOD_S)));
      if (missed($abs(balance) > 1.5 * (1.0 + peak_at_end)))
        fail($sformatf("charge since the last clear %0.4f Iref T, reported %0.4f", injected_at_end, reported));
      if ($abs(balance) / 2.0 > worst_balance_lsb) worst_balance_lsb = $abs(balance) / 2.0;
    end
  endtask

  task automatic check_cycle;
    logic want_d;
    case (phase)
      OFF: if (rst_n === 1'b1) check_off("mid-cycle");
      COUNTING: begin
        if (missed(avg !== 1'b1 || hold !== 1'b0))
          fail($sformatf("avg %b hold %b in cycle %0d of a window", avg, hold, cycle));
        if (missed(chop !== (cycle >= window_cycles / 2)))
          fail($sformatf("chop %b in cycle %0d of %0d", chop, cycle, window_cycles));
        // d low in the first cycle after entry or clear, else the inverse of the last decision
        want_d = cycle == 0 && !result_due ? 1'b0 : !comp_at_edge;
        if (missed(d !== want_d))
          fail($sformatf("d %b in cycle %0d, expected %b (comp %b)", d, cycle, want_d, comp_at_edge));
      end
      CLEARING:
        if (missed(avg !== 1'b1 || hold !== 1'b1 || d !== 1'b0 || chop !== 1'b0))
          fail($sformatf("avg %b hold %b d %b chop %b in the clear cycle", avg, hold, d, chop));
    endcase
    if (result_due) check_result();
    else begin
      if (missed(valid !== 1'b0)) fail($sformatf("valid %b in cycle %0d of a window", valid, cycle));
      if (phase != OFF && missed(average !== held_average || over !== held_over))
        fail($sformatf("average %0d over %b moved between results", $signed(average), over));
    end
    if (missed(phase != OFF && (done !== 1'b1 || cal !== 1'b0 || half !== 1'b0)))
      fail($sformatf("done %b cal %b half %b while averaging", done, cal, half));
  endtask

  // cmp_clk in averaging: high through the second half of every counted cycle, never in the first
  task automatic check_comparator_clock(input bit second_half);
    if (done !== 1'b1 || rst_n !== 1'b1) return;
    if (missed(cmp_clk !== (second_half && phase == COUNTING)))
      fail($sformatf("cmp_clk %b in the %s half of a %s cycle", cmp_clk, second_half ? "second" : "first",
                     phase.name()));
  endtask

  always @(clk) begin
    if (clk) rising_edge();
    else integrate();
  end

  initial forever begin
    @(posedge clk);
    #(HALF_NS / 2) check_comparator_clock(1'b0);
    #(HALF_NS / 2 + HALF_NS / 2) begin
      check_comparator_clock(1'b1);
      check_cycle();
    end
  end

  // zw_sar's outputs stand still while averaging
  always @(trim or done or saturated or cal or half)
    if (phase != OFF && rst_n === 1'b1) fail("calibration outputs moved while averaging");

  // Scenarios

  // a time at least 100 ns from either clock edge
  function automatic int away_from_edges();
    away_from_edges = uniform(100, HALF_NS - 100) + (uniform(0, 1) ? HALF_NS : 0);
  endfunction

  task automatic calibrate;
    rst_n = 1'b0;
    #(2 * PERIOD_NS + away_from_edges());
    sense_na = real'(uniform(-800, 800));
    rst_n = 1'b1;
    repeat (DONE_EDGE + 2) @(posedge clk);
    if (done !== 1'b1) fail("no done");
  endtask

  task automatic set_mode(input logic level);
    #(away_from_edges());
    mode = level;
  endtask

  // leave averaging, set WIN, enter again
  task automatic set_window(input int size);
    set_mode(1'b0);
    repeat (4) @(posedge clk);
    #(away_from_edges());
    win = 2'(size);
    set_mode(1'b1);
    do @(edge_done); while (phase != COUNTING);
  endtask

  function automatic bit in_last_cycle;
    in_last_cycle = phase == COUNTING && cycle == window_cycles - 1;
  endfunction

  task automatic to_last_cycle;
    do @(edge_done); while (!in_last_cycle());
  endtask

  // steady input from the next window on, for a number of windows
  task automatic hold_input(input string name, input real x, input int count);
    case_name = name;
    if (!in_last_cycle()) to_last_cycle();
    input_x = x;
    repeat (count) to_last_cycle();
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(edge_done);
  endtask

  int sweep_points;
  int overload_cases = 0;

  initial begin : scenarios
    real steady_points[$];
    $timeformat(-9, 0, " ns", 0);

    // MODE high through calibration: averaging starts at the edge after done
    case_name = "mode before done";
    mode = 1'b1;
    calibrate();
    wait_cycles(3 * 256 + 10);

    // steady inputs at WIN 0, over +-Iref with zero and both ends
    steady_points = '{0.0, 0.25, -0.25, 0.5, -0.5, 0.8, -0.8, 0.9, -0.9, 0.95, -0.95, 0.99, -0.99,
                      1.0, -1.0, 0.003, -0.003, 0.4321, -0.6789, 0.0};
    foreach (steady_points[index])
      hold_input($sformatf("WIN 0, input %0.4f Iref", steady_points[index]), steady_points[index], 3);

    // each larger window
    set_window(1);
    hold_input("WIN 1, input 0.6 Iref", 0.6, 2);
    hold_input("WIN 1, input -0.37 Iref", -0.37, 2);
    hold_input("WIN 1, input -0.97 Iref", -0.97, 1);
    set_window(2);
    hold_input("WIN 2, input 0.3 Iref", 0.3, 1);
    hold_input("WIN 2, input -0.9 Iref", -0.9, 1);
    set_window(3);
    hold_input("WIN 3, input 0.7 Iref", 0.7, 1);

    // sink 1 % above its source: chop at the half window cancels it to within two counts
    sink_error = 0.01;
    hold_input("WIN 3, sink 1 % high, input 0.5 Iref", 0.5, 2);
    hold_input("WIN 3, sink 1 % high, input -0.75 Iref", -0.75, 1);
    sink_error = -0.02;
    set_window(0);
    hold_input("WIN 0, sink 2 % low, input 0.2 Iref", 0.2, 2);
    sink_error = 0.0;

    // overload: twice full scale for 100 cycles inside a window, then the next window is right again
    for (int index = 0; index < 6; index++) begin
      hold_input($sformatf("overload %0d, before", index), 0.1 * index - 0.2, 1);
      case_name = $sformatf("overload %0d", index);
      burst_x = index % 2 ? -1.6 : 1.6;
      burst_cycles = 100;
      burst_start = session_cycle + (index < 3 ? 40 + 20 * index : 200);   // inside, then across the end
      do @(edge_done); while (session_cycle < burst_start + burst_cycles);
      hold_input($sformatf("overload %0d, after", index), 0.1 * index - 0.2, 2);
      overload_cases++;
    end
    set_window(1);
    case_name = "overload at WIN 1";
    burst_x = 1.6;
    burst_start = session_cycle + 300;
    do @(edge_done); while (session_cycle < burst_start + burst_cycles);
    hold_input("overload at WIN 1, after", 0.45, 2);
    burst_cycles = 0;

    // runs of d at the limit: 32 cycles leave over low, 33 raise it, and a run across a window
    // boundary counts in each window apart
    for (int index = 0; index < 5; index++) begin
      bit want;
      hold_input($sformatf("scripted run %0d", index), 0.1, 1);
      forced_value = index % 2;
      forced_length = index < 4 ? 32 + index / 2 : 40;
      forced_start = session_cycle + 1 + (index < 4 ? 100 + 7 * index : window_cycles - 20);
      forcing = 1'b1;
      to_last_cycle();
      if (index == 4) to_last_cycle();
      forcing = 1'b0;
      @(edge_done);
      #(HALF_NS);
      want = forced_length > RUN_LIMIT && index < 4;
      if (missed(over !== want || valid !== 1'b1))
        fail($sformatf("over %b valid %b after a run of %0d cycles of d %b", over, valid, forced_length,
                       forced_value));
    end

    // MODE low in mid-window, then back: a new entry, first valid one window later
    set_window(0);
    hold_input("before MODE low", 0.33, 1);
    wait_cycles(100);
    case_name = "MODE low in mid-window";
    set_mode(1'b0);
    wait_cycles(10);
    set_mode(1'b1);
    hold_input("after MODE low", -0.21, 2);

    // RST_N low in mid-window: a new calibration, averaging back after done, MODE still high
    wait_cycles(77);
    case_name = "RST_N low in mid-window";
    calibrate();
    hold_input("after RST_N low", 0.66, 2);

    // MODE raised after done
    set_mode(1'b0);
    case_name = "MODE raised after done";
    calibrate();
    wait_cycles(5);
    set_mode(1'b1);
    hold_input("MODE raised after done", -0.44, 2);

    // random sessions: input, window 0 or 1, and interruptions by MODE or RST_N at random cycles
    for (int index = 0; index < RANDOM_SESSIONS; index++) begin
      case_name = $sformatf("random session %0d", index);
      answer_ns = uniform(1, 450);
      input_x = real'(uniform(-1000, 1000)) / 1000.0;
      if (uniform(0, 3) == 0) begin
        set_mode(1'b0);
        calibrate();
        win = 2'(uniform(0, 1));
        wait_cycles(uniform(0, 3));
        set_mode(1'b1);
      end else set_window(uniform(0, 1));
      wait_cycles(uniform(1, 3 * (256 << (2 * win))));
      if (uniform(0, 1)) begin
        set_mode(1'b0);
        wait_cycles(uniform(1, 5));
        set_mode(1'b1);
      end else calibrate();
      wait_cycles(uniform(1, 600));
    end

    case_name = "end";
    if (entries < RANDOM_SESSIONS + 15) fail($sformatf("%0d entries into averaging", entries));
    if (windows_over < 8) fail($sformatf("%0d windows with over", windows_over));
    $display("%0d windows in %0d entries, %0d with over; %0d overload cases",
             windows, entries, windows_over, overload_cases);
    $display("worst charge balance after a window: %0.3f counts", worst_balance_lsb);
    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin : watchdog
    #(1_000_000 * PERIOD_NS);
    case_name = "watchdog";
    fail("bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
