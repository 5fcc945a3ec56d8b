// Synthesis probe with an incomplete combinational assignment, which must be reported as a latch
module latch_probe (
  input  logic enable,
  input  logic d,
  output logic q
);

  always_comb
    if (enable)
      q = d;

endmodule
