`timescale 1ps/1fs

module sagtic_bench;
  import sagtic_model_pkg::*;

  localparam real PERIOD_PS = 4000.0;

  // logic and bus
  logic        refclk = 1'b0;
  logic        rst_n;
  logic        div, wide;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        write = 1'b0, read = 1'b0;
  logic [15:0] rdata;
  logic        en, pfden, pre, rstb, locked, failed;
  logic [1:0]  vsel, nsel;
  logic [2:0]  band;
  logic [4:0]  icode;

  // model nets
  logic up, dn, ready;
  real  current, vpre_t0, vpre_target, vpre_start, vpre_tau;
  int   current_strobe, vpre_strobe;
  real  vctrl_t0, vctrl_a, vctrl_b, vctrl_c0, vctrl_tau0, vctrl_c1, vctrl_tau1;
  int   vctrl_strobe;
  real  vreg_t0, vreg_a, vreg_b, vreg_c0, vreg_tau0, vreg_c1, vreg_tau1, vreg_c2, vreg_tau2, vreg_max;
  bit   from_now;
  int   vreg_strobe, request, reached;
  int   edges;
  real  hold_hz = 0.0, kick = 0.0;
  int   control_strobe = 0;
  bit   dead = 1'b0;

  always #(PERIOD_PS / 2.0) refclk = !refclk;

  sagtic_logic logic_under_test (
    .refclk(refclk), .rst_n(rst_n), .div(div), .wide(wide),
    .addr(addr), .wdata(wdata), .write(write), .read(read), .rdata(rdata),
    .en(en), .pfden(pfden), .pre(pre), .vsel(vsel), .band(band), .icode(icode),
    .nsel(nsel), .rstb(rstb), .locked(locked), .failed(failed)
  );

  sagtic_bias_model bias (
    .en(en), .vsel(vsel), .ready(ready), .vpre_t0(vpre_t0), .vpre_target(vpre_target),
    .vpre_start(vpre_start), .vpre_tau(vpre_tau), .vpre_strobe(vpre_strobe)
  );

  sagtic_pfd_model pfd (.refclk(refclk), .div(div), .en(pfden), .up(up), .dn(dn), .wide(wide));

  sagtic_pump_model pump (.up(up), .dn(dn), .icode(icode), .current(current), .current_strobe(current_strobe));

  sagtic_filter_model filter (
    .pre(pre), .current(current), .current_strobe(current_strobe),
    .vpre_t0(vpre_t0), .vpre_target(vpre_target), .vpre_start(vpre_start), .vpre_tau(vpre_tau),
    .vpre_strobe(vpre_strobe),
    .vctrl_t0(vctrl_t0), .vctrl_a(vctrl_a), .vctrl_b(vctrl_b), .vctrl_c0(vctrl_c0),
    .vctrl_tau0(vctrl_tau0), .vctrl_c1(vctrl_c1), .vctrl_tau1(vctrl_tau1), .vctrl_strobe(vctrl_strobe)
  );

  sagtic_regulator_model regulator (
    .vctrl_t0(vctrl_t0), .vctrl_a(vctrl_a), .vctrl_b(vctrl_b), .vctrl_c0(vctrl_c0),
    .vctrl_tau0(vctrl_tau0), .vctrl_c1(vctrl_c1), .vctrl_tau1(vctrl_tau1), .vctrl_strobe(vctrl_strobe),
    .vreg_t0(vreg_t0), .vreg_a(vreg_a), .vreg_b(vreg_b), .vreg_c0(vreg_c0), .vreg_tau0(vreg_tau0),
    .vreg_c1(vreg_c1), .vreg_tau1(vreg_tau1), .vreg_c2(vreg_c2), .vreg_tau2(vreg_tau2),
    .vreg_max(vreg_max), .vreg_strobe(vreg_strobe)
  );

  sagtic_ring_model ring (
    .vreg_t0(vreg_t0), .vreg_a(vreg_a), .vreg_b(vreg_b), .vreg_c0(vreg_c0), .vreg_tau0(vreg_tau0),
    .vreg_c1(vreg_c1), .vreg_tau1(vreg_tau1), .vreg_c2(vreg_c2), .vreg_tau2(vreg_tau2),
    .vreg_max(vreg_max), .vreg_strobe(vreg_strobe), .band(band), .hold_hz(hold_hz), .kick(kick),
    .control_strobe(control_strobe), .dead(dead), .edges(edges), .from_now(from_now), .request(request),
    .reached(reached)
  );

  sagtic_divider_model divider (
    .nsel(nsel), .rstb(rstb), .reached(reached), .edges(edges), .from_now(from_now), .request(request), .div(div)
  );

  // checks
  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0.3f us", what, $realtime * 1.0e-6);
    end
  endtask

  // bus
  task automatic bus_write(input logic [3:0] where, input logic [15:0] value);
    @(negedge refclk);
    addr  = where;
    wdata = value;
    write = 1'b1;
    @(negedge refclk);
    write = 1'b0;
  endtask

  task automatic bus_read(input logic [3:0] where, output logic [15:0] value);
    @(negedge refclk);
    addr = where;
    read = 1'b1;
    @(negedge refclk);
    read  = 1'b0;
    value = rdata;
  endtask

  // phase error at the PFD, one line per div edge with the loop closed
  int  trace = 0;
  real first_ref_ps = PERIOD_PS / 2.0;

  always @(posedge div)
    if (pfden && trace != 0) begin
      real now_ps, error_ps;
      now_ps   = $realtime;
      error_ps = now_ps - first_ref_ps;
      error_ps = error_ps - PERIOD_PS * $floor(error_ps / PERIOD_PS + 0.5);
      $fwrite(trace, "%.6e %.6e\n", now_ps * 1.0e-12, error_ps * 1.0e-12);
    end

  // history of the status
  int  wide_count = 0;
  real locked_at = -1.0, unlocked_at = -1.0;
  bit  relocked = 1'b0, released = 1'b0;

  always @(posedge refclk) if (wide) wide_count++;
  always @(posedge locked) begin
    if (locked_at >= 0.0 && unlocked_at >= 0.0) relocked = 1'b1;
    if (locked_at < 0.0) locked_at = $realtime;
  end
  always @(negedge locked) if (locked_at >= 0.0 && unlocked_at < 0.0) unlocked_at = $realtime;
  always @(posedge pfden) released = 1'b1;

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge refclk);
  endtask

  task automatic wait_lock(input int cycles);
    for (int cycle = 0; cycle < cycles && !locked; cycle++) @(posedge refclk);
  endtask

  string       name, trace_path;
  int          divide, cycles, wide_before;
  real         kick_cycles, fref;
  logic [15:0] value;

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case=");
    if (!$value$plusargs("divide=%d", divide)) divide = 12;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 2000;
    if (!$value$plusargs("kick=%f", kick_cycles)) kick_cycles = 0.0;
    if ($value$plusargs("trace=%s", trace_path)) trace = $fopen(trace_path, "w");
    fref = parameter_value("fref");
    dead = $test$plusargs("dead");

    // reset, then the ratio while the bias starts
    rst_n = 1'b0;
    wait_cycles(4);
    @(negedge refclk) rst_n = 1'b1;
    if (divide != 12)
      bus_write(4'h1, divide == 10 ? 16'h0 : divide == 14 ? 16'h2 : 16'h1);
    if ($test$plusargs("table"))
      bus_write(4'h0, 16'h1);

    // the kick lands after the divider has taken its first target, so it moves the first div edge. A refused
    // band never releases the loop, so the wait for the release is bounded.
    if (kick_cycles != 0.0) begin
      fork
        @(posedge pfden);
        wait_cycles(cycles);
      join_any
      disable fork;
      if (pfden) begin
        #1000;
        kick = kick_cycles;
        control_strobe++;
        #1;
        kick = 0.0;
      end
    end

    if (name == "cold" || name == "curved" || name == "margin" || name == "neighbour" || name == "flat" || name == "steep" ||
        name == "lead" || name == "lag" || name == "table") begin
      wait_cycles(cycles);
      check(locked === 1'b1, "locked at the end");
      check(unlocked_at < 0.0, "no loss of lock");
      check(failed === 1'b0, "no failure flag");
    end else if (name == "change") begin
      wait_lock(cycles);
      check(locked === 1'b1, "first lock at N = 12");
      wait_cycles(100);
      bus_write(4'h1, 16'h0);
      wait_cycles(4);
      check(locked === 1'b0 && pre === 1'b1, "preset again after the new ratio");
      wait_cycles(cycles);
      check(locked === 1'b1 && nsel == 2'b00, "locked again at N = 10");
      check(failed === 1'b0, "no failure flag");
    end else if (name == "hold") begin
      wait_lock(cycles);
      check(locked === 1'b1, "lock before the ring is held fast");
      wait_cycles(100);
      wide_before = wide_count;
      hold_hz = 1.03 * divide * fref;
      control_strobe++;
      wait_cycles(400);
      check(wide_count > wide_before, "wide flags with the ring held 3% fast");
      check(locked === 1'b0, "lock lost with the ring held 3% fast");
      wait_cycles(cycles);
      check(!relocked, "no lock again with the ring held fast");
      check(failed === 1'b1, "failure flag with the ring held fast");
    end else if (name == "dead" || name == "slow" || name == "fast" || name == "ceiling" || name == "floor") begin
      wait_cycles(cycles);
      check(locked_at < 0.0, "never locked");
      check(failed === 1'b1, "failure flag");
      check(pfden === 1'b0, "loop held open");
      if (name == "ceiling" || name == "floor") check(!released, "band refused before the loop is released");
    end else
      $fatal(1, "unknown case %s", name);

    bus_read(4'h8, value);
    $display("count_mid = %0d", value);
    bus_read(4'h9, value);
    $display("count_low = %0d", value);
    bus_read(4'ha, value);
    $display("count_high = %0d", value);
    bus_read(4'h5, value);
    check(value[2:0] == band && value[12:8] == icode, "result register");
    bus_read(4'h4, value);
    check(value[0] == locked && value[1] == failed, "status register");
    $display("band = %0d", band);
    $display("icode = %0d", icode);
    $display("locked_at_us = %0.4f", locked_at < 0.0 ? -1.0 : locked_at * 1.0e-6);
    $display("wide_flags = %0d", wide_count);
    $display("failures = %0d", failures);
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule
