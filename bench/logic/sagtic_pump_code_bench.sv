`timescale 1ps/1fs

module sagtic_pump_code_bench;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic [9:0] count_low, count_mid, count_high;
  logic       done, valid;
  logic [4:0] code;

  always #2000 clk = !clk;

  sagtic_pump_code pump_code (
    .clk(clk), .rst_n(rst_n), .start(start), .count_low(count_low), .count_mid(count_mid),
    .count_high(count_high), .done(done), .valid(valid), .code(code)
  );

  string path;
  int    handle, fields, vectors = 0, failures = 0;
  int    low, mid, high, expect_valid, expect_code;

  // one vector a line: c_lo c_mid c_hi valid code
  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open %s", path);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%d %d %d %d %d\n", low, mid, high, expect_valid, expect_code);
      if (fields != 5) break;
      @(negedge clk);
      count_low  = 10'(low);
      count_mid  = 10'(mid);
      count_high = 10'(high);
      start      = 1'b1;
      @(negedge clk);
      start = 1'b0;
      while (!done) @(negedge clk);
      vectors++;
      if (valid !== 1'(expect_valid) || (expect_valid != 0 && code !== 5'(expect_code))) begin
        failures++;
        if (failures <= 10)
          $display("FAIL counts %0d %0d %0d gave valid %b code %0d, expected %0d %0d",
                   low, mid, high, valid, code, expect_valid, expect_code);
      end
    end
    $display("vectors = %0d", vectors);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
