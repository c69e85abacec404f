// Start-up sequencer with the band search and the lock detector, in the clk_half domain.
module olas_sequencer
  import olas_pkg::*;
(
  input  logic                  clk,                // clk_half
  input  logic                  rst_n,              // held through every reference change
  input  logic                  ready,              // bias block
  input  logic                  wd_hold,            // fb domain: the watchdog fired
  input  logic                  vco_up,             // fb domain: bias and VCO stay up
  input  logic [COUNT_BITS-1:0] count_gray,         // fb domain
  input  logic                  cfg_toggle,         // spi_sclk domain, and the held values below
  input  logic                  auto_relock_in,
  input  logic                  override_en_in,
  input  logic [3:0]            override_code_in,
  input  logic                  lol_clear_toggle,   // spi_sclk domain
  output logic [3:0]            bank,
  output logic                  en_bias,
  output logic                  en_vco,
  output logic                  en_cp,
  output logic                  hold,
  output logic                  vint_c,
  output logic                  locked,
  output logic                  lol,
  output logic                  search_fail,
  output logic                  busy,
  output logic                  heartbeat,
  output logic                  wd_ack,
  output logic                  warm
);

  localparam int unsigned VCO_CYCLES     = VCO_WAIT / 2;
  localparam int unsigned VCO_BITS       = $clog2(VCO_CYCLES);
  localparam int unsigned TIMEOUT_BITS   = $clog2(LOCK_TIMEOUT + 1);

  typedef enum logic [2:0] {OFF, BIAS, VCO, SEARCH, CLOSE, WAIT_LOCK, LOCKED} state_t;

  state_t                  state, state_next;
  logic                    ready_s, wd_s, warm_s, cfg_s, lol_clear_s;
  logic [COUNT_BITS-1:0]   gray_s, fb_count;
  logic                    cfg_seen, cfg_valid, cfg_load, lol_clear_seen;
  logic                    auto_relock, override_en;
  logic [3:0]              override_code;
  logic                    override_now, override_changed;
  logic [3:0]              override_code_now;
  logic [1:0]              off_count;
  logic [VCO_BITS-1:0]     vco_count, vco_count_next;
  logic [TIMEOUT_BITS-1:0] windows;
  logic                    timeout_on, timeout_on_next, timeout;
  logic                    wd_event, relock, go_search, closed_next;
  logic                    search_start, search_load, search_done;
  logic                    lock_run, lock_window_end, lock_slip, lock_good;

  // SYNCHRONISERS
  olas_sync #(.WIDTH(1))          u_sync_ready     (.clk(clk), .rst_n(rst_n), .d(ready),            .q(ready_s));
  olas_sync #(.WIDTH(1))          u_sync_wd_hold   (.clk(clk), .rst_n(rst_n), .d(wd_hold),          .q(wd_s));
  olas_sync #(.WIDTH(1))          u_sync_vco_up    (.clk(clk), .rst_n(rst_n), .d(vco_up),           .q(warm_s));
  olas_sync #(.WIDTH(1))          u_sync_cfg       (.clk(clk), .rst_n(rst_n), .d(cfg_toggle),       .q(cfg_s));
  olas_sync #(.WIDTH(1))          u_sync_lol_clear (.clk(clk), .rst_n(rst_n), .d(lol_clear_toggle), .q(lol_clear_s));
  olas_sync #(.WIDTH(COUNT_BITS)) u_sync_fb_count  (.clk(clk), .rst_n(rst_n), .d(count_gray),       .q(gray_s));

  always_comb begin
    for (int i = 0; i < int'(COUNT_BITS); i++) fb_count[i] = ^(gray_s >> i);
  end

  // CONFIGURATION
  // The held SPI values are taken once after reset and again on each synchronised toggle,
  // by which time the write that toggled it has settled.
  assign cfg_load          = !cfg_valid || (cfg_s != cfg_seen);
  assign override_now      = cfg_load ? override_en_in   : override_en;
  assign override_code_now = cfg_load ? override_code_in : override_code;
  assign override_changed  = cfg_valid && cfg_load &&
                             ((override_en_in != override_en) ||
                              (override_en_in && (override_code_in != override_code)));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cfg_seen      <= 1'b0;
      cfg_valid     <= 1'b0;
      auto_relock   <= 1'b1;
      override_en   <= 1'b0;
      override_code <= '0;
    end else if (cfg_load) begin
      cfg_seen      <= cfg_s;
      cfg_valid     <= 1'b1;
      auto_relock   <= auto_relock_in;
      override_en   <= override_en_in;
      override_code <= override_code_in;
    end
  end

  // EVENTS
  assign wd_event = wd_s && !wd_ack;
  assign relock   = wd_event || override_changed;
  assign timeout  = timeout_on && (windows == TIMEOUT_BITS'(LOCK_TIMEOUT));

  // STATE
  always_comb begin
    state_next      = state;
    go_search       = 1'b0;
    timeout_on_next = timeout_on;
    case (state)
      OFF:       if (off_count == 2'd3 && cfg_valid) begin
                   if (warm_s) go_search  = 1'b1;
                   else        state_next = BIAS;
                 end
      BIAS:      if (ready_s) state_next = VCO;
      VCO:       if (vco_count == VCO_BITS'(VCO_CYCLES - 1)) go_search = 1'b1;
      SEARCH:    if (relock) go_search = 1'b1;
                 else if (search_done) state_next = CLOSE;
      CLOSE:     if (relock) go_search = 1'b1;
                 else begin
                   state_next      = WAIT_LOCK;
                   timeout_on_next = 1'b1;
                 end
      WAIT_LOCK: if (relock || timeout) go_search = 1'b1;
                 else if (lock_good) state_next = LOCKED;
      LOCKED:    if (relock) go_search = 1'b1;
                 else if (lock_slip) begin
                   if (auto_relock) go_search = 1'b1;
                   else begin
                     state_next      = WAIT_LOCK;
                     timeout_on_next = 1'b0;
                   end
                 end
      default:   state_next = OFF;
    endcase
    if (go_search) begin
      if (override_now) state_next = CLOSE;
      else              state_next = SEARCH;
    end
  end

  assign search_start   = go_search && !override_now;
  assign search_load    = go_search && override_now;
  assign vco_count_next = (state == VCO) ? vco_count + 1'b1 : '0;
  assign closed_next    = (state_next == CLOSE) || (state_next == WAIT_LOCK) || (state_next == LOCKED);
  assign lock_run       = (state == WAIT_LOCK) || (state == LOCKED);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= OFF;
      off_count      <= '0;
      vco_count      <= '0;
      windows        <= '0;
      timeout_on     <= 1'b0;
      wd_ack         <= 1'b0;
      lol            <= 1'b0;
      lol_clear_seen <= 1'b0;
      heartbeat      <= 1'b0;
    end else begin
      state          <= state_next;
      vco_count      <= vco_count_next;
      timeout_on     <= timeout_on_next;
      wd_ack         <= wd_s;
      heartbeat      <= !heartbeat;
      lol_clear_seen <= lol_clear_s;

      if (state == OFF && off_count != 2'd3) off_count <= off_count + 2'd1;

      if (state == CLOSE)                             windows <= '0;
      else if (state == WAIT_LOCK && lock_window_end && !timeout) windows <= windows + 1'b1;

      if (lol_clear_s != lol_clear_seen)                                lol <= 1'b0;
      else if (lock_slip && (state == WAIT_LOCK || state == LOCKED))    lol <= 1'b1;
    end
  end

  // OUTPUTS, registered from the next state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold    <= 1'b1;
      en_bias <= 1'b0;
      en_vco  <= 1'b0;
      en_cp   <= 1'b0;
      vint_c  <= 1'b0;
      locked  <= 1'b0;
      busy    <= 1'b1;
      warm    <= 1'b0;
    end else begin
      hold    <= !closed_next;
      en_bias <= (state_next != OFF);
      en_vco  <= (state_next != OFF) && (state_next != BIAS);
      en_cp   <= closed_next;
      vint_c  <= (state_next == SEARCH) || closed_next ||
                 ((state_next == VCO) && (vco_count_next >= VCO_BITS'(VCO_CYCLES / 2)));
      locked  <= (state_next == LOCKED);
      busy    <= !closed_next;
      warm    <= (state_next == SEARCH) || closed_next;
    end
  end

  // BAND SEARCH
  olas_search u_search (
    .clk(clk), .rst_n(rst_n),
    .start(search_start), .load(search_load), .load_code(override_code_now),
    .fb_count(fb_count),
    .code(bank), .done(search_done), .fail(search_fail));

  // LOCK DETECT
  olas_lock_detect u_lock (
    .clk(clk), .rst_n(rst_n), .run(lock_run), .fb_count(fb_count),
    .window_end(lock_window_end), .slip(lock_slip), .good(lock_good));

endmodule
