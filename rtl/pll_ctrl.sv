// pll_ctrl: the loop's logic, clocked by ref (250 MHz), asynchronous active-low reset rstb.
//
// First cut. It holds the register block, the proportional-integral filter with its first-order
// delta-sigma modulator, a first-cut lock detector and the sequence
//   RESET -> REG_ON -> TRACK_HI -> TRACK_LO.
// The band search (SEARCH), the frequency-count acquisition (FREQ), the fb-ref slip count and the
// ERROR state come later; their state codes are reserved below and the places they fit are marked
// "later:".
//
// Register map (write only in this cut; wr, addr, wdata sampled on ref's rising edge):
//   addr  name    bits   default        meaning
//   0x0   CTRL    [1:0]  -              an action, not stored: bit 0 TRK = 1 jumps at once to tracking
//                                       from the preset codes (regulator on, divider released), for
//                                       short transistor runs started from preset codes and voltages;
//                                       bit 1 TRK_HI: that jump enters the high gear, else the final
//   0x1   NSEL    [1:0]  2              N/2 = 6 + nsel (N = 12, 14, 16, 18); default N = 16, 4.0 GHz
//   0x2   BAND    [5:0]  32             preset band code (mid bank)
//   0x3   FINE    [6:0]  64             preset fine code (mid DAC); a write also reloads the integral
//   0x4   KP_HI   [7:0]  0x40 = 8.0     high-gear Kp, fine LSBs, unsigned Q5.3
//   0x5   KI_HI   [7:0]  0x40 = 0.25    high-gear Ki, fine LSBs, unsigned Q0.8 (Kp_hi / 32)
//   0x6   KP_LO   [7:0]  0x03 = 0.375   final-gear Kp, fine LSBs, unsigned Q5.3
//   0x7   KI_LO   [7:0]  0x03 = 3/256   final-gear Ki, fine LSBs, unsigned Q0.8 (Kp_lo / 32)
//   0x8   HI_LEN  [7:0]  128            high-gear length in ref cycles (0: straight to the final gear)
//   0x9..0xF             reserved (later: lock-window thresholds, error and state read-back)
//
// Detector sense: up = bbpd q = 1 when fb was low at ref's rising edge (fb late): raise the code.
// up is sampled on ref's falling edge, mid-cycle, clear of the detector's decision that follows each
// rising edge; the code then changes on the next rising edge: one ref cycle from the detector's ref
// edge to the code change.

module pll_ctrl (
  input  logic       ref_clk,   // ref, the reference clock, 250 MHz (`ref` is a keyword of SystemVerilog)
  input  logic       rstb,      // asynchronous reset, active low
  input  logic       up,        // bbpd q: 1 = fb late, raise the code
  input  logic       fb,        // retime q: the fb edges (slow count, slip count)
  input  logic       ckdiv,     // div2 q, fout/2: the fast frequency counter's clock
  input  logic       wr,        // register write strobe
  input  logic [3:0] addr,      // register address
  input  logic [7:0] wdata,     // register write data
  output logic [7:0] rdata,     // read-back of the register at addr (combinational from addr)
  output logic [5:0] band,      // DCO band code
  output logic [6:0] fine,      // DCO fine code (delta-sigma dithered)
  output logic       reg_en,    // regulator enable
  output logic       reg_fast,  // regulator fast start (filter R shorted)
  output logic [1:0] nsel,      // divider select, N/2 = 6 + nsel
  output logic       div_rstb,  // divider reset, active low
  output logic       lock,      // lock flag
  output logic       error,     // error flag
  output logic [2:0] state      // sequencer state (codes below)
);

  // ---- state codes ------------------------------------------------------------------------
  /* verilator lint_off UNUSEDPARAM */
  localparam logic [2:0] S_RESET    = 3'd0;
  localparam logic [2:0] S_REG_ON   = 3'd1;
  localparam logic [2:0] S_SEARCH   = 3'd2;  // later: binary band search (R2, R4)
  localparam logic [2:0] S_FREQ     = 3'd3;  // later: frequency-count acquisition (R2, R4)
  localparam logic [2:0] S_TRACK_HI = 3'd4;
  localparam logic [2:0] S_TRACK_LO = 3'd5;
  localparam logic [2:0] S_ERROR    = 3'd7;  // later: ERROR (R4)
  /* verilator lint_on UNUSEDPARAM */

  // ---- register addresses -----------------------------------------------------------------
  localparam logic [3:0] A_CTRL   = 4'h0;
  localparam logic [3:0] A_NSEL   = 4'h1;
  localparam logic [3:0] A_BAND   = 4'h2;
  localparam logic [3:0] A_FINE   = 4'h3;
  localparam logic [3:0] A_KP_HI  = 4'h4;
  localparam logic [3:0] A_KI_HI  = 4'h5;
  localparam logic [3:0] A_KP_LO  = 4'h6;
  localparam logic [3:0] A_KI_LO  = 4'h7;
  localparam logic [3:0] A_HI_LEN = 4'h8;

  // ---- reset defaults (reasons in the design notes) -----------------------------------------
  localparam logic [1:0] D_NSEL   = 2'd2;      // N = 16: 4.0 GHz from 250 MHz
  localparam logic [5:0] D_BAND   = 6'd32;     // middle of the 64-band bank
  localparam logic [6:0] D_FINE   = 7'd64;     // middle of the 7-bit fine DAC
  localparam logic [7:0] D_KP_HI  = 8'h40;     // 8.0 LSB: 2 x FREQ's 4 LSB residual at 1 MHz/LSB
  localparam logic [7:0] D_KI_HI  = 8'h40;     // 0.25 LSB: Kp_hi / 32; the divider's reset aligns fb with
                                               // ref at the entry to tracking, so no large phase error
                                               // winds the integral up (a start at random phase does)
  localparam logic [7:0] D_KP_LO  = 8'h03;     // 0.375 LSB: final-gear bandwidth 9 MHz at 1.5 MHz/LSB
  localparam logic [7:0] D_KI_LO  = 8'h03;     // 3/256 LSB: Kp_lo / 32
  localparam logic [7:0] D_HI_LEN = 8'd128;    // 0.51 us: pulls in half a fb period of phase

  // ---- sequencer timing -----------------------------------------------------------------------
  localparam int unsigned REG_FAST_CYC = 25;   // 100 ns of fast regulator start
  localparam int unsigned REG_ON_CYC   = 100;  // 0.4 us regulator start in all (budget)

  // ---- filter word: fine LSBs with FB fractional bits ----------------------------------------
  localparam int unsigned FB = 8;              // fractional bits below the fine LSB
  localparam int unsigned WW = 7 + FB;         // unsigned word width: 0 .. 127 + 255/256
  localparam int unsigned SW = WW + 2;         // signed width for sums before the clamp
  localparam logic signed [SW-1:0] WMAX = SW'((1 << WW) - 1);

  // ---- lock detector (R3, first cut; later: thresholds from registers, the fb-ref slip count) --
  localparam logic [6:0] UP_LO_LOCK = 7'd20;   // 32 - 12
  localparam logic [6:0] UP_HI_LOCK = 7'd44;   // 32 + 12
  localparam logic [6:0] UP_LO_LOSS = 7'd8;    // 32 - 24
  localparam logic [6:0] UP_HI_LOSS = 7'd56;   // 32 + 24
  localparam logic [6:0] MOVE_MAX   = 7'd4;    // integral code spread in a window, LSB

  // ---- registers ------------------------------------------------------------------------------
  logic [1:0] r_nsel;
  logic [5:0] r_band;
  logic [6:0] r_fine;
  logic [7:0] r_kp_hi, r_ki_hi, r_kp_lo, r_ki_lo;
  logic [7:0] r_hi_len;

  wire w_ctrl = wr && (addr == A_CTRL);
  wire w_nsel = wr && (addr == A_NSEL);
  wire w_fine = wr && (addr == A_FINE);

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
    end else if (wr) begin
      case (addr)
        A_CTRL:   ;                    // an action, not stored (later: read-back)
        A_NSEL:   r_nsel   <= wdata[1:0];
        A_BAND:   r_band   <= wdata[5:0];
        A_FINE:   r_fine   <= wdata[6:0];
        A_KP_HI:  r_kp_hi  <= wdata;
        A_KI_HI:  r_ki_hi  <= wdata;
        A_KP_LO:  r_kp_lo  <= wdata;
        A_KI_LO:  r_ki_lo  <= wdata;
        A_HI_LEN: r_hi_len <= wdata;
        default: ;
      endcase
    end
  end

  // ---- detector sample: ref's falling edge, mid-cycle ----------------------------------------
  logic up_s;
  always_ff @(negedge ref_clk or negedge rstb) begin
    if (!rstb) up_s <= 1'b0;
    else       up_s <= up;
  end

  // ---- sequencer --------------------------------------------------------------------------------
  logic [2:0] st, st_n;
  logic [6:0] reg_cnt;        // cycles in REG_ON
  logic [7:0] hi_cnt;         // cycles left in TRACK_HI
  logic       lock_q;
  logic       lock_loss;      // from the lock detector: lost lock this cycle
  logic       restart;        // later: back to SEARCH; in this cut, back to the high gear

  wire tracking = (st == S_TRACK_HI) || (st == S_TRACK_LO);
  wire jump     = w_ctrl && wdata[0];
  wire jump_hi  = wdata[1];
  assign restart = tracking && ((w_nsel && (wdata[1:0] != r_nsel)) || lock_loss);

  always_comb begin
    st_n = st;
    case (st)
      S_RESET:    st_n = S_REG_ON;
      S_REG_ON:   if (reg_cnt == 7'(REG_ON_CYC - 1))
                    st_n = (r_hi_len == 8'd0) ? S_TRACK_LO : S_TRACK_HI;  // later: S_SEARCH
      S_TRACK_HI: if (restart) st_n = S_TRACK_HI;
                  else if (hi_cnt <= 8'd1) st_n = S_TRACK_LO;
      S_TRACK_LO: if (restart) st_n = (r_hi_len == 8'd0) ? S_TRACK_LO : S_TRACK_HI;
      default:    st_n = S_RESET;  // reserved codes: SEARCH, FREQ, ERROR (later)
    endcase
    if (jump) st_n = jump_hi ? S_TRACK_HI : S_TRACK_LO;
  end

  always_ff @(posedge ref_clk or negedge rstb) begin
    if (!rstb) begin
      st      <= S_RESET;
      reg_cnt <= 7'd0;
      hi_cnt  <= 8'd0;
    end else begin
      st      <= st_n;
      reg_cnt <= (st == S_REG_ON) ? reg_cnt + 7'd1 : 7'd0;
      if (st_n == S_TRACK_HI && (st != S_TRACK_HI || restart || jump))
        hi_cnt <= r_hi_len;
      else if (st == S_TRACK_HI && hi_cnt != 8'd0)
        hi_cnt <= hi_cnt - 8'd1;
    end
  end

  // ---- proportional-integral filter and first-order delta-sigma --------------------------------
  // integral += sign * Ki; word = integral + sign * Kp; both clamped to 0 .. 127 + 255/256;
  // the fractional byte of the word is dithered into the 7-bit fine code by a first-order
  // error-feedback modulator (carry out of acc + frac) at fref.
  logic [WW-1:0] integ;       // integral, Q7.8 fine LSBs
  logic [FB-1:0] dsm_acc;     // delta-sigma accumulator
  logic [6:0]    fine_q;

  wire        hi_gear = (st == S_TRACK_HI);
  wire [7:0]  kp_sel  = hi_gear ? r_kp_hi : r_kp_lo;   // Q5.3
  wire [7:0]  ki_sel  = hi_gear ? r_ki_hi : r_ki_lo;   // Q0.8
  wire signed [SW-1:0] kp_w = $signed({{(SW-8-(FB-3)){1'b0}}, kp_sel, {(FB-3){1'b0}}});
  wire signed [SW-1:0] ki_w = $signed({{(SW-8){1'b0}}, ki_sel});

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
  wire [7:0]    code_n  = {1'b0, word[WW-1:FB]} + {7'd0, dsm_sum[FB]};
  wire [6:0]    fine_n  = code_n[7] ? 7'd127 : code_n[6:0];

  always_ff @(posedge ref_clk or negedge rstb) begin
    if (!rstb) begin
      integ   <= {D_FINE, {FB{1'b0}}};
      dsm_acc <= '0;
      fine_q  <= D_FINE;
    end else if (w_fine) begin                   // preset fine: takes effect at once, any state
      integ   <= {wdata[6:0], {FB{1'b0}}};
      dsm_acc <= '0;
      fine_q  <= wdata[6:0];
    end else if (tracking && !jump) begin
      integ   <= integ_n;
      dsm_acc <= dsm_sum[FB-1:0];
      fine_q  <= fine_n;
    end else begin                               // before tracking, and at a jump: the preset
      integ   <= {r_fine, {FB{1'b0}}};
      dsm_acc <= '0;
      fine_q  <= r_fine;
    end
  end

  // ---- lock detector (R3, first cut) ------------------------------------------------------------
  // 64-cycle windows in the final gear. A window is good when the count of up is within 32 +/- 12,
  // the integral code spread over the window is <= 4 LSB and the code never sat at a rail; two good
  // windows running set lock. Lost lock: a window with the count outside 32 +/- 24, or the integral
  // code at a rail. later: the fb-ref slip count (R3) joins both tests with the sequencer.
  logic [5:0] win_cnt;
  logic [6:0] up_cnt;
  logic [6:0] code_min, code_max;
  logic       rail_seen;
  logic       good_one;       // the previous window was good

  wire [6:0] icode    = integ[WW-1:FB];
  wire       at_rail  = (icode == 7'd0) || (icode == 7'd127);
  wire       lo       = (st == S_TRACK_LO);
  wire       in_lo    = lo && !restart && !jump;
  wire       win_last = lo && (win_cnt == 6'd63);
  wire       win_end  = in_lo && win_last;
  wire [6:0] up_tot   = up_cnt + {6'd0, up_s};
  wire [6:0] min_tot  = (icode < code_min) ? icode : code_min;
  wire [6:0] max_tot  = (icode > code_max) ? icode : code_max;
  wire       rail_tot = rail_seen || at_rail;
  wire       win_good = (up_tot >= UP_LO_LOCK) && (up_tot <= UP_HI_LOCK)
                        && ((max_tot - min_tot) <= MOVE_MAX) && !rail_tot;
  wire       win_bad  = (up_tot < UP_LO_LOSS) || (up_tot > UP_HI_LOSS);

  assign lock_loss = lock_q && lo && (at_rail || (win_last && win_bad));

  always_ff @(posedge ref_clk or negedge rstb) begin
    if (!rstb) begin
      win_cnt   <= '0;
      up_cnt    <= '0;
      code_min  <= 7'd127;
      code_max  <= 7'd0;
      rail_seen <= 1'b0;
      good_one  <= 1'b0;
      lock_q    <= 1'b0;
    end else if (!in_lo) begin
      win_cnt   <= '0;
      up_cnt    <= '0;
      code_min  <= 7'd127;
      code_max  <= 7'd0;
      rail_seen <= 1'b0;
      good_one  <= 1'b0;
      lock_q    <= 1'b0;
    end else begin
      win_cnt <= win_cnt + 6'd1;
      if (win_end) begin
        up_cnt    <= '0;
        code_min  <= 7'd127;
        code_max  <= 7'd0;
        rail_seen <= 1'b0;
        good_one  <= win_good;
        if (win_good && good_one) lock_q <= 1'b1;
      end else begin
        up_cnt    <= up_tot;
        code_min  <= min_tot;
        code_max  <= max_tot;
        rail_seen <= rail_tot;
      end
      if (lock_loss) lock_q <= 1'b0;
    end
  end

  // ---- outputs ----------------------------------------------------------------------------------
  assign state    = st;
  assign band     = r_band;                        // later: the band search drives it
  assign fine     = fine_q;
  assign nsel     = r_nsel;
  assign reg_en   = (st != S_RESET);
  assign reg_fast = (st == S_REG_ON) && (reg_cnt < 7'(REG_FAST_CYC));
  assign div_rstb = (st != S_RESET) && (st != S_REG_ON);
  assign lock     = lock_q;
  assign error    = 1'b0;

  // ---- read-back (first cut of the new ports; fb and ckdiv not used yet) ----------------------
  /* verilator lint_off UNUSEDSIGNAL */
  wire unused_in = fb ^ ckdiv;
  /* verilator lint_on UNUSEDSIGNAL */
  always_comb begin
    case (addr)
      A_NSEL:   rdata = {6'd0, r_nsel};
      A_BAND:   rdata = {2'd0, r_band};
      A_FINE:   rdata = {1'b0, r_fine};
      A_KP_HI:  rdata = r_kp_hi;
      A_KI_HI:  rdata = r_ki_hi;
      A_KP_LO:  rdata = r_kp_lo;
      A_KI_LO:  rdata = r_ki_lo;
      A_HI_LEN: rdata = r_hi_len;
      4'hA:     rdata = {3'd0, 1'b0, lock_q, st};
      4'hB:     rdata = {2'd0, band};
      4'hC:     rdata = {1'b0, fine};
      default:  rdata = 8'd0;
    endcase
  end

endmodule
