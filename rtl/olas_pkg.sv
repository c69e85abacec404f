// Constants shared by the control logic and the loop model (model/olas_model.py reads this file).
package olas_pkg;

  // DIVISION AND SEARCH, in reference cycles
  localparam int unsigned N_DIV        = 32;   // VCO periods per fb period
  localparam int unsigned W_COARSE     = 64;   // count window, decisions 1 and 2
  localparam int unsigned W_FINE       = 128;  // count window, decisions 3 and 4, neighbour and end codes
  localparam int unsigned W_GAP        = 8;    // settling after each code change, before a window opens

  // START-UP, in reference cycles
  localparam int unsigned VCO_WAIT     = 32;   // class B before vint_c rises, then SEARCH

  // LOCK DETECT, in reference cycles
  localparam int unsigned W_LOCK       = 256;  // lock-detect window
  localparam int unsigned LOCK_WINDOWS = 4;    // windows with |sum| <= 1 before locked
  localparam int unsigned LOCK_TIMEOUT = 32;   // windows in WAIT_LOCK before a new search

  // REFERENCE WATCHDOG, in fb cycles
  localparam int unsigned WATCHDOG     = 16;

endpackage
