// Output gate of the reference mux with a unit delay of 0.1 ns, for the bench.
module olas_ref_gate (
  input  logic a1,
  input  logic a2,
  input  logic b1,
  input  logic b2,
  output logic x
);

  assign #0.1 x = (a1 & a2) | (b1 & b2);

endmodule
