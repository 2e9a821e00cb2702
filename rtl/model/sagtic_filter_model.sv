`timescale 1ps/1fs

module sagtic_filter_model
  import sagtic_model_pkg::*;
(
  input  logic pre,
  input  real  current,
  input  int   current_strobe,
  input  real  vpre_t0,
  input  real  vpre_target,
  input  real  vpre_start,
  input  real  vpre_tau,
  input  int   vpre_strobe,
  output real  vctrl_t0,
  output real  vctrl_a,
  output real  vctrl_b,
  output real  vctrl_c0,
  output real  vctrl_tau0,
  output real  vctrl_c1,
  output real  vctrl_tau1,
  output int   vctrl_strobe
);

  // $realtime stays in the module because a package has no time unit in
  // Icarus, and it is copied first because Verilator rounds it to the time
  // unit inside an expression
  function automatic real now_s();
    real time_ps;
    time_ps = $realtime;
    return time_ps * 1.0e-12;
  endfunction

  real r1, c1, c2, total, tau, vdd;
  real last, vctrl, vzero, drive;
  bit  preset;

  // the pump runs out of headroom this close to either rail
  localparam real HEADROOM = 0.1;

  initial begin
    r1           = parameter_value("r1");
    c1           = parameter_value("c1");
    c2           = parameter_value("c2");
    vdd          = parameter_value("vdd");
    total        = c1 + c2;
    tau          = r1 * c1 * c2 / total;
    last         = 0.0;
    vctrl        = 0.0;
    vzero        = 0.0;
    drive        = 0.0;
    preset       = 1'b0;
    vctrl_t0     = 0.0;
    vctrl_a      = 0.0;
    vctrl_b      = 0.0;
    vctrl_c0     = 0.0;
    vctrl_tau0   = 1.0;
    vctrl_c1     = 0.0;
    vctrl_tau1   = tau;
    vctrl_strobe = 0;
  end

  function automatic real vpre_now(input real t);
    return vpre_target + (vpre_start - vpre_target) * $exp(-(t - vpre_t0) / vpre_tau);
  endfunction

  // exact advance under a constant current, split into the charge on C1 + C2
  // and the difference across R1
  task automatic advance(input real t);
    real mean, split, settled;
    if (preset) begin
      vctrl = vpre_now(t);
      vzero = vctrl;
    end else begin
      mean    = (c1 * vzero + c2 * vctrl) / total + drive * (t - last) / total;
      settled = drive * r1 * c1 / total;
      split   = settled + (vctrl - vzero - settled) * $exp(-(t - last) / tau);
      vctrl   = mean + c1 / total * split;
      vzero   = mean - c2 / total * split;
    end
    last = t;
  endtask

  task automatic publish();
    real settled;
    vctrl_t0 = last;
    if (preset) begin
      vctrl_a    = vpre_target;
      vctrl_b    = 0.0;
      vctrl_c0   = vctrl - vpre_target;
      vctrl_tau0 = vpre_tau;
      vctrl_c1   = 0.0;
    end else begin
      settled    = drive * r1 * c1 / total;
      vctrl_a    = (c1 * vzero + c2 * vctrl) / total + c1 / total * settled;
      vctrl_b    = drive / total;
      vctrl_c0   = 0.0;
      vctrl_tau0 = vpre_tau;
      vctrl_c1   = c1 / total * (vctrl - vzero - settled);
    end
    vctrl_tau1   = tau;
    vctrl_strobe++;
  endtask

  task automatic update();
    advance(now_s());
    preset = pre === 1'b1;
    drive  = preset ? 0.0 : current;
    if (drive > 0.0 && vctrl > vdd - HEADROOM) drive = 0.0;
    if (drive < 0.0 && vctrl < HEADROOM) drive = 0.0;
    publish();
  endtask

  always @(current_strobe) update();
  always @(vpre_strobe) update();
  always @(pre) update();

endmodule
