// Band search: four decisions MSB first and a fifth window on the neighbouring code.
module olas_search
  import olas_pkg::*;
(
  input  logic                  clk,         // clk_half
  input  logic                  rst_n,
  input  logic                  start,       // begin a search at this edge
  input  logic                  load,        // put load_code on the bank at this edge, no search
  input  logic [3:0]            load_code,
  input  logic [COUNT_BITS-1:0] fb_count,    // fb edges up to the edge before last
  output logic [3:0]            code,        // the bank: trial codes, then the result
  output logic                  done,        // the result goes on the bank at this edge
  output logic                  fail
);

  // SCHEDULE, in clk_half cycles
  localparam int unsigned SETTLE_CYCLES = (W_GAP - W_READ) / 2;
  localparam int unsigned READ_CYCLES   = W_READ / 2;
  localparam int unsigned COARSE_CYCLES = W_COARSE / 2;
  localparam int unsigned FINE_CYCLES   = W_FINE / 2;

  typedef enum logic [1:0] {IDLE, SETTLE, WINDOW, READ} phase_t;

  phase_t                phase;
  logic [5:0]            timer;
  logic [2:0]            step;               // 0..3 decisions on bits 3..0, 4 the neighbour
  logic [3:0]            kept_code;          // bits kept so far
  logic [COUNT_BITS-1:0] start_count, last_count;
  logic                  last_kept;

  logic [COUNT_BITS-1:0] count, window;
  logic [5:0]            window_cycles;
  logic                  decide, kept;
  logic [3:0]            after, next_code, result;
  logic                  result_fail;
  logic [COUNT_BITS-1:0] count_low, count_high;
  logic [COUNT_BITS:0]   miss_low, miss_high;

  // WINDOW OF THIS STEP
  assign window        = (step < 3'd2) ? COUNT_BITS'(W_COARSE) : COUNT_BITS'(W_FINE);
  assign window_cycles = (step < 3'd2) ? 6'(COARSE_CYCLES - 1) : 6'(FINE_CYCLES - 1);

  // The count is fb edges between the clk_half edges that opened and closed the window; the
  // synchroniser delivers each two edges late, hence the READ phase.
  assign count  = fb_count - start_count;
  assign decide = (phase == READ) && (timer == '0);
  assign kept   = (count >= window);
  assign after  = kept ? code : kept_code;

  // NEIGHBOUR COMPARISON
  // The pair is (kept_code, kept_code + 1); the last decision measured one, the fifth window the other.
  assign count_low  = last_kept ? last_count : count;
  assign count_high = last_kept ? count : last_count;
  assign miss_low   = (count_low  >= window) ? {1'b0, count_low  - window} : {1'b0, window - count_low};
  assign miss_high  = (count_high >= window) ? {1'b0, count_high - window} : {1'b0, window - count_high};

  always_comb begin
    done        = 1'b0;
    next_code   = code;
    result      = code;
    result_fail = 1'b0;
    if (decide) begin
      if (step < 3'd3) begin
        next_code = after | (4'b0100 >> step);
      end else if (step == 3'd3) begin
        if (after == 4'd15) begin
          done        = 1'b1;
          result      = 4'd15;
          result_fail = (count > window);
        end else begin
          next_code = kept ? after + 4'd1 : after;
        end
      end else begin
        done = 1'b1;
        if (kept_code == 4'd0 && count < window) begin
          result      = 4'd0;
          result_fail = 1'b1;
        end else begin
          result = (miss_high < miss_low) ? kept_code + 4'd1 : kept_code;
        end
      end
    end
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      timer       <= '0;
      step        <= '0;
      kept_code   <= '0;
      start_count <= '0;
      last_count  <= '0;
      last_kept   <= 1'b0;
      code        <= BANK_FIRST;
      fail        <= 1'b0;
    end else if (load) begin
      phase <= IDLE;
      code  <= load_code;
      fail  <= 1'b0;
    end else if (start) begin
      phase     <= SETTLE;
      timer     <= 6'(SETTLE_CYCLES - 1);
      step      <= '0;
      kept_code <= '0;
      code      <= BANK_FIRST;
      fail      <= 1'b0;
    end else begin
      case (phase)
        SETTLE: if (timer == '0) begin
          phase <= WINDOW;
          timer <= window_cycles;
        end else begin
          timer <= timer - 1'b1;
        end

        WINDOW: begin
          if (timer == window_cycles - 6'd1) start_count <= fb_count;
          if (timer == '0) begin
            phase <= READ;
            timer <= 6'(READ_CYCLES - 1);
          end else begin
            timer <= timer - 1'b1;
          end
        end

        READ: if (decide) begin
          if (done) begin
            phase <= IDLE;
            code  <= result;
            fail  <= result_fail;
          end else begin
            if (step <= 3'd3) begin
              kept_code <= after;
              last_kept <= kept;
              last_count <= count;
            end
            step  <= step + 3'd1;
            code  <= next_code;
            phase <= SETTLE;
            timer <= 6'(SETTLE_CYCLES - 1);
          end
        end else begin
          timer <= timer - 1'b1;
        end

        default: ;
      endcase
    end
  end

endmodule
