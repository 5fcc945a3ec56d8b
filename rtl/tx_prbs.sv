`timescale 1ns/1ps

// Test pattern words of the lane. PRBS7 and PRBS9 are Fibonacci LFSRs unrolled
// by 32 bits a clock and seeded with all ones, so word bit 0 is the first bit
// sent, as in voltlaunch.prbs. Both generators restart from their seed whenever
// run is low, and the pattern select is only used when a word is loaded, so a
// pattern change always falls on a word boundary.
module tx_prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [1:0]  pattern,
  input  logic        user,
  input  logic [31:0] user_word,
  output logic [31:0] word
);

  localparam logic [1:0] PATTERN_PRBS7 = 2'd0;
  localparam logic [1:0] PATTERN_PRBS9 = 2'd1;
  localparam logic [1:0] PATTERN_CLOCK = 2'd2;

  // s[n] = s[n-6] ^ s[n-7]
  function automatic logic [38:0] unroll7(input logic [6:0] seed);
    logic [38:0] s;
    s = '0;
    s[6:0] = seed;
    for (int n = 7; n < 39; n++)
      s[n] = s[n - 6] ^ s[n - 7];
    return s;
  endfunction

  // s[n] = s[n-5] ^ s[n-9]
  function automatic logic [40:0] unroll9(input logic [8:0] seed);
    logic [40:0] s;
    s = '0;
    s[8:0] = seed;
    for (int n = 9; n < 41; n++)
      s[n] = s[n - 5] ^ s[n - 9];
    return s;
  endfunction

  logic [6:0]  state7;
  logic [8:0]  state9;
  logic [38:0] ahead7;
  logic [40:0] ahead9;

  assign ahead7 = unroll7(state7);
  assign ahead9 = unroll9(state9);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state7 <= '1;
      state9 <= '1;
      word   <= '0;
    end else if (!run) begin
      state7 <= '1;
      state9 <= '1;
      word   <= '0;
    end else begin
      state7 <= ahead7[38:32];
      state9 <= ahead9[40:32];
      // the user word goes through the same register as the patterns, so no mux
      // stands between this register and the 32:16 stage's half-clock capture
      if (user)
        word <= user_word;
      else
        case (pattern)
          PATTERN_PRBS7: word <= ahead7[31:0];
          PATTERN_PRBS9: word <= ahead9[31:0];
          PATTERN_CLOCK: word <= 32'h5555_5555;
          default:       word <= 32'h00ff_00ff;
        endcase
    end
  end

endmodule
