// Start-up offset search of zarwatt.
// After RST_N rises and passes two synchronising flops, the search steers the output to the sense
// resistor (cal, half, preamp on), waits one cycle for sense to settle, then makes six decisions:
// each sets a trial bit on a rising edge, clocks the comparator on the falling edge that follows,
// and keeps or clears the bit on the next rising edge. One more cycle returns the output to IOUT
// and raises done; saturated tells that the search ended at code 0 or 63.
`timescale 1ns / 1ps

module zw_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,       // high: sense above VMID, too much current out of ocore
    output logic [5:0] trim,
    output logic       cal,
    output logic       half,
    output logic       cmp_clk,
    output logic       done,
    output logic       saturated
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    SEARCH,
    FINISH
  } state_t;

  // reset release synchroniser, asserted at once
  logic [1:0] sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign reset_n = sync[1];

  state_t     state;
  logic [5:0] trial;       // one-hot bit under trial
  logic       comparing;   // comparator clocked in this cycle

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state     <= IDLE;
      trim      <= 6'b100000;
      trial     <= 6'b100000;
      cal       <= 1'b0;
      half      <= 1'b0;
      comparing <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          cal   <= 1'b1;
          half  <= 1'b1;
          state <= SETTLE;
        end

        // trial code 100000 already stands, so the first decision starts here
        SETTLE: begin
          comparing <= 1'b1;
          state     <= SEARCH;
        end

        SEARCH: begin
          if (comp) trim <= (trim & ~trial) | (trial >> 1);
          else trim <= trim | (trial >> 1);
          trial <= trial >> 1;
          if (trial[0]) begin
            comparing <= 1'b0;
            cal       <= 1'b0;
            half      <= 1'b0;
            state     <= FINISH;
          end
        end

        FINISH: done <= 1'b1;

        default: state <= IDLE;
      endcase
    end

  // comparator clock: high through the second half of each decision cycle
  assign cmp_clk   = comparing & ~clk;
  assign saturated = done & ((trim == 6'd0) | (trim == 6'd63));

endmodule
