`timescale 1ns/1ps

// Control and status registers of the lane on the word clock. The short and long
// FFE presets are writable registers whose reset values are the stored presets,
// so the lane comes up with them before any write. The active preset (short,
// long or the fixed FFE-off setting) is selected here and handed to the segment
// map as four counts. The read mux is combinational from the address, but settled
// and sum_ok reach STATUS through a register, so they read a word clock late.
module tx_regs (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [3:0]  addr,
  input  logic [31:0] wdata,
  input  logic        write,
  output logic [31:0] rdata,

  output logic        enable,
  output logic [2:0]  pattern,
  output logic        recal,
  output logic [4:0]  pre,
  output logic [4:0]  main,
  output logic [4:0]  post,
  output logic [4:0]  cancel,
  output logic [8:0]  pu_override,
  output logic        pu_override_en,
  output logic [8:0]  pd_override,
  output logic        pd_override_en,

  input  logic        cal_busy,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [8:0]  pu_code,
  input  logic [8:0]  pd_code,
  input  logic [2:0]  seq_state,
  input  logic        seq_fail,
  input  logic        sum_ok,
  input  logic        settled
);

  `include "tx_presets.svh"

  // Register addresses
  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_SHORT   = 4'h1;
  localparam logic [3:0] ADDR_LONG    = 4'h2;
  localparam logic [3:0] ADDR_TRIM    = 4'h3;
  localparam logic [3:0] ADDR_STATUS  = 4'h4;
  localparam logic [3:0] ADDR_CODES   = 4'h5;

  // Preset select
  localparam logic [1:0] PRESET_SHORT = 2'd0;
  localparam logic [1:0] PRESET_LONG  = 2'd1;

  // FFE off: 17 segments on +main and 7 on -main
  localparam logic [4:0] OFF_MAIN   = 5'd10;
  localparam logic [4:0] OFF_CANCEL = 5'd7;

  logic [1:0]  preset_sel;
  logic [19:0] short_preset;
  logic [19:0] long_preset;
  logic [19:0] active;

  logic [31:0] short_word;
  logic [31:0] long_word;

  function automatic logic [19:0] preset_fields(input logic [31:0] value);
    return {value[28:24], value[20:16], value[12:8], value[4:0]};
  endfunction

  // Writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b0;
      pattern        <= 3'd0;
      preset_sel     <= PRESET_SHORT;
      recal          <= 1'b0;
      short_preset   <= {SHORT_CANCEL, SHORT_POST, SHORT_MAIN, SHORT_PRE};
      long_preset    <= {LONG_CANCEL, LONG_POST, LONG_MAIN, LONG_PRE};
      pu_override    <= '0;
      pu_override_en <= 1'b0;
      pd_override    <= '0;
      pd_override_en <= 1'b0;
    end else begin
      recal <= 1'b0;
      if (write) begin
        case (addr)
          ADDR_CONTROL: begin
            enable     <= wdata[0];
            pattern    <= wdata[3:1];
            preset_sel <= wdata[5:4];
            recal      <= wdata[8];
          end
          ADDR_SHORT: short_preset <= preset_fields(wdata);
          ADDR_LONG:  long_preset  <= preset_fields(wdata);
          ADDR_TRIM: begin
            pu_override    <= wdata[8:0];
            pu_override_en <= wdata[9];
            pd_override    <= wdata[24:16];
            pd_override_en <= wdata[25];
          end
          default: ;
        endcase
      end
    end
  end

  // Active preset
  always_comb begin
    case (preset_sel)
      PRESET_SHORT: active = short_preset;
      PRESET_LONG:  active = long_preset;
      default:      active = {OFF_CANCEL, 5'd0, OFF_MAIN, 5'd0};
    endcase
  end

  assign {cancel, post, main, pre} = active;

  // Status flags of the segment map, registered for the read port: their paths from the
  // preset registers through the map's sums are too long for the port's output budget
  logic settled_q, sum_ok_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settled_q <= 1'b1;
      sum_ok_q  <= 1'b1;
    end else begin
      settled_q <= settled;
      sum_ok_q  <= sum_ok;
    end
  end

  // Reads
  assign short_word = {3'b0, short_preset[19:15], 3'b0, short_preset[14:10],
                       3'b0, short_preset[9:5], 3'b0, short_preset[4:0]};
  assign long_word  = {3'b0, long_preset[19:15], 3'b0, long_preset[14:10],
                       3'b0, long_preset[9:5], 3'b0, long_preset[4:0]};

  always_comb begin
    case (addr)
      ADDR_CONTROL: rdata = {26'b0, preset_sel, pattern, enable};
      ADDR_SHORT:   rdata = short_word;
      ADDR_LONG:    rdata = long_word;
      ADDR_TRIM:    rdata = {6'b0, pd_override_en, pd_override, 6'b0, pu_override_en, pu_override};
      ADDR_STATUS:  rdata = {21'b0, settled_q, sum_ok_q, seq_fail, seq_state, 2'b0, cal_busy, cal_fail, cal_done};
      ADDR_CODES:   rdata = {7'b0, pd_code, 7'b0, pu_code};
      default:      rdata = '0;
    endcase
  end

endmodule
