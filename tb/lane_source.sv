`timescale 1ns/1ps

// PRBS7 words into tx_ser32, run by ngspice in d_cosim. We keep one input
// and one output vector so that the bit order on the d_cosim line is fixed.
module lane_source (
  input  logic [2:0]  in,
  output logic [15:0] out
);

  logic rst_n, clk_word, clk_half;
  assign {rst_n, clk_word, clk_half} = in;

  // state holds s[32w .. 32w+6] of x^7 + x^6 + 1, as in voltlaunch/prbs.py
  logic [6:0]  state;
  logic [31:0] word;
  logic [38:0] ahead;

  function automatic logic [38:0] unroll(input logic [6:0] seed);
    logic [38:0] s;
    s = '0;
    s[6:0] = seed;
    for (int n = 7; n < 39; n++)
      s[n] = s[n - 6] ^ s[n - 7];
    return s;
  endfunction

  assign ahead = unroll(state);

  // word 0 is loaded at the first clk_word rise after reset
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      state <= '1;
      word  <= '0;
    end else begin
      word  <= ahead[31:0];
      state <= ahead[38:32];
    end
  end

  tx_ser32 ser (
    .clk        (clk_half),
    .rst_n      (rst_n),
    .word_phase (clk_word),
    .word       (word),
    .d16        (out)
  );

endmodule
