`timescale 1ps/1fs

module sagtic_logic (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        div,
  input  logic        wide,

  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  input  logic        read,
  output logic [15:0] rdata,

  output logic        en,
  output logic        pfden,
  output logic        pre,
  output logic [1:0]  vsel,
  output logic [2:0]  band,
  output logic [4:0]  icode,
  output logic [1:0]  nsel,
  output logic        rstb,
  output logic        locked,
  output logic        failed
);

  logic       enable, restart, gain_enable;
  logic       band_override, icode_override;
  logic [2:0] band_forced;
  logic [4:0] icode_forced, table_code;
  logic [9:0] position, count_mid, count_low, count_high, last_count;
  logic       wide_sync, detect, lock_found, lock_lost;
  logic       code_start, code_done, code_valid;
  logic [4:0] code_value;
  logic [3:0] state;

  sagtic_registers registers (
    .clk           (refclk),
    .rst_n         (rst_n),
    .addr          (addr),
    .wdata         (wdata),
    .write         (write),
    .read          (read),
    .rdata         (rdata),
    .enable        (enable),
    .restart       (restart),
    .gain_enable   (gain_enable),
    .nsel          (nsel),
    .band_override (band_override),
    .band_forced   (band_forced),
    .icode_override(icode_override),
    .icode_forced  (icode_forced),
    .lookup_band   (band),
    .lookup_code   (table_code),
    .locked        (locked),
    .failed        (failed),
    .state         (state),
    .band          (band),
    .icode         (icode),
    .count_mid     (count_mid),
    .count_low     (count_low),
    .count_high    (count_high),
    .last_count    (last_count)
  );

  sagtic_counter counter (
    .refclk  (refclk),
    .rst_n   (rst_n),
    .div     (div),
    .position(position)
  );

  sagtic_sync wide_sync_stage (
    .clk  (refclk),
    .rst_n(rst_n),
    .d    (wide),
    .q    (wide_sync)
  );

  sagtic_lock_detect lock_detect (
    .clk       (refclk),
    .rst_n     (rst_n),
    .enable    (detect),
    .wide      (wide_sync),
    .position  (position),
    .locked    (lock_found),
    .lost      (lock_lost),
    .last_count(last_count)
  );

  sagtic_pump_code pump_code (
    .clk       (refclk),
    .rst_n     (rst_n),
    .start     (code_start),
    .count_low (count_low),
    .count_mid (count_mid),
    .count_high(count_high),
    .done      (code_done),
    .valid     (code_valid),
    .code      (code_value)
  );

  sagtic_sequencer sequencer (
    .clk           (refclk),
    .rst_n         (rst_n),
    .enable        (enable),
    .restart       (restart),
    .gain_enable   (gain_enable),
    .band_override (band_override),
    .band_forced   (band_forced),
    .icode_override(icode_override),
    .icode_forced  (icode_forced),
    .table_code    (table_code),
    .position      (position),
    .lock_found    (lock_found),
    .lock_lost     (lock_lost),
    .detect        (detect),
    .code_start    (code_start),
    .code_done     (code_done),
    .code_valid    (code_valid),
    .code_value    (code_value),
    .en            (en),
    .pfden         (pfden),
    .pre           (pre),
    .vsel          (vsel),
    .band          (band),
    .icode         (icode),
    .rstb          (rstb),
    .state         (state),
    .count_mid     (count_mid),
    .count_low     (count_low),
    .count_high    (count_high)
  );

  assign locked = state == 4'd10;
  assign failed = state == 4'd11;

endmodule
