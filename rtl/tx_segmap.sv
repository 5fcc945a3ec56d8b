`timescale 1ns/1ps

// Segment map of leg P from the preset counts. Segments are handed out in
// order: pre segments on PRE_C, then main and cancel segments on MAIN_T, cancel
// segments on MAIN_C and post segments on POST_C. Without map_en, or with a count
// sum other than 24, the map drives the idle set of 12 cancel pairs, so every
// predriver input stays driven and both pads sit near mid-level behind 24
// segments. The selects are registered and change break-before-make, releasing
// every select that goes away one clock before any new one is set.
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

  // Idle set: segments 0 to 11 on MAIN_T and 12 to 23 on MAIN_C
  localparam logic [143:0] IDLE = {{12{6'b001000}}, {12{6'b000100}}};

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
    target = IDLE;
    if (map_en && sum_ok) begin
      target = '0;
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

  // sel_b has flops of its own so that both polarities switch on the same edge.
  // Reset loads the idle set directly, without the break clock, so that the pads
  // are defined from the start of a reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel   <= IDLE;
      sel_b <= ~IDLE;
    end else begin
      sel   <= next;
      sel_b <= ~next;
    end
  end

endmodule
