// Self-checking testbench of ovarc_cal against a behavioural replica and comparator
`timescale 1ns / 1ps

module ovarc_cal_tb;

  localparam realtime ClockPeriod   = 1000.0;
  localparam realtime DecisionDelay = 300.0;
  localparam int      MaxCycles     = 80;
  localparam int      MaxReported   = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic       ready = 1'b0;
  logic [4:0] code;
  logic       half;
  logic       precharge;
  logic       integrate;
  logic       strobe;
  logic       chop;
  logic       done;

  ovarc_cal dut (.*);

  always #(ClockPeriod / 2) clk = ~clk;

  int failures = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      if (failures <= MaxReported)
        $display("FAIL at %0.0f ns: %s", $realtime, message);
    end
  endtask

  // Replica and comparator model, in eighths of a code step. The trial sits at the code plus half
  // a step when half is set. Its swing is short when the trial lies below the crossing, which the
  // precharge puts three quarters of a step above the target and the replica offset moves, with a
  // sign that flips with chop. The NOR latch takes the decision a little after the strobe rises
  // and holds it until the next strobe, so a SAR that samples a cycle early reads the previous
  // bit's decision.
  localparam int Shift8 = 6;

  int target8 = 0;
  int offset8 = 0;

  int   trial8;
  logic sense;
  int   crossing;

  always @(posedge strobe) begin
    trial8 = 8 * int'(code) + 4 * int'(half);
    sense = chop;
    crossing = target8 + Shift8 + (sense ? -offset8 : offset8);
    #(DecisionDelay);
    cmp = (trial8 < crossing) ^ sense;
  end

  // Reference result: in each pass the largest trial below the crossing, the second pass half a
  // step up, and the sum of both codes in half steps
  function automatic int pass_code(input int crossing8, input int raised8);
    for (int c = 31; c > 0; c--)
      if (8 * c + raised8 < crossing8)
        return c;
    return 0;
  endfunction

  function automatic int expected_sum(input int target, input int offset);
    int first_pass  = pass_code(target + Shift8 + offset, 0);
    int second_pass = pass_code(target + Shift8 - offset, 4);
    return first_pass + second_pass;
  endfunction

  function automatic int result_of(input logic [4:0] final_code, input logic final_half);
    return 2 * int'(final_code) + int'(final_half);
  endfunction

  // Outputs change only on rising clock edges or at reset
  realtime last_rise = 0.0;
  realtime last_reset = 0.0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  always @(code, half, precharge, integrate, strobe, chop, done)
    if ($realtime > 0.0)
      check($realtime == last_rise || $realtime == last_reset,
            "output changed away from a rising clock edge");

  // Phase order and held code, sampled mid-cycle
  typedef enum int {Idle, Precharged, Integrated, Settled, Compared} step_t;
  step_t      step = Idle;
  logic [4:0] held_code;
  logic       held_half;
  logic       held_chop;
  int         strobes = 0;

  logic [2:0] phases;

  always @(negedge clk) begin
    phases = {precharge, integrate, strobe};
    check($onehot0(phases), "more than one phase asserted");
    if (!rst_n) begin
      step = Idle;
      strobes = 0;
      check(phases == 3'b000 && code == 5'b10000 && !half && !chop && !done,
            "outputs not at reset values during reset");
    end else begin
      case (step)
        Idle, Compared: begin
          if (precharge) begin
            step = Precharged;
            held_code = code;
            held_half = half;
            held_chop = chop;
          end else begin
            check(phases == 3'b000, "phase asserted out of order");
            step = Idle;
          end
        end
        Precharged: begin
          check(phases == 3'b010, "integrate does not follow precharge");
          step = Integrated;
        end
        Integrated: begin
          check(phases == 3'b000, "no settle cycle after integrate");
          step = Settled;
        end
        Settled: begin
          check(phases == 3'b001, "strobe does not follow the settle cycle");
          check(held_chop == (strobes >= 5), "chop wrong for this bit");
          check(held_half == held_chop, "half is not raised exactly in the chopped pass");
          strobes++;
          step = Compared;
        end
        default: ;
      endcase
      if (step == Integrated || step == Settled || step == Compared)
        check(code == held_code && half == held_half && chop == held_chop,
              "code, half or chop moved during a bit");
      if (done)
        check(phases == 3'b000 && !chop, "phase or chop asserted after done");
    end
  end

  // Start-up wait: two synchroniser edges and 24 cycles from ready and reset release
  int  wait_edges = 0;
  bit  started = 1'b0;

  always @(posedge clk, negedge rst_n, negedge ready)
    if (!rst_n || !ready) begin
      wait_edges = 0;
      started = 1'b0;
    end else if (!started) begin
      wait_edges++;
    end

  always @(posedge precharge)
    if (!started) begin
      check(wait_edges == 26, $sformatf("first precharge after %0d clock edges, not 26", wait_edges));
      started = 1'b1;
    end

  // Integration window of exactly one clock period
  realtime integrate_rise = 0.0;

  always @(posedge integrate) integrate_rise = $realtime;
  always @(negedge integrate)
    if (rst_n)
      check($realtime - integrate_rise == ClockPeriod, "integrate pulse is not one clock period");

  // Calibration runs
  int      worst_cycles = 0;
  int      worst_error8 = 0;
  int      worst_error8_no_offset = 0;
  int      runs = 0;
  realtime release_time;

  task automatic reset_and_release();
    @(posedge clk);
    #(ClockPeriod / 4);
    rst_n = 1'b0;
    #(ClockPeriod / 2);
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  task automatic calibrate(input int target, input int offset);
    int      want;
    int      got;
    int      cycles;
    int      error8;
    int      magnitude;
    int      spread;
    realtime done_time;
    target8 = target;
    offset8 = offset;
    reset_and_release();
    fork
      @(posedge done);
      #(2 * MaxCycles * ClockPeriod);
    join_any
    disable fork;
    done_time = $realtime;
    cycles = int'($ceil((done_time - release_time) / ClockPeriod));
    check(done === 1'b1, $sformatf("no done for target %0d/8, offset %0d/8", target, offset));
    check(cycles <= MaxCycles, $sformatf("done after %0d cycles", cycles));
    check(strobes == 10, $sformatf("%0d strobes instead of 10", strobes));
    if (cycles > worst_cycles)
      worst_cycles = cycles;

    want = expected_sum(target, offset);
    got = result_of(code, half);
    check(got == want, $sformatf("target %0d/8 offset %0d/8: code %0d half %0d, expected %0d.%0d",
                                 target, offset, code, half, want / 2, 5 * (want % 2)));

    // Neither pass clamped at an end of the range: the nearest half step with no offset (ties
    // go down), and within half a step with any offset
    error8 = 4 * got - target;
    magnitude = error8 < 0 ? -error8 : error8;
    spread = offset < 0 ? -offset : offset;
    if (target + Shift8 - spread >= 8 && target + Shift8 + spread <= 8 * 31 + 4) begin
      if (offset == 0) begin
        check(error8 >= -2 && error8 < 2,
              $sformatf("target %0d/8: %0d/8 step off with no offset", target, error8));
        if (magnitude > worst_error8_no_offset)
          worst_error8_no_offset = magnitude;
      end
      check(error8 >= -4 && error8 < 4,
            $sformatf("target %0d/8 offset %0d/8: error %0d/8 step", target, offset, error8));
      if (magnitude > worst_error8)
        worst_error8 = magnitude;
    end
    runs++;
  endtask

  // Held after done while the clock runs and cmp toggles
  task automatic check_hold();
    logic [10:0] snapshot = {code, half, precharge, integrate, strobe, chop, done};
    repeat (20) begin
      @(posedge clk);
      #(ClockPeriod / 4);
      cmp = ~cmp;
      check({code, half, precharge, integrate, strobe, chop, done} == snapshot,
            "outputs moved after done");
    end
  endtask

  int offsets[8] = '{0, 1, -2, -3, 4, -5, 6, 12};
  int late_want;
  bit hold_checked = 1'b0;

  initial begin
    ready = 1'b1;

    // Every target from a step below the range to a step above it, in eighth steps, each offset.
    // The hold check runs once after a result with half set.
    foreach (offsets[i])
      for (int target = -8; target <= 8 * 32; target++) begin
        calibrate(target, offsets[i]);
        if (!hold_checked && half) begin
          check_hold();
          hold_checked = 1'b1;
        end
      end
    check(hold_checked, "no calibration ended with half set");

    // Reset in the middle of a calibration, then a full one
    foreach (offsets[i]) begin
      target8 = 100 + 17 * i;
      offset8 = offsets[i];
      reset_and_release();
      repeat (30 + 7 * i) @(posedge clk);
      #(ClockPeriod / 3);
      rst_n = 1'b0;
      #1;
      check(code == 5'b10000 && !half && !precharge && !integrate && !strobe && !chop && !done,
            "reset in the middle did not clear the outputs");
      #(ClockPeriod);
      rst_n = 1'b1;
      fork
        @(posedge done);
        #(2 * MaxCycles * ClockPeriod);
      join_any
      disable fork;
      check(done === 1'b1 && result_of(code, half) == expected_sum(target8, offset8),
            "calibration after a reset in the middle failed");
    end

    // ready late and asynchronous: nothing starts before it
    target8 = 77;
    offset8 = 3;
    ready = 1'b0;
    reset_and_release();
    repeat (150) begin
      @(negedge clk);
      check(!precharge && !done && code == 5'b10000 && !half, "calibration started without ready");
    end
    #(ClockPeriod / 7);
    ready = 1'b1;
    release_time = $realtime;
    fork
      @(posedge done);
      #(2 * MaxCycles * ClockPeriod);
    join_any
    disable fork;
    late_want = expected_sum(target8, offset8);
    check(done === 1'b1 && result_of(code, half) == late_want, "calibration after a late ready failed");
    check($realtime - release_time >= 26 * ClockPeriod, "done came too soon after ready");

    $display("runs = %0d", runs);
    $display("worst_cycles = %0d", worst_cycles);
    $display("worst_error_eighths = %0d", worst_error8);
    $display("worst_error_eighths_no_offset = %0d", worst_error8_no_offset);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
