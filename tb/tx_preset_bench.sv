`timescale 1ns/1ps

// tx_regs and tx_segmap from reset with one stored preset selected, for logicsim.preset_selects
module tx_preset_bench;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic [3:0]   addr = '0;
  logic [31:0]  wdata = '0;
  logic         write = 1'b0;
  logic [31:0]  rdata;
  logic         enable, recal, pu_override_en, pd_override_en;
  logic [2:0]   pattern;
  logic [4:0]   pre, main, post, cancel;
  logic [8:0]   pu_override, pd_override;
  logic         sum_ok, settled;
  logic [143:0] sel, sel_b;
  int           preset;

  tx_regs regs (
    .clk (clk), .rst_n (rst_n), .addr (addr), .wdata (wdata), .write (write), .rdata (rdata),
    .enable (enable), .pattern (pattern), .recal (recal),
    .pre (pre), .main (main), .post (post), .cancel (cancel),
    .pu_override (pu_override), .pu_override_en (pu_override_en),
    .pd_override (pd_override), .pd_override_en (pd_override_en),
    .cal_busy (1'b0), .cal_done (1'b0), .cal_fail (1'b0), .pu_code (9'd0), .pd_code (9'd0),
    .seq_state (3'd0), .seq_fail (1'b0), .sum_ok (sum_ok), .settled (settled)
  );

  tx_segmap segmap (
    .clk (clk), .rst_n (rst_n), .map_en (1'b1),
    .pre (pre), .main (main), .post (post), .cancel (cancel),
    .sum_ok (sum_ok), .settled (settled), .sel (sel), .sel_b (sel_b)
  );

  always #6.4 clk = ~clk;

  // +preset is the select field (0 short, 1 long, 2 FFE off), and buses print MSB first
  initial begin
    if (!$value$plusargs("preset=%d", preset)) begin
      $display("error: no +preset");
      $finish;
    end

    repeat (2) @(posedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    addr  = 4'h0;
    wdata = 32'(preset) << 4;
    write = 1'b1;
    @(negedge clk);
    write = 1'b0;
    repeat (4) @(negedge clk);

    $display("counts = %0d %0d %0d %0d", pre, main, post, cancel);
    $display("sum_ok = %0d", sum_ok);
    $display("settled = %0d", settled);
    $display("sel = %b", sel);
    $display("sel_b = %b", sel_b);
    $finish;
  end

endmodule
