// Package with the search constants left out.
package olas_pkg;

  localparam int unsigned N_DIV        = 32;
  localparam int unsigned W_LOCK       = 256;

endpackage
