// Power-up calibration SAR of the MOS-C time constant.
// After reset it waits for the down-shifted ready and 24 more cycles, then makes one comparison at
// RangeCode with the range part off to decide range, and precharges for one extra cycle while vg
// recovers from the range line. Two 5-bit binary searches follow in that setting, four cycles a bit
// (precharge, integrate, settle, compare), the second chopped with half raised, and code and half
// take the halved sum of the two pass codes. Once done is set, an enable freezes every register (no
// clock gate), so the result is held until the next reset.

module ovarc_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       ready,
  output logic [4:0] code,
  output logic       half,
  output logic       range,
  output logic       precharge,
  output logic       integrate,
  output logic       strobe,
  output logic       chop,
  output logic       done
);

  localparam logic [4:0] ResetCode    = 5'b10000;
  localparam logic [4:0] RangeCode    = 5'd28;
  localparam logic [4:0] SettleCycles = 5'd24;

  typedef enum logic [2:0] {
    PhasePrecharge,
    PhaseIntegrate,
    PhaseSettle,
    PhaseCompare,
    PhaseRecover
  } phase_t;

  logic       ready_meta;
  logic       ready_sync;
  logic       searching;
  logic       deciding;
  logic [4:0] wait_count;
  phase_t     phase;
  logic [2:0] bit_index;
  logic [4:0] first_code;

  // decision of the bit under test
  logic       keep;
  logic [4:0] decided;
  logic [5:0] code_sum;

  assign keep     = cmp ^ chop;
  assign decided  = keep ? code : code & ~(5'b00001 << bit_index);
  assign code_sum = {1'b0, first_code} + {1'b0, decided};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
      searching  <= 1'b0;
      deciding   <= 1'b0;
      wait_count <= '0;
      phase      <= PhasePrecharge;
      bit_index  <= 3'd4;
      first_code <= '0;
      code       <= ResetCode;
      half       <= 1'b0;
      range      <= 1'b0;
      precharge  <= 1'b0;
      integrate  <= 1'b0;
      strobe     <= 1'b0;
      chop       <= 1'b0;
      done       <= 1'b0;
    end else if (!done) begin
      ready_meta <= ready;
      ready_sync <= ready_meta;

      if (!searching) begin
        // start-up wait, restarted by any drop of ready
        if (!ready_sync) begin
          wait_count <= '0;
        end else if (wait_count == SettleCycles - 5'd1) begin
          searching <= 1'b1;
          deciding  <= 1'b1;
          phase     <= PhasePrecharge;
          code      <= RangeCode;
          precharge <= 1'b1;
        end else begin
          wait_count <= wait_count + 5'd1;
        end
      end else begin
        case (phase)
          PhasePrecharge: begin
            precharge <= 1'b0;
            integrate <= 1'b1;
            phase     <= PhaseIntegrate;
          end

          PhaseIntegrate: begin
            integrate <= 1'b0;
            phase     <= PhaseSettle;
          end

          PhaseSettle: begin
            strobe <= 1'b1;
            phase  <= PhaseCompare;
          end

          PhaseCompare: begin
            strobe <= 1'b0;
            phase  <= PhasePrecharge;
            if (deciding) begin
              // A short replica at RangeCode needs the range part. The first trial goes out with
              // the new range, and precharge stays high through PhaseRecover, because charging
              // the range line pulls vg down and vg needs a cycle to recover.
              range     <= cmp;
              deciding  <= 1'b0;
              code      <= ResetCode;
              precharge <= 1'b1;
              phase     <= PhaseRecover;
            end else if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
              code      <= decided | (5'b00001 << (bit_index - 3'd1));
              precharge <= 1'b1;
            end else if (!chop) begin
              // The second pass searches half a step up, so with no replica offset the two
              // passes straddle the target and the sum resolves it to a half step.
              first_code <= decided;
              bit_index  <= 3'd4;
              code       <= ResetCode;
              half       <= 1'b1;
              chop       <= 1'b1;
              precharge  <= 1'b1;
            end else begin
              code      <= code_sum[5:1];
              half      <= code_sum[0];
              chop      <= 1'b0;
              searching <= 1'b0;
              done      <= 1'b1;
            end
          end

          PhaseRecover: phase <= PhasePrecharge;

          default: phase <= PhasePrecharge;
        endcase
      end
    end
  end

endmodule
