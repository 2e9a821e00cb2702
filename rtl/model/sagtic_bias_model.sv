`timescale 1ps/1fs

module sagtic_bias_model
  import sagtic_model_pkg::*;
(
  input  logic       en,
  input  logic [1:0] vsel,
  output logic       ready,
  output real        vpre_t0,
  output real        vpre_target,
  output real        vpre_start,
  output real        vpre_tau,
  output int         vpre_strobe
);

  // $realtime stays in the module because a package has no time unit in
  // Icarus, and it is copied first because Verilator rounds it to the time
  // unit inside an expression
  function automatic real now_s();
    real time_ps;
    time_ps = $realtime;
    return time_ps * 1.0e-12;
  endfunction

  real start_delay, level_low, level_mid, level_high;

  function automatic real level(input logic [1:0] select);
    return select == 2'b01 ? level_high : select == 2'b10 ? level_low : level_mid;
  endfunction

  function automatic real value_now();
    return vpre_target + (vpre_start - vpre_target) * $exp(-(now_s() - vpre_t0) / vpre_tau);
  endfunction

  // preset_s is read as the time to settle within 1%, and each change of en or
  // vsel starts a new exponential segment from the present level
  initial begin
    start_delay = parameter_value("settle_bias_s");
    vpre_tau    = parameter_value("settle_preset_s") / $ln(100.0);
    level_low   = parameter_value("vpre_low");
    level_mid   = parameter_value("vpre_mid");
    level_high  = parameter_value("vpre_high");
    ready       = 1'b0;
    vpre_t0     = 0.0;
    vpre_target = 0.0;
    vpre_start  = 0.0;
    vpre_strobe = 0;
  end

  always @(posedge en) begin
    #(start_delay * 1.0e12);
    if (en) begin
      ready       = 1'b1;
      vpre_start  = 0.0;
      vpre_target = level(vsel);
      vpre_t0     = now_s();
      vpre_strobe++;
    end
  end

  always @(negedge en) begin
    vpre_start  = ready ? value_now() : 0.0;
    vpre_target = 0.0;
    vpre_t0     = now_s();
    ready       = 1'b0;
    vpre_strobe++;
  end

  always @(vsel)
    if (ready) begin
      vpre_start  = value_now();
      vpre_target = level(vsel);
      vpre_t0     = now_s();
      vpre_strobe++;
    end

endmodule
