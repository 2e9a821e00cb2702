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

  // the curvature-corrected slope formula reduces to icode = round(PUMP_GAIN * D / Q / 2^PUMP_GAIN_BITS) - CODE_OFFSET
  // with D = c_hi - c_lo, C = c_hi + c_lo - 4 c_mid, M = 64 - c_mid and Q = D^2 + 8 C M. The rounded quotient is
  // (half + 1) / 2 with half = floor(A / Q) and A = floor(PUMP_GAIN * D / 2^(PUMP_GAIN_BITS - 1))
  localparam int COUNT_BITS = 10;
  localparam int Q_WIDTH    = 26;
  localparam int QUOTIENT   = 7;
  localparam int PRODUCT    = $clog2(PUMP_GAIN + 1) + 1;
  localparam int PARTIAL    = $clog2((PUMP_GAIN * 1023 >> (PUMP_GAIN_BITS - 1)) + 1);
  localparam int REMAINDER  = PARTIAL + QUOTIENT > PRODUCT ? PARTIAL + QUOTIENT : PRODUCT;
  localparam int A_SHIFT    = PUMP_GAIN_BITS - 1 - COUNT_BITS;
  localparam logic [3:0] SIGN_STEP = 4'(COUNT_BITS);

  // done follows a usable start by 18 cycles, and the sequencer waits for it in CODE
  typedef enum logic [1:0] {IDLE, MULTIPLY, DIVIDE} phase_t;

  wire usable = count_low != 0 && count_mid != 0 && count_high != 0 && count_high > count_low;

  // operands, taken at start
  logic        [COUNT_BITS-1:0] difference;
  logic signed [12:0]           curvature;
  logic signed [10:0]           offset;

  // |Q| and each partial sum on the way stay under 2^25 for any usable counts
  logic signed [Q_WIDTH-1:0] base;
  logic [REMAINDER-1:0]      remainder;
  logic [3:0]                step;
  phase_t                    phase;

  // Q = D^2 + 8 C M, MSB first, with M shifting out of offset and its top bit weighing -2^10
  logic signed [Q_WIDTH-1:0] base_next, curvature_term;

  always_comb begin
    curvature_term = Q_WIDTH'(curvature) <<< 3;
    base_next      = base <<< 1;
    if (step != SIGN_STEP && difference[step])
      base_next += Q_WIDTH'(difference);
    if (offset[10])
      base_next = step == SIGN_STEP ? base_next - curvature_term : base_next + curvature_term;
  end

  // PUMP_GAIN * D in the remainder register, LSB first, which leaves floor(PUMP_GAIN * D / 2^j) after j steps
  wire [3:0]           gain_bit    = SIGN_STEP - 1'b1 - step;
  wire [REMAINDER-1:0] product_sum = remainder + (difference[gain_bit] ? REMAINDER'(PUMP_GAIN) : '0);

  // restoring division of A by Q, one quotient bit a cycle as the remainder shifts up. The partial remainder never
  // exceeds the leading bits of A, so a half of 128 or more comes out as 127 and still saturates the code
  wire [REMAINDER-1:0] shifted = remainder << 1;
  wire [Q_WIDTH:0]     trial   = Q_WIDTH'(shifted[REMAINDER-1:QUOTIENT]) - {1'b0, base};
  wire                 fits    = !trial[Q_WIDTH];
  wire [REMAINDER-1:0] divided = fits ? {trial[PARTIAL-1:0], shifted[QUOTIENT-1:1], 1'b1} : shifted;

  wire [QUOTIENT:0] rounded  = divided[QUOTIENT-1:0] + 1'b1;
  wire [QUOTIENT:0] quotient = rounded >> 1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= IDLE;
      done       <= 1'b0;
      valid      <= 1'b0;
      code       <= '0;
      difference <= '0;
      curvature  <= '0;
      offset     <= '0;
      base       <= '0;
      remainder  <= '0;
      step       <= '0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start) begin
            if (usable) begin
              phase      <= MULTIPLY;
              difference <= count_high - count_low;
              curvature  <= 13'(count_high) + 13'(count_low) - 13'({count_mid, 2'b00});
              offset     <= 11'sd64 - 11'(count_mid);
              base       <= '0;
              remainder  <= '0;
              step       <= SIGN_STEP;
            end else begin
              done  <= 1'b1;
              valid <= 1'b0;
            end
          end

        MULTIPLY: begin
          base   <= base_next;
          offset <= offset << 1;
          step   <= step - 1'b1;
          if (step != SIGN_STEP)
            remainder <= product_sum >> 1;
          if (step == 4'd0) begin
            if (base_next <= 0) begin
              phase <= IDLE;
              done  <= 1'b1;
              valid <= 1'b0;
            end else begin
              phase     <= DIVIDE;
              remainder <= product_sum >> (A_SHIFT + 1);
              step      <= 4'(QUOTIENT - 1);
            end
          end
        end

        DIVIDE: begin
          remainder <= divided;
          step      <= step - 1'b1;
          if (step == 4'd0) begin
            phase <= IDLE;
            done  <= 1'b1;
            valid <= 1'b1;
            code  <= quotient <= 8'(CODE_OFFSET) ? 5'd0 : quotient >= 8'(CODE_OFFSET + 31) ? 5'd31
                   : 5'(quotient - 8'(CODE_OFFSET));
          end
        end

        default: phase <= IDLE;
      endcase
    end

endmodule
