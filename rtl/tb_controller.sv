// Self-checking testbench of the controller against a cycle-level model

`timescale 1ps / 1ps

module tb_controller;

  // Model's own copy of the counts, in falling clock edges
  localparam int ModelRunFast   = 4;
  localparam int ModelRunSlow   = 2;
  localparam int ModelValidFast = 16;
  localparam int ModelValidSlow = 8;

  localparam int FastPeriod = 25000;
  localparam int SlowPeriod = 50000;
  localparam int HalfGrid   = 12500;
  localparam int Seed       = 20261219;

  logic clk = 1'b0;
  logic en = 1'b1;
  logic bias_ok = 1'b0;
  logic speed = 1'b1;
  wire  sel_a, sel_b, run_a, run_b, valid;

  int   period = FastPeriod;
  bit   clock_on = 1'b0;
  bit   in_reset_test = 1'b1;
  int   mismatches = 0;
  int   unknown_outputs = 0;
  int   checks = 0;
  int   valid_rises = 0;
  int   random_state;

  controller dut (
      .clk(clk),
      .en(en),
      .bias_ok(bias_ok),
      .speed(speed),
      .sel_a(sel_a),
      .sel_b(sel_b),
      .run_a(run_a),
      .run_b(run_b),
      .valid(valid)
  );

  // Clock
  // Every edge falls on a multiple of HalfGrid in both modes, and every
  // stimulus is placed off that grid, so no input ever changes at a clock
  // edge and the model and the RTL cannot race.
  always begin
    wait (clock_on);
    #(period / 2) clk = 1'b1;
    #(period / 2) clk = 1'b0;
  end

  // Reference model
  int model_edges;
  bit model_speed_meta, model_speed_seen;
  bit model_started, model_fast;
  int model_steps;
  logic want_sel_a = 1'b0, want_sel_b = 1'b0;
  logic want_run_a = 1'b0, want_run_b = 1'b0, want_valid = 1'b0;

  function automatic void model_outputs();
    int run_at, valid_at;
    bit on, turn_a;
    run_at = model_fast ? ModelRunFast : ModelRunSlow;
    valid_at = run_at + (model_fast ? ModelValidFast : ModelValidSlow);
    if (model_fast && (valid_at - run_at) % 2 != 0) valid_at++;
    on = model_started && model_steps >= run_at;
    turn_a = on && (!model_fast || (model_steps - run_at) % 2 == 0);
    want_run_a = on;
    want_run_b = on && model_fast;
    want_sel_a = turn_a;
    want_sel_b = on && model_fast && !turn_a;
    want_valid = model_started && model_steps >= valid_at;
  endfunction

  function automatic void model_reset();
    model_edges = 0;
    model_speed_meta = 0;
    model_speed_seen = 0;
    model_started = 0;
    model_fast = 0;
    model_steps = 0;
    model_outputs();
  endfunction

  function automatic void model_edge();
    bit awake, seen;
    awake = model_edges >= 2;
    seen = model_speed_seen;
    model_speed_seen = model_speed_meta;
    model_speed_meta = speed;
    if (model_edges < 2) model_edges++;
    if (awake) begin
      if (!model_started || seen != model_fast) begin
        model_started = 1;
        model_fast = seen;
        model_steps = 0;
      end else begin
        model_steps++;
      end
    end
    model_outputs();
  endfunction

  initial model_reset();

  always @(en or bias_ok) if (!(en && bias_ok)) model_reset();

  always @(negedge clk) if (en && bias_ok) model_edge();

  // Comparison
  function automatic void compare();
    logic [4:0] got, want;
    got  = {sel_a, sel_b, run_a, run_b, valid};
    want = {want_sel_a, want_sel_b, want_run_a, want_run_b, want_valid};
    checks++;
    for (int i = 0; i < 5; i++) begin
      if (got[i] !== want[i]) mismatches++;
      if (in_reset_test && $isunknown(got[i])) unknown_outputs++;
    end
    if (sel_a === 1'b1 && sel_b === 1'b1) mismatches++;
  endfunction

  always @(posedge clk) #1 compare();
  always @(negedge clk) #1 compare();
  always @(en or bias_ok or speed) #1 compare();

  // Channel A first
  // The first falling edge after valid rises must end a track of channel A,
  // so just before that edge sel_a and run_a are high and sel_b is low.
  bit valid_armed = 1'b0;
  always @(posedge valid) begin
    valid_armed = 1'b1;
    valid_rises++;
  end
  always @(negedge valid) valid_armed = 1'b0;
  always @(negedge clk)
    if (valid_armed) begin
      if (!(sel_a === 1'b1 && run_a === 1'b1 && sel_b === 1'b0)) mismatches++;
      valid_armed = 1'b0;
    end

  // Stimulus helpers
  function automatic int pick(int low, int high);
    return low + $unsigned($random(random_state)) % (high - low + 1);
  endfunction

  task automatic settle_offset(input int offset);
    int rest;
    rest = offset % HalfGrid == 0 ? offset + 1 : offset;
    #(rest);
  endtask

  task automatic after_fall(input int offset);
    @(negedge clk);
    settle_offset(offset);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
    settle_offset(pick(1, HalfGrid - 1));
  endtask

  task automatic set_speed(input bit value);
    speed = value;
    period = value ? FastPeriod : SlowPeriod;
  endtask

  task automatic start_clock();
    #(HalfGrid - $time % HalfGrid);
    clock_on = 1'b1;
  endtask

  task automatic wake(input bit value);
    en = 1'b0;
    cycles(1);
    set_speed(value);
    en = 1'b1;
    bias_ok = 1'b1;
    cycles(30);
  endtask

  // Tests
  initial begin
    random_state = Seed;

    // Reset, starting as a supply ramp does: en high, bias_ok low, clock
    // stopped, so the registers only see the asynchronous reset
    #100000;
    bias_ok = 1'b1;
    #1000;
    start_clock();
    cycles(40);
    set_speed(1'b0);
    cycles(30);
    in_reset_test = 1'b0;

    // Both speeds from enable, valid dropped by en
    for (int value = 0; value < 2; value++) begin
      en = 1'b0;
      cycles(3);
      set_speed(value[0]);
      en = 1'b1;
      cycles(30);
      en = 1'b0;
      #7;
      en = 1'b1;
      cycles(25);
      bias_ok = 1'b0;
      cycles(2);
      bias_ok = 1'b1;
      cycles(25);
    end

    // Enable with the clock stopped, as the clock gate does
    en = 1'b0;
    cycles(1);
    clock_on = 1'b0;
    #200003;
    en = 1'b1;
    #50001;
    start_clock();
    cycles(30);

    // speed stepped at every offset across one period, both directions
    for (int direction = 0; direction < 2; direction++) begin
      for (int step = 0; step <= 40; step++) begin
        int offset;
        wake(direction[0]);
        offset = step == 0 ? 1 : step == 40 ? period - 1 : step * period / 40;
        after_fall(offset);
        set_speed(!direction[0]);
        cycles(30);
      end
    end

    // Speed steps while counting, and pulses shorter than a period
    for (int step = 0; step < 40; step++) begin
      wake(step % 2 == 0);
      after_fall(pick(1, period - 1));
      set_speed(!speed);
      cycles(pick(0, 6));
      after_fall(pick(1, period - 1));
      set_speed(!speed);
      cycles(pick(0, 25));
      after_fall(pick(1, period - 1));
      speed = !speed;
      #(pick(100, 30000));
      speed = !speed;
      cycles(30);
    end

    // Random en, bias_ok and speed
    for (int step = 0; step < 3000; step++) begin
      after_fall(pick(1, period - 1));
      case (pick(0, 5))
        0: begin
          en = 1'b0;
          #(pick(1, 3 * period));
          en = 1'b1;
        end
        1: begin
          bias_ok = 1'b0;
          #(pick(1, 3 * period));
          bias_ok = 1'b1;
        end
        2: set_speed(!speed);
        3: begin
          speed = !speed;
          #(pick(1, 2 * period));
          speed = !speed;
        end
        default: ;
      endcase
      cycles(pick(0, 30));
    end

    en = 1'b0;
    cycles(2);

    // A run in which valid seldom rose has checked little
    if (valid_rises < 100) mismatches++;
    $display("mismatches = %0d", mismatches);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // A bench that hangs must not pass
  initial begin
    #1s;
    $fatal(1, "logic bench did not finish");
  end

endmodule
