# Reset test: spi_miso unknown after reset

**Seen.** The first runs of the plain Icarus reset test (tb/olas_reset_tb.sv,
`iverilog -g2012` and `vvp -n` by hand) printed reset_unknown_outputs = 12,
then, after the testbench fix below, reset_unknown_outputs = 1: spi_miso
stayed X from reset on.

**Cause.** The testbench first set rst_n low in its declaration, which
gives no edge, so no asynchronous reset in the logic ran; rst_n now falls
0.5 ns into the run. The remaining fault was in the logic. spi_miso came
straight from the read shift register, whose only reset is spi_csn high
(with rst_n). With spi_csn high from time zero that reset had no edge
either, so the register held X. The output relied on a reset edge reaching
that flip-flop before anyone looks at the pin.

**Fix.** spi_miso is the shift register's top bit gated with spi_csn low,
so it is 0 whenever the device is not selected, whatever the register
holds. The reset test then printed reset_unknown_outputs = 0, and the
logic bench's `signoff sim signoff/olas.toml logic --corner tt` prints the
same.
