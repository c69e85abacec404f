// Olas control logic: reference mux, start-up sequencer, band search, lock detect, watchdog and registers.
module olas_ctrl
  import olas_pkg::*;
(
  input  logic       ref_a,
  input  logic       ref_b,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       ready,
  input  logic       spi_sclk,
  input  logic       spi_csn,
  input  logic       spi_mosi,
  output logic       \ref ,
  output logic       spi_miso,
  output logic [3:0] bank,
  output logic [3:0] icp,
  output logic       en_bias,
  output logic       en_vco,
  output logic       en_div,
  output logic       en_buf,
  output logic       en_cp,
  output logic       hold,
  output logic       vint_c,
  output logic       locked
);

  logic                  clk_half, half_rst_n, both_off;
  logic                  ref_sel, switch_toggle, switch_hold;
  logic                  cfg_toggle, auto_relock, override_en;
  logic [3:0]            override_code;
  logic                  lol_clear_toggle, ref_lost_clear_toggle;
  logic [COUNT_BITS-1:0] count_gray;
  logic                  wd_hold, ref_lost, vco_up;
  logic                  seq_en_bias, seq_en_vco, seq_en_cp, seq_hold, seq_vint_c, seq_locked;
  logic                  lol, search_fail, busy, heartbeat, wd_ack, warm;

  // CLOCKS
  olas_clocks u_clocks (
    .ref_a(ref_a), .ref_b(ref_b), .rst_n(rst_n),
    .ref_sel(ref_sel), .switch_toggle(switch_toggle), .switch_hold(switch_hold),
    .ref_out(\ref ), .clk_half(clk_half), .half_rst_n(half_rst_n), .both_off(both_off));

  // REGISTERS
  olas_spi u_spi (
    .rst_n(rst_n), .spi_sclk(spi_sclk), .spi_csn(spi_csn), .spi_mosi(spi_mosi), .spi_miso(spi_miso),
    .both_off(both_off), .ref_sel_applied(ref_sel), .switch_toggle_applied(switch_toggle),
    .switch_hold(switch_hold),
    .cfg_toggle(cfg_toggle), .auto_relock(auto_relock), .override_en(override_en),
    .override_code(override_code), .icp(icp),
    .lol_clear_toggle(lol_clear_toggle), .ref_lost_clear_toggle(ref_lost_clear_toggle),
    .locked_half(seq_locked), .lol_half(lol), .fail_half(search_fail), .busy_half(busy),
    .chosen_half(bank), .ref_lost_fb(ref_lost), .wd_hold_fb(wd_hold));

  // FB DOMAIN
  olas_fb_monitor u_fb (
    .fb(fb), .rst_n(rst_n), .heartbeat(heartbeat), .switching(switch_hold),
    .wd_ack(wd_ack), .warm(warm), .ref_lost_clear_toggle(ref_lost_clear_toggle),
    .count_gray(count_gray), .wd_hold(wd_hold), .ref_lost(ref_lost), .vco_up(vco_up));

  // SEQUENCER
  olas_sequencer u_seq (
    .clk(clk_half), .rst_n(half_rst_n),
    .ready(ready), .wd_hold(wd_hold), .vco_up(vco_up), .count_gray(count_gray),
    .cfg_toggle(cfg_toggle), .auto_relock_in(auto_relock), .override_en_in(override_en),
    .override_code_in(override_code), .lol_clear_toggle(lol_clear_toggle),
    .bank(bank), .en_bias(seq_en_bias), .en_vco(seq_en_vco), .en_cp(seq_en_cp), .hold(seq_hold),
    .vint_c(seq_vint_c), .locked(seq_locked), .lol(lol), .search_fail(search_fail), .busy(busy),
    .heartbeat(heartbeat), .wd_ack(wd_ack), .warm(warm));

  // OUTPUTS
  // vco_up keeps bias and VCO on while clk_half is held in reset for a reference change;
  // the watchdog's hold reaches the loop without clk_half.
  assign en_bias = seq_en_bias || vco_up;
  assign en_vco  = seq_en_vco  || vco_up;
  assign en_div  = seq_en_vco  || vco_up;
  assign en_buf  = seq_en_vco  || vco_up;
  assign vint_c  = seq_vint_c  || vco_up;
  assign hold    = seq_hold    || wd_hold;
  assign en_cp   = seq_en_cp   && !wd_hold;
  assign locked  = seq_locked  && !wd_hold;

endmodule
