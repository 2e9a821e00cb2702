`timescale 1ps/1fs

module sagtic_regulator_model
  import sagtic_model_pkg::*;
(
  input  real vctrl_t0,
  input  real vctrl_a,
  input  real vctrl_b,
  input  real vctrl_c0,
  input  real vctrl_tau0,
  input  real vctrl_c1,
  input  real vctrl_tau1,
  input  int  vctrl_strobe,
  output real vreg_t0,
  output real vreg_a,
  output real vreg_b,
  output real vreg_c0,
  output real vreg_tau0,
  output real vreg_c1,
  output real vreg_tau1,
  output real vreg_c2,
  output real vreg_tau2,
  output real vreg_max,
  output int  vreg_strobe
);

  // $realtime stays in the module because a package has no time unit in
  // Icarus, and it is copied first because Verilator rounds it to the time
  // unit inside an expression
  function automatic real now_s();
    real time_ps;
    time_ps = $realtime;
    return time_ps * 1.0e-12;
  endfunction

  real gain, tau;

  initial begin
    gain        = parameter_value("regulator_gain");
    tau         = 1.0 / (2.0 * 3.14159265358979 * parameter_value("regulator_pole_hz"));
    vreg_max    = gain * parameter_value("regulator_vctrl_max_v");
    vreg_t0     = 0.0;
    vreg_a      = 0.0;
    vreg_b      = 0.0;
    vreg_c0     = 0.0;
    vreg_tau0   = 1.0;
    vreg_c1     = 0.0;
    vreg_tau1   = 1.0;
    vreg_c2     = 0.0;
    vreg_tau2   = tau;
    vreg_strobe = 0;
  end

  // a term whose time constant equals the pole is moved off it by a part in 1e6
  function automatic real separate(input real other);
    return (other - tau < 1.0e-6 * tau && tau - other < 1.0e-6 * tau) ? other * (1.0 + 1.0e-6) : other;
  endfunction

  // the pole's response to a ramp and exponentials is again a ramp and exponentials
  always @(vctrl_strobe) begin
    real t, start, tau0, tau1;
    t         = now_s();
    start     = trajectory(t, vreg_t0, vreg_a, vreg_b, vreg_c0, vreg_tau0, vreg_c1, vreg_tau1, vreg_c2, vreg_tau2);
    tau0      = separate(vctrl_tau0);
    tau1      = separate(vctrl_tau1);
    vreg_t0   = t;
    vreg_a    = gain * (trajectory(t, vctrl_t0, vctrl_a, vctrl_b, 0.0, 1.0, 0.0, 1.0, 0.0, 1.0) - vctrl_b * tau);
    vreg_b    = gain * vctrl_b;
    vreg_c0   = gain * vctrl_c0 * $exp(-(t - vctrl_t0) / vctrl_tau0) / (1.0 - tau / tau0);
    vreg_tau0 = tau0;
    vreg_c1   = gain * vctrl_c1 * $exp(-(t - vctrl_t0) / vctrl_tau1) / (1.0 - tau / tau1);
    vreg_tau1 = tau1;
    vreg_c2   = start - vreg_a - vreg_c0 - vreg_c1;
    vreg_tau2 = tau;
    vreg_strobe++;
  end

endmodule
