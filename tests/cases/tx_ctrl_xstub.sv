`timescale 1ns/1ps

// Reset test probe: the ports of tx_ctrl with every output tied low except pd_trim (9 bits), left undriven
module tx_ctrl (
  input  logic         clk_word,
  input  logic         clk_half,
  input  logic         rst_n,
  input  logic [3:0]   reg_addr,
  input  logic [31:0]  reg_wdata,
  input  logic         reg_write,
  output logic [31:0]  reg_rdata,
  input  logic [31:0]  tx_word,
  output logic [15:0]  d16,
  output logic [143:0] sel,
  output logic [143:0] sel_b,
  output logic         drv_en,
  output logic [8:0]   pu_trim,
  output wire  [8:0]   pd_trim,
  output logic         cmp_clk,
  input  logic         cmp_valid,
  input  logic         cmp_q,
  output logic         rep_pu_en,
  output logic         rep_pd_en,
  output logic         zq_en,
  output logic         tap_sel,
  output logic         cal_busy,
  output logic         cal_done,
  output logic         cal_fail,
  output logic [2:0]   seq_state
);

  assign reg_rdata = '0;
  assign d16 = '0;
  assign sel = '0;
  assign sel_b = '1;
  assign drv_en = 1'b0;
  assign pu_trim = '0;
  assign {cmp_clk, rep_pu_en, rep_pd_en, zq_en, tap_sel} = '0;
  assign {cal_busy, cal_done, cal_fail} = '0;
  assign seq_state = '0;

endmodule
