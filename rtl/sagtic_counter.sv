`timescale 1ps/1fs

module sagtic_counter #(
  parameter int WIDTH = 10
) (
  input  logic             refclk,
  input  logic             rst_n,
  input  logic             div,
  output logic [WIDTH-1:0] position
);

  // gray counter on div
  // rst_n is used here without a synchroniser because the sequencer holds the
  // divider in reset (rstb low) until well after rst_n is released, so div is
  // still when the reset lets go. A synchroniser clocked by div would swallow
  // the first two edges of the first gate.
  logic [WIDTH-1:0] binary, gray;

  always_ff @(posedge div or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end

  // into the reference domain
  // a divider that never toggles leaves the position still, so a gate over it
  // reads zero and no state waits on div
  logic [WIDTH-1:0] gray_sync;

  sagtic_sync #(.WIDTH(WIDTH)) sync (
    .clk  (refclk),
    .rst_n(rst_n),
    .d    (gray),
    .q    (gray_sync)
  );

  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = code[WIDTH-1];
    for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
      value[bit_index] = value[bit_index+1] ^ code[bit_index];
    return value;
  endfunction

  assign position = to_binary(gray_sync);

endmodule
