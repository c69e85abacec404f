// Constants shared by the control logic and the loop model (model/olas_model.py reads this file).
package olas_pkg;

  // DIVISION AND SEARCH, in reference cycles
  localparam int unsigned N_DIV        = 32;   // VCO periods per fb period, also read by the model
  localparam int unsigned W_COARSE     = 64;   // count window, decisions 1 and 2
  localparam int unsigned W_FINE       = 128;  // count window, decisions 3 and 4, neighbour and end codes
  localparam int unsigned W_GAP        = 8;    // gap before each window: the last count's read, then settling of the new code
  localparam int unsigned W_READ       = 4;    // from a window's close to its count's use, inside W_GAP

  // START-UP, in reference cycles
  localparam int unsigned VCO_WAIT     = 32;   // class B before vint_c rises, then SEARCH

  // LOCK DETECT, in reference cycles
  localparam int unsigned W_LOCK       = 256;  // lock-detect window
  localparam int unsigned LOCK_WINDOWS = 12;   // windows with |sum| <= 1 before locked
  localparam int unsigned LOCK_TIMEOUT = 32;   // windows in WAIT_LOCK before a new search

  // REFERENCE WATCHDOG, in fb cycles
  localparam int unsigned WATCHDOG     = 16;

  // COUNTER AND CODES
  localparam int unsigned COUNT_BITS   = 10;   // free-running fb count, Gray coded across to clk_half
  localparam logic [3:0]  BANK_FIRST   = 4'd8; // first trial code, also the reset code
  localparam logic [3:0]  ICP_RESET    = 4'd6; // pump code after reset (140 uA)

  // REGISTER ADDRESSES
  localparam logic [6:0]  ADDR_CTRL    = 7'h00;
  localparam logic [6:0]  ADDR_BANK    = 7'h01;
  localparam logic [6:0]  ADDR_PUMP    = 7'h02;
  localparam logic [6:0]  ADDR_STATUS  = 7'h03;
  localparam logic [6:0]  ADDR_CODE    = 7'h04;
  localparam logic [6:0]  ADDR_DIV     = 7'h05;

endpackage
