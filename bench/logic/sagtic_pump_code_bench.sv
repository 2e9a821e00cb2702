`timescale 1ps/1fs

module sagtic_pump_code_bench;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0, start_reference = 1'b0;
  logic [9:0] count_low, count_mid, count_high;
  logic [9:0] held_low, held_mid, held_high;
  logic       done, valid, done_reference, valid_reference;
  logic [4:0] code, code_reference;

  always #2000 clk = !clk;

  sagtic_pump_code pump_code (
    .clk(clk), .rst_n(rst_n), .start(start), .count_low(count_low), .count_mid(count_mid),
    .count_high(count_high), .done(done), .valid(valid), .code(code)
  );

  // the reference sees the counts of its start alone
  sagtic_pump_code_reference reference (
    .clk(clk), .rst_n(rst_n), .start(start_reference), .count_low(held_low), .count_mid(held_mid),
    .count_high(held_high), .done(done_reference), .valid(valid_reference), .code(code_reference)
  );

  string   path;
  int      handle, fields, vectors = 0, failures = 0, random_count, mid_from, mid_to, mid_step;
  int      low, mid, high, expect_valid, expect_code;
  logic [63:0] state = 64'd88172645463325252;
  logic    scramble = 1'b0;
  logic    got_valid, got_valid_reference;
  logic [4:0] got_code, got_code_reference;

  function automatic int unsigned draw(int unsigned range);
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return int'(state % 64'(range));
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= 10) $display("FAIL %s", message);
  endtask

  // outputs move only with done, and done lasts one cycle
  logic       last_done = 1'b0, last_valid = 1'b0;
  logic [4:0] last_code = '0;

  always @(negedge clk)
    if (rst_n) begin
      if (!done && (valid !== last_valid || code !== last_code))
        fail($sformatf("code or valid changed without done (%b %0d after %b %0d)", valid, code, last_valid, last_code));
      if (done && last_done) fail("done held for two cycles");
      last_done  = done;
      last_valid = valid;
      last_code  = code;
    end

  // one calculation on both modules
  task automatic run(input int unsigned low_value, mid_value, high_value);
    logic reference_seen = 1'b0;
    @(negedge clk);
    count_low       = 10'(low_value);
    count_mid       = 10'(mid_value);
    count_high      = 10'(high_value);
    held_low        = count_low;
    held_mid        = count_mid;
    held_high       = count_high;
    start           = 1'b1;
    start_reference = 1'b1;
    @(negedge clk);
    start           = 1'b0;
    start_reference = 1'b0;
    while (!done) begin
      if (done_reference) begin
        reference_seen      = 1'b1;
        got_valid_reference = valid_reference;
        got_code_reference  = code_reference;
      end
      // a start while busy must be ignored
      if (scramble) begin
        count_low  = 10'(draw(1024));
        count_mid  = 10'(draw(1024));
        count_high = 10'(draw(1024));
        start      = draw(8) == 0;
      end
      @(negedge clk);
      start = 1'b0;
    end
    if (done_reference) begin
      reference_seen      = 1'b1;
      got_valid_reference = valid_reference;
      got_code_reference  = code_reference;
    end
    got_valid = valid;
    got_code  = code;
    vectors++;
    if (!reference_seen)
      fail($sformatf("counts %0d %0d %0d: the reference gave no done", low_value, mid_value, high_value));
    else if (got_valid !== got_valid_reference || got_code !== got_code_reference)
      fail($sformatf("counts %0d %0d %0d gave valid %b code %0d, reference %b %0d", low_value, mid_value, high_value,
                     got_valid, got_code, got_valid_reference, got_code_reference));
  endtask

  // a count near the lock point, at an edge of its range or anywhere
  function automatic int unsigned pick(int unsigned centre);
    case (draw(4))
      0: return draw(1024);
      1: return draw(2) == 0 ? draw(4) : 1020 + draw(4);
      default: return (centre + 1024 - 48 + draw(97)) % 1024;
    endcase
  endfunction

  // modes: +vectors=FILE (c_lo c_mid c_hi valid code a line), +random=N, +sweep with +mid_from, +mid_to, +mid_step,
  // every c_lo and c_hi for each c_mid
  initial begin
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    if ($value$plusargs("vectors=%s", path)) begin
      handle = $fopen(path, "r");
      if (handle == 0) $fatal(1, "cannot open %s", path);
      while (!$feof(handle)) begin
        fields = $fscanf(handle, "%d %d %d %d %d\n", low, mid, high, expect_valid, expect_code);
        if (fields != 5) break;
        run(low, mid, high);
        if (got_valid !== 1'(expect_valid) || (expect_valid != 0 && got_code !== 5'(expect_code)))
          fail($sformatf("counts %0d %0d %0d gave valid %b code %0d, expected %0d %0d",
                         low, mid, high, got_valid, got_code, expect_valid, expect_code));
      end
    end else if ($value$plusargs("random=%d", random_count)) begin
      scramble = 1'b1;
      // Q of zero, one, below zero and at its largest, quotients at each edge of the code range and of saturation
      run(1, 1, 2); run(1, 1, 3); run(1, 1, 1023); run(1, 2, 2); run(1, 2, 1023); run(1, 3, 2); run(1, 3, 14);
      run(1, 3, 1023); run(1, 4, 18); run(1, 4, 19); run(1, 5, 23); run(1, 5, 24); run(1, 7, 27); run(1, 14, 52);
      run(1, 1023, 2); run(2, 1, 3); run(2, 2, 7); run(2, 3, 12); run(2, 4, 17); run(2, 9, 33); run(2, 17, 61);
      run(3, 8, 29); run(4, 1, 5); run(4, 2, 5); run(4, 3, 9); run(4, 10, 35); run(4, 18, 63); run(4, 19, 66);
      run(5, 9, 31); run(5, 16, 53); run(6, 2, 7); run(6, 3, 7); run(6, 11, 37); run(6, 14, 46); run(7, 9, 28);
      run(7, 13, 42); run(7, 18, 61); run(7, 20, 66); run(8, 3, 9); run(8, 12, 39); run(8, 14, 46); run(9, 16, 53);
      run(10, 15, 48); run(14, 21, 65); run(15, 15, 43); run(25, 20, 54); run(28, 19, 47); run(108, 57, 121);
      run(120, 65, 133); run(123, 63, 136); run(269, 153, 917); run(350, 69, 512); run(638, 357, 800);
      for (int corner = 0; corner < 64; corner++)
        run(corner[1:0] * 341, corner[3:2] * 341, corner[5:4] * 341);
      for (int number = 0; number < random_count; number++) begin
        mid = pick(64);
        run(pick(2 * mid), mid, pick(2 * mid + 16 * draw(20)));
      end
    end else if ($test$plusargs("sweep")) begin
      if (!$value$plusargs("mid_from=%d", mid_from)) mid_from = 0;
      if (!$value$plusargs("mid_to=%d", mid_to)) mid_to = 1023;
      if (!$value$plusargs("mid_step=%d", mid_step)) mid_step = 1;
      for (mid = mid_from; mid <= mid_to; mid += mid_step)
        for (low = 0; low < 1024; low++)
          for (high = 0; high < 1024; high++)
            run(low, mid, high);
    end else
      $fatal(1, "no +vectors=, +random= or +sweep");
    $display("vectors = %0d", vectors);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// the combinational pump code that the sequential one replaced, kept to check it
module sagtic_pump_code_reference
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
          if (remainder >= (divisor << 6)) begin
            quotient <= 7'd64;
            step     <= 3'd7;
          end else
            step <= 3'd5;
        end else if (step == 3'd7) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          valid <= 1'b1;
          code  <= quotient <= 7'(CODE_OFFSET) ? 5'd0 : quotient >= 7'(CODE_OFFSET + 31) ? 5'd31
                 : 5'(quotient - 7'(CODE_OFFSET));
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
