// Enable of one reference input of the glitch-free mux, in that reference's own domain.
module olas_ref_enable (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic selected,       // spi_sclk domain, held
  input  logic switch_toggle,  // spi_sclk domain, toggles on every switch or restart
  input  logic other_en,       // the other input's enable
  output logic en
);

  logic local_rst_n;
  logic selected_s, toggle_s, other_s;
  logic toggle_seen, allowed, clear;

  // DOMAIN RESET AND SYNCHRONISERS
  olas_reset_sync u_rst (.clk(ref_clk), .reset(!rst_n), .rst_n(local_rst_n));
  olas_sync #(.WIDTH(1)) u_sync_sel    (.clk(ref_clk), .rst_n(local_rst_n), .d(selected),      .q(selected_s));
  olas_sync #(.WIDTH(1)) u_sync_switch (.clk(ref_clk), .rst_n(local_rst_n), .d(switch_toggle), .q(toggle_s));
  olas_sync #(.WIDTH(1)) u_sync_other  (.clk(ref_clk), .rst_n(local_rst_n), .d(other_en),      .q(other_s));

  // SWITCH HANDSHAKE
  always_ff @(posedge ref_clk or negedge local_rst_n) begin
    if (!local_rst_n) begin
      toggle_seen <= 1'b0;
      allowed     <= 1'b0;
    end else begin
      toggle_seen <= toggle_s;
      allowed     <= selected_s && !other_s && (toggle_s == toggle_seen);
    end
  end

  // The enable clears at once on reset, deselection or a pending switch, even with this
  // reference stopped. It sets only from allowed, which is low whenever the clear releases,
  // so the release can never meet a rising D.
  assign clear = !local_rst_n || !selected || (switch_toggle != toggle_seen);

  // ENABLE, changed while the reference is low
  always_ff @(negedge ref_clk or posedge clear) begin
    if (clear) en <= 1'b0;
    else       en <= allowed;
  end

endmodule
