`timescale 1ns/1ps

// Top of the lane logic. Everything runs on the word clock except tx_ser32, which
// runs on the half-word clock and sends the word that tx_prbs loads on the word-clock
// edge, a pattern word or the user word from tx_word. The trim buses are shared
// by the replica and both legs, so they carry the calibration codes while a
// calibration runs and the override value, where one is enabled, at all other times.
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
  output logic [8:0]   pd_trim,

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

  logic [1:0]  reset_sync;
  logic        word_rst_n;

  logic        enable;
  logic [2:0]  pattern;
  logic        recal;
  logic [4:0]  pre, main, post, cancel;
  logic [8:0]  pu_override, pd_override;
  logic        pu_override_en, pd_override_en;

  logic        cal_start, cal_run;
  logic [8:0]  pu_code, pd_code;
  logic        map_en, data_en, seq_fail;
  logic        sum_ok, settled;
  logic [31:0] word;

  // Reset release on the word clock
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign word_rst_n = reset_sync[1];

  tx_regs regs (
    .clk            (clk_word),
    .rst_n          (word_rst_n),
    .addr           (reg_addr),
    .wdata          (reg_wdata),
    .write          (reg_write),
    .rdata          (reg_rdata),
    .enable         (enable),
    .pattern        (pattern),
    .recal          (recal),
    .pre            (pre),
    .main           (main),
    .post           (post),
    .cancel         (cancel),
    .pu_override    (pu_override),
    .pu_override_en (pu_override_en),
    .pd_override    (pd_override),
    .pd_override_en (pd_override_en),
    .cal_busy       (cal_busy),
    .cal_done       (cal_done),
    .cal_fail       (cal_fail),
    .pu_code        (pu_code),
    .pd_code        (pd_code),
    .seq_state      (seq_state),
    .seq_fail       (seq_fail),
    .sum_ok         (sum_ok),
    .settled        (settled)
  );

  tx_seq seq (
    .clk       (clk_word),
    .rst_n     (word_rst_n),
    .enable    (enable),
    .recal     (recal),
    .cal_done  (cal_done),
    .cal_fail  (cal_fail),
    .settled   (settled),
    .sum_ok    (sum_ok),
    .cal_start (cal_start),
    .cal_run   (cal_run),
    .map_en    (map_en),
    .drv_en    (drv_en),
    .data_en   (data_en),
    .state     (seq_state),
    .seq_fail  (seq_fail)
  );

  tx_cal cal (
    .clk       (clk_word),
    .rst_n     (word_rst_n),
    .start     (cal_start),
    .run       (cal_run),
    .cmp_clk   (cmp_clk),
    .cmp_valid (cmp_valid),
    .cmp_q     (cmp_q),
    .pu_code   (pu_code),
    .pd_code   (pd_code),
    .rep_pu_en (rep_pu_en),
    .rep_pd_en (rep_pd_en),
    .zq_en     (zq_en),
    .tap_sel   (tap_sel),
    .cal_busy  (cal_busy),
    .cal_done  (cal_done),
    .cal_fail  (cal_fail)
  );

  // Trim buses
  assign pu_trim = pu_override_en && !cal_busy ? pu_override : pu_code;
  assign pd_trim = pd_override_en && !cal_busy ? pd_override : pd_code;

  // Word source: the pattern generator, or the user word for patterns 4 to 7
  tx_prbs prbs (
    .clk       (clk_word),
    .rst_n     (word_rst_n),
    .run       (data_en),
    .pattern   (pattern[1:0]),
    .user      (pattern[2]),
    .user_word (tx_word),
    .word      (word)
  );

  tx_segmap segmap (
    .clk     (clk_word),
    .rst_n   (word_rst_n),
    .map_en  (map_en),
    .pre     (pre),
    .main    (main),
    .post    (post),
    .cancel  (cancel),
    .sum_ok  (sum_ok),
    .settled (settled),
    .sel     (sel),
    .sel_b   (sel_b)
  );

  tx_ser32 ser (
    .clk        (clk_half),
    .rst_n      (word_rst_n),
    .word_phase (clk_word),
    .word       (word),
    .d16        (d16)
  );

endmodule
