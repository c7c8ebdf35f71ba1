// pll_acq: band search and frequency acquisition
//
// SEARCH and FREQ (design review R2 and R4). Clock ref; the counts come in from two pll_fcount
// instances already synchronised into ref.
//
// ---- Measurement -----------------------------------------------------------------------------
// Each trial sets the band and fine codes, waits S_SET = 4 cycles (one for the code registers, two
// for the counts' synchronisers, one to spare), then counts W cycles. Every cycle it adds the
// count's step to a running error against the target:
//   A_fast += (fast count step) - N/2     (ckdiv = fout/2 makes N/2 counts a ref cycle on target)
//   A_slow += (fb count step)   - 1       (fb makes one edge a ref cycle on target)
// A > 0: the DCO is fast. A is the cumulative count error; its quantisation is +/- 1 count at any W.
// Errors are held scaled to a 128-cycle window, e = A x 128 / W: one count of e is fref / 64 =
// 3.9 MHz of fout at any N, and a fine code moves e by 64 x LSB / fref.
//
// ---- Which count decides (the fast counter's trust rule) ---------------------------------------
// The fast count is read while the slow count bounds ckdiv to at most 9.6 counts a reference cycle
// (2.4 GHz, the 416 ps that flow/pll_ctrl.sdc times it at), with the slow count's +1 of quantisation:
//   5 (A_slow + W + 1) N/2 <= 48 W
// That always holds when the DCO is slower than its target, whose ckdiv is at most 2.25 GHz. On the
// fast side it holds up to 1.0625 x 4.5 GHz at N = 18 with W = 32 (1.047 x with W = 64) and up to
// 4.8 GHz at lower N. Elsewhere the decision and the error come from the slow count, scaled by N/2:
// steps of 4 x N/2 counts of e at W = 32 (36 at N = 18). The top band at ff reaches about 13.9 GHz,
// where only fb's divider counts right (design review R5).
//
// ---- SEARCH: binary over b5..b0, fine code at mid-scale (64) -----------------------------------
// Trial band = base | bit; W = 32. Too fast: the bit is cleared; else kept. Six trials give b_r, the
// highest band whose count at fine 64 is not above the target. The last kept trial is b_r itself
// and the last cleared one is b_r + 1, so the error at fine 64 is known in both neighbours of the
// target. End tests (R4) at the bank's ends only:
//   b_r = 63: band 63 at fine max; still too slow -> ERROR, cause 1 (no band reaches the target).
//   b_r = 0:  band 0 at fine min; still too fast -> ERROR, cause 2.
// Band codes are made by setting bits of a 6-bit code: they stay within 0 .. 63.
//
// ---- Gain trials: two points in one band, W = 64 --------------------------------------------------
// Run in the band of b_r and b_r + 1 whose fine 64 is nearer the target (smaller |e|):
//   in b_r:      fine 16 and 112 (dc = 96); the second is at most 48 LSB above the target
//   in b_r + 1:  fine 0 and 64 (dc = 64); the second is at most half a band step above it
//   band 63 (end test passed): fine 16 and 112; band 0 (end test passed): fine 0 and 64
// At N = 18 both are read by the fast count for an LSB up to about 4.4 MHz. They give
//   - the gain: dc and de = e2 - e1 to pll_gain (r = 26 dc / de)
//   - FREQ's first code: the secant through the two points
//   - the band step: S = |c2 - 64| + |e_other - e2| dc / de, e_other the search's point of the
//     other band at fine 64; clamped to 80 .. 120; 99 when no other band was counted (band 63) or
//     the points are not in the DCO's sense. A second divider runs it beside FREQ's first divide.
// Resolution, worst case (each point +/- 2 counts of e, de +/- 4):
//   LSB                 ff 0.4 MHz     tt 1.6 MHz     ss 3.4 MHz
//   de, dc = 96         9.8 +/- 4      39.0 +/- 4     83.6 +/- 4
//   r                   180 .. 255     -9 .. +11 %    -5 .. +5 %
//   de, dc = 64         6.6 +/- 4      26.0 +/- 4     55.7 +/- 4
//   r                   158 .. 255     -13 .. +18 %   -7 .. +8 %
// The same at N = 12 and 18: the fast count's step does not depend on N. At N = 18 a second point
// more than 4.7 % above the target (an LSB over about 4.4 MHz) is the slow count's, in steps of
// 18 counts, and r can then be 25 % off. r sets Kp_eff directly (pll_gain). The band step rests on the
// search's 32-cycle point as well (+/- 4 counts): S is known to about +/- 15 LSB at tt and +/- 7 at
// ss, and to the clamp alone at ff or when that point was the slow count's.
//
// ---- FREQ: steps on the measured gain ---------------------------------------------------------------
// Fine codes are held in the current band's coordinates, where the next band up starts S LSB higher.
//   start: the secant through the gain trials; a result more than S/2 above (below) mid-scale
//     starts one band up (down), at the code less (plus) S.
//   each FREQ window: up to 128 cycles. Pass: |A_fast| <= 1 and |A_slow| <= 1 at every cycle of 128
//     ("the error stays within +/- 1 count over 128 ref cycles": at most 3.9 MHz of residual at
//     N = 16 for a drift under one count, under 2 counts always). A window that has left +/- 1 ends
//     at the next of cycles 32, 64 or 128, with its error scaled to 128.
//   after a failed window: next code = code - e dc / de (a sequential divide, 9 cycles), when the
//     gain is usable; else a step of one LSB per count of e (never beyond the fastest corner's
//     gain, 0.87 count a LSB: no overshoot), at most 64. Codes clamp at 0 and 127.
//   fine code at the outward rail (127 and still slow, or 0 and still fast): one band step outward,
//     then the frequency check again; in an end band (63 up, 0 down) -> ERROR, cause 3.
//   after a pass at code c: if c is more than S/2 above (below) 64 the next band up (down) puts the
//     code nearer mid-scale (c - S, c + S): one band step and the frequency check again; else FREQ
//     ends here.
//   It never steps back: a band step opposite to an earlier one of this FREQ is not made (a pass
//     ends FREQ there; at a rail it is a failed attempt). F_MAX = 8 windows without an end: a failed
//     attempt.
//
// ---- Cycles (ref cycles, 4 ns each) ------------------------------------------------------------
//   a search trial: 4 + 32 + 1 = 37; SEARCH 6 x 37 = 222 (+ 37 for an end test at the bank's ends)
//   gain trials: 2 x (4 + 64 + 1) = 138
//   FREQ start: 11 (the divide); a FREQ window: 4 + (32, 64 or 128) + 1, then 11 for the next code
//   FREQ that passes its first window: 11 + 133 = 144 (0.58 us); one failed window at 32 first:
//     144 + 48 = 192 (0.77 us)

module pll_acq #(
  parameter int unsigned FW  = 7,    // fine word width
  parameter int unsigned FCW = 12,   // fast count width
  parameter int unsigned SCW = 10    // slow count width
) (
  input  logic           ref_clk,
  input  logic           rstb,
  input  logic           start,     // pulse: begin a search (SEARCH entry)
  input  logic           en,        // the acquisition owns the codes (SEARCH, FREQ); 0: idle
  input  logic [3:0]     half,      // N/2
  input  logic [FCW-1:0] fast,      // fast (ckdiv) count, synchronised into ref
  input  logic [SCW-1:0] slow,      // slow (fb) count, synchronised into ref
  output logic [5:0]     band,      // band code for the DCO
  output logic [FW-1:0]  code,      // fine code for the DCO
  output logic           in_freq,   // 0: SEARCH, 1: FREQ
  output logic           done,      // FREQ ended: band and code hold the result
  output logic           fail,      // pulse: a failed attempt
  output logic           err,       // pulse: ERROR
  output logic [2:0]     cause,     // with err: 1 below range, 2 above range, 3 outward rail at an end
  output logic           g_calc,    // pulse: the gain trials are done (pll_gain)
  output logic [7:0]     g_dc,      //   their codes apart
  output logic [12:0]    g_de,      //   and errors apart (counts over 128 cycles, 0 when not positive)
  output logic [6:0]     s_step     // the band step in use, fine LSBs
);

  // ---- constants ---------------------------------------------------------------------------------
  localparam int unsigned   S_SET  = 4;         // settle cycles before a count
  localparam logic [FW-1:0] C_MID  = FW'(64);   // mid-scale
  localparam logic [FW-1:0] C_MAX  = '1;        // 127
  localparam logic [6:0]    S_NOM  = 7'd99;     // band step before it is measured (capacitor ratio)
  localparam logic [6:0]    S_MIN  = 7'd80;     // measured band step clamped to 80 .. 120
  localparam logic [6:0]    S_MAX  = 7'd120;
  localparam logic [7:0]    G_W    = 8'd64;     // gain trial window, cycles
  localparam logic [3:0]    F_MAX  = 4'd8;      // FREQ windows before a failed attempt
  localparam int            EW     = 13;        // error width, signed, scaled to 128 cycles
  localparam int            CW     = 11;        // code width in band coordinates, signed
  localparam int            AW     = 16;        // running error width, signed
  localparam logic signed [EW-1:0] E_MAX = EW'((1 << (EW - 1)) - 1);

  typedef enum logic [3:0] {
    Q_IDLE, Q_SET, Q_CNT, Q_EVAL, Q_DIV, Q_NEXT, Q_DONE, Q_HALT
  } q_t;

  // ---- registers ---------------------------------------------------------------------------------
  q_t                   q;
  logic                 freq;          // phase: 0 SEARCH, 1 FREQ
  logic                 finit;         // the next code is FREQ's start (from the gain trials)
  logic [1:0]           gtr;           // gain trial on: 1 at fine 16, 2 at fine 112
  logic signed [EW-1:0] e_g1;          // error of the first gain trial
  logic [FW-1:0]        c_g2;          // the second gain trial's code (the first's is c_g2 - g_dc)
  logic signed [EW-1:0] e_oth;         // error of the neighbouring band at fine 64
  logic                 has_oth;       // e_oth is known: the band step can be measured
  logic                 oth_up;        // the neighbour is the band above
  logic signed [EW-1:0] e_gd;          // the gain trials' error distance
  // band step divider
  logic [23:0]          sd_rem;
  logic [12:0]          sd_den;
  logic [7:0]           sd_q;
  logic [3:0]           sd_i;
  logic                 sd_busy, sd_sat;
  logic [2:0]           sbit;          // search: bit on trial (5..0); 6 end test high; 7 end test low
  logic [5:0]           base;          // search: kept bits
  logic [2:0]           set_k;         // settle counter
  logic [7:0]           win_k;         // cycles counted
  logic                 win_long;      // this window may run to 128 (FREQ)
  logic signed [AW-1:0] a_f, a_s;      // running count errors
  logic                 m_fail;        // FREQ: left +/- 1 in this window
  logic [FCW-1:0]       fast_prev;
  logic [SCW-1:0]       slow_prev;
  logic signed [EW-1:0] e_lo, e_hi;    // search: errors at the last kept and the last cleared trial
  logic signed [CW-1:0] ca, cb;        // FREQ: the secant's points (codes, band coordinates)
  logic signed [EW-1:0] ea, eb;        //       and their errors
  logic                 ha;            // point a is valid
  logic [1:0]           dir;           // band steps made in this FREQ: 0 none, 1 up, 2 down
  logic [3:0]           fiter;         // FREQ windows
  // divider
  logic [23:0]          d_rem;
  logic [12:0]          d_den;
  logic [8:0]           d_q;
  logic [3:0]           d_i;
  logic                 d_neg;         // the quotient's sign
  logic                 d_sat;

  // ---- the count steps of this cycle ---------------------------------------------------------------
  wire [FCW-1:0] df_raw = fast - fast_prev;
  wire [SCW-1:0] ds_raw = slow - slow_prev;
  wire [5:0]     df     = (df_raw > FCW'(63)) ? 6'd63 : df_raw[5:0];   // a wild count can't overflow A
  wire [5:0]     ds     = (ds_raw > SCW'(63)) ? 6'd63 : ds_raw[5:0];
  wire signed [AW-1:0] a_f_n = a_f + AW'(df) - AW'(half);
  wire signed [AW-1:0] a_s_n = a_s + AW'(ds) - AW'(1);
  wire           out_f  = (a_f_n > AW'(1)) || (a_f_n < -AW'(1));
  wire           out_s  = (a_s_n > AW'(1)) || (a_s_n < -AW'(1));
  wire           m_fail_n = m_fail || out_f || out_s;
  wire [7:0]     win_k_n  = win_k + 8'd1;
  wire           win_end  = win_long ? ((win_k_n == 8'd128)
                                        || (m_fail_n && ((win_k_n == 8'd32) || (win_k_n == 8'd64))))
                                     : (win_k_n == ((gtr != 2'd0) ? G_W : 8'd32));

  // ---- the window's decision and error (Q_EVAL) ------------------------------------------------------
  // the fast count is read while the slow count bounds ckdiv to 9.6 counts a cycle (416 ps, the flow's
  // constraint): 5 (a_s + W + 1) N/2 <= 48 W, so always when the DCO is slower than its target
  wire signed [AW+7:0] tr_as  = (AW+8)'(a_s);
  wire signed [AW+7:0] tr_w   = $signed({{AW{1'b0}}, win_k});
  wire signed [AW+7:0] tr_h   = $signed({{(AW+4){1'b0}}, half});
  wire signed [AW+7:0] ck_top = 5 * (tr_as + tr_w + 1) * tr_h;
  wire untrusted = ck_top > 48 * tr_w;
  wire signed [AW-1:0] a_dec = untrusted ? a_s : a_f;
  wire is_fast = a_dec > 0;
  wire is_slow = a_dec < 0;
  wire signed [AW+4:0] raw  = untrusted ? (AW+5)'(a_s) * $signed({1'b0, half}) : (AW+5)'(a_f);
  wire [1:0]           sh   = (win_k == 8'd32) ? 2'd2 : (win_k == 8'd64) ? 2'd1 : 2'd0;
  wire signed [AW+6:0] scl  = (AW+7)'(raw) <<< sh;
  wire signed [EW-1:0] e_now = (scl > (AW+7)'(E_MAX)) ? E_MAX
                             : (scl < -(AW+7)'(E_MAX)) ? -E_MAX : EW'(scl);
  wire pass = win_long && (win_k == 8'd128) && !m_fail;

  // ---- the secant through (ca, ea), (cb, eb): next = cb - eb (cb - ca) / (eb - ea) ------------------
  wire signed [CW:0]   dc   = (CW+1)'(cb) - (CW+1)'(ca);
  wire signed [EW:0]   de   = (EW+1)'(eb) - (EW+1)'(ea);
  wire                 sec_ok = ha && (dc != 0) && (de != 0) && ((dc > 0) == (de > 0));
  wire signed [24:0]   num  = 25'(eb) * 25'(dc);
  wire [23:0]          num_m = num[24] ? 24'(-num) : 24'(num);   // |num| < 4095 x 2048
  wire [13:0]          de_m  = de[EW] ? 14'(-de) : 14'(de);
  // fallback: one LSB per count, at most 64
  wire signed [CW:0]   fb_step = (eb > EW'(64)) ? (CW+1)'(64) : (eb < -EW'(64)) ? -(CW+1)'(64) : (CW+1)'(eb);
  wire signed [CW+1:0] d_step  = d_neg ? -(CW+2)'(d_q) : (CW+2)'(d_q);     // eb (cb - ca) / (eb - ea)
  wire signed [CW+1:0] c_sec   = (CW+2)'(cb) - d_step;
  wire signed [CW+1:0] c_fb    = (CW+2)'(cb) - (CW+2)'(fb_step);

  // ---- the band step: |c2 - 64| + |e_oth - e2| dc / (e2 - e1), read as the second gain trial ends --------
  wire signed [EW+1:0] s_dif = oth_up ? (EW+2)'(e_oth) - (EW+2)'(e_now) : (EW+2)'(e_now) - (EW+2)'(e_oth);
  wire signed [EW+1:0] s_gap = (EW+2)'(e_now) - (EW+2)'(e_g1);
  wire                 s_ok  = (s_dif > 0) && (s_gap > 0);
  wire [23:0]          s_num = 24'(g_dc) * 24'(s_dif[EW:0]);
  wire [6:0]           s_off = oth_up ? 7'(c_g2 - FW'(64)) : 7'(FW'(64) - c_g2);
  wire [12:0]          s_den = (s_gap > (EW+2)'(8191)) ? 13'd8191 : s_gap[12:0];
  // the search's last two points: b_r at fine 64 (e_r, not above the target) and b_r + 1 (e_r1)
  wire signed [EW-1:0] e_r     = is_fast ? e_lo : e_now;
  wire signed [EW-1:0] e_r1    = is_fast ? e_now : e_hi;
  wire                 near_up = (e_r1 < -e_r);
  wire                 g_end = en && !start && (q == Q_EVAL) && !freq && (gtr == 2'd2);
  wire signed [EW+1:0] e_gap = (EW+2)'(e_now) - (EW+2)'(e_gd);
  wire signed [EW-1:0] e_back = (e_gap < -(EW+2)'(E_MAX)) ? -E_MAX : EW'(e_gap);
  wire signed [CW-1:0] s_w   = CW'({1'b0, s_step});

  // nearer mid-scale one band up (down): more than half a band step above (below) 64
  function automatic logic up_side_s(input logic signed [CW+1:0] c);
    return 2 * int'(c) >= 129 + int'(s_step);
  endfunction
  function automatic logic dn_side_s(input logic signed [CW+1:0] c);
    return 2 * int'(c) + int'(s_step) <= 127;
  endfunction
  function automatic logic up_side(input logic [FW-1:0] c);
    return up_side_s((CW+2)'({1'b0, c}));
  endfunction
  function automatic logic dn_side(input logic [FW-1:0] c);
    return dn_side_s((CW+2)'({1'b0, c}));
  endfunction

  function automatic logic [FW-1:0] clamp_c(input logic signed [CW+1:0] x);
    if (x < 0)                       return '0;
    else if (x > (CW+2)'(int'(C_MAX))) return C_MAX;
    else                             return x[FW-1:0];
  endfunction

  // ---- the band step, divided beside FREQ's first code ------------------------------------------------
  always_ff @(posedge ref_clk or negedge rstb) begin
    if (!rstb) begin
      sd_rem  <= '0;
      sd_den  <= '0;
      sd_q    <= '0;
      sd_i    <= '0;
      sd_busy <= 1'b0;
      sd_sat  <= 1'b0;
      s_step  <= S_NOM;
    end else if (start) begin
      sd_busy <= 1'b0;
      s_step  <= S_NOM;
    end else if (g_end && has_oth && s_ok) begin
      sd_rem  <= s_num + 24'(s_den >> 1);
      sd_den  <= s_den;
      sd_q    <= '0;
      sd_i    <= 4'd8;
      sd_busy <= 1'b1;
      sd_sat  <= (s_num + 24'(s_den >> 1)) >= (24'(s_den) << 8);
    end else if (sd_busy) begin
      if (sd_i != 4'd0) begin
        if (sd_rem >= (24'(sd_den) << (sd_i - 4'd1))) begin
          sd_rem <= sd_rem - (24'(sd_den) << (sd_i - 4'd1));
          sd_q   <= sd_q | (8'd1 << (sd_i - 4'd1));
        end
        sd_i <= sd_i - 4'd1;
      end else begin
        sd_busy <= 1'b0;
        s_step  <= (sd_sat || 9'(sd_q) + 9'(s_off) > 9'(S_MAX)) ? S_MAX
                 : (9'(sd_q) + 9'(s_off) < 9'(S_MIN)) ? S_MIN : 7'(sd_q) + s_off;
      end
    end
  end

  // ---- the sequence of the acquisition -----------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge rstb) begin
    if (!rstb) begin
      q         <= Q_IDLE;
      freq      <= 1'b0;
      finit     <= 1'b0;
      sbit      <= 3'd5;
      base      <= 6'd0;
      set_k     <= '0;
      win_k     <= '0;
      win_long  <= 1'b0;
      a_f       <= '0;
      a_s       <= '0;
      m_fail    <= 1'b0;
      fast_prev <= '0;
      slow_prev <= '0;
      e_lo      <= '0;
      e_hi      <= '0;
      ca        <= '0;
      cb        <= '0;
      ea        <= '0;
      eb        <= '0;
      ha        <= 1'b0;
      dir       <= 2'd0;
      fiter     <= '0;
      d_rem     <= '0;
      d_den     <= '0;
      d_q       <= '0;
      d_i       <= '0;
      d_neg     <= 1'b0;
      d_sat     <= 1'b0;
      band      <= 6'd32;
      code      <= C_MID;
      fail      <= 1'b0;
      err       <= 1'b0;
      cause     <= 3'd0;
      g_dc      <= '0;
      g_de      <= '0;
      g_calc    <= 1'b0;
      gtr       <= 2'd0;
      e_g1      <= '0;
      c_g2      <= '0;
      e_oth     <= '0;
      has_oth   <= 1'b0;
      oth_up    <= 1'b0;
      e_gd      <= '0;
    end else begin
      fast_prev <= fast;
      slow_prev <= slow;
      fail      <= 1'b0;
      err       <= 1'b0;
      g_calc    <= 1'b0;
      if (start) begin                           // a new search: first trial b5
        q        <= Q_SET;
        freq     <= 1'b0;
        finit    <= 1'b0;
        sbit     <= 3'd5;
        base     <= 6'd0;
        set_k    <= '0;
        win_long <= 1'b0;
        ha       <= 1'b0;
        dir      <= 2'd0;
        fiter    <= '0;
        band     <= 6'd32;
        code     <= C_MID;
        cause    <= 3'd0;
        gtr      <= 2'd0;
        has_oth  <= 1'b0;
      end else if (!en) begin
        q        <= Q_IDLE;
      end else begin
        case (q)
          Q_SET: begin                           // settle, then start the count
            set_k    <= set_k + 3'd1;
            win_long <= freq;
            if (set_k == 3'(S_SET - 1)) begin
              set_k  <= '0;
              win_k  <= '0;
              a_f    <= '0;
              a_s    <= '0;
              m_fail <= 1'b0;
              q      <= Q_CNT;
            end
          end
          Q_CNT: begin
            a_f    <= a_f_n;
            a_s    <= a_s_n;
            m_fail <= m_fail_n;
            win_k  <= win_k_n;
            if (win_end) q <= Q_EVAL;
          end
          Q_EVAL: begin
            if (!freq && gtr == 2'd1) begin
              // ---- first gain trial done: the second at fine 112 ----
              e_g1 <= e_now;
              gtr  <= 2'd2;
              code <= c_g2;
              q    <= Q_SET;
            end else if (!freq && gtr == 2'd2) begin
              // ---- second gain trial done: measure, then FREQ's start ----
              gtr    <= 2'd0;
              g_calc <= 1'b1;
              g_de   <= (e_now > e_g1) ? 13'(e_now - e_g1) : 13'd0;
              ca     <= CW'(int'(c_g2) - int'(g_dc));
              ea     <= e_g1;
              cb     <= CW'(int'(c_g2));
              eb     <= e_now;
              ha     <= 1'b1;
              freq   <= 1'b1;
              finit  <= 1'b1;
              e_gd   <= (s_gap > (EW+2)'(E_MAX)) ? E_MAX : (s_gap < -(EW+2)'(E_MAX)) ? -E_MAX : EW'(s_gap);
              q      <= Q_NEXT;
            end else if (!freq) begin
              // ---- SEARCH ----
              if (sbit <= 3'd5) begin
                if (!is_fast) begin
                  base <= band;
                  e_lo <= e_now;
                end else begin
                  e_hi <= e_now;
                end
                if (sbit != 3'd0) begin
                  sbit <= sbit - 3'd1;
                  band <= (is_fast ? base : band) | (6'd1 << (sbit - 3'd1));
                  code <= C_MID;
                  q    <= Q_SET;
                end else if (!is_fast && band == 6'd63) begin
                  sbit <= 3'd6;                  // end test: band 63 at fine max
                  code <= C_MAX;
                  q    <= Q_SET;
                end else if (is_fast && base == 6'd0) begin
                  sbit <= 3'd7;                  // end test: band 0 at fine min
                  band <= 6'd0;
                  code <= '0;
                  q    <= Q_SET;
                end else if (near_up) begin      // nearer in b_r + 1: gain trials at 0 and 64 there
                  band    <= (is_fast ? base : band) + 6'd1;
                  e_oth   <= e_r;
                  oth_up  <= 1'b0;
                  has_oth <= 1'b1;
                  c_g2    <= FW'(64);
                  g_dc    <= 8'd64;
                  gtr     <= 2'd1;
                  code    <= '0;
                  q       <= Q_SET;
                end else begin                   // nearer in b_r: gain trials at 16 and 112
                  band    <= is_fast ? base : band;
                  e_oth   <= e_r1;
                  oth_up  <= 1'b1;
                  has_oth <= 1'b1;
                  c_g2    <= FW'(112);
                  g_dc    <= 8'd96;
                  gtr     <= 2'd1;
                  code    <= FW'(16);
                  q       <= Q_SET;
                end
              end else if (sbit == 3'd6) begin
                if (is_slow) begin
                  err   <= 1'b1;
                  cause <= 3'd1;                 // no band reaches the target: below range
                  q     <= Q_HALT;
                end else begin                   // band 63: no band above, the band step stays
                  has_oth <= 1'b0;
                  c_g2    <= FW'(112);
                  g_dc    <= 8'd96;
                  gtr     <= 2'd1;
                  code    <= FW'(16);
                  q       <= Q_SET;
                end
              end else begin
                if (is_fast) begin
                  err   <= 1'b1;
                  cause <= 3'd2;                 // no band reaches the target: above range
                  q     <= Q_HALT;
                end else begin                   // band 0 below fine 64, band 1 at fine 64 above it
                  band    <= 6'd0;
                  e_oth   <= e_hi;
                  oth_up  <= 1'b1;
                  has_oth <= 1'b1;
                  c_g2    <= FW'(64);
                  g_dc    <= 8'd64;
                  gtr     <= 2'd1;
                  code    <= '0;
                  q       <= Q_SET;
                end
              end
            end else begin
              // ---- FREQ ----
              fiter <= fiter + 4'd1;
              if (pass) begin
                if (up_side(code) && band != 6'd63 && dir != 2'd2) begin
                  band <= band + 6'd1;           // one band up is nearer mid-scale
                  dir  <= 2'd1;
                  code <= FW'(int'(code) - int'(s_step));
                  ca   <= cb - s_w;              // the points, in the new band's coordinates
                  ea   <= eb;
                  cb   <= CW'(int'(code) - int'(s_step));
                  eb   <= e_now;
                  ha   <= 1'b1;
                  q    <= Q_SET;
                end else if (dn_side(code) && band != 6'd0 && dir != 2'd1) begin
                  band <= band - 6'd1;
                  dir  <= 2'd2;
                  code <= FW'(int'(code) + int'(s_step));
                  ca   <= cb + s_w;
                  ea   <= eb;
                  cb   <= CW'(int'(code) + int'(s_step));
                  eb   <= e_now;
                  ha   <= 1'b1;
                  q    <= Q_SET;
                end else begin
                  q    <= Q_DONE;
                end
              end else begin
                // a step on the measured gain: the second point g_dc codes and e_gd counts back
                ca <= CW'($signed({1'b0, code})) - CW'({1'b0, g_dc});
                ea <= e_back;
                cb <= CW'($signed({1'b0, code}));
                eb <= e_now;
                ha <= 1'b1;
                if (fiter == F_MAX - 4'd1) begin
                  fail <= 1'b1;                  // no end in F_MAX windows
                  q    <= Q_HALT;
                end else if ((code == C_MAX && is_slow) || (code == '0 && is_fast)) begin
                  // the fine code at the outward rail
                  if ((code == C_MAX && band == 6'd63) || (code == '0 && band == 6'd0)) begin
                    err   <= 1'b1;
                    cause <= 3'd3;
                    q     <= Q_HALT;
                  end else if ((code == C_MAX && dir == 2'd2) || (code == '0 && dir == 2'd1)) begin
                    fail  <= 1'b1;               // would step back
                    q     <= Q_HALT;
                  end else if (code == C_MAX) begin
                    band  <= band + 6'd1;
                    dir   <= 2'd1;
                    ca    <= CW'(int'(C_MAX) - int'(s_step) - int'(g_dc));
                    cb    <= CW'(int'(C_MAX) - int'(s_step));
                    q     <= Q_NEXT;
                  end else begin
                    band  <= band - 6'd1;
                    dir   <= 2'd2;
                    ca    <= s_w - CW'({1'b0, g_dc});
                    cb    <= s_w;
                    q     <= Q_NEXT;
                  end
                end else begin
                  q <= Q_NEXT;
                end
              end
            end
          end
          Q_NEXT: begin                          // start the divide for the next code
            d_rem <= num_m + 24'(de_m >> 1);
            d_den <= de_m[12:0];
            d_q   <= '0;
            d_i   <= 4'd9;
            d_neg <= num[24] ^ de[EW];
            d_sat <= (num_m + 24'(de_m >> 1)) >= (24'(de_m) << 9);
            q     <= Q_DIV;
          end
          Q_DIV: begin
            if (d_i != 4'd0) begin
              if (d_rem >= (24'(d_den) << (d_i - 4'd1))) begin
                d_rem <= d_rem - (24'(d_den) << (d_i - 4'd1));
                d_q   <= d_q | (9'd1 << (d_i - 4'd1));
              end
              d_i <= d_i - 4'd1;
            end else begin
              // the quotient is ready: the next code
              if (finit) begin
                finit <= 1'b0;
                if (sec_ok && !d_sat && up_side_s(c_sec) && band != 6'd63) begin
                  band <= band + 6'd1;
                  ca   <= ca - s_w;
                  cb   <= cb - s_w;
                  code <= clamp_c(c_sec - (CW+2)'(s_step));
                end else if (sec_ok && !d_sat && dn_side_s(c_sec) && band != 6'd0) begin
                  band <= band - 6'd1;
                  ca   <= ca + s_w;
                  cb   <= cb + s_w;
                  code <= clamp_c(c_sec + (CW+2)'(s_step));
                end else if (sec_ok && !d_sat) begin
                  code <= clamp_c(c_sec);
                end else begin
                  code <= C_MID;                 // the gain trials are not usable
                  ha   <= 1'b0;
                end
              end else if (sec_ok && !d_sat && clamp_c(c_sec) != code) begin
                code <= clamp_c(c_sec);
              end else if ((!sec_ok || d_sat) && clamp_c(c_fb) != code) begin
                code <= clamp_c(c_fb);
              end else if (eb > 0 && code != '0) begin
                code <= code - FW'(1);           // no move from the rule: one LSB against the error
              end else if (eb < 0 && code != C_MAX) begin
                code <= code + FW'(1);
              end
              q <= Q_SET;
            end
          end
          Q_DONE: ;                              // hold the result until the sequencer leaves FREQ
          Q_HALT: ;                              // after fail or err: hold until a new start
          default: q <= Q_IDLE;                  // Q_IDLE: wait for a start
        endcase
      end
    end
  end

  assign in_freq = freq;
  assign done    = (q == Q_DONE);

endmodule
