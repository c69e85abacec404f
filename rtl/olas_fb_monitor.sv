// fb domain: free-running Gray count of fb edges, the reference watchdog and the warm flag.
module olas_fb_monitor
  import olas_pkg::*;
(
  input  logic                  fb,
  input  logic                  rst_n,
  input  logic                  heartbeat,              // clk_half, toggles every cycle
  input  logic                  switching,              // spi_sclk: a switch or restart in progress
  input  logic                  wd_ack,                 // clk_half
  input  logic                  warm,                   // clk_half: bias and VCO are up
  input  logic                  ref_lost_clear_toggle,  // spi_sclk
  output logic [COUNT_BITS-1:0] count_gray,
  output logic                  wd_hold,
  output logic                  ref_lost,
  output logic                  vco_up
);

  localparam int unsigned IDLE_BITS = $clog2(WATCHDOG + 1);

  logic                  fb_rst_n;
  logic                  heartbeat_s, switching_s, wd_ack_s, warm_s, clear_s;
  logic                  heartbeat_d, clear_seen, stalled;
  logic [COUNT_BITS-1:0] count_bin, count_next;
  logic [IDLE_BITS-1:0]  idle;

  // DOMAIN RESET AND SYNCHRONISERS
  olas_reset_sync u_rst (.clk(fb), .reset(!rst_n), .rst_n(fb_rst_n));
  olas_sync #(.WIDTH(1)) u_sync_heartbeat (.clk(fb), .rst_n(fb_rst_n), .d(heartbeat),     .q(heartbeat_s));
  olas_sync #(.WIDTH(1)) u_sync_switching (.clk(fb), .rst_n(fb_rst_n), .d(switching),     .q(switching_s));
  olas_sync #(.WIDTH(1)) u_sync_wd_ack    (.clk(fb), .rst_n(fb_rst_n), .d(wd_ack),        .q(wd_ack_s));
  olas_sync #(.WIDTH(1)) u_sync_warm      (.clk(fb), .rst_n(fb_rst_n), .d(warm),          .q(warm_s));
  olas_sync #(.WIDTH(1)) u_sync_lost_clear(.clk(fb), .rst_n(fb_rst_n), .d(ref_lost_clear_toggle), .q(clear_s));

  // GRAY COUNTER
  // Registered Gray code, so clk_half sampling it at any instant sees one bit in flight.
  assign count_next = count_bin + 1'b1;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      count_bin  <= '0;
      count_gray <= '0;
    end else begin
      count_bin  <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end
  end

  // WATCHDOG
  assign stalled = (idle == IDLE_BITS'(WATCHDOG));

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      heartbeat_d <= 1'b0;
      clear_seen  <= 1'b0;
      idle        <= '0;
      wd_hold     <= 1'b0;
      ref_lost    <= 1'b0;
      vco_up      <= 1'b0;
    end else begin
      heartbeat_d <= heartbeat_s;
      clear_seen  <= clear_s;

      if (heartbeat_s != heartbeat_d || switching_s) idle <= '0;
      else if (!stalled)                             idle <= idle + 1'b1;

      if (wd_ack_s)     wd_hold <= 1'b0;
      else if (stalled) wd_hold <= 1'b1;

      if (clear_s != clear_seen) ref_lost <= 1'b0;
      else if (stalled)          ref_lost <= 1'b1;

      if (warm_s) vco_up <= 1'b1;
    end
  end

endmodule
