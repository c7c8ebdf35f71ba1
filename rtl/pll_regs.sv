// pll_regs: the register block. Writes (wr, addr, wdata) are sampled on ref's rising edge; rdata is
// the register at addr, combinational from addr (and from the status it shows). Reset values are
// what ships (pll_ctrl sets them): with no write the loop makes 4.0 GHz from 250 MHz.
//
//   addr  name      bits   reset          meaning
//   0x0   CTRL      [1:0]  -              an action, not stored (reads 0): bit 0 jumps at once to
//                                         tracking from the preset codes (regulator on, divider
//                                         released); bit 1: that jump enters the high gear
//   0x1   NSEL      [1:0]  2              N/2 = 6 + nsel (N = 12, 14, 16, 18); a write after REG_ON
//                                         restarts at SEARCH (and leaves ERROR)
//   0x2   BAND      [5:0]  32             preset band code (used by the jump)
//   0x3   FINE      [6:0]  64             preset fine code; a write loads the integral with {FINE, FRAC}
//   0x4   KP_HI     [7:0]  0x40 = 8.0     high-gear Kp, fine LSBs at r = 64, Q5.3
//   0x5   KI_HI     [7:0]  0x40 = 0.25    high-gear Ki, fine LSBs at r = 64, Q0.8
//   0x6   KP_LO     [7:0]  0x03 = 0.375   final-gear Kp at r = 64, Q5.3
//   0x7   KI_LO     [7:0]  0x03 = 3/256   final-gear Ki at r = 64, Q0.8
//   0x8   HI_LEN    [7:0]  128            high-gear length, ref cycles; 0 skips the high gear, and
//                                         the loop then fails to lock (ERROR at ss in the model)
//   0x9   FRAC      [7:0]  0              the integral's fraction loaded with FINE, Q0.8 (R13)
//   0xA   STATUS    ro     -              [2:0] state, [3] lock, [4] error
//   0xB   BAND_NOW  ro     -              [5:0] the band code driven now
//   0xC   FINE_NOW  ro     -              [6:0] the fine code driven now
//   0xD   FAILS     ro     -              [1:0] consecutive failed attempts (0..2; the third is ERROR)
//   0xE   CAUSE     ro     -              [2:0] why ERROR was entered: 0 none, 1 below range (band 63
//                                         at fine max too slow), 2 above range (band 0 at fine min
//                                         too fast), 3 fine code at the outward rail of an end band,
//                                         4 three consecutive failed attempts
//   0xF   FREQ_CODE ro     -              [6:0] the fine code that FREQ ended on (loaded into the
//                                         integral at the entry to tracking); [7] 1 once FREQ has ended
//   0x10  SCALE     [7:0]  64 = x1        r, Q2.6: every gain above is used times r / 64. A write is
//                                         clamped to 16 .. 255; FREQ's end loads the measured r
//                                         (pll_gain), 64 at an LSB of 1.58691 MHz; a jump keeps r
//   0x11..0x1F          -                 read 0

module pll_regs #(
  parameter int unsigned FW = 7,               // fine word width
  // reset values: set by pll_ctrl, where the shipped values and their reasons are
  parameter logic [1:0]    D_NSEL   = 2'd0,
  parameter logic [5:0]    D_BAND   = 6'd0,
  parameter logic [FW-1:0] D_FINE   = '0,
  parameter logic [7:0]    D_KP_HI  = 8'd0,
  parameter logic [7:0]    D_KI_HI  = 8'd0,
  parameter logic [7:0]    D_KP_LO  = 8'd0,
  parameter logic [7:0]    D_KI_LO  = 8'd0,
  parameter logic [7:0]    D_HI_LEN = 8'd0,
  parameter logic [7:0]    D_FRAC   = 8'd0
) (
  input  logic          ref_clk,
  input  logic          rstb,
  input  logic          wr,
  input  logic [4:0]    addr,
  input  logic [7:0]    wdata,
  output logic [7:0]    rdata,
  // stored registers
  output logic [1:0]    r_nsel,
  output logic [5:0]    r_band,
  output logic [FW-1:0] r_fine,
  output logic [7:0]    r_kp_hi,
  output logic [7:0]    r_ki_hi,
  output logic [7:0]    r_kp_lo,
  output logic [7:0]    r_ki_lo,
  output logic [7:0]    r_hi_len,
  output logic [7:0]    r_frac,
  output logic [7:0]    r_scale,
  // the measured scale, loaded at FREQ's end
  input  logic          scale_load,
  input  logic [7:0]    scale_meas,
  // write strobes of the registers that act
  output logic          w_ctrl,
  output logic          w_nsel,
  output logic          w_band,
  output logic          w_fine,
  // status shown at the read-only addresses
  input  logic [2:0]    st_state,
  input  logic          st_lock,
  input  logic          st_error,
  input  logic [5:0]    st_band,
  input  logic [FW-1:0] st_fine,
  input  logic [1:0]    st_fails,
  input  logic [2:0]    st_cause,
  input  logic [FW-1:0] st_freq_code,
  input  logic          st_freq_done
);

  localparam logic [4:0] A_CTRL = 5'h00, A_NSEL = 5'h01, A_BAND = 5'h02, A_FINE = 5'h03;
  localparam logic [4:0] A_KP_HI = 5'h04, A_KI_HI = 5'h05, A_KP_LO = 5'h06, A_KI_LO = 5'h07;
  localparam logic [4:0] A_HI_LEN = 5'h08, A_FRAC = 5'h09, A_STATUS = 5'h0A, A_BAND_NOW = 5'h0B;
  localparam logic [4:0] A_FINE_NOW = 5'h0C, A_FAILS = 5'h0D, A_CAUSE = 5'h0E, A_FREQ_CODE = 5'h0F;
  localparam logic [4:0] A_SCALE = 5'h10;
  localparam logic [7:0] R_MIN = 8'd16;

  assign w_ctrl = wr && (addr == A_CTRL);
  assign w_nsel = wr && (addr == A_NSEL);
  assign w_band = wr && (addr == A_BAND);
  assign w_fine = wr && (addr == A_FINE);

  always_ff @(posedge ref_clk or negedge rstb) begin
    if (!rstb) begin
      r_nsel   <= D_NSEL;
      r_band   <= D_BAND;
      r_fine   <= D_FINE;
      r_kp_hi  <= D_KP_HI;
      r_ki_hi  <= D_KI_HI;
      r_kp_lo  <= D_KP_LO;
      r_ki_lo  <= D_KI_LO;
      r_hi_len <= D_HI_LEN;
      r_frac   <= D_FRAC;
    end else if (wr) begin
      case (addr)
        A_NSEL:   r_nsel   <= wdata[1:0];
        A_BAND:   r_band   <= wdata[5:0];
        A_FINE:   r_fine   <= wdata[FW-1:0];
        A_KP_HI:  r_kp_hi  <= wdata;
        A_KI_HI:  r_ki_hi  <= wdata;
        A_KP_LO:  r_kp_lo  <= wdata;
        A_KI_LO:  r_ki_lo  <= wdata;
        A_HI_LEN: r_hi_len <= wdata;
        A_FRAC:   r_frac   <= wdata;
        default: ;                     // CTRL is an action; 0xA..0xF are read-only
      endcase
    end
  end

  // SCALE: a write wins over the measure in the same cycle
  always_ff @(posedge ref_clk or negedge rstb) begin
    if (!rstb)                       r_scale <= 8'd64;
    else if (wr && addr == A_SCALE)  r_scale <= (wdata < R_MIN) ? R_MIN : wdata;
    else if (scale_load)             r_scale <= scale_meas;
  end

  always_comb begin
    case (addr)
      A_CTRL:      rdata = 8'd0;
      A_NSEL:      rdata = {6'd0, r_nsel};
      A_BAND:      rdata = {2'd0, r_band};
      A_FINE:      rdata = 8'(r_fine);
      A_KP_HI:     rdata = r_kp_hi;
      A_KI_HI:     rdata = r_ki_hi;
      A_KP_LO:     rdata = r_kp_lo;
      A_KI_LO:     rdata = r_ki_lo;
      A_HI_LEN:    rdata = r_hi_len;
      A_FRAC:      rdata = r_frac;
      A_STATUS:    rdata = {3'd0, st_error, st_lock, st_state};
      A_BAND_NOW:  rdata = {2'd0, st_band};
      A_FINE_NOW:  rdata = 8'(st_fine);
      A_FAILS:     rdata = {6'd0, st_fails};
      A_CAUSE:     rdata = {5'd0, st_cause};
      A_FREQ_CODE: rdata = {st_freq_done, 7'(st_freq_code)};
      A_SCALE:     rdata = r_scale;
      default:     rdata = 8'd0;
    endcase
  end

endmodule
