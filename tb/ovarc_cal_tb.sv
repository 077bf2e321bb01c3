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
  logic       range;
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
  // a step when half is set, plus the range ratio in code steps when range is set, so one scale
  // covers both settings. Its swing is short when the trial lies below the crossing, which the
  // precharge puts three quarters of a step above the target and the replica offset moves, with a
  // sign that flips with chop. The NOR latch takes the decision a little after the strobe rises
  // and holds it until the next strobe, so a SAR that samples a cycle early reads the previous
  // bit's decision.
  localparam int Shift8      = 6;
  localparam int RangeCode   = 28;
  localparam int RangeSteps8 = int'(8.0 * $ln(1.75) / $ln(1.030));
  localparam int Top8        = 8 * 31 + 4;

  int target8 = 0;
  int offset8 = 0;

  int   trial8;
  logic sense;
  int   crossing;

  always @(posedge strobe) begin
    trial8 = 8 * int'(code) + 4 * int'(half) + (range ? RangeSteps8 : 0);
    sense = chop;
    crossing = target8 + Shift8 + (sense ? -offset8 : offset8);
    #(DecisionDelay);
    cmp = (trial8 < crossing) ^ sense;
  end

  // Reference result: the range decision at RangeCode with the first pass's offset, then in that
  // setting the largest trial below the crossing in each pass, the second pass half a step up, and
  // the sum of both codes in half steps
  function automatic bit expected_range(input int target, input int offset);
    return 8 * RangeCode < target + Shift8 + offset;
  endfunction

  function automatic int pass_code(input int crossing8, input int raised8);
    for (int c = 31; c > 0; c--)
      if (8 * c + raised8 < crossing8)
        return c;
    return 0;
  endfunction

  function automatic int expected_sum(input int target, input int offset);
    int setting     = expected_range(target, offset) ? target - RangeSteps8 : target;
    int first_pass  = pass_code(setting + Shift8 + offset, 0);
    int second_pass = pass_code(setting + Shift8 - offset, 4);
    return first_pass + second_pass;
  endfunction

  // neither pass clamped at an end of the string
  function automatic bit inside_string(input int setting, input int offset);
    int spread = offset < 0 ? -offset : offset;
    return setting + Shift8 - spread >= 8 && setting + Shift8 + spread <= Top8;
  endfunction

  function automatic int result_of(input logic [4:0] final_code, input logic final_half);
    return 2 * int'(final_code) + int'(final_half);
  endfunction

  // Outputs change only on rising clock edges or at reset
  realtime last_rise = 0.0;
  realtime last_reset = 0.0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  always @(code, half, range, precharge, integrate, strobe, chop, done)
    if ($realtime > 0.0)
      check($realtime == last_rise || $realtime == last_reset,
            "output changed away from a rising clock edge");

  // Phase order and held code, sampled mid-cycle. The range decision is strobe 0, and the first
  // pass's precharge takes two cycles for vg to recover from the range line.
  typedef enum int {Idle, Precharged, Integrated, Settled, Compared} step_t;
  step_t      step = Idle;
  logic [4:0] held_code;
  logic       held_half;
  logic       held_range;
  logic       held_chop;
  logic       pass_range;
  int         strobes = 0;
  int         precharge_cycles = 0;

  logic [2:0] phases;

  always @(negedge clk) begin
    phases = {precharge, integrate, strobe};
    check($onehot0(phases), "more than one phase asserted");
    if (!rst_n) begin
      step = Idle;
      strobes = 0;
      check(phases == 3'b000 && code == 5'b10000 && !half && !range && !chop && !done,
            "outputs not at reset values during reset");
    end else begin
      case (step)
        Idle, Compared: begin
          if (precharge) begin
            step = Precharged;
            precharge_cycles = 1;
            held_code = code;
            held_half = half;
            held_range = range;
            held_chop = chop;
            if (strobes == 1)
              pass_range = range;
            else if (strobes > 1)
              check(range == pass_range, "range moved between passes");
          end else begin
            check(phases == 3'b000, "phase asserted out of order");
            step = Idle;
          end
        end
        Precharged: begin
          if (phases == 3'b100) begin
            precharge_cycles++;
          end else begin
            check(phases == 3'b010, "integrate does not follow precharge");
            check(precharge_cycles == (strobes == 1 ? 2 : 1),
                  $sformatf("precharge of %0d cycles before strobe %0d", precharge_cycles, strobes));
            step = Integrated;
          end
        end
        Integrated: begin
          check(phases == 3'b000, "no settle cycle after integrate");
          step = Settled;
        end
        Settled: begin
          check(phases == 3'b001, "strobe does not follow the settle cycle");
          check(held_chop == (strobes >= 6), "chop wrong for this bit");
          check(held_half == held_chop, "half is not raised exactly in the chopped pass");
          if (strobes == 0)
            check(held_code == RangeCode && !held_range, "range decision not at RangeCode, range off");
          strobes++;
          step = Compared;
        end
        default: ;
      endcase
      if (step != Idle)
        check(code == held_code && half == held_half && range == held_range && chop == held_chop,
              "code, half, range or chop moved during a bit");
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

  // Integration window of exactly one clock period, and two cycles for vg after range switches
  realtime integrate_rise = 0.0;
  realtime range_change = 0.0;

  always @(range) range_change = $realtime;
  always @(posedge integrate) begin
    integrate_rise = $realtime;
    check($realtime - range_change >= 2 * ClockPeriod, "integrate too soon after range switched");
  end
  always @(negedge integrate)
    if (rst_n)
      check($realtime - integrate_rise == ClockPeriod, "integrate pulse is not one clock period");

  // Calibration runs
  int      worst_cycles = 0;
  int      worst_error8 = 0;
  int      worst_error8_no_offset = 0;
  int      runs = 0;
  int      runs_in_setting[2] = '{0, 0};
  int      overlap_in_setting[2] = '{0, 0};
  realtime release_time;

  task automatic reset_and_release();
    @(posedge clk);
    #(ClockPeriod / 4);
    rst_n = 1'b0;
    #(ClockPeriod / 2);
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  task automatic wait_done();
    fork
      @(posedge done);
      #(2 * MaxCycles * ClockPeriod);
    join_any
    disable fork;
  endtask

  // done, strobe count, cycle count and the result against the reference
  task automatic check_result(input string name, output int cycles);
    int want = expected_sum(target8, offset8);
    bit want_range = expected_range(target8, offset8);
    cycles = int'($ceil(($realtime - release_time) / ClockPeriod));
    check(done === 1'b1, $sformatf("%s: no done", name));
    check(cycles <= MaxCycles, $sformatf("%s: done after %0d cycles", name, cycles));
    check(strobes == 11, $sformatf("%s: %0d strobes instead of 11", name, strobes));
    check(range === pass_range, $sformatf("%s: range not held from the passes", name));
    check(range === want_range && result_of(code, half) == want,
          $sformatf("%s: range %0d code %0d half %0d, expected range %0d %0d.%0d", name, range,
                    code, half, want_range, want / 2, 5 * (want % 2)));
  endtask

  task automatic calibrate(input int target, input int offset);
    string name;
    int    cycles;
    int    setting;
    int    error8;
    int    magnitude;
    target8 = target;
    offset8 = offset;
    name = $sformatf("target %0d/8 offset %0d/8", target, offset);
    reset_and_release();
    wait_done();
    check_result(name, cycles);
    if (cycles > worst_cycles)
      worst_cycles = cycles;

    // Neither pass clamped at an end of the string: the nearest half step with no offset (ties
    // go down), and within half a step with any offset
    setting = range ? target - RangeSteps8 : target;
    error8 = 8 * int'(code) + 4 * int'(half) - setting;
    magnitude = error8 < 0 ? -error8 : error8;
    if (inside_string(setting, offset)) begin
      if (offset == 0) begin
        check(error8 >= -2 && error8 < 2, $sformatf("%s: %0d/8 step off", name, error8));
        if (magnitude > worst_error8_no_offset)
          worst_error8_no_offset = magnitude;
      end
      check(error8 >= -4 && error8 < 4, $sformatf("%s: error %0d/8 step", name, error8));
      if (magnitude > worst_error8)
        worst_error8 = magnitude;
    end

    if (!$isunknown(range)) begin
      runs_in_setting[range]++;
      if (inside_string(target, offset) && inside_string(target - RangeSteps8, offset))
        overlap_in_setting[range]++;
    end
    runs++;
  endtask

  // Held after done while the clock runs and cmp toggles
  task automatic check_hold();
    logic [11:0] snapshot = {code, half, range, precharge, integrate, strobe, chop, done};
    repeat (20) begin
      @(posedge clk);
      #(ClockPeriod / 4);
      cmp = ~cmp;
      check({code, half, range, precharge, integrate, strobe, chop, done} == snapshot,
            "outputs moved after done");
    end
  endtask

  task automatic check_cleared(input string name);
    check(code == 5'b10000 && !half && !range && !precharge && !integrate && !strobe && !chop
          && !done, $sformatf("%s did not clear the outputs", name));
  endtask

  int offsets[8] = '{0, 1, -2, -3, 4, -5, 6, 12};
  int range_targets[2] = '{120, 300};
  int cycles;
  bit hold_checked[2] = '{1'b0, 1'b0};

  initial begin
    ready = 1'b1;

    // Every target from a step below the string with the range part off to a step above it with
    // the range part on, in eighth steps, each offset. The hold check runs once in each setting
    // after a result with half set.
    foreach (offsets[i])
      for (int target = -8; target <= 8 * 32 + RangeSteps8; target++) begin
        calibrate(target, offsets[i]);
        if (!$isunknown(range) && !hold_checked[range] && half) begin
          check_hold();
          hold_checked[range] = 1'b1;
        end
      end
    check(hold_checked[0] && hold_checked[1], "no result with half set in each setting");
    check(runs_in_setting[0] > 0 && runs_in_setting[1] > 0, "a range setting was never chosen");
    check(overlap_in_setting[0] > 0 && overlap_in_setting[1] > 0,
          "the overlap of the settings was not reached in each setting");

    // Reset in the middle of a calibration, then a full one
    foreach (offsets[i]) begin
      target8 = 100 + 37 * i;
      offset8 = offsets[i];
      reset_and_release();
      repeat (30 + 7 * i) @(posedge clk);
      #(ClockPeriod / 3);
      rst_n = 1'b0;
      #1;
      check_cleared("reset in the middle");
      #(ClockPeriod);
      rst_n = 1'b1;
      release_time = $realtime;
      wait_done();
      check_result($sformatf("after a reset in the middle, target %0d/8", target8), cycles);
    end

    // Reset in each cycle of the range decision and of the recovery cycle, on either side of
    // RangeCode, then a full one
    foreach (range_targets[i])
      for (int edges = 26; edges <= 30; edges++) begin
        target8 = range_targets[i];
        offset8 = -3;
        reset_and_release();
        repeat (edges) @(posedge clk);
        #(ClockPeriod / 3);
        if (edges == 30)
          check(range == expected_range(target8, offset8), "range not decided after its compare");
        else
          check(strobes == 0 && !range, "not in the range decision");
        rst_n = 1'b0;
        #1;
        check_cleared("reset in the range decision");
        #(ClockPeriod);
        rst_n = 1'b1;
        release_time = $realtime;
        wait_done();
        check_result($sformatf("after a reset %0d edges into target %0d/8", edges, target8),
                     cycles);
      end

    // ready late and asynchronous: nothing starts before it
    target8 = 277;
    offset8 = 3;
    ready = 1'b0;
    reset_and_release();
    repeat (150) begin
      @(negedge clk);
      check(!precharge && !done && code == 5'b10000 && !half && !range,
            "calibration started without ready");
    end
    #(ClockPeriod / 7);
    ready = 1'b1;
    release_time = $realtime;
    wait_done();
    check_result("after a late ready", cycles);
    check($realtime - release_time >= 26 * ClockPeriod, "done came too soon after ready");

    $display("runs = %0d", runs);
    $display("runs_range_off = %0d", runs_in_setting[0]);
    $display("runs_range_on = %0d", runs_in_setting[1]);
    $display("overlap_runs_range_off = %0d", overlap_in_setting[0]);
    $display("overlap_runs_range_on = %0d", overlap_in_setting[1]);
    $display("worst_cycles = %0d", worst_cycles);
    $display("worst_error_eighths = %0d", worst_error8);
    $display("worst_error_eighths_no_offset = %0d", worst_error8_no_offset);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
