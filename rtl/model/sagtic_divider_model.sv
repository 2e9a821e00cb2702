`timescale 1ps/1fs

module sagtic_divider_model
  import sagtic_model_pkg::*;
(
  input  logic [1:0] nsel,
  input  logic       rstb,
  input  int         reached,
  output int         edges,
  output bit         from_now,
  output int         request,
  output logic       div
);

  real delay;
  bit  high;

  initial begin
    delay    = parameter_value("divider_delay_s") * 1.0e12;
    edges    = 0;
    from_now = 1'b1;
    request  = 0;
    high     = 1'b0;
    div      = 1'b0;
  end

  function automatic int ratio(input logic [1:0] select);
    return select == 2'b00 ? 10 : select == 2'b10 ? 14 : 12;
  endfunction

  task automatic ask(input int count, input bit fresh);
    edges    = count;
    from_now = fresh;
    request++;
  endtask

  // the ring model is asked for one transition at a time, the N-th ring edge
  // after release first, then N/2 and N - N/2 edges in turn
  always @(posedge rstb) begin
    high = 1'b0;
    ask(ratio(nsel), 1'b1);
  end

  always @(negedge rstb) begin
    high = 1'b0;
    ask(0, 1'b1);
    div <= #(delay) 1'b0;
  end

  always @(reached)
    if (rstb === 1'b1) begin
      high = !high;
      div <= #(delay) high;
      ask(high ? ratio(nsel) / 2 : ratio(nsel) - ratio(nsel) / 2, 1'b0);
    end

endmodule
