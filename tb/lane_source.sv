`timescale 1ns/1ps

// PRBS7 words from tx_prbs into tx_ser32, run by ngspice in d_cosim. We keep one
// input and one output vector so that the bit order on the d_cosim line is fixed.
module lane_source (
  input  logic [2:0]  in,
  output logic [15:0] out
);

  localparam logic [1:0] PATTERN_PRBS7 = 2'd0;

  logic rst_n, clk_word, clk_half;
  logic [31:0] word;
  assign {rst_n, clk_word, clk_half} = in;

  // word 0 is loaded at the first clk_word rise after reset
  tx_prbs prbs (
    .clk     (clk_word),
    .rst_n   (rst_n),
    .run     (1'b1),
    .pattern   (PATTERN_PRBS7),
    .user      (1'b0),
    .user_word ('0),
    .word      (word)
  );

  tx_ser32 ser (
    .clk        (clk_half),
    .rst_n      (rst_n),
    .word_phase (clk_word),
    .word       (word),
    .d16        (out)
  );

endmodule
