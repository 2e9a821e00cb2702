`timescale 1ps/1fs

module sagtic_lock_detect #(
  parameter int WINDOW = 64,
  parameter int QUIET  = 256
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       wide,
  input  logic [9:0] position,
  output logic       locked,
  output logic       lost,
  output logic [9:0] last_count
);

  logic [5:0]        phase;
  logic              primed;
  logic [9:0]        previous;
  logic [8:0]        steady;
  logic [WINDOW-1:0] history;
  logic [6:0]        wide_sum;
  logic              window_done;
  logic [9:0]        count;

  // enable rises at the divider's release edge, and the sample taken two
  // edges later is the synchronised position as of that edge
  assign window_done = enable && phase == 6'd1;
  assign count       = position - previous;

  wire near = count >= 10'd63 && count <= 10'd65;
  wire far  = count <= 10'd61 || count >= 10'd67;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= '0;
      primed     <= 1'b0;
      previous   <= '0;
      steady     <= '0;
      history    <= '0;
      wide_sum   <= '0;
      locked     <= 1'b0;
      lost       <= 1'b0;
      last_count <= '0;
    end else if (!enable) begin
      phase    <= '0;
      primed   <= 1'b0;
      steady   <= '0;
      history  <= '0;
      wide_sum <= '0;
      locked   <= 1'b0;
      lost     <= 1'b0;
    end else begin
      phase <= phase + 1'b1;

      // wide flags in the last WINDOW cycles
      history  <= {history[WINDOW-2:0], wide};
      wide_sum <= wide_sum + 7'(wide) - 7'(history[WINDOW-1]);

      // count windows
      if (window_done) begin
        previous <= position;
        primed   <= 1'b1;
        if (primed) last_count <= count;
      end

      // lock and loss of lock
      if (wide || (window_done && primed && !near))
        steady <= '0;
      else if (steady != 9'(QUIET))
        steady <= steady + 1'b1;

      if (!locked && steady == 9'(QUIET) && primed)
        locked <= 1'b1;

      if (locked && (wide_sum - 7'(history[WINDOW-1]) + 7'(wide) >= 7'd4 || (window_done && primed && far)))
        lost <= 1'b1;
    end

endmodule
