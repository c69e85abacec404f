// Reset test: every output of olas_ctrl must be known from reset on, through an SPI read and on ref_b.
`timescale 1ns / 1ps

module olas_reset_tb;

  localparam int OUTPUTS = 12;
  localparam real SCLK_HALF = 50.0;

  logic       ref_a = 1'b0, ref_b = 1'b0, rst_n, fb = 1'b0, ready = 1'b0;
  logic       spi_sclk = 1'b0, spi_csn, spi_mosi = 1'b0;
  logic       ref_out, spi_miso, en_bias, en_vco, en_div, en_buf, en_cp, hold, vint_c, locked;
  logic [3:0] bank, icp;
  logic       run_ref = 1'b0, run_fb = 1'b0, sampling = 1'b0;
  logic [7:0] read_data;

  logic [OUTPUTS-1:0] unknown = '0;
  int                 samples = 0, read_samples = 0, ref_b_samples = 0;

  olas_ctrl dut (
    .ref_a(ref_a), .ref_b(ref_b), .rst_n(rst_n), .fb(fb), .ready(ready),
    .spi_sclk(spi_sclk), .spi_csn(spi_csn), .spi_mosi(spi_mosi),
    .\ref (ref_out), .spi_miso(spi_miso), .bank(bank), .icp(icp),
    .en_bias(en_bias), .en_vco(en_vco), .en_div(en_div), .en_buf(en_buf), .en_cp(en_cp),
    .hold(hold), .vint_c(vint_c), .locked(locked));

  // CLOCKS
  always #4.1667 if (run_ref) ref_a = !ref_a;
  always #4.0000 if (run_ref) ref_b = !ref_b;
  always #4.1600 if (run_fb)  fb    = !fb;

  // CHECK
  task automatic check_outputs();
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(ref_out), $isunknown(spi_miso), $isunknown(bank), $isunknown(icp),
           $isunknown(en_bias), $isunknown(en_vco), $isunknown(en_div), $isunknown(en_buf),
           $isunknown(en_cp), $isunknown(hold), $isunknown(vint_c), $isunknown(locked)};
    unknown = unknown | now;
    samples++;
    if (!spi_csn) read_samples++;
    if (dut.u_clocks.en_b === 1'b1 && dut.u_clocks.en_a === 1'b0) ref_b_samples++;
  endtask

  always #1 if (sampling) check_outputs();

  // SPI, mode 0: MOSI set before the rising edge, MISO read on it
  task automatic spi_frame(input logic [15:0] word, output logic [7:0] data);
    spi_csn = 1'b0;
    #(SCLK_HALF);
    for (int i = 15; i >= 0; i--) begin
      spi_mosi = word[i];
      #(SCLK_HALF);
      if (i < 8) data[i] = spi_miso;
      spi_sclk = 1'b1;
      #(SCLK_HALF);
      spi_sclk = 1'b0;
    end
    #(SCLK_HALF);
    spi_csn = 1'b1;
    #(SCLK_HALF);
  endtask

  initial begin
    // Reset with every clock stopped: asynchronous resets alone. rst_n and spi_csn are driven
    // 0.5 ns into the run, because a value set at time zero gives the resets no edge.
    #0.5;
    rst_n   = 1'b0;
    spi_csn = 1'b1;
    #0.5 check_outputs();

    // clocks running in reset
    run_ref  = 1'b1;
    run_fb   = 1'b1;
    sampling = 1'b1;
    #200;

    // released: the logic starts on ref_a, bias ready after 200 ns
    rst_n = 1'b1;
    fork
      #200 ready = 1'b1;
      begin
        #300 spi_frame(16'h8300, read_data);   // STATUS
        #100 spi_frame(16'h0003, read_data);   // CTRL: ref_b, auto_relock
        #200 spi_frame(16'h8400, read_data);   // CODE, on ref_b
        #2000;
      end
    join

    // reset again while running on ref_b
    rst_n = 1'b0;
    #100;
    sampling = 1'b0;

    $display("reset_samples = %0d", samples);
    $display("reset_read_samples = %0d", read_samples);
    $display("reset_ref_b_samples = %0d", ref_b_samples);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    if (unknown != '0) $display("unknown: %b (ref spi_miso bank icp en_bias en_vco en_div en_buf en_cp hold vint_c locked)", unknown);
    $finish;
  end

endmodule
