`timescale 1ns/1ps

// Segment map of leg P from the preset counts. Segments are handed out in
// order: pre segments on PRE_C, then main and cancel segments on MAIN_T, cancel
// segments on MAIN_C and post segments on POST_C. The selects are registered and
// change break-before-make, so a select that goes away is released one clock
// before any new one is set, and no segment ever has two selects on while a new
// preset is loaded under live data. A count sum other than 24 turns every select off.
module tx_segmap (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         map_en,
  input  logic [4:0]   pre,
  input  logic [4:0]   main,
  input  logic [4:0]   post,
  input  logic [4:0]   cancel,
  output logic         sum_ok,
  output logic         settled,
  output logic [143:0] sel,
  output logic [143:0] sel_b
);

  localparam int SEGMENTS = 24;
  localparam int TAPS = 6;
  localparam int PRE_C = 1;
  localparam int MAIN_T = 2;
  localparam int MAIN_C = 3;
  localparam int POST_C = 5;

  // The count sum reaches 155, so it is taken on eight bits to keep an illegal preset
  // from wrapping round to 24
  logic [7:0]   pre_end;
  logic [7:0]   main_end;
  logic [7:0]   cancel_end;
  logic [143:0] target;
  logic [143:0] next;

  assign pre_end    = 8'(pre);
  assign main_end   = pre_end + 8'(main) + 8'(cancel);
  assign cancel_end = main_end + 8'(cancel);
  assign sum_ok     = cancel_end + 8'(post) == 8'(SEGMENTS);

  // Decode
  always_comb begin
    target = '0;
    if (map_en && sum_ok) begin
      for (int segment = 0; segment < SEGMENTS; segment++) begin
        if (8'(segment) < pre_end)
          target[segment * TAPS + PRE_C] = 1'b1;
        else if (8'(segment) < main_end)
          target[segment * TAPS + MAIN_T] = 1'b1;
        else if (8'(segment) < cancel_end)
          target[segment * TAPS + MAIN_C] = 1'b1;
        else
          target[segment * TAPS + POST_C] = 1'b1;
      end
    end
  end

  // Break before make
  assign next = |(sel & ~target) ? sel & target : target;
  assign settled = sel == target;

  // sel_b has flops of its own so that both polarities switch on the same edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel   <= '0;
      sel_b <= '1;
    end else begin
      sel   <= next;
      sel_b <= ~next;
    end
  end

endmodule
