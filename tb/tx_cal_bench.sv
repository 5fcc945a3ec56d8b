`timescale 1ns/1ps

// tx_cal with its comparator answered from decision tables, for logicsim.calibrate
module tx_cal_bench;

  localparam int CODES = 512;
  localparam int MAX_CLOCKS = 40000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       run = 1'b1;
  logic       cmp_clk;
  logic       cmp_valid = 1'b0;
  logic       cmp_q = 1'b0;
  logic [8:0] pu_code, pd_code;
  logic       rep_pu_en, rep_pd_en, zq_en, tap_sel;
  logic       cal_busy, cal_done, cal_fail;

  logic       pu_table [CODES];
  logic       pd_table [CODES];
  logic       pd_given;
  int         decisions = 0;
  int         control_errors = 0;
  string      path;

  tx_cal dut (.*);

  // 78.125 MHz
  always #6.4 clk = ~clk;

  // Comparator, with the replica controls each step needs
  always @(posedge cmp_clk) begin
    decisions++;
    if (tap_sel ? !(rep_pu_en && rep_pd_en && !zq_en) : !(rep_pu_en && !rep_pd_en && zq_en))
      control_errors++;
    #2 cmp_q = tap_sel ? (pd_given && pd_table[pd_code]) : pu_table[pu_code];
    #1 cmp_valid = 1'b1;
  end

  always @(negedge cmp_clk)
    #2 cmp_valid = 1'b0;

  // One decision a code, 512 lines of 0 or 1. Without +pd_table every step-2
  // decision is 0.
  initial begin
    if (!$value$plusargs("pu_table=%s", path)) begin
      $display("error: no +pu_table");
      $finish;
    end
    $readmemb(path, pu_table);
    pd_given = $value$plusargs("pd_table=%s", path);
    if (pd_given)
      $readmemb(path, pd_table);

    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    start = 1'b1;
    @(posedge clk);
    start = 1'b0;

    for (int clock = 0; clock < MAX_CLOCKS && !cal_done; clock++)
      @(posedge clk);

    $display("pu = %0d", pu_code);
    $display("pd = %0d", pd_code);
    $display("done = %0d", cal_done);
    $display("fail = %0d", cal_fail);
    $display("decisions = %0d", decisions);
    $display("control_errors = %0d", control_errors);
    $display("step = %0d", tap_sel + 1);
    $finish;
  end

endmodule
