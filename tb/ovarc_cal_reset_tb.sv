// Reset test of ovarc_cal: no output may be X or Z during or after reset
`timescale 1ns / 1ps

module ovarc_cal_reset_tb;

  localparam realtime ClockPeriod = 1000.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'bx;
  logic       ready = 1'bx;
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

  // cmp stays unknown until the first strobe, as a comparator that has never fired
  always @(posedge strobe) #300 cmp = code[0];

  int unknowns = 0;
  int samples = 0;

  task automatic sample();
    if ($isunknown(code))      unknowns++;
    if ($isunknown(half))      unknowns++;
    if ($isunknown(range))     unknowns++;
    if ($isunknown(precharge)) unknowns++;
    if ($isunknown(integrate)) unknowns++;
    if ($isunknown(strobe))    unknowns++;
    if ($isunknown(chop))      unknowns++;
    if ($isunknown(done))      unknowns++;
    samples++;
  endtask

  initial begin
    // held in reset, with ready unknown as during the supply ramp
    #(3.3 * ClockPeriod);
    repeat (5) begin
      @(negedge clk);
      sample();
    end

    ready = 1'b0;
    #(2.3 * ClockPeriod);
    rst_n = 1'b1;

    // released, then ready and a whole calibration
    repeat (10) begin
      @(posedge clk);
      #1 sample();
    end
    ready = 1'b1;
    repeat (100) begin
      @(posedge clk);
      #1 sample();
      @(negedge clk);
      sample();
    end
    if (done !== 1'b1) begin
      $display("FAIL: done did not rise");
      unknowns++;
    end

    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
