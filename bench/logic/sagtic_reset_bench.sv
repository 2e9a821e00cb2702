`timescale 1ps/1fs

module sagtic_reset_bench;

  logic        refclk = 1'b0;
  logic        rst_n;
  logic        div = 1'b0;
  logic        wide = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        write = 1'b0;
  logic        read = 1'b0;
  logic [15:0] rdata;
  logic        en, pfden, pre, rstb, locked, failed;
  logic [1:0]  vsel, nsel;
  logic [2:0]  band;
  logic [4:0]  icode;

  always #2000 refclk = !refclk;

  sagtic_logic logic_under_test (
    .refclk(refclk), .rst_n(rst_n), .div(div), .wide(wide),
    .addr(addr), .wdata(wdata), .write(write), .read(read), .rdata(rdata),
    .en(en), .pfden(pfden), .pre(pre), .vsel(vsel), .band(band), .icode(icode),
    .nsel(nsel), .rstb(rstb), .locked(locked), .failed(failed)
  );

  int unknown = 0;
  int samples = 0;

  task automatic sample();
    logic [35:0] outputs;
    outputs = {rdata, en, pfden, pre, vsel, band, icode, nsel, rstb, locked, failed};
    samples++;
    for (int index = 0; index < $bits(outputs); index++)
      if ($isunknown(outputs[index])) unknown++;
  endtask

  // every register is read while the outputs are sampled
  initial begin
    rst_n = 1'b0;
    #1;
    sample();
    repeat (3) @(negedge refclk) sample();
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 16; cycle++) begin
      @(negedge refclk);
      addr = 4'(cycle);
      read = 1'b1;
      sample();
    end
    read = 1'b0;
    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
