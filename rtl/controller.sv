// Wake-up sequencer of the sampler. It is held in reset while en and
// bias_ok are not both high, comes out of reset through two flip-flops,
// releases the channels after the run delay and raises valid after the
// valid delay. Every register is clocked on the falling edge of the gated
// clock, so sel and run only change while clk is low and the clock edge,
// never sel, ends a track. speed is resynchronised once and a change of that
// copy drops valid and restarts the sequence.

`timescale 1ps / 1ps

module controller #(
    parameter int RUN_DELAY_NS   = 100,
    parameter int VALID_DELAY_NS = 400,
    parameter int FAST_PERIOD_NS = 25,
    parameter int SLOW_PERIOD_NS = 50
) (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    input  logic speed,
    output logic sel_a,
    output logic sel_b,
    output logic run_a,
    output logic run_b,
    output logic valid
);

  // Counts, rounded up so that neither delay comes out short
  localparam int RunFast   = (RUN_DELAY_NS + FAST_PERIOD_NS - 1) / FAST_PERIOD_NS;
  localparam int RunSlow   = (RUN_DELAY_NS + SLOW_PERIOD_NS - 1) / SLOW_PERIOD_NS;
  localparam int ValidFast = (VALID_DELAY_NS + FAST_PERIOD_NS - 1) / FAST_PERIOD_NS;
  localparam int ValidSlow = (VALID_DELAY_NS + SLOW_PERIOD_NS - 1) / SLOW_PERIOD_NS;
  localparam int ReadyFast = RunFast + ValidFast;
  localparam int ReadySlow = RunSlow + ValidSlow;
  localparam int CountBits = $clog2((ReadyFast > ReadySlow ? ReadyFast : ReadySlow) + 1);

  logic hold;
  logic wake_meta, awake;
  logic speed_meta, speed_sync;
  logic started, mode;
  logic [CountBits-1:0] count, count_next, run_count, ready_count;
  logic sel_a_q, sel_b_q, run_a_q, run_b_q, valid_q;
  logic running_next, turn_a_next;

  // always_comb runs once at time zero after every always_ff has started,
  // so the registers see the first rise of hold in Icarus even when the
  // clock is stopped. A continuous assignment can settle before they wait.
  always_comb hold = !(en && bias_ok);

  // Reset release
  always_ff @(negedge clk or posedge hold)
    if (hold) {awake, wake_meta} <= 2'b00;
    else {awake, wake_meta} <= {wake_meta, 1'b1};

  // Speed copy, the only one that the sequence reads
  always_ff @(negedge clk or posedge hold)
    if (hold) {speed_sync, speed_meta} <= 2'b00;
    else {speed_sync, speed_meta} <= {speed_meta, speed};

  // Next state
  assign run_count   = mode ? CountBits'(RunFast) : CountBits'(RunSlow);
  assign ready_count = mode ? CountBits'(ReadyFast) : CountBits'(ReadySlow);
  assign count_next  = (count == ready_count) ? count : count + 1'b1;
  assign running_next = count_next >= run_count;

  // Channel A takes the first track after run, then the channels alternate
  // in 40 MS/s mode. In 20 MS/s mode channel A tracks in every cycle.
  assign turn_a_next = running_next && (!mode || !sel_a_q);

  // Sequence
  always_ff @(negedge clk or posedge hold) begin
    if (hold) begin
      started <= 1'b0;
      mode    <= 1'b0;
      count   <= '0;
      sel_a_q <= 1'b0;
      sel_b_q <= 1'b0;
      run_a_q <= 1'b0;
      run_b_q <= 1'b0;
      valid_q <= 1'b0;
    end else if (awake) begin
      if (!started || speed_sync != mode) begin
        started <= 1'b1;
        mode    <= speed_sync;
        count   <= '0;
        sel_a_q <= 1'b0;
        sel_b_q <= 1'b0;
        run_a_q <= 1'b0;
        run_b_q <= 1'b0;
        valid_q <= 1'b0;
      end else begin
        count   <= count_next;
        run_a_q <= running_next;
        run_b_q <= running_next && mode;
        sel_a_q <= turn_a_next;
        sel_b_q <= running_next && mode && !turn_a_next;

        // valid only rises on an edge that hands the next track to
        // channel A, so the first falling edge after valid rises always
        // samples channel A
        valid_q <= valid_q || (count_next == ready_count && turn_a_next);
      end
    end
  end

  // The outputs are gated by hold as well as reset by it, so that they
  // read low from time zero in Icarus, before any clock edge.
  assign sel_a = sel_a_q && !hold;
  assign sel_b = sel_b_q && !hold;
  assign run_a = run_a_q && !hold;
  assign run_b = run_b_q && !hold;
  assign valid = valid_q && !hold;

endmodule
