`timescale 1ps/1fs

module sagtic_pump_model
  import sagtic_model_pkg::*;
(
  input  logic       up,
  input  logic       dn,
  input  logic [4:0] icode,
  output real        current,
  output int         current_strobe
);

  real up_current [32];
  real down_current [32];

  initial begin
    for (int code = 0; code < 32; code++) begin
      up_current[code]   = parameter_value($sformatf("pump_up_%0d", code));
      down_current[code] = parameter_value($sformatf("pump_down_%0d", code));
    end
    current        = 0.0;
    current_strobe = 0;
  end

  always @(up or dn or icode) begin
    current        = (up === 1'b1 ? up_current[icode] : 0.0) - (dn === 1'b1 ? down_current[icode] : 0.0);
    current_strobe++;
  end

endmodule
