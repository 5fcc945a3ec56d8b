`timescale 1ns/1ps

// tx_cal for the transistor loop in d_cosim. One input and one output vector keep
// the bit order on the d_cosim lines fixed. The pull-up trim leaves as PUB, the
// active-low form that seg_out takes.
module cal_loop (
  input  logic [4:0]  in,
  output logic [27:0] out
);

  logic       rst_n, clk, start, run, cmp_q, cmp_valid;
  logic       cmp_clk, rep_pu_en, rep_pd_en, zq_en, tap_sel;
  logic       cal_busy, cal_done, cal_fail;
  logic [8:0] pu_code, pd_code;

  assign {rst_n, clk, start, cmp_q, cmp_valid} = in;

  // no sequencer to stop the search
  assign run = 1'b1;

  tx_cal cal (.*);

  assign out = {cmp_clk, !rep_pu_en, rep_pd_en, zq_en, !zq_en, tap_sel, !tap_sel,
                ~pu_code, pd_code, cal_busy, cal_done, cal_fail};

endmodule
