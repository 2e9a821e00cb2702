`timescale 1ps/1fs

module sagtic_pfd_model
  import sagtic_model_pkg::*;
(
  input  logic refclk,
  input  logic div,
  input  logic en,
  output logic up,
  output logic dn,
  output logic wide
);

  real delay, reset_width, wide_window;
  bit  wide_pending;

  initial begin
    delay        = parameter_value("pfd_delay_s") * 1.0e12;
    reset_width  = parameter_value("pfd_reset_s") * 1.0e12;
    wide_window  = parameter_value("pfd_wide_s") * 1.0e12;
    up           = 1'b0;
    dn           = 1'b0;
    wide         = 1'b0;
    wide_pending = 1'b0;
  end

  // tristate flops with a delayed reset
  always @(posedge refclk) if (en) up <= #(delay) 1'b1;
  always @(posedge div) if (en) dn <= #(delay) 1'b1;

  always @(posedge up or posedge dn)
    if (up && dn) begin
      up <= #(reset_width) 1'b0;
      dn <= #(reset_width) 1'b0;
    end

  always @(negedge en) begin
    up <= 1'b0;
    dn <= 1'b0;
  end

  // one output high alone past the window
  always @(posedge up)
    if (!dn) begin
      #(wide_window);
      if (up && !dn) wide_pending = 1'b1;
    end

  always @(posedge dn)
    if (!up) begin
      #(wide_window);
      if (dn && !up) wide_pending = 1'b1;
    end

  // held for one reference cycle
  always @(posedge refclk) begin
    wide <= #(delay) wide_pending;
    wide_pending = 1'b0;
  end

endmodule
