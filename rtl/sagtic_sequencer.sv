`timescale 1ps/1fs

module sagtic_sequencer #(
  parameter int BIAS_WAIT   = 72,
  parameter int PRESET_WAIT = 100,
  parameter int SEARCH_LEAD = 4,
  parameter int COARSE_GATE = 16,
  parameter int SEARCH_GATE = 64,
  parameter int LOW_LEAD    = 80,
  parameter int HIGH_LEAD   = 64,
  parameter int MID_LEAD    = 64,
  parameter int GAIN_GATE   = 128,
  parameter int MID_WAIT    = 64,
  parameter int TIMEOUT     = 2000
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       restart,
  input  logic       gain_enable,
  input  logic       band_override,
  input  logic [2:0] band_forced,
  input  logic       icode_override,
  input  logic [4:0] icode_forced,
  input  logic [4:0] table_code,

  input  logic [9:0] position,
  input  logic       lock_found,
  input  logic       lock_lost,
  output logic       detect,

  output logic       code_start,
  input  logic       code_done,
  input  logic       code_valid,
  input  logic [4:0] code_value,

  output logic       en,
  output logic       pfden,
  output logic       pre,
  output logic [1:0] vsel,
  output logic [2:0] band,
  output logic [4:0] icode,
  output logic       rstb,

  output logic [3:0] state,
  output logic [9:0] count_mid,
  output logic [9:0] count_low,
  output logic [9:0] count_high
);

  typedef enum logic [3:0] {
    OFF       = 4'd0,
    BIAS      = 4'd1,
    PRESET    = 4'd2,
    SEARCH    = 4'd3,
    CHOOSE    = 4'd4,
    GAIN_LOW  = 4'd5,
    GAIN_HIGH = 4'd6,
    CODE      = 4'd7,
    SETTLE    = 4'd8,
    ACQUIRE   = 4'd9,
    LOCKED    = 4'd10,
    FAILED    = 4'd11,
    REFUSED   = 4'd12,
    GAIN_MID  = 4'd13
  } state_t;

  localparam logic [1:0] VSEL_MID  = 2'b00;
  localparam logic [1:0] VSEL_HIGH = 2'b01;
  localparam logic [1:0] VSEL_LOW  = 2'b10;

  state_t      current;
  logic [11:0] tick;
  logic [11:0] timer;
  logic [1:0]  step;
  logic [2:0]  base;
  logic [9:0]  start_position;
  logic [9:0]  lower_count, upper_count;
  logic        upper_valid;
  logic        faster_known;
  logic        neighbour_tried;
  logic        mid_known;
  logic        code_pending;

  assign state  = current;
  assign detect = current == ACQUIRE || current == LOCKED;

  // gate timing of the counting states
  logic [11:0] lead, gate;
  wire         coarse = step < 2'd2;

  always_comb begin
    lead = 12'(SEARCH_LEAD);
    gate = 12'(SEARCH_GATE);
    if (current == SEARCH && coarse) begin
      gate = 12'(COARSE_GATE);
    end else if (current == GAIN_LOW) begin
      lead = 12'(LOW_LEAD);
      gate = 12'(GAIN_GATE);
    end else if (current == GAIN_HIGH) begin
      lead = 12'(HIGH_LEAD);
      gate = 12'(GAIN_GATE);
    end else if (current == GAIN_MID) begin
      lead = 12'(MID_LEAD);
    end
  end

  wire counting     = current == SEARCH || current == GAIN_LOW || current == GAIN_HIGH || current == GAIN_MID;
  wire gate_start   = counting && tick == lead;
  wire gate_stop    = counting && tick == lead + gate;
  wire count_ready  = counting && tick == lead + gate + 12'd2;
  wire [9:0] count  = position - start_position;

  // search bookkeeping. A coarse count reads up to one edge low, so a coarse step takes a count of COARSE_GATE as too
  // fast. Over COARSE_GATE would move its boundary 6% above the target, a third of a band step
  wire       too_fast   = coarse ? count >= 10'(COARSE_GATE) : count > 10'd64;
  wire [2:0] trial_bit  = 3'b100 >> step;
  wire [9:0] lower_away = lower_count > 10'd64 ? lower_count - 10'd64 : 10'd64 - lower_count;
  wire [9:0] upper_away = upper_count > 10'd64 ? upper_count - 10'd64 : 10'd64 - upper_count;
  wire       take_upper = upper_valid && upper_away < lower_away;

  // a gain count over the gate means the band runs faster than the target at that level. it must be at vpre + 0.07 V,
  // or the lock point lies at or above the top of the ladder, next to the regulator's ceiling, and must not be at
  // vpre - 0.07 V, or it lies under the bottom, where the gain is an extrapolation. a band refused at the bottom goes
  // straight to REFUSED, since its slower neighbour would fall short of the target at vpre + 0.07 V
  wire over_gate = count > 10'(GAIN_GATE);

  // the loop is released from the preset level whose count of the kept band lay nearest its target, 64 at mid and
  // the gain gate at low and high, so that it starts nearer its lock point. at ss and N = 14 the band kept counts 55
  // of 64 at mid and 138 of 128 at high, so from the mid level the ring ran 14% slow and the phase error decayed
  // through the filter zero's 125 ns tail for about 1 us
  wire [10:0] mid_away  = 11'(count_mid > 10'd64 ? count_mid - 10'd64 : 10'd64 - count_mid) << 1;
  wire [10:0] high_away = 11'(count_high > 10'(GAIN_GATE) ? count_high - 10'(GAIN_GATE) : 10'(GAIN_GATE) - count_high);
  wire [10:0] low_away  = 11'(count > 10'(GAIN_GATE) ? count - 10'(GAIN_GATE) : 10'(GAIN_GATE) - count);
  wire [1:0]  release_vsel = high_away < mid_away && high_away <= low_away ? VSEL_HIGH
                           : low_away < mid_away ? VSEL_LOW : VSEL_MID;

  wire reentry   = (restart || (current == LOCKED && lock_lost)) && current != OFF && current != BIAS;
  wire timed_out = timer == 12'(TIMEOUT - 1) && current != LOCKED && current != FAILED && current != OFF;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current        <= OFF;
      tick           <= '0;
      timer          <= '0;
      step           <= '0;
      base           <= '0;
      start_position <= '0;
      lower_count    <= '0;
      upper_count    <= '0;
      upper_valid    <= 1'b0;
      faster_known   <= 1'b0;
      neighbour_tried <= 1'b0;
      mid_known      <= 1'b0;
      code_pending   <= 1'b0;
      code_start     <= 1'b0;
      count_mid      <= '0;
      count_low      <= '0;
      count_high     <= '0;
      en             <= 1'b0;
      pfden          <= 1'b0;
      pre            <= 1'b0;
      vsel           <= VSEL_MID;
      band           <= '0;
      icode          <= '0;
      rstb           <= 1'b0;
    end else begin
      tick       <= tick + 1'b1;
      code_start <= 1'b0;
      if (current != LOCKED && current != FAILED && current != OFF)
        timer <= timer + 1'b1;

      // gate edges
      if (gate_start) rstb <= 1'b1;
      if (gate_stop) rstb <= 1'b0;
      if (counting && tick == lead + 12'd2) start_position <= position;

      if (!enable) begin
        current <= OFF;
        en      <= 1'b0;
        pfden   <= 1'b0;
        pre     <= 1'b0;
        vsel    <= VSEL_MID;
        rstb    <= 1'b0;
        timer   <= '0;
        code_pending <= 1'b0;
      end else if (reentry) begin
        current      <= PRESET;
        code_pending <= 1'b0;
        tick    <= '0;
        timer   <= '0;
        pfden   <= 1'b0;
        pre     <= 1'b1;
        vsel    <= VSEL_MID;
        rstb    <= 1'b0;
      end else if (timed_out) begin
        current      <= FAILED;
        code_pending <= 1'b0;
        pfden   <= 1'b0;
        pre     <= 1'b1;
        vsel    <= VSEL_MID;
        rstb    <= 1'b0;
      end else
        case (current)
          OFF: begin
            current <= BIAS;
            tick    <= '0;
            timer   <= '0;
            en      <= 1'b1;
          end

          BIAS:
            if (tick == 12'(BIAS_WAIT - 1)) begin
              current <= PRESET;
              tick    <= '0;
              pre     <= 1'b1;
              vsel    <= VSEL_MID;
            end

          PRESET:
            if (tick == 12'(PRESET_WAIT - 1)) begin
              current     <= SEARCH;
              tick        <= '0;
              upper_valid <= 1'b0;
              // a forced band is never replaced by its neighbour
              neighbour_tried <= band_override;
              if (band_override) begin
                base <= band_forced;
                band <= band_forced;
                step <= 2'd3;
              end else begin
                base <= 3'd0;
                band <= 3'd4;
                step <= 2'd0;
              end
            end

          // binary steps MSB first, the first two on coarse counts. The band of the third step always belongs to the
          // final pair, so it is counted in full, and the other band of the pair is counted in full after it
          SEARCH:
            if (count_ready) begin
              tick <= '0;
              if (coarse) begin
                step <= step + 1'b1;
                if (too_fast) base <= band;
                band <= (too_fast ? band : base) | (trial_bit >> 1);
              end else if (step == 2'd2) begin
                step <= 2'd3;
                if (too_fast) begin
                  base        <= band;
                  lower_count <= count;
                  if (band == 3'd7) current <= CHOOSE;
                  else band <= band + 1'b1;
                end else begin
                  upper_count <= count;
                  upper_valid <= 1'b1;
                  band        <= base;
                end
              end else begin
                if (band == base)
                  lower_count <= count;
                else begin
                  upper_count <= count;
                  upper_valid <= 1'b1;
                end
                current <= CHOOSE;
              end
            end

          // the slower neighbour wins only when its count is strictly nearer 64
          CHOOSE: begin
            band         <= take_upper ? base + 1'b1 : base;
            count_mid    <= take_upper ? upper_count : lower_count;
            faster_known <= take_upper;
            mid_known    <= 1'b1;
            current      <= GAIN_HIGH;
            tick         <= '0;
            vsel         <= VSEL_HIGH;
          end

          // the high count decides whether the band is kept, so it comes first and is taken with the table too.
          // A refused band costs one gate before its faster neighbour is counted, and that neighbour gets a mid count
          // of its own unless the search already took one
          GAIN_HIGH:
            if (count_ready) begin
              count_high <= count;
              tick       <= '0;
              if (over_gate && !mid_known) begin
                current <= GAIN_MID;
                vsel    <= VSEL_MID;
              end else if (over_gate && gain_enable && !icode_override) begin
                current <= GAIN_LOW;
                vsel    <= VSEL_LOW;
              end else if (over_gate) begin
                current <= CODE;
                vsel    <= VSEL_MID;
              end else if (!neighbour_tried && band != 3'd0) begin
                band            <= band - 1'b1;
                neighbour_tried <= 1'b1;
                mid_known       <= faster_known;
                if (faster_known) count_mid <= lower_count;
              end else begin
                current <= REFUSED;
                vsel    <= VSEL_MID;
              end
            end

          GAIN_MID:
            if (count_ready) begin
              count_mid <= count;
              mid_known <= 1'b1;
              tick      <= '0;
              if (gain_enable && !icode_override) begin
                current <= GAIN_LOW;
                vsel    <= VSEL_LOW;
              end else begin
                current <= CODE;
              end
            end

          GAIN_LOW:
            if (count_ready) begin
              count_low <= count;
              tick      <= '0;
              if (over_gate) begin
                current <= REFUSED;
                vsel    <= VSEL_MID;
              end else begin
                current <= CODE;
                vsel    <= release_vsel;
              end
            end

          CODE:
            if (icode_override) begin
              icode   <= icode_forced;
              current <= SETTLE;
              tick    <= '0;
            end else if (!gain_enable) begin
              icode   <= table_code;
              current <= SETTLE;
              tick    <= '0;
            end else if (!code_pending) begin
              code_start   <= 1'b1;
              code_pending <= 1'b1;
            end else if (code_done) begin
              icode        <= code_valid ? code_value : table_code;
              code_pending <= 1'b0;
              current      <= SETTLE;
              tick         <= '0;
            end

          SETTLE:
            if (tick == 12'(MID_WAIT - 1)) begin
              current <= ACQUIRE;
              tick    <= '0;
              pre     <= 1'b0;
              pfden   <= 1'b1;
              rstb    <= 1'b1;
            end

          ACQUIRE:
            if (lock_found) current <= LOCKED;

          // with no band to serve the loop stays open in REFUSED, and the time-out raises the failure flag
          default: ;
        endcase
    end

endmodule
