`timescale 1ns/1ps

// Reset test of tx_ctrl, counting output bits that are ever x or z after reset
module tx_ctrl_reset_test;

  localparam int WIDTH = 16 + 144 + 144 + 1 + 9 + 9 + 5 + 3 + 3;

  logic         clk_word = 1'b0;
  logic         clk_half = 1'b0;
  logic         rst_n;
  logic [3:0]   reg_addr = '0;
  logic [31:0]  reg_wdata = '0;
  logic [31:0]  tx_word = '0;
  logic         reg_write = 1'b0;
  logic         cmp_valid = 1'b0;
  logic         cmp_q = 1'b0;
  logic [31:0]  reg_rdata;
  logic [15:0]  d16;
  logic [143:0] sel, sel_b;
  logic         drv_en;
  logic [8:0]   pu_trim, pd_trim;
  logic         cmp_clk, rep_pu_en, rep_pd_en, zq_en, tap_sel;
  logic         cal_busy, cal_done, cal_fail;
  logic [2:0]   seq_state;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;
  logic [31:0]      unknown_rdata = '0;
  int               count;

  tx_ctrl dut (.*);

  assign outputs = {d16, sel, sel_b, drv_en, pu_trim, pd_trim, cmp_clk, rep_pu_en, rep_pd_en, zq_en,
                    tap_sel, cal_busy, cal_done, cal_fail, seq_state};

  always #6.4 clk_word = ~clk_word;
  always #3.2 clk_half = ~clk_half;

  // Outputs, and the read data at every address
  task automatic sample();
    for (int index = 0; index < WIDTH; index++)
      if ($isunknown(outputs[index]))
        unknown[index] = 1'b1;
    for (int addr = 0; addr < 16; addr++) begin
      reg_addr = 4'(addr);
      #0.1;
      for (int index = 0; index < 32; index++)
        if ($isunknown(reg_rdata[index]))
          unknown_rdata[index] = 1'b1;
    end
    reg_addr = '0;
  endtask

  // rst_n goes from x to 0, which the asynchronous resets see as a falling edge
  initial begin
    #0.5 rst_n = 1'b0;
    #0.5 sample();
    repeat (4) @(negedge clk_word);
    sample();
    rst_n = 1'b1;
    repeat (8) begin
      @(negedge clk_word);
      sample();
    end

    count = 0;
    for (int index = 0; index < WIDTH; index++)
      count += int'(unknown[index]);
    for (int index = 0; index < 32; index++)
      count += int'(unknown_rdata[index]);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
