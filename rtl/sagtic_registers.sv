`timescale 1ps/1fs

module sagtic_registers
  import sagtic_table_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  // bus
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  input  logic        read,
  output logic [15:0] rdata,

  // control
  output logic        enable,
  output logic        restart,
  output logic        gain_enable,
  output logic [1:0]  nsel,
  output logic        band_override,
  output logic [2:0]  band_forced,
  output logic        icode_override,
  output logic [4:0]  icode_forced,

  // table lookup for the sequencer
  input  logic [2:0]  lookup_band,
  output logic [4:0]  lookup_code,

  // status
  input  logic        locked,
  input  logic        failed,
  input  logic [3:0]  state,
  input  logic [2:0]  band,
  input  logic [4:0]  icode,
  input  logic [9:0]  count_mid,
  input  logic [9:0]  count_low,
  input  logic [9:0]  count_high,
  input  logic [9:0]  last_count
);

  localparam logic [3:0] CONTROL        = 4'h0;
  localparam logic [3:0] DIVIDE         = 4'h1;
  localparam logic [3:0] BAND_OVERRIDE  = 4'h2;
  localparam logic [3:0] ICODE_OVERRIDE = 4'h3;
  localparam logic [3:0] STATUS         = 4'h4;
  localparam logic [3:0] RESULT         = 4'h5;
  localparam logic [3:0] TABLE_INDEX    = 4'h6;
  localparam logic [3:0] TABLE_DATA     = 4'h7;
  localparam logic [3:0] COUNT_MID      = 4'h8;
  localparam logic [3:0] COUNT_LOW      = 4'h9;
  localparam logic [3:0] COUNT_HIGH     = 4'ha;
  localparam logic [3:0] LAST_COUNT     = 4'hb;

  logic [4:0] table_index;
  logic [4:0] codes [TABLE_ENTRIES];

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable         <= 1'b1;
      restart        <= 1'b0;
      gain_enable    <= 1'b1;
      nsel           <= 2'b01;
      band_override  <= 1'b0;
      band_forced    <= '0;
      icode_override <= 1'b0;
      icode_forced   <= '0;
      table_index    <= '0;
      for (int entry = 0; entry < TABLE_ENTRIES; entry++)
        codes[entry] <= table_reset(5'(entry));
    end else begin
      restart <= 1'b0;
      if (write)
        case (addr)
          CONTROL: begin
            enable      <= wdata[0];
            restart     <= wdata[1];
            gain_enable <= wdata[2];
          end
          DIVIDE: begin
            // a new ratio recalibrates, and 11 is not a ratio
            if (wdata[1:0] != 2'b11) begin
              nsel    <= wdata[1:0];
              restart <= wdata[1:0] != nsel;
            end
          end
          BAND_OVERRIDE: begin
            band_forced   <= wdata[2:0];
            band_override <= wdata[8];
          end
          ICODE_OVERRIDE: begin
            icode_forced   <= wdata[4:0];
            icode_override <= wdata[8];
          end
          TABLE_INDEX: table_index <= wdata[4:0] < 5'(TABLE_ENTRIES) ? wdata[4:0] : table_index;
          TABLE_DATA:  codes[table_index] <= wdata[4:0];
          default: ;
        endcase
    end

  // reads
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else if (read)
      case (addr)
        CONTROL:        rdata <= {13'd0, gain_enable, 1'b0, enable};
        DIVIDE:         rdata <= {14'd0, nsel};
        BAND_OVERRIDE:  rdata <= {7'd0, band_override, 5'd0, band_forced};
        ICODE_OVERRIDE: rdata <= {7'd0, icode_override, 3'd0, icode_forced};
        STATUS:         rdata <= {8'd0, state, 2'd0, failed, locked};
        RESULT:         rdata <= {3'd0, icode, 5'd0, band};
        TABLE_INDEX:    rdata <= {11'd0, table_index};
        TABLE_DATA:     rdata <= {11'd0, codes[table_index]};
        COUNT_MID:      rdata <= {6'd0, count_mid};
        COUNT_LOW:      rdata <= {6'd0, count_low};
        COUNT_HIGH:     rdata <= {6'd0, count_high};
        LAST_COUNT:     rdata <= {6'd0, last_count};
        default:        rdata <= '0;
      endcase

  assign lookup_code = codes[{nsel == 2'b11 ? 2'b00 : nsel, lookup_band}];

endmodule
