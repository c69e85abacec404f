# Reset test: spi_miso unknown in the first SPI read

**Seen.** With an SPI read added to the Icarus reset test (tb/olas_reset_tb.sv
under `iverilog -g2012` and `vvp -n`, RTL of d41d3aa), the test printed
reset_unknown_outputs = 1: spi_miso was X from the falling edge of spi_csn
until the first falling sclk edge of the first frame.

**Cause.** The frame's bit counter and read shift register are reset
asynchronously by spi_csn high or rst_n low. The testbench set spi_csn high
in its declaration, so that reset term was high from time zero and rst_n's
own fall gave it no edge. In silicon the reset is a level and holds those
flip-flops cleared, but in RTL simulation an edge-triggered reset with no
edge leaves them X.

**Fix (c05b24c).** The testbench drives spi_csn high 0.5 ns into the run together
with rst_n low, as a host holds its chip select from power-up. The logic
bench (`signoff sim signoff/olas.toml logic` at c05b24c) then printed
reset_unknown_outputs = 0 over 8150 samples, 5100 of them
with spi_csn low and 4019 on ref_b.
