// pll_ctrl: the loop's logic, clocked by ref (250 MHz), asynchronous active-low reset rstb.
//
// Blocks, one a file: pll_regs (registers and read-back), pll_fcount (a Gray counter in a foreign
// clock domain, synchronised into ref: one on ckdiv, one on fb), pll_acq (band search and
// frequency acquisition), pll_pi (proportional-integral filter, delta-sigma, the fine code
// register), pll_lockdet (lock detector). The sequencer is here.
//
// ---- Sequence and cycle counts (ref cycles, 4 ns each) ---------------------------------------
//   RESET     1 cycle after rstb rises: codes at their presets, regulator off, divider in reset
//   REG_ON    100 cycles (0.4 us): reg_en = 1, reg_fast = 1 for the first 25 (100 ns); divider held
//   SEARCH    6 trials x 37 = 222 cycles (0.89 us), + 37 for an end test at the bank's ends, then
//             two gain trials of 69 (pll_acq): binary band search by frequency count, divider
//             running (fb feeds the slow count); ERROR when no band reaches the target (end tests)
//   FREQ      11 + 133 = 144 cycles (0.58 us) when the first window passes, + 48 to 144 for each
//             window that does not, + 133 for each band step (pll_acq); divider running; ERROR at the
//             outward rail of an end band. Its fine code loads the integral.
//   TRACK_HI  HI_LEN cycles (128, 0.51 us) in the high gear, its gains and the final gear's scaled
//             by SCALE, which the measure of the gain trials has just replaced (pll_gain). Entered
//             from FREQ, the divider is held in reset for the first cycle and released (div_rstb = 0 for one reference cycle), so fb
//             starts aligned with ref; the filter holds for 2 cycles (until the detector sees the
//             first aligned fb edge), then runs.
//   TRACK_LO  the final gear; lock after two good 64-cycle windows: 128 cycles (0.51 us) at the least,
//             192 when the gear change spoils the first window (pll_lockdet)
//   ERROR     holds, error = 1, until a write to NSEL (-> SEARCH)
// Reset release to lock: 1 + 100 + 360 + 144 + 128 + 128 = 861 cycles (3.44 us) when FREQ passes its
// first window and lock comes with the first two windows; 861 + 48 + 64 = 973 (3.89 us) with one
// failed FREQ window at cycle 32 and a spoilt first lock window. Against the limit of 4 us.
//
// Restarts at SEARCH (lock cleared): a write to NSEL in any state after REG_ON; a failed attempt:
// loss of lock (pll_lockdet: a slip, a window outside 32 +/- 24, the fine code at a rail), no lock in
// 8 final-gear windows or the fine code at a rail before lock, FREQ without an end in 8 windows or
// an outward rail that would step the band back. The third failed attempt running is ERROR (cause 4);
// the integral at the outward rail of an end band in the final gear is ERROR at once (cause 1 or 2);
// the count clears on lock and on each write to NSEL. A write to NSEL leaves ERROR.
//
// CTRL bit 0 (any state but ERROR) jumps at once to TRACK_HI (bit 1 = 1) or TRACK_LO from the
// preset codes (BAND, {FINE, FRAC} into the integral), with the regulator on (no fast start) and the
// divider released at once (no reset pulse): for transistor runs started from preset codes. The
// jump keeps SCALE as it stands, so such a run writes the corner's r before it.
//
// Detector sense: up = bbpd q = 1 when fb was low at ref's rising edge (fb late): raise the code.
// up is sampled on ref's falling edge, mid-cycle, clear of the detector's decision that follows each
// rising edge; the code then changes on the next rising edge: one ref cycle from the detector's ref
// edge to the code change. That path, from the falling-edge flop through the filter's adders to the
// fine register, is a half-cycle (2 ns) path.
//
// Register map: pll_regs (header). Reset values are set here (loop benches read D_KP_LO and D_HI_LEN
// from this file).

module pll_ctrl #(
  parameter int unsigned FW = 7     // fine word width (the DCO's fine DAC)
) (
  input  logic          ref_clk,   // ref, the reference clock, 250 MHz (`ref` is a keyword of SystemVerilog)
  input  logic          rstb,      // asynchronous reset, active low
  input  logic          up,        // bbpd q: 1 = fb late, raise the code
  input  logic          fb,        // retime q: the fb edges (slow count, slip count)
  input  logic          ckdiv,     // div2 q, fout/2: the fast frequency counter's clock
  input  logic          wr,        // register write strobe
  input  logic [4:0]    addr,      // register address
  input  logic [7:0]    wdata,     // register write data
  output logic [7:0]    rdata,     // read-back of the register at addr (combinational from addr)
  output logic [5:0]    band,      // DCO band code
  output logic [FW-1:0] fine,      // DCO fine code (delta-sigma dithered while tracking)
  output logic          reg_en,    // regulator enable
  output logic          reg_fast,  // regulator fast start (filter R shorted)
  output logic [1:0]    nsel,      // divider select, N/2 = 6 + nsel
  output logic          div_rstb,  // divider reset, active low
  output logic          lock,      // lock flag
  output logic          error,     // error flag
  output logic [2:0]    state      // sequencer state (codes below)
);

  // ---- state codes ----------------------------------------------------------------------------
  localparam logic [2:0] S_RESET    = 3'd0;
  localparam logic [2:0] S_REG_ON   = 3'd1;
  localparam logic [2:0] S_SEARCH   = 3'd2;
  localparam logic [2:0] S_FREQ     = 3'd3;
  localparam logic [2:0] S_TRACK_HI = 3'd4;
  localparam logic [2:0] S_TRACK_LO = 3'd5;
  localparam logic [2:0] S_ERROR    = 3'd7;

  // ---- reset values (reasons in the design notes) -----------------------------------------------
  localparam logic [1:0] D_NSEL   = 2'd2;      // N = 16: 4.0 GHz from 250 MHz
  localparam logic [5:0] D_BAND   = 6'd32;     // middle of the 64-band bank
  localparam logic [6:0] D_FINE   = 7'd64;     // middle of the 7-bit fine DAC
  localparam logic [7:0] D_KP_HI  = 8'h40;     // 8.0 LSB: 2 x FREQ's 4 LSB residual at 1 MHz/LSB
  localparam logic [7:0] D_KI_HI  = 8'h40;     // 0.25 LSB: Kp_hi / 32; the divider's reset aligns fb with
                                               // ref at the entry to tracking, so no large phase error
                                               // winds the integral up (a start at random phase does)
  localparam logic [7:0] D_KP_LO  = 8'h03;     // 0.375 LSB: planned for 9 MHz at 1.5 MHz/LSB; the model
                                               // reads about 20 MHz at tt (the detector's jitter is
                                               // smaller than planned); 0.125 keeps the logic bench's
                                               // cases from holding lock (docs/attempts)
  localparam logic [7:0] D_KI_LO  = 8'h03;     // 3/256 LSB: Kp_lo / 32
  localparam logic [7:0] D_HI_LEN = 8'd128;    // 0.51 us: pulls in half a fb period of phase
  localparam logic [7:0] D_FRAC   = 8'h00;     // the integral's preset fraction (R13): none

  // ---- sequencer timing ---------------------------------------------------------------------------
  localparam int unsigned REG_FAST_CYC = 25;   // 100 ns of fast regulator start
  localparam int unsigned REG_ON_CYC   = 100;  // 0.4 us regulator start in all (budget)
  localparam logic [1:0]  HOLD_CYC     = 2'd2; // filter holds after the divider's restart

  // ---- counter widths -----------------------------------------------------------------------------
  localparam int unsigned FCW = 12;  // fast count: at most 28 counts a ref cycle (7 GHz), 3584 in 128
  localparam int unsigned SCW = 10;  // slow count: at most 4.6 fb edges a ref cycle, 593 in 128

  // ---- registers ------------------------------------------------------------------------------------
  logic [1:0]    r_nsel;
  logic [5:0]    r_band;
  logic [FW-1:0] r_fine;
  logic [7:0]    r_kp_hi, r_ki_hi, r_kp_lo, r_ki_lo, r_hi_len, r_frac, r_scale;
  logic [7:0]    scale_meas;
  logic          scale_load;
  logic          w_ctrl, w_nsel, w_band, w_fine;

  logic [2:0]    st, st_n;
  logic [1:0]    fails;
  logic [2:0]    cause_q;
  logic [FW-1:0] freq_code;
  logic          freq_done;
  logic          lock_d;
  logic [5:0]    band_q;
  logic [FW-1:0] fine_pi;
  logic [FW-1:0] icode;          // the integral's integer code

  pll_regs #(
    .FW(FW), .D_NSEL(D_NSEL), .D_BAND(D_BAND), .D_FINE(FW'(D_FINE)), .D_KP_HI(D_KP_HI),
    .D_KI_HI(D_KI_HI), .D_KP_LO(D_KP_LO), .D_KI_LO(D_KI_LO), .D_HI_LEN(D_HI_LEN), .D_FRAC(D_FRAC)
  ) u_regs (
    .ref_clk, .rstb, .wr, .addr, .wdata, .rdata,
    .r_nsel, .r_band, .r_fine, .r_kp_hi, .r_ki_hi, .r_kp_lo, .r_ki_lo, .r_hi_len, .r_frac, .r_scale,
    .scale_load, .scale_meas,
    .w_ctrl, .w_nsel, .w_band, .w_fine,
    .st_state(st), .st_lock(lock_d), .st_error(st == S_ERROR), .st_band(band_q), .st_fine(fine_pi),
    .st_fails(fails), .st_cause(cause_q), .st_freq_code(freq_code), .st_freq_done(freq_done)
  );

  // ---- detector sample: ref's falling edge, mid-cycle ------------------------------------------------
  logic up_s;
  always_ff @(negedge ref_clk or negedge rstb) begin
    if (!rstb) up_s <= 1'b0;
    else       up_s <= up;
  end

  // ---- frequency counts (R2) ------------------------------------------------------------------------
  logic [FCW-1:0] fast_cnt;
  logic [SCW-1:0] slow_cnt;

  pll_fcount #(.W(FCW), .NEG_FIRST(1'b0)) u_fast (
    .cnt_clk(ckdiv), .ref_clk, .rstb, .bin(fast_cnt));
  pll_fcount #(.W(SCW), .NEG_FIRST(1'b1)) u_slow (
    .cnt_clk(fb), .ref_clk, .rstb, .bin(slow_cnt));

  // ---- acquisition ------------------------------------------------------------------------------------
  logic          acq_start, acq_in_freq, acq_done, acq_fail, acq_err;
  logic [5:0]    acq_band;
  logic [FW-1:0] acq_code;
  logic [2:0]    acq_cause;
  logic [7:0]    acq_g_dc;
  logic [12:0]   acq_g_de;
  logic          acq_g_calc;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0]    acq_s_step;     // the band step in use: for the benches, read by hierarchy
  /* verilator lint_on UNUSEDSIGNAL */

  wire acquiring = (st == S_SEARCH) || (st == S_FREQ);

  pll_acq #(.FW(FW), .FCW(FCW), .SCW(SCW)) u_acq (
    .ref_clk, .rstb, .start(acq_start), .en(acquiring), .half(4'd6 + {2'd0, r_nsel}),
    .fast(fast_cnt), .slow(slow_cnt), .band(acq_band), .code(acq_code), .in_freq(acq_in_freq),
    .done(acq_done), .fail(acq_fail), .err(acq_err), .cause(acq_cause), .g_calc(acq_g_calc),
    .g_dc(acq_g_dc), .g_de(acq_g_de), .s_step(acq_s_step)
  );

  // ---- sequencer ---------------------------------------------------------------------------------------
  logic [6:0] reg_cnt;        // cycles in REG_ON
  logic [7:0] hi_cnt;         // cycles left in TRACK_HI
  logic [1:0] hold_cnt;       // filter hold cycles left after the divider's restart
  logic       div_rstb_q;
  logic       ld_loss, ld_fail;

  wire tracking  = (st == S_TRACK_HI) || (st == S_TRACK_LO);
  wire after_reg = acquiring || tracking || (st == S_ERROR);
  wire jump      = w_ctrl && wdata[0] && (st != S_ERROR);
  wire jump_hi   = wdata[1];
  wire nsel_rst  = w_nsel && after_reg;                 // a write to NSEL: restart at SEARCH
  // the integral at the outward rail of an end band in the final gear: the loop wants a code beyond
  // the bank's last, so no band reaches the target (causes 1 and 2, as the search's end tests). The
  // frequency count can't see this when the target lies within FREQ's +/- 1 count of the end code.
  wire end_rail  = (st == S_TRACK_LO) && (((band_q == 6'd63) && (icode == '1)) ||
                                          ((band_q == 6'd0)  && (icode == '0)));
  wire att_fail  = !end_rail &&
                   ((acquiring && acq_fail) || ((st == S_TRACK_LO) && (ld_loss || ld_fail)));
  wire third     = att_fail && (fails == 2'd2);
  wire to_track  = (r_hi_len != 8'd0);                  // HI_LEN = 0 skips the high gear

  always_comb begin
    st_n = st;
    case (st)
      S_RESET:    st_n = S_REG_ON;
      S_REG_ON:   if (reg_cnt == 7'(REG_ON_CYC - 1)) st_n = S_SEARCH;
      S_SEARCH,
      S_FREQ:     if (acq_err || third)   st_n = S_ERROR;
                  else if (acq_fail)      st_n = S_SEARCH;
                  else if (acq_done)      st_n = to_track ? S_TRACK_HI : S_TRACK_LO;
                  else if (acq_in_freq)   st_n = S_FREQ;
      S_TRACK_HI: if (hi_cnt <= 8'd1) st_n = S_TRACK_LO;
      S_TRACK_LO: if (third || end_rail) st_n = S_ERROR;
                  else if (att_fail) st_n = S_SEARCH;
      S_ERROR:    st_n = S_ERROR;
      default:    st_n = S_RESET;                    // code 6 is not used
    endcase
    if (nsel_rst) st_n = S_SEARCH;
    if (jump)     st_n = jump_hi ? S_TRACK_HI : S_TRACK_LO;
  end

  // a new search on every entry to SEARCH, and on a restart from SEARCH itself
  assign acq_start = (st_n == S_SEARCH) && ((st != S_SEARCH) || nsel_rst || acq_fail);
  wire   from_freq = (st == S_FREQ) && (st_n == S_TRACK_HI || st_n == S_TRACK_LO) && !jump;

  always_ff @(posedge ref_clk or negedge rstb) begin
    if (!rstb) begin
      st         <= S_RESET;
      reg_cnt    <= '0;
      hi_cnt     <= '0;
      hold_cnt   <= '0;
      div_rstb_q <= 1'b0;
      fails      <= '0;
      cause_q    <= '0;
      freq_code  <= D_FINE;
      freq_done  <= 1'b0;
      band_q     <= D_BAND;
    end else begin
      st         <= st_n;
      reg_cnt    <= (st == S_REG_ON) ? reg_cnt + 7'd1 : 7'd0;
      if (st_n == S_TRACK_HI && (st != S_TRACK_HI || jump))
        hi_cnt <= r_hi_len;
      else if (st == S_TRACK_HI && hi_cnt != 8'd0)
        hi_cnt <= hi_cnt - 8'd1;
      hold_cnt   <= from_freq ? HOLD_CYC : (hold_cnt != 2'd0 && !jump) ? hold_cnt - 2'd1 : 2'd0;
      // the divider: held in RESET and REG_ON, and for the first cycle of tracking after FREQ
      div_rstb_q <= !((st_n == S_RESET) || (st_n == S_REG_ON) || from_freq);
      // failed attempts running
      if (nsel_rst || lock_d)  fails <= '0;
      else if (att_fail)       fails <= third ? 2'd2 : fails + 2'd1;
      if (nsel_rst)                  cause_q <= '0;
      else if (acquiring && acq_err) cause_q <= acq_cause;
      else if (end_rail)             cause_q <= (band_q == 6'd0) ? 3'd2 : 3'd1;
      else if (third)                cause_q <= 3'd4;
      if (from_freq) begin
        freq_code <= acq_code;
        freq_done <= 1'b1;
      end else if (acq_start) begin
        freq_done <= 1'b0;
      end
      // the band code: the preset in RESET and REG_ON and at a jump, the acquisition's while it owns it
      if (jump)                                  band_q <= r_band;
      else if (acquiring)                        band_q <= acq_band;
      else if (w_band)                           band_q <= wdata[5:0];
      else if (st == S_RESET || st == S_REG_ON)  band_q <= r_band;
    end
  end

  // ---- gains of both gears scaled by SCALE, which FREQ's end loads with the measured r --------------
  logic [14:0] kp_hi_eff, kp_lo_eff;
  logic [9:0]  ki_hi_eff, ki_lo_eff;
  logic [7:0]  r_meas;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        r_done;           // ends 11 cycles after the gain trials, long before FREQ
  /* verilator lint_on UNUSEDSIGNAL */

  pll_gain #(.EW(13)) u_gain (
    .ref_clk, .rstb, .calc(acq_g_calc), .dc(acq_g_dc), .de(acq_g_de), .r_meas, .r_done,
    .r(r_scale), .kp_hi(r_kp_hi), .ki_hi(r_ki_hi), .kp_lo(r_kp_lo), .ki_lo(r_ki_lo),
    .kp_hi_eff, .kp_lo_eff, .ki_hi_eff, .ki_lo_eff
  );

  assign scale_load = from_freq;
  assign scale_meas = r_meas;

  // ---- proportional-integral filter, delta-sigma and the fine register -----------------------------
  // The gear change loads the mean of the integral over the high gear's last 32 cycles (pll_pi), when
  // the high gear lasts 32 cycles or more and runs undisturbed to its end (no jump, no write, no hold).
  wire avg_on   = (st == S_TRACK_HI) && (r_hi_len >= 8'd32) && (hold_cnt == 2'd0) && !jump && !nsel_rst
                  && !w_fine;
  wire avg_acc  = avg_on && (hi_cnt <= 8'd32) && (hi_cnt > 8'd1);
  wire avg_load = avg_on && (hi_cnt == 8'd1) && (st_n == S_TRACK_LO);
  wire pi_preset = (st == S_RESET) || (st == S_REG_ON) || jump || (w_fine && !acquiring);

  pll_pi #(.FW(FW), .D_FINE(FW'(D_FINE))) u_pi (
    .ref_clk, .rstb, .up_s, .hi_gear(st == S_TRACK_HI),
    .kp_hi(kp_hi_eff), .ki_hi(ki_hi_eff), .kp_lo(kp_lo_eff), .ki_lo(ki_lo_eff),
    .preset(pi_preset), .preset_code(w_fine ? wdata[FW-1:0] : r_fine), .preset_frac(r_frac),
    .force_en(acquiring), .force_code(acq_code),
    .run(tracking && (hold_cnt == 2'd0) && !nsel_rst),
    .avg_acc(avg_acc), .avg_load(avg_load),
    .fine(fine_pi), .icode(icode)
  );

  // ---- lock detector (R3) ------------------------------------------------------------------------------
  pll_lockdet #(.FW(FW), .SW(SCW), .TMO_WIN(8)) u_lock (
    .ref_clk, .rstb, .run(st == S_TRACK_LO), .clr(nsel_rst || jump), .up_s, .icode,
    .slow(slow_cnt), .lock(lock_d), .loss(ld_loss), .fail(ld_fail)
  );

  // ---- outputs ---------------------------------------------------------------------------------------------
  assign state    = st;
  assign band     = band_q;
  assign fine     = fine_pi;
  assign nsel     = r_nsel;
  assign reg_en   = (st != S_RESET);
  assign reg_fast = (st == S_REG_ON) && (reg_cnt < 7'(REG_FAST_CYC));
  assign div_rstb = div_rstb_q;
  assign lock     = lock_d;
  assign error    = (st == S_ERROR);

endmodule
