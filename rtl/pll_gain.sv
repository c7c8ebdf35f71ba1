// pll_gain: the final gear's gains scaled by the DCO's measured gain, so that the final gear's loop
// gain (Kp_lo x LSB) is about the same at every corner, band and N.
//
// Why: the fine LSB at the chosen code runs from about 0.37 MHz (ff law, band 0, 3 GHz) through
// 1.58 MHz (tt, 4 GHz) to 3.4 MHz (ss). With fixed Kp_lo = 0.375 LSB the final gear's proportional
// step is 0.2 ps of fb a cycle at the low end, below the ring's own random walk of about 1 ps a cycle,
// and the phase wanders past the lock detector's window (logic bench case 3, bottom_inside); at the
// high end the bandwidth doubles (second reading, case 4).
//
// The measure: the band search's two bracketing points (pll_acq, FREQ's start), codes dc apart (the
// band step, 99 LSB, or an end test's 63 or 64) and errors de apart (fast counts over 128 reference
// cycles: 64 x LSB / fref a code). The scale is
//     r = K_NUM x dc / de   (Q2.6: 64 = x1),   K_NUM = 26, so r = 64 at de / dc = 26 / 64 = 0.406,
// that is at LSB = 0.406 x fref / 64 = 1.59 MHz, the tt 4 GHz code's LSB for which Kp_lo and Ki_lo
// were chosen. r is clamped to 16 .. 255 (x 0.25 .. x 4): de is quantised to +/- 8 (the search's 32-
// cycle trials), so at the lowest gains the measure is coarse and the clamp bounds it.
// Kp_eff = Kp_lo x r / 64 and Ki_eff = Ki_lo x r / 64, each at least 1 and at most 255 (0 stays 0).
//
// calc (a pulse at FREQ's end) starts a 13-cycle shift-subtract divide; the high gear that follows
// lasts 128 cycles, so the result is ready long before the final gear. keep (a jump from preset codes,
// with no search) sets r = 64: the gains as written.

module pll_gain #(
  parameter int unsigned EW = 13           // error width (pll_acq)
) (
  input  logic          ref_clk,
  input  logic          rstb,
  input  logic          calc,              // pulse: start the divide with dc, de
  input  logic          keep,              // pulse: r = 64
  input  logic [7:0]    dc,                // code distance of the search's two points, LSB
  input  logic [EW-1:0] de,                // error distance, counts over 128 cycles (magnitude)
  input  logic [7:0]    kp_lo, ki_lo,      // the registers
  output logic [7:0]    kp_eff, ki_eff,    // the final gear's gains
  output logic [7:0]    r                  // the scale, Q2.6
);

  localparam int unsigned K_NUM = 26;
  localparam logic [7:0]  R_MIN = 8'd16;
  localparam logic [7:0]  R_MAX = 8'd255;

  logic [14:0] rem;          // numerator: up to 255 x 26 = 6630
  logic [8:0]  q;            // quotient, up to 511 before the clamp
  logic [3:0]  i;
  logic        busy;
  logic [EW-1:0] den;

  always_ff @(posedge ref_clk or negedge rstb) begin
    if (!rstb) begin
      rem  <= '0;
      q    <= '0;
      i    <= '0;
      busy <= 1'b0;
      den  <= '0;
      r    <= 8'd64;
    end else if (keep) begin
      busy <= 1'b0;
      r    <= 8'd64;
    end else if (calc) begin
      if (de == '0) begin                 // below the count's resolution: the least gain seen
        busy <= 1'b0;
        r    <= R_MAX;
      end else begin
        rem  <= 15'(dc) * 15'(K_NUM) + 15'(de >> 1);   // rounded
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
        busy <= 1'b0;
        r    <= (q > 9'(R_MAX)) ? R_MAX : (q < 9'(R_MIN)) ? R_MIN : q[7:0];
      end
    end
  end

  // Kp_eff, Ki_eff: k x r / 64, rounded, at least 1 and at most 255
  /* verilator lint_off UNUSEDSIGNAL */   // the low six bits are the rounding's
  wire [15:0] kp_m = 16'(kp_lo) * 16'(r) + 16'd32;
  wire [15:0] ki_m = 16'(ki_lo) * 16'(r) + 16'd32;
  /* verilator lint_on UNUSEDSIGNAL */
  assign kp_eff = (kp_lo == 8'd0) ? 8'd0 : (kp_m[15:6] > 10'd255) ? 8'd255
                : (kp_m[15:6] == 10'd0) ? 8'd1 : kp_m[13:6];
  assign ki_eff = (ki_lo == 8'd0) ? 8'd0 : (ki_m[15:6] > 10'd255) ? 8'd255
                : (ki_m[15:6] == 10'd0) ? 8'd1 : ki_m[13:6];

endmodule
