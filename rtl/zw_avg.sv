// Averaging logic of zarwatt: charge-balancing loop, window counter and result register.
// While done and the synchronised MODE are high, avg steers the product current onto Cint and each
// cycle's comparator decision (falling edge) sets d at the next rising edge, d high taking Iref out
// of the sum node, so d follows the inverse of comp. Over a window of 2^(8+2 WIN) cycles the cycles
// with d high are counted, and average = (2 count - N) 16384 / N stands with a one-cycle valid and
// over, the next window starting with no cycle dropped, after one cycle with Cint shorted if over.
`timescale 1ns / 1ps

module zw_avg (
    input  logic        clk,
    input  logic        rst_n,     // synchronised release
    input  logic        mode,      // asynchronous pin
    input  logic [1:0]  win,       // static while averaging
    input  logic        comp,      // high: vint above VMID
    input  logic        done,
    output logic        avg,
    output logic        hold,
    output logic        d,         // high: Iref out of the sum node
    output logic        chop,
    output logic        cmp_clk,
    output logic [15:0] average,
    output logic        valid,
    output logic        over
);

  localparam int RUN_LIMIT = 32;  // longest run of one d value within full scale is about 11

  // MODE synchroniser
  logic mode_meta, mode_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {mode_sync, mode_meta} <= 2'b00;
    else {mode_sync, mode_meta} <= {mode_meta, mode};

  logic active;
  assign active = done & mode_sync;

  logic [1:0]  window;       // WIN sampled at window start
  logic [13:0] cycle;        // position in the window
  logic [14:0] count;        // cycles with d high, up to N
  logic [5:0]  run;          // cycles of the current d value, saturating at RUN_LIMIT + 1
  logic        last_d;       // d of the previous cycle
  logic        overrun;      // a run beyond RUN_LIMIT in this window

  // window end, chop and count for the cycle now ending
  logic [13:0] last_cycle;
  logic [13:0] half_cycle;
  logic [14:0] full_count;
  logic [14:0] next_count;
  logic [5:0]  next_run;
  logic        next_overrun;
  logic        end_stop;
  logic [16:0] scaled;

  assign last_cycle   = 14'((15'd256 << (2 * window)) - 15'd1);
  assign half_cycle   = 14'(15'd128 << (2 * window));
  assign full_count   = 15'd256 << (2 * window);
  assign next_count   = count + 15'(d);
  assign next_run     = (cycle != 0 && d == last_d) ? (run > RUN_LIMIT ? run : run + 6'd1) : 6'd1;
  assign next_overrun = overrun | (next_run > RUN_LIMIT);
  assign end_stop     = next_count == 15'd0 || next_count == full_count;
  // (2 count - N) 16384 / N = count 2^(7 - 2 WIN) - 16384
  assign scaled       = (17'(next_count) << (7 - 2 * window)) - 17'd16384;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      avg     <= 1'b0;
      hold    <= 1'b1;
      d       <= 1'b0;
      chop    <= 1'b0;
      window  <= 2'd0;
      cycle   <= '0;
      count   <= '0;
      run     <= '0;
      last_d  <= 1'b0;
      overrun <= 1'b0;
      average <= '0;
      valid   <= 1'b0;
      over    <= 1'b0;
    end else if (!active) begin
      // held in reset: Cint shorted, every count and result cleared
      avg     <= 1'b0;
      hold    <= 1'b1;
      d       <= 1'b0;
      chop    <= 1'b0;
      window  <= 2'd0;
      cycle   <= '0;
      count   <= '0;
      run     <= '0;
      last_d  <= 1'b0;
      overrun <= 1'b0;
      average <= '0;
      valid   <= 1'b0;
      over    <= 1'b0;
    end else if (!avg || hold) begin
      // entry, or the clear cycle after a window with over: a new window starts with d low
      avg     <= 1'b1;
      hold    <= 1'b0;
      d       <= 1'b0;
      chop    <= 1'b0;
      window  <= win;
      cycle   <= '0;
      count   <= '0;
      run     <= '0;
      overrun <= 1'b0;
      valid   <= 1'b0;
    end else if (cycle == last_cycle) begin
      average <= scaled[15:0];
      valid   <= 1'b1;
      over    <= next_overrun | end_stop;
      chop    <= 1'b0;
      window  <= win;
      cycle   <= '0;
      count   <= '0;
      run     <= '0;
      overrun <= 1'b0;
      // after over Cint is shorted for one cycle, which is neither counted nor compared
      hold    <= next_overrun | end_stop;
      d       <= next_overrun | end_stop ? 1'b0 : ~comp;
      last_d  <= d;
    end else begin
      cycle   <= cycle + 14'd1;
      count   <= next_count;
      run     <= next_run;
      overrun <= next_overrun;
      chop    <= cycle + 14'd1 >= half_cycle;
      d       <= ~comp;
      last_d  <= d;
      valid   <= 1'b0;
    end

  // comparator clock in every counted cycle, high through its second half
  assign cmp_clk = avg & ~hold & ~clk;

endmodule
