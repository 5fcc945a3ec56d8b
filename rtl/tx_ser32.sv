`timescale 1ns/1ps

// 32:16 serialiser at the front of the lane. Each 78.125 MHz word is sent as
// two 16-bit halves on the 156.25 MHz clock, low half first, so that d16 line j
// carries bit j and then bit j+16. The word clock itself serves as word_phase:
// it is high at the first falling clk edge of a word and low at the second, so
// the halves are selected by sampling it on the same falling edge that launches d16.
module tx_ser32 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_phase,
  input  logic [31:0] word,
  output logic [15:0] d16
);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      d16 <= '0;
    else if (word_phase)
      d16 <= word[15:0];
    else
      d16 <= word[31:16];
  end

endmodule
