// Reference mux, the clk_half reset and the ref/2 divider.
module olas_clocks (
  input  logic ref_a,
  input  logic ref_b,
  input  logic rst_n,
  input  logic ref_sel,        // spi_sclk domain: 0 ref_a, 1 ref_b
  input  logic switch_toggle,  // spi_sclk domain
  input  logic switch_hold,    // spi_sclk domain: set before an enable clears
  output logic ref_out,
  output logic clk_half,
  output logic half_rst_n,
  output logic both_off
);

  logic en_a, en_b;
  logic half_reset;

  // ENABLES
  olas_ref_enable u_en_a (.ref_clk(ref_a), .rst_n(rst_n), .selected(!ref_sel), .switch_toggle(switch_toggle),
                          .other_en(en_b), .en(en_a));
  olas_ref_enable u_en_b (.ref_clk(ref_b), .rst_n(rst_n), .selected(ref_sel),  .switch_toggle(switch_toggle),
                          .other_en(en_a), .en(en_b));

  // OUTPUT GATE
  olas_ref_gate u_gate (.a1(ref_a), .a2(en_a), .b1(ref_b), .b2(en_b), .x(ref_out));

  // CLK_HALF RESET
  // Held from switch_hold, which is set half an SPI clock before the old enable clears, until
  // an enable is on again, then released on the second edge of the new reference.
  assign both_off   = !en_a && !en_b;
  assign half_reset = !rst_n || switch_hold || both_off;

  olas_reset_sync u_sync_half_reset (.clk(ref_out), .reset(half_reset), .rst_n(half_rst_n));

  // REF/2 DIVIDER
  always_ff @(posedge ref_out or negedge half_rst_n) begin
    if (!half_rst_n) clk_half <= 1'b0;
    else             clk_half <= !clk_half;
  end

endmodule
