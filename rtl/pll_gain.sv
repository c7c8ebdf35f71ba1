// pll_gain: the DCO gain measure and the scaled loop gains
//
// The fine LSB at the chosen code runs from about 0.37 MHz (ff law, band 0, 3 GHz) through 1.59 MHz
// (tt, 4 GHz) to 3.4 MHz (ss, 4.5 GHz). Both gears' gains are multiplied by r / 64 (SCALE, Q2.6), so
// that each gain times the LSB, in MHz, stays what it is at the tt 4 GHz code.
//
// The measure comes from pll_acq's two gain trials in one band, dc codes apart (96), whose errors
// are de apart (fast counts over 128 reference cycles, 64 x LSB / fref a code):
//     r = K_NUM x dc / de,   K_NUM = 26
// so r = 64 at de / dc = 26 / 64, an LSB of 26 x fref / 4096 = 1.58691 MHz. r is clamped to 16 .. 255.
// de = 0 (no gain seen) gives 255. The divide starts on calc and ends 11 cycles later with r_done,
// long before FREQ ends (pll_ctrl then loads r into SCALE).
//
// Effective gains, in 1/256 fine LSB (the filter word's own resolution), rounded half up:
//     Kp_eff = Kp x 32 x r / 64   (Kp registers Q5.3)    at most 32513
//     Ki_eff = Ki x r / 64        (Ki registers Q0.8)    at most 1016, at least 1 unless Ki = 0
//
// The final gear's Kp is then Kp_lo x 1.58691 MHz at every r inside the clamp, 0.595 MHz at the
// reset value, to the measure's resolution (pll_acq: -13 to +18 % at tt, under 8 % at ss). r
// reaches 255 below an LSB of 0.398 MHz, where Kp is Kp_lo x 3.98 x LSB: 0.55 MHz at ff's least
// LSB (0.37 MHz, band 0 at 3 GHz), and 0.36 MHz at least with the measure's worst quantisation
// there (r = 165). That is the least final-gear Kp the logic gives. r = 16 only acts above an LSB
// of 6.3 MHz.

module pll_gain #(
  parameter int unsigned EW = 13           // error width (pll_acq)
) (
  input  logic          ref_clk,
  input  logic          rstb,
  input  logic          calc,              // pulse: start the divide with dc, de
  input  logic [7:0]    dc,                // codes between the gain trials
  input  logic [EW-1:0] de,                // error distance, counts over 128 cycles (magnitude)
  output logic [7:0]    r_meas,            // the measured scale, Q2.6, clamped
  output logic          r_done,            // pulse: r_meas is new
  input  logic [7:0]    r,                 // the scale in use (SCALE)
  input  logic [7:0]    kp_hi, ki_hi, kp_lo, ki_lo,
  output logic [14:0]   kp_hi_eff, kp_lo_eff,
  output logic [9:0]    ki_hi_eff, ki_lo_eff
);

  localparam int unsigned K_NUM = 26;
  localparam logic [7:0]  R_MIN = 8'd16;
  localparam logic [7:0]  R_MAX = 8'd255;

  logic [14:0]   rem;
  logic [8:0]    q;
  logic [3:0]    i;
  logic          busy;
  logic [EW-1:0] den;

  // r = K_NUM x dc / de by shift and subtract
  always_ff @(posedge ref_clk or negedge rstb) begin
    if (!rstb) begin
      rem    <= '0;
      q      <= '0;
      i      <= '0;
      busy   <= 1'b0;
      den    <= '0;
      r_meas <= 8'd64;
      r_done <= 1'b0;
    end else begin
      r_done <= 1'b0;
      if (calc) begin
        if (de == '0) begin
          busy   <= 1'b0;
          r_meas <= R_MAX;
          r_done <= 1'b1;
        end else begin
          rem  <= 15'(dc) * 15'(K_NUM) + 15'(de >> 1);
          den  <= de;
          q    <= '0;
          i    <= 4'd9;
          busy <= 1'b1;
        end
      end else if (busy) begin
        if (i != 4'd0) begin
          if ({9'd0, rem} >= ({{(24-EW){1'b0}}, den} << (i - 4'd1))) begin
            rem <= 15'({9'd0, rem} - ({{(24-EW){1'b0}}, den} << (i - 4'd1)));
            q   <= q | (9'd1 << (i - 4'd1));
          end
          i <= i - 4'd1;
        end else begin
          busy   <= 1'b0;
          r_meas <= (q > 9'(R_MAX)) ? R_MAX : (q < 9'(R_MIN)) ? R_MIN : q[7:0];
          r_done <= 1'b1;
        end
      end
    end
  end

  // scale the four gains
  wire [15:0] kp_hi_m = 16'(kp_hi) * 16'(r) + 16'd1;
  wire [15:0] kp_lo_m = 16'(kp_lo) * 16'(r) + 16'd1;
  /* verilator lint_off UNUSEDSIGNAL */
  wire [15:0] ki_hi_m = 16'(ki_hi) * 16'(r) + 16'd32;
  wire [15:0] ki_lo_m = 16'(ki_lo) * 16'(r) + 16'd32;
  /* verilator lint_on UNUSEDSIGNAL */

  assign kp_hi_eff = kp_hi_m[15:1];
  assign kp_lo_eff = kp_lo_m[15:1];
  assign ki_hi_eff = (ki_hi == 8'd0) ? 10'd0 : (ki_hi_m[15:6] == 10'd0) ? 10'd1 : ki_hi_m[15:6];
  assign ki_lo_eff = (ki_lo == 8'd0) ? 10'd0 : (ki_lo_m[15:6] == 10'd0) ? 10'd1 : ki_lo_m[15:6];

endmodule
