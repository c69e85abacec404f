// Package whose constants are not plain integers.
package olas_pkg;

  localparam N_DIV = 32;
  localparam int unsigned W_COARSE = 8'd64;
  localparam int unsigned W_FINE = W_COARSE * 2;
  localparam int unsigned W_GAP = 8;
  localparam int unsigned VCO_WAIT = 32;

endpackage
