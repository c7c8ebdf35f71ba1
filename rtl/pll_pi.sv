// pll_pi: the proportional-integral filter and its first-order delta-sigma modulator, and the fine
// code register that drives the DCO in every state.
//
//   integral += sign * Ki;  word = integral + sign * Kp;  both clamped to 0 .. 2^FW - 1 + 255/256
//   (fine LSBs with 8 fractional bits); the word's fraction is dithered into the FW-bit fine code by
//   a first-order error-feedback modulator (the carry of acc + frac) at fref.
// sign = +1 when up_s = 1 (bbpd q: fb late, raise the code). up_s is the detector's decision sampled
// on ref's falling edge (pll_ctrl); the code changes on the next rising edge: one ref cycle from the
// detector's ref edge to the code change.
//
// What the fine register does each rising edge, first match wins:
//   preset   integral <= {preset, frac}, code <= preset     (RESET, REG_ON, a FINE write, the jump)
//   force    integral <= {force_code, 0}, code <= force_code (SEARCH, FREQ: the acquisition's code;
//                                        so FREQ's result sits in the integral at the entry to tracking)
//   avg_load integral <= mean of the driven word over the last 32 high-gear cycles (the gear change)
//   run      filter step                                     (tracking, after the divider's restart)
//   else     hold                                            (ERROR, the restart's two hold cycles)
//
// The gear change (avg_load): in the high gear the integral dithers by a few Ki_hi (0.25 LSB) and its
// value in the last cycle can sit an LSB or more from the code that holds the frequency; near a rail
// the proportional kick (8 LSB) is clipped on one side, so even the integral's mean sits off it (1.4
// LSB at a target 6 LSB below the top code). The final gear's Kp_lo (0.375 LSB) can't hold such an
// error: the phase runs until Ki_lo (3/256 LSB a cycle) has walked the integral back, about a hundred
// cycles, and the first lock windows fail. What holds the frequency in lock is the mean of the word
// driven (integral plus kick, after the clamp): the final gear starts from that mean over the high
// gear's last 32 cycles (avg_acc high for the 31 before the change, which adds its own). The sum keeps
// the 8 fraction bits, so the mean is exact to 1/256 LSB.
// A preset or a forced code clears the sum; the mean is loaded only over 32 undisturbed cycles.

module pll_pi #(
  parameter int unsigned FW = 7,               // fine word width
  parameter logic [FW-1:0] D_FINE = '0         // the fine code in reset: set by pll_ctrl
) (
  input  logic          ref_clk,
  input  logic          rstb,
  input  logic          up_s,        // detector decision, sampled on ref's falling edge
  input  logic          hi_gear,     // 1: Kp_hi, Ki_hi; 0: Kp_lo, Ki_lo
  input  logic [14:0]   kp_hi, kp_lo,   // 1/256 fine LSB (pll_gain)
  input  logic [9:0]    ki_hi, ki_lo,
  input  logic          preset,
  input  logic [FW-1:0] preset_code,
  input  logic [7:0]    preset_frac,
  input  logic          force_en,
  input  logic [FW-1:0] force_code,
  input  logic          run,
  input  logic          avg_acc,     // add the integral into the mean's sum (the last 32 high-gear cycles)
  input  logic          avg_load,    // the gear change: the integral takes the mean of those 32
  output logic [FW-1:0] fine,        // the fine code (registered)
  output logic [FW-1:0] icode        // the integral's integer part
);

  localparam int unsigned FB = 8;              // fractional bits below the fine LSB
  localparam int unsigned WW = FW + FB;        // unsigned word width: 0 .. 127 + 255/256
  localparam int unsigned SW = WW + 2;         // signed width for sums before the clamp
  localparam logic signed [SW-1:0] WMAX = SW'((1 << WW) - 1);
  localparam logic [FW-1:0] CMAX = '1;

  logic [WW-1:0] integ;       // integral, Q7.8 fine LSBs
  logic [FB-1:0] dsm_acc;     // delta-sigma accumulator
  logic [WW+4:0] isum;        // sum of 32 integrals (5 bits more than a word)
  logic [4:0]    isum_k;      // integrals in the sum: the mean is loaded only with 31 here (+ this cycle's)

  wire [14:0] kp_sel = hi_gear ? kp_hi : kp_lo;
  wire [9:0]  ki_sel = hi_gear ? ki_hi : ki_lo;
  wire signed [SW-1:0] kp_w = $signed(SW'(kp_sel));
  wire signed [SW-1:0] ki_w = $signed(SW'(ki_sel));

  function automatic logic [WW-1:0] clamp_w(input logic signed [SW-1:0] x);
    if (x < 0)          return '0;
    else if (x > WMAX)  return WW'(WMAX);
    else                return x[WW-1:0];
  endfunction

  wire signed [SW-1:0] integ_s = $signed({2'b00, integ});
  wire [WW-1:0] integ_n = clamp_w(up_s ? integ_s + ki_w : integ_s - ki_w);
  wire [WW-1:0] word    = clamp_w(up_s ? $signed({2'b00, integ_n}) + kp_w
                                       : $signed({2'b00, integ_n}) - kp_w);
  wire [FB:0]   dsm_sum = {1'b0, dsm_acc} + {1'b0, word[FB-1:0]};
  wire [FW:0]   code_n  = {1'b0, word[WW-1:FB]} + {{FW{1'b0}}, dsm_sum[FB]};
  wire [FW-1:0] fine_n  = code_n[FW] ? CMAX : code_n[FW-1:0];
  wire [WW+4:0] isum_n  = isum + {5'd0, word};       // with this cycle's word: 32 of them at avg_load
  wire [WW-1:0] i_mean  = isum_n[WW+4:5];

  always_ff @(posedge ref_clk or negedge rstb) begin
    if (!rstb) begin
      integ   <= {D_FINE, {FB{1'b0}}};
      dsm_acc <= '0;
      fine    <= D_FINE;
    end else if (avg_load && (isum_k == 5'd31) && !preset && !force_en) begin
      integ   <= i_mean;
      dsm_acc <= '0;
      fine    <= i_mean[WW-1:FB];
    end else if (preset) begin
      integ   <= {preset_code, preset_frac};
      dsm_acc <= '0;
      fine    <= preset_code;
    end else if (force_en) begin
      integ   <= {force_code, {FB{1'b0}}};
      dsm_acc <= '0;
      fine    <= force_code;
    end else if (run) begin
      integ   <= integ_n;
      dsm_acc <= dsm_sum[FB-1:0];
      fine    <= fine_n;
    end
  end

  always_ff @(posedge ref_clk or negedge rstb) begin
    if (!rstb) begin
      isum   <= '0;
      isum_k <= '0;
    end else if (avg_acc && !preset && !force_en && (isum_k != 5'd31)) begin
      isum   <= isum_n;
      isum_k <= isum_k + 5'd1;
    end else if (!avg_acc || preset || force_en) begin
      isum   <= '0;
      isum_k <= '0;
    end
  end

  assign icode = integ[WW-1:FB];

endmodule
