// Lock detector on the running sum of (count - W_LOCK) over back-to-back windows.
module olas_lock_detect
  import olas_pkg::*;
(
  input  logic                  clk,          // clk_half
  input  logic                  rst_n,
  input  logic                  run,          // loop closed; the baseline is taken at the first edge
  input  logic [COUNT_BITS-1:0] fb_count,     // fb edges up to the edge before last
  output logic                  window_end,   // one cycle after each window's sum is in
  output logic                  slip,         // with window_end: |sum| reached 2, sum restarted
  output logic                  good          // LOCK_WINDOWS windows in a row with |sum| <= 1
);

  localparam int unsigned WINDOW_CYCLES = W_LOCK / 2;
  localparam int unsigned TIMER_BITS    = $clog2(WINDOW_CYCLES);
  localparam int unsigned GOOD_BITS     = $clog2(LOCK_WINDOWS + 1);

  logic [TIMER_BITS-1:0] timer;
  logic                  first;
  logic [COUNT_BITS-1:0] previous, delta;
  logic signed [7:0]     sum;
  logic signed [11:0]    sum_wide;
  logic [GOOD_BITS-1:0]  good_count;
  logic                  read, slipped;

  // Windows start at the first run edge and follow every WINDOW_CYCLES edges; each boundary's
  // count arrives two edges later.
  assign read     = run && (timer == TIMER_BITS'(2'd2));
  assign delta    = fb_count - previous;
  assign sum_wide = 12'(sum) + $signed({2'b00, delta}) - $signed(12'(W_LOCK));
  assign slipped  = (sum_wide >= 12'sd2) || (sum_wide <= -12'sd2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer      <= '0;
      first      <= 1'b1;
      previous   <= '0;
      sum        <= '0;
      good_count <= '0;
      window_end <= 1'b0;
      slip       <= 1'b0;
      good       <= 1'b0;
    end else if (!run) begin
      timer      <= '0;
      first      <= 1'b1;
      sum        <= '0;
      good_count <= '0;
      window_end <= 1'b0;
      slip       <= 1'b0;
      good       <= 1'b0;
    end else begin
      timer      <= timer + 1'b1;
      window_end <= read && !first;
      slip       <= read && !first && slipped;
      if (read) begin
        previous <= fb_count;
        first    <= 1'b0;
        if (!first) begin
          if (slipped) begin
            sum        <= '0;
            good_count <= '0;
            good       <= 1'b0;
          end else begin
            sum <= $signed(sum_wide[7:0]);
            if (good_count != GOOD_BITS'(LOCK_WINDOWS)) good_count <= good_count + 1'b1;
            good <= (good_count >= GOOD_BITS'(LOCK_WINDOWS - 1));
          end
        end
      end
    end
  end

endmodule
