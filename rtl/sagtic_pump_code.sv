`timescale 1ps/1fs

module sagtic_pump_code
  import sagtic_table_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [9:0] count_low,
  input  logic [9:0] count_mid,
  input  logic [9:0] count_high,
  output logic       done,
  output logic       valid,
  output logic [4:0] code
);

  localparam int WIDE = 56;

  // operands
  // the curvature-corrected slope formula reduces to icode = round(PUMP_GAIN * D / Q) - 10
  // with D = c_hi - c_lo, C = c_hi + c_lo - 4 c_mid, M = 64 - c_mid and Q = D^2 + 8 C M
  logic signed [11:0] difference, offset;
  logic signed [13:0] curvature;
  logic signed [27:0] quotient_base;
  logic               usable;

  always_comb begin
    difference    = $signed({2'b00, count_high}) - $signed({2'b00, count_low});
    curvature     = $signed({4'b0000, count_high}) + $signed({4'b0000, count_low}) - $signed({2'b00, count_mid, 2'b00});
    offset        = 12'sd64 - $signed({2'b00, count_mid});
    quotient_base = difference * difference + 28'sd8 * curvature * offset;
    usable        = count_low != 0 && count_mid != 0 && count_high != 0 && difference > 0 && quotient_base > 0;
  end

  // restoring division, one quotient bit a cycle
  logic [WIDE-1:0] remainder, divisor;
  logic [6:0]      quotient;
  logic [2:0]      step;
  logic            busy;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      valid     <= 1'b0;
      code      <= '0;
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      step      <= '0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        if (usable) begin
          busy      <= 1'b1;
          remainder <= (WIDE'(PUMP_GAIN) * WIDE'(difference) << 1) + (WIDE'(quotient_base) << PUMP_GAIN_BITS);
          divisor   <= WIDE'(quotient_base) << (PUMP_GAIN_BITS + 1);
          quotient  <= '0;
          step      <= 3'd6;
        end else begin
          done  <= 1'b1;
          valid <= 1'b0;
        end
      end else if (busy) begin
        if (step == 3'd6) begin
          // saturate anything at or above 64
          if (remainder >= (divisor << 6)) begin
            quotient <= 7'd64;
            step     <= 3'd7;
          end else
            step <= 3'd5;
        end else if (step == 3'd7) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          valid <= 1'b1;
          code  <= quotient <= 7'd10 ? 5'd0 : quotient >= 7'd41 ? 5'd31 : 5'(quotient - 7'd10);
        end else begin
          if (remainder >= (divisor << step)) begin
            remainder <= remainder - (divisor << step);
            quotient  <= quotient | (7'd1 << step);
          end
          step <= step == 3'd0 ? 3'd7 : step - 1'b1;
        end
      end
    end

endmodule
