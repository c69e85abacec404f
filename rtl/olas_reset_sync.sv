// Reset synchroniser: asserted at once, released on the second clock edge after the request ends.
module olas_reset_sync (
  input  logic clk,
  input  logic reset,      // active high, asynchronous
  output logic rst_n
);

  logic meta;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      meta  <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      meta  <= 1'b1;
      rst_n <= meta;
    end
  end

endmodule
