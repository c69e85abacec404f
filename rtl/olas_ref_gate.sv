// Output gate of the reference mux, the function of the kit's a22o cell.
module olas_ref_gate (
  input  logic a1,
  input  logic a2,
  input  logic b1,
  input  logic b2,
  output logic x
);

  assign x = (a1 & a2) | (b1 & b2);

endmodule
