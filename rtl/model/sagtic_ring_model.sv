`timescale 1ps/1fs

module sagtic_ring_model
  import sagtic_model_pkg::*;
(
  input  real        vreg_t0,
  input  real        vreg_a,
  input  real        vreg_b,
  input  real        vreg_c0,
  input  real        vreg_tau0,
  input  real        vreg_c1,
  input  real        vreg_tau1,
  input  real        vreg_c2,
  input  real        vreg_tau2,
  input  real        vreg_max,
  input  int         vreg_strobe,
  input  logic [2:0] band,
  input  real        hold_hz,
  input  real        kick,
  input  int         control_strobe,
  input  bit         dead,
  input  int         edges,
  input  bit         from_now,
  input  int         request,
  output int         reached
);

  // $realtime stays in the module because a package has no time unit in
  // Icarus, and it is copied first because Verilator rounds it to the time
  // unit inside an expression
  function automatic real now_s();
    real time_ps;
    time_ps = $realtime;
    return time_ps * 1.0e-12;
  endfunction

  localparam real STEP      = 1.0e-9;
  localparam real TOLERANCE = 10.0e-15;
  localparam real NODE      = 0.3872983346207417;
  localparam real LOW_V     = 0.28;
  localparam real HIGH_V    = 0.46;
  localparam real CENTRE_V  = 0.37;

  real coefficient [8][3];
  real gain;
  real t0, a, b, c0, tau0, c1, tau1, c2, tau2, ceiling, held;
  real phase, last, target;
  bit  armed;
  logic [2:0] active;
  int  changed;

  initial begin
    for (int index = 0; index < 8; index++)
      for (int term = 0; term < 3; term++)
        coefficient[index][term] = parameter_value($sformatf("ring_b%0d_c%0d", index, term));
    gain       = parameter_value("regulator_gain");
    t0         = 0.0;
    a          = 0.0;
    b          = 0.0;
    c0         = 0.0;
    tau0       = 1.0;
    c1         = 0.0;
    tau1       = 1.0;
    c2         = 0.0;
    tau2       = 1.0;
    ceiling    = 1.0;
    held       = 0.0;
    phase      = 0.0;
    last       = 0.0;
    target     = 0.0;
    armed      = 1'b0;
    active     = 3'd0;
    changed    = 0;
    reached    = 0;
  end

  function real curve(input real v);
    real offset;
    offset = v - CENTRE_V;
    return coefficient[active][0] + coefficient[active][1] * offset + coefficient[active][2] * offset * offset;
  endfunction

  // the fit holds over the window only, so the frequency is held at its ends,
  // and a railed loop cannot pull the ring past what the fit covers
  function real frequency(input real t);
    real v;
    if (held > 0.0) return held;
    v = trajectory(t, t0, a, b, c0, tau0, c1, tau1, c2, tau2);
    if (v > ceiling) v = ceiling;
    v = v / gain;
    if (v < LOW_V) v = LOW_V;
    if (v > HIGH_V) v = HIGH_V;
    return curve(v) > 1.0e6 ? curve(v) : 1.0e6;
  endfunction

  // three-point gauss-legendre over steps of at most STEP
  task advance(input real t);
    int  steps;
    real width, start;
    steps = int'($ceil((t - last) / STEP));
    if (steps < 1) steps = 1;
    width = (t - last) / steps;
    for (int index = 0; index < steps; index++) begin
      start = last + index * width;
      phase += width * (5.0 * frequency(start + width * 0.5 * (1.0 - NODE))
                        + 8.0 * frequency(start + width * 0.5)
                        + 5.0 * frequency(start + width * 0.5 * (1.0 + NODE))) / 18.0;
    end
    last = t;
  endtask

  // edge search
  // every input change advances the phase and then cuts this wait short, so
  // the next guess starts from the new trajectory. A long delay can end up to
  // about half a picosecond early in Verilator, and the next Newton step
  // absorbs that.
  always begin
    real wait_s;
    wait (armed && !dead);
    wait_s = (target - phase) / frequency(last);
    // the frequency half way to the edge makes the first guess land close
    if (wait_s > 0.0) wait_s = (target - phase) / frequency(last + 0.5 * wait_s);
    if (wait_s < 0.0) wait_s = 0.0;
    fork
      #(wait_s * 1.0e12);
      @(changed);
    join_any
    disable fork;
    if (armed && !dead) begin
      advance(now_s());
      if ((target - phase) / frequency(last) < TOLERANCE) begin
        armed   = 1'b0;
        reached++;
      end
    end
  end

  // edges counted from the last rising edge at or before now, or from the last target
  always @(request) begin
    advance(now_s());
    if (edges <= 0)
      armed = 1'b0;
    else begin
      target = (from_now ? $floor(phase) : target) + edges;
      armed  = 1'b1;
    end
    changed++;
  end

  always @(vreg_strobe) begin
    advance(now_s());
    t0      = vreg_t0;
    a       = vreg_a;
    b       = vreg_b;
    c0      = vreg_c0;
    tau0    = vreg_tau0;
    c1      = vreg_c1;
    tau1    = vreg_tau1;
    c2      = vreg_c2;
    tau2    = vreg_tau2;
    ceiling = vreg_max;
    changed++;
  end

  always @(band) begin
    advance(now_s());
    active = band;
    changed++;
  end

  always @(control_strobe) begin
    advance(now_s());
    held  = hold_hz;
    phase += kick;
    changed++;
  end

  always @(dead) begin
    advance(now_s());
    changed++;
  end

endmodule
