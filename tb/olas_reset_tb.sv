// Reset test: every output of olas_ctrl must be known from reset on.
`timescale 1ns / 1ps

module olas_reset_tb;

  localparam int OUTPUTS = 14;

  logic       ref_a = 1'b0, ref_b = 1'b0, rst_n, fb = 1'b0, ready = 1'b0;
  logic       spi_sclk = 1'b0, spi_csn = 1'b1, spi_mosi = 1'b0;
  logic       ref_out, spi_miso, en_bias, en_vco, en_div, en_buf, en_cp, hold, vint_c, locked;
  logic [3:0] bank, icp;
  logic       run_ref = 1'b0, run_fb = 1'b0;

  logic [OUTPUTS-1:0] unknown = '0;
  int                 samples = 0;

  olas_ctrl dut (
    .ref_a(ref_a), .ref_b(ref_b), .rst_n(rst_n), .fb(fb), .ready(ready),
    .spi_sclk(spi_sclk), .spi_csn(spi_csn), .spi_mosi(spi_mosi),
    .\ref (ref_out), .spi_miso(spi_miso), .bank(bank), .icp(icp),
    .en_bias(en_bias), .en_vco(en_vco), .en_div(en_div), .en_buf(en_buf), .en_cp(en_cp),
    .hold(hold), .vint_c(vint_c), .locked(locked));

  // CLOCKS
  always #4.1667 if (run_ref) ref_a = !ref_a;
  always #4.1600 if (run_fb)  fb    = !fb;

  // CHECK
  task automatic check_outputs();
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(ref_out), $isunknown(spi_miso), $isunknown(bank), $isunknown(icp),
           $isunknown(en_bias), $isunknown(en_vco), $isunknown(en_div), $isunknown(en_buf),
           $isunknown(en_cp), $isunknown(hold), $isunknown(vint_c), $isunknown(locked),
           1'b0, 1'b0};
    unknown = unknown | now;
    samples++;
  endtask

  initial begin
    // reset with every clock stopped: asynchronous resets alone
    #0.5 rst_n = 1'b0;
    #0.5 check_outputs();

    // clocks running in reset
    run_ref = 1'b1;
    run_fb  = 1'b1;
    repeat (200) #1 check_outputs();

    // released: the logic starts, bias ready after 200 ns
    rst_n = 1'b1;
    fork
      #200 ready = 1'b1;
      repeat (3000) #1 check_outputs();
    join

    // reset again while running
    rst_n = 1'b0;
    repeat (100) #1 check_outputs();

    $display("reset_samples = %0d", samples);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    if (unknown != '0) $display("unknown: %b (ref spi_miso bank icp en_bias en_vco en_div en_buf en_cp hold vint_c locked)", unknown[OUTPUTS-1:2]);
    $finish;
  end

endmodule
