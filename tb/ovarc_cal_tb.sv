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

  // Replica and comparator model, in eighths of a code step. The replica swing is short when the
  // trial code lies below the crossing, which sits a quarter step above the target and moves by
  // the offset, whose sign flips with chop. The NOR latch takes the decision a little after the
  // strobe rises and holds it until the next strobe, so a SAR that samples a cycle early reads
  // the previous bit's decision.
  int target8 = 0;
  int offset8 = 0;

  logic [4:0] trial;
  logic       sense;
  int         crossing;

  always @(posedge strobe) begin
    trial = code;
    sense = chop;
    crossing = target8 + 2 + (sense ? -offset8 : offset8);
    #(DecisionDelay);
    cmp = ((8 * int'(trial)) < crossing) ^ sense;
  end

  // Reference result: largest code below the crossing, mean of both passes rounded up
  function automatic int pass_code(input int crossing8);
    for (int c = 31; c > 0; c--)
      if (8 * c < crossing8)
        return c;
    return 0;
  endfunction

  function automatic int expected_code(input int target, input int offset);
    int first_pass  = pass_code(target + 2 + offset);
    int second_pass = pass_code(target + 2 - offset);
    return (first_pass + second_pass + 1) / 2;
  endfunction

  // Outputs change only on rising clock edges or at reset
  realtime last_rise = 0.0;
  realtime last_reset = 0.0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  always @(code, precharge, integrate, strobe, chop, done)
    if ($realtime > 0.0)
      check($realtime == last_rise || $realtime == last_reset,
            "output changed away from a rising clock edge");

  // Phase order and held code, sampled mid-cycle
  typedef enum int {Idle, Precharged, Integrated, Settled, Compared} step_t;
  step_t      step = Idle;
  logic [4:0] held_code;
  logic       held_chop;
  int         strobes = 0;

  logic [2:0] phases;

  always @(negedge clk) begin
    phases = {precharge, integrate, strobe};
    check($onehot0(phases), "more than one phase asserted");
    if (!rst_n) begin
      step = Idle;
      strobes = 0;
      check(phases == 3'b000 && code == 5'b10000 && !chop && !done,
            "outputs not at reset values during reset");
    end else begin
      case (step)
        Idle, Compared: begin
          if (precharge) begin
            step = Precharged;
            held_code = code;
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
          strobes++;
          step = Compared;
        end
        default: ;
      endcase
      if (step == Integrated || step == Settled || step == Compared)
        check(code == held_code && chop == held_chop, "code or chop moved during a bit");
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
    int      cycles;
    int      error8;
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

    want = expected_code(target, offset);
    check(code == want, $sformatf("target %0d/8 offset %0d/8: code %0d, expected %0d",
                                  target, offset, code, want));

    // Neither pass clamped at an end of the range: error within 0.75 step
    error8 = 8 * int'(code) - target;
    if (target + 2 - (offset < 0 ? -offset : offset) >= 8 &&
        target + 2 + (offset < 0 ? -offset : offset) <= 8 * 31) begin
      check(error8 >= -6 && error8 <= 6,
            $sformatf("target %0d/8 offset %0d/8: error %0d/8 step", target, offset, error8));
      if ((error8 < 0 ? -error8 : error8) > worst_error8)
        worst_error8 = error8 < 0 ? -error8 : error8;
    end
    runs++;
  endtask

  // Held after done while the clock runs and cmp toggles
  task automatic check_hold();
    logic [9:0] snapshot = {code, precharge, integrate, strobe, chop, done};
    repeat (20) begin
      @(posedge clk);
      #(ClockPeriod / 4);
      cmp = ~cmp;
      check({code, precharge, integrate, strobe, chop, done} == snapshot,
            "outputs moved after done");
    end
  endtask

  int offsets[6] = '{0, 1, -3, 4, -5, 12};
  int late_want;

  initial begin
    ready = 1'b1;

    // Every target from 0 to 31 in quarter steps, each offset
    foreach (offsets[i])
      for (int target = 0; target <= 8 * 31; target += 2)
        calibrate(target, offsets[i]);

    check_hold();

    // Reset in the middle of a calibration, then a full one
    foreach (offsets[i]) begin
      target8 = 100 + 17 * i;
      offset8 = offsets[i];
      reset_and_release();
      repeat (30 + 7 * i) @(posedge clk);
      #(ClockPeriod / 3);
      rst_n = 1'b0;
      #1;
      check(code == 5'b10000 && !precharge && !integrate && !strobe && !chop && !done,
            "reset in the middle did not clear the outputs");
      #(ClockPeriod);
      rst_n = 1'b1;
      fork
        @(posedge done);
        #(2 * MaxCycles * ClockPeriod);
      join_any
      disable fork;
      check(done === 1'b1 && code == expected_code(target8, offset8),
            "calibration after a reset in the middle failed");
    end

    // ready late and asynchronous: nothing starts before it
    target8 = 77;
    offset8 = 3;
    ready = 1'b0;
    reset_and_release();
    repeat (150) begin
      @(negedge clk);
      check(!precharge && !done && code == 5'b10000, "calibration started without ready");
    end
    #(ClockPeriod / 7);
    ready = 1'b1;
    release_time = $realtime;
    fork
      @(posedge done);
      #(2 * MaxCycles * ClockPeriod);
    join_any
    disable fork;
    late_want = expected_code(target8, offset8);
    check(done === 1'b1 && code == late_want, "calibration after a late ready failed");
    check($realtime - release_time >= 26 * ClockPeriod, "done came too soon after ready");

    $display("runs = %0d", runs);
    $display("worst_cycles = %0d", worst_cycles);
    $display("worst_error_eighths = %0d", worst_error8);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
