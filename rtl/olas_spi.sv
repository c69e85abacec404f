// SPI register block, mode 0, 16-bit frames of R/W, 7-bit address and 8-bit data.
module olas_spi
  import olas_pkg::*;
(
  input  logic       rst_n,
  input  logic       spi_sclk,
  input  logic       spi_csn,
  input  logic       spi_mosi,
  output logic       spi_miso,

  // reference mux
  input  logic       both_off,               // both mux enables clear
  output logic       ref_sel_applied,        // copies on the falling edge after the write
  output logic       switch_toggle_applied,
  output logic       switch_hold,

  // held configuration
  output logic       cfg_toggle,             // toggles on a write of CTRL or BANK
  output logic       auto_relock,
  output logic       override_en,
  output logic [3:0] override_code,
  output logic [3:0] icp,
  output logic       lol_clear_toggle,
  output logic       ref_lost_clear_toggle,

  // status from the other domains
  input  logic       locked_half,
  input  logic       lol_half,
  input  logic       fail_half,
  input  logic       busy_half,
  input  logic [3:0] chosen_half,
  input  logic       ref_lost_fb,
  input  logic       wd_hold_fb
);

  logic        frame_reset;
  logic [4:0]  bit_count;                    // rising edges of sclk in this frame
  logic [14:0] shift;
  logic        ref_sel, switch_toggle;
  logic        last_bit, is_write, ctrl_write, switching;
  logic [6:0]  write_addr, read_addr;
  logic [4:0]  write_data;                   // the register bits in use
  logic [7:0]  read_data, miso_shift;
  logic        locked_s, lol_s, fail_s, busy_s, ref_lost_s, wd_hold_s;
  logic [3:0]  chosen_s;

  // FRAME
  assign frame_reset = spi_csn || !rst_n;

  always_ff @(posedge spi_sclk or posedge frame_reset) begin
    if (frame_reset) begin
      bit_count <= '0;
      shift     <= '0;
    end else begin
      if (bit_count != 5'd16) bit_count <= bit_count + 5'd1;
      shift <= {shift[13:0], spi_mosi};
    end
  end

  assign last_bit   = (bit_count == 5'd15);
  assign is_write   = last_bit && !shift[14];
  assign write_addr = shift[13:7];
  assign write_data = {shift[3:0], spi_mosi};
  assign ctrl_write = is_write && (write_addr == ADDR_CTRL);
  assign switching  = ctrl_write && ((write_data[0] != ref_sel) || write_data[2]);

  // REGISTERS
  always_ff @(posedge spi_sclk or negedge rst_n) begin
    if (!rst_n) begin
      ref_sel               <= 1'b0;
      auto_relock           <= 1'b1;
      switch_toggle         <= 1'b0;
      override_en           <= 1'b0;
      override_code         <= '0;
      icp                   <= ICP_RESET;
      cfg_toggle            <= 1'b0;
      lol_clear_toggle      <= 1'b0;
      ref_lost_clear_toggle <= 1'b0;
    end else if (is_write) begin
      case (write_addr)
        ADDR_CTRL: begin
          ref_sel     <= write_data[0];
          auto_relock <= write_data[1];
          cfg_toggle  <= !cfg_toggle;
          if (switching) switch_toggle <= !switch_toggle;
        end
        ADDR_BANK: begin
          override_code <= write_data[3:0];
          override_en   <= write_data[4];
          cfg_toggle    <= !cfg_toggle;
        end
        ADDR_PUMP:   icp <= write_data[3:0];
        ADDR_STATUS: begin
          if (write_data[1]) lol_clear_toggle      <= !lol_clear_toggle;
          if (write_data[2]) ref_lost_clear_toggle <= !ref_lost_clear_toggle;
        end
        default: ;
      endcase
    end
  end

  // SWITCH ORDER
  // switch_hold holds clk_half in reset from the write's rising edge; the mux sees the new
  // select and toggle only on the following falling edge. It clears once both enables are
  // off, where the mux's own reset term has taken over.
  always_ff @(posedge spi_sclk or posedge both_off) begin
    if (both_off)       switch_hold <= 1'b0;
    else if (switching) switch_hold <= 1'b1;
  end

  always_ff @(negedge spi_sclk or negedge rst_n) begin
    if (!rst_n) begin
      ref_sel_applied       <= 1'b0;
      switch_toggle_applied <= 1'b0;
    end else begin
      ref_sel_applied       <= ref_sel;
      switch_toggle_applied <= switch_toggle;
    end
  end

  // STATUS
  olas_sync #(.WIDTH(10)) u_sync_status (
    .clk(spi_sclk), .rst_n(rst_n),
    .d({locked_half, lol_half, fail_half, busy_half, chosen_half, ref_lost_fb, wd_hold_fb}),
    .q({locked_s,    lol_s,    fail_s,    busy_s,    chosen_s,    ref_lost_s,  wd_hold_s}));

  assign read_addr = shift[6:0];

  always_comb begin
    case (read_addr)
      ADDR_CTRL:   read_data = {6'b0, auto_relock, ref_sel};
      ADDR_BANK:   read_data = {3'b0, override_en, override_code};
      ADDR_PUMP:   read_data = {4'b0, icp};
      ADDR_STATUS: read_data = {3'b0, busy_s, fail_s, ref_lost_s, lol_s, locked_s && !wd_hold_s};
      ADDR_CODE:   read_data = {4'b0, chosen_s};
      ADDR_DIV:    read_data = 8'(N_DIV);
      default:     read_data = 8'h00;
    endcase
  end

  // READ DATA, shifted out on falling edges from the eighth on
  always_ff @(negedge spi_sclk or posedge frame_reset) begin
    if (frame_reset)              miso_shift <= '0;
    else if (bit_count == 5'd8)   miso_shift <= shift[7] ? read_data : 8'h00;
    else                          miso_shift <= {miso_shift[6:0], 1'b0};
  end

  assign spi_miso = miso_shift[7] && !spi_csn;

endmodule
