// pll_ctrl_tb: the logic's self-checking bench. It loads the model's parameters into pll_rnm_core
// (the real logic, rtl/pll_ctrl.sv, closed around the real-number regulator, DCO, dividers and
// detector), drives the reset and the register port, sets the core's knobs, and checks what the
// logic does against the model's own law. benches/logic.py builds it and runs one case a run.
//
// Plusargs: +params=FILE (the model's parameter set, all names), +tbcase=K (1..11, below; 0 prints
// the law's expectations for the loaded set and checks nothing), +tbpart=top|bottom (case 3),
// long|short (case 10).
//
// Output, one line each (benches/logic.py reads them):
//   CHECK <case>.<label> PASS|FAIL <words>    every executed check
//   FIGURE <case>.<label> <name> <number>     a measured figure
//   END <case> checks <n> failures <m>
//
// Cases (the reset band is 32, the search's first trial; N = 16 unless said):
//   1 cold_start     N = 12, 14, 16, 18 written just after reset release: lock within 4 us, N DCO
//                    cycles a fb cycle, the exact state sequence, the right band and fine code
//   2 start_errors   at N = 12, the law moved so that the reset band (32) is in band (fine 64 hits
//                    the target), one band off (31) and three bands off (35) (design review R2):
//                    each reaches the right band and fine code and locks
//   3 range_ends     law moved so the target sits EDGE_LSB inside the top end (band 63, N = 16,
//                    +tbpart=top) and the bottom end (band 0, N = 12, +tbpart=bottom, run with the
//                    ff law of case 8): lock; EDGE_LSB outside each: ERROR within 4 us, error = 1,
//                    the sequencer holds (R4)
//   4 held_offset    locked, then an offset of OFFSET_HZ on the DCO whenever the logic tracks
//                    (TRACK_HI, TRACK_LO), never in SEARCH or FREQ, so no code can remove it: the
//                    loop slips; the flag must fall and never be set while the loop slips (R3)
//   5 n_change       locked at 16, NSEL -> 18: the flag falls, SEARCH, relock at 18; four changes
//                    after lock (12, 14, 16, 18), each relocking; four writes before lock, each a
//                    clean restart, the last one locking; no ERROR (second reading, case 3)
//   6 cal_fail       the ring dead: ERROR within 4 us, holds; a write of NSEL leaves ERROR (and, the
//                    ring still dead, comes back to it); a law that reaches N = 12 but not 18: ERROR
//                    at 18, a write of N = 12 leaves it and locks
//   7 slip_recovery  locked, then a reference phase step of 0.4 reference period, and in a
//                    second run a reference frequency jump of REF_JUMP_PPM: lock falls, the loop
//                    restarts at SEARCH and relocks on the right codes within 4 us
//   8 counter_trust  a law typed in from the range bench at ff (top band 13.9 GHz, run by
//                    benches/logic.py with its own parameter set) and cnt_fmax_hz at the rate the
//                    logic's header gives: trials run above that rate (counted), the search still
//                    ends beside the band the law says, and the loop locks on the right codes
//   9 large_lsb      a law with an LSB of 3.4 MHz at 4.5 GHz (as at ss; run by benches/logic.py with
//                    its own parameter set), N = 18, three seeds: lock within 4 us on the right codes
//   10 band_step     the band step 15 % longer (+tbpart=long) or shorter (short) than nominal, in
//                    fine LSBs (its own parameter sets): cold starts at N = 12 to 18 lock within 4 us
//   11 scale         SCALE (0x10): reset value, write and read-back, the clamp at 16 and 255, the
//                    effective gains at r = 32, 64 and 128 in 1/256 LSB, r kept through a jump, and a
//                    search's measure written over it and near 64 x 1.58691 MHz / the law's LSB
//
// What "right" means (the model's law, dco_rnm's header):
//   x = (63 - band) + dco_rf (127 - fine) + dco_shift_x, 1/f_c = p0 + p1 x + p2 x^2,
//   f = f_c (1 + kv (vreg - vreg0)) + dco_offset_hz; the target is N fref (1 + ppm 1e-6).
//   fine_c(band): the continuous fine code that gives the target in that band (vreg at its settled
//   reg_vreg0_v: no case here disturbs vdd).
//   Right band: one that reaches (0 <= fine_c <= 127) with |fine_c - 64| within TIE_LSB of the best
//   band's (FREQ measures to +/- 1 count, about 2.5 LSB at tt: two bands equally near mid-scale
//   are both right). Right fine: the mean fine code over 256 locked cycles within FINE_TOL_LSB of
//   fine_c (in lock the mean frequency is the target, so the dithered code's mean is fine_c).
//   Search result: the band at FREQ's entry is b_lo or b_lo + 1, b_lo the highest band whose
//   fine 64 runs at or below the target (a binary search at mid-scale ends beside it).
//   A slip: a reference cycle (falling edge to falling edge, centred on ref's rising edge) with
//   other than one fb rising edge, while the divider runs in tracking.
//   No lock while slipping (R3): the flag never rises within SLIP_WIN cycles after a slip, and a set
//   flag falls within LOSS_GRACE cycles of one (the lock detector judges 64-cycle windows).
`timescale 1ps/1fs

module pll_ctrl_tb;
  localparam real T_LOCK_MAX   = 4.0e-6;   // s, specification row lock_time (from reset release)
  localparam real T_HOLD       = 2.0e-6;   // s, held after lock for the codes and count checks
  localparam real TIE_LSB      = 3.0;      // fine LSB, right-band tie (above)
  localparam real FINE_TOL_LSB = 1.0;      // fine LSB, right fine code (above)
  localparam real EDGE_LSB     = 6.0;      // fine LSB inside / outside the range ends (case 3)
  localparam real OFFSET_HZ    = 300.0e6;  // case 4: beyond the fine code's room at any start
  localparam real REF_JUMP_PPM = 10000.0;  // case 7: 1 %, 40 MHz at 4 GHz
  localparam int  SLIP_WIN     = 128;      // cycles: lock must not rise this soon after a slip
  localparam int  LOSS_GRACE   = 72;       // cycles: a set flag must fall this soon after a slip (one
                                           // 64-cycle window of the lock detector and its synchroniser)
  localparam int  COUNT_FB     = 64;       // fb cycles whose DCO cycles are counted
  localparam int  MEAN_CYC     = 256;      // cycles of the fine code's mean

  localparam logic [4:0] A_CTRL = 5'h00, A_NSEL = 5'h01, A_SCALE = 5'h10;
  localparam logic [2:0] S_SEARCH = 3'd2, S_FREQ = 3'd3, S_TRACK_HI = 3'd4, S_TRACK_LO = 3'd5,
                         S_ERROR = 3'd7;

  // ---- the core ----
  logic       rstb = 1'b1, wr = 1'b0;   // high until start(): its fall is an edge (see there)
  logic [4:0] addr = 5'h00;
  logic [7:0] wdata = 8'h00;
  wire  [7:0] rdata;
  wire        ref_clk, up, fb, ckdiv, reg_en, reg_fast, div_rstb, lock, error;
  wire  [5:0] band;
  wire  [6:0] fine;
  wire  [1:0] nsel;
  wire  [2:0] state;
  real        vreg_v, f_dco_hz, phase_err_s;

  pll_rnm_core u_core (
    .rstb (rstb), .wr (wr), .addr (addr), .wdata (wdata), .rdata (rdata),
    .ref_clk (ref_clk), .up (up), .fb (fb), .ckdiv (ckdiv), .band (band), .fine (fine),
    .reg_en (reg_en), .reg_fast (reg_fast), .nsel (nsel), .div_rstb (div_rstb), .lock (lock),
    .error (error), .state (state), .vreg_v (vreg_v), .f_dco_hz (f_dco_hz),
    .phase_err_s (phase_err_s)
  );

  // ---- checks ----
  integer tbcase = -1, n_checks = 0, n_fail = 0;

  task automatic check(input string label, input bit ok, input string words);
    n_checks = n_checks + 1;
    if (!ok) n_fail = n_fail + 1;
    if (ok) $display("CHECK %0d.%s PASS %s", tbcase, label, words);
    else    $display("CHECK %0d.%s FAIL %s", tbcase, label, words);
  endtask

  task automatic figure(input string label, input string name, input real value);
    $display("FIGURE %0d.%s %s %.6g", tbcase, label, name, value);
  endtask

  // a ternary on strings, as a function (Icarus prints an empty string from `c ? s1 : s2`)
  function automatic string pick(input bit c, input string a, input string b);
    if (c) return a;
    return b;
  endfunction

  function automatic real now_s();
    return $realtime * 1.0e-12;
  endfunction

  function automatic real fabs(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic real t_ref();
    return 1.0 / u_core.fref_hz;
  endfunction

  // ---- monitors (every reference cycle, at ref's falling edge) ----
  integer fb_total = 0, fb_seen = 0, fbn;
  integer slips = 0, lock_while_slip = 0, lock_cycles = 0, lock_rises = 0, lock_falls = 0;
  integer trk_cyc = 0, cnt_fast_trials = 0, error_cycles = 0;
  real    t_slip_locked = -1.0, t_last_slip = -1.0, t_lock_rise = -1.0, t_lock_fall = -1.0, t_release = 0.0;
  logic   lock_q = 1'b0;
  logic [2:0] st_q = 3'd0;
  logic [5:0] band_q = 6'd0;
  integer search_band = -1, freq_dir = 0, freq_reversals = 0, search_entries = 0;
  bit     offset_in_tracking = 0;

  always @(posedge fb) fb_total = fb_total + 1;

  always @(negedge ref_clk) begin
    fbn = fb_total - fb_seen;
    fb_seen = fb_total;
    if (rstb) begin
      // slips: only where the divider runs in tracking, after its first two cycles
      if ((state == S_TRACK_HI || state == S_TRACK_LO) && div_rstb) trk_cyc = trk_cyc + 1;
      else trk_cyc = 0;
      if (trk_cyc > 2 && fbn != 1) begin
        slips = slips + 1;
        t_last_slip = now_s();
        if (lock && t_slip_locked < 0.0) t_slip_locked = now_s();
      end
      if (error) error_cycles = error_cycles + 1;
      if (!lock) t_slip_locked = -1.0;
      if (lock) begin
        lock_cycles = lock_cycles + 1;
        // a flag still set LOSS_GRACE cycles after a slip
        if (t_slip_locked >= 0.0 && now_s() - t_slip_locked > LOSS_GRACE * t_ref()) lock_while_slip++;
      end
      if (lock && !lock_q) begin
        lock_rises++;
        t_lock_rise = now_s();
        // a flag set within SLIP_WIN cycles of a slip
        if (t_last_slip >= 0.0 && now_s() - t_last_slip < SLIP_WIN * t_ref()) lock_while_slip++;
      end
      if (!lock && lock_q) begin lock_falls++; t_lock_fall = now_s(); end
      // the search's result and FREQ's band steps
      if (state == S_FREQ && st_q == S_SEARCH && search_band < 0) search_band = band;
      if (state == S_SEARCH && st_q != S_SEARCH) search_entries++;
      if (state == S_FREQ && st_q == S_FREQ && band != band_q) begin
        if (freq_dir != 0 && ((band > band_q) != (freq_dir > 0))) freq_reversals++;
        freq_dir = (band > band_q) ? 1 : -1;
      end
      if (state != S_FREQ) freq_dir = 0;
      // trials the fast counter can't be trusted on: ckdiv above cnt_fmax_hz in SEARCH
      if (state == S_SEARCH && f_dco_hz / 2.0 > u_core.u_div.cnt_fmax_hz) cnt_fast_trials++;
    end
    lock_q = lock;
    st_q = state;
    band_q = band;
    // case 4's knob: the offset exists only while the logic tracks
    if (offset_in_tracking)
      u_core.dco_offset_hz = (state == S_TRACK_HI || state == S_TRACK_LO) ? OFFSET_HZ : 0.0;
  end

  // DCO cycles a fb cycle, over a counting window
  integer loc_n = 0, count_n = 0, count_bad = 0, count_want = 0;
  bit     counting = 0;
  always @(posedge u_core.loc) loc_n = loc_n + 1;
  bit     count_armed = 0;       // the first fb edge of a window only starts the count
  always @(posedge fb) begin
    if (counting && count_armed) begin
      count_n = count_n + 1;
      if (loc_n != count_want) count_bad = count_bad + 1;
    end
    count_armed = counting;
    loc_n = 0;
  end

  // ---- the law ----
  real shift_x = 0.0;          // mirrors of the knobs that move the law, set with them
  real ppm = 0.0;

  function automatic real target_hz(input int n);
    return n * u_core.fref_hz * (1.0 + ppm * 1.0e-6);
  endfunction

  // the pushing factor at the regulator's settled output (no vdd disturbance in these cases)
  function automatic real push_now();
    return 1.0 + u_core.u_dco.dco_kv_per_v * (u_core.u_reg.reg_vreg0_v - u_core.u_dco.dco_vreg0_v);
  endfunction

  // the x at which the code frequency (vreg0, no offset) is f
  function automatic real x_at(input real f);
    real p0, p1, p2, c, d;
    p0 = u_core.u_dco.dco_p0_s;
    p1 = u_core.u_dco.dco_p1_s;
    p2 = u_core.u_dco.dco_p2_s;
    c = p0 - 1.0 / f;
    if (p2 == 0.0) return -c / p1;
    d = p1 * p1 - 4.0 * p2 * c;
    if (d < 0.0) return 1.0e9;
    return (-p1 + $sqrt(d)) / (2.0 * p2);
  endfunction

  // the continuous fine code that gives the target of N in band b (offset and vreg as they are)
  function automatic real fine_c(input int b, input int n, input real offset_hz);
    real xt;
    xt = x_at((target_hz(n) - offset_hz) / push_now());
    return 127.0 - (xt - shift_x - (63.0 - b)) / u_core.u_dco.dco_rf;
  endfunction

  // the frequency of band b at fine f (settled vreg, no offset)
  function automatic real f_law(input int b, input real f);
    real x;
    x = (63.0 - b) + u_core.u_dco.dco_rf * (127.0 - f) + shift_x;
    return push_now() / (u_core.u_dco.dco_p0_s + u_core.u_dco.dco_p1_s * x + u_core.u_dco.dco_p2_s * x * x);
  endfunction

  // the best band's distance from mid-scale; -1 when no band reaches
  function automatic real best_dist(input int n, input real offset_hz);
    real fc, best;
    best = -1.0;
    for (int b = 0; b < 64; b++) begin
      fc = fine_c(b, n, offset_hz);
      if (fc >= 0.0 && fc <= 127.0 && (best < 0.0 || fabs(fc - 64.0) < best)) best = fabs(fc - 64.0);
    end
    return best;
  endfunction

  function automatic int best_band(input int n, input real offset_hz);
    real fc, best;
    int bb;
    best = -1.0;
    bb = -1;
    for (int b = 0; b < 64; b++) begin
      fc = fine_c(b, n, offset_hz);
      if (fc >= 0.0 && fc <= 127.0 && (best < 0.0 || fabs(fc - 64.0) < best)) begin
        best = fabs(fc - 64.0);
        bb = b;
      end
    end
    return bb;
  endfunction

  // the law holds where the period is positive and grows with x
  function automatic bit law_valid(input int b, input real f);
    real x;
    x = (63.0 - b) + u_core.u_dco.dco_rf * (127.0 - f) + shift_x;
    return (u_core.u_dco.dco_p0_s + u_core.u_dco.dco_p1_s * x + u_core.u_dco.dco_p2_s * x * x > 0.0)
           && (u_core.u_dco.dco_p1_s + 2.0 * u_core.u_dco.dco_p2_s * x > 0.0);
  endfunction

  // the highest band whose fine 64 runs at or below the target (-1: none); a band beyond the law's
  // domain (above the top of its fit) counts as faster than any target
  function automatic int b_lo(input int n);
    int bl;
    bl = -1;
    for (int b = 0; b < 64; b++) if (law_valid(b, 64.0) && f_law(b, 64.0) <= target_hz(n)) bl = b;
    return bl;
  endfunction

  // ---- stimulus ----
  task automatic rreg(input logic [4:0] a, output logic [7:0] d);
    @(negedge ref_clk);
    addr = a;
    #1;
    d = rdata;
  endtask

  task automatic wreg(input logic [4:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    wr = 1'b1; addr = a; wdata = d;
    @(negedge ref_clk);
    wr = 1'b0;
  endtask

  task automatic cycles(input int k);
    repeat (k) @(negedge ref_clk);
  endtask

  // reset with every knob cleared, then release; the monitors start afresh
  task automatic start(input int seed);
    // a real falling edge of rstb, after time 0: the fast counter's flops see no clock while the
    // DCO is off, so only the asynchronous edge resets them (a variable's initial value is no event)
    if ($realtime == 0.0) #1;
    rstb = 1'b0;
    wr = 1'b0;
    offset_in_tracking = 0;
    u_core.dco_shift_x = 0.0;  shift_x = 0.0;
    u_core.dco_offset_hz = 0.0;
    u_core.dco_dead = 1'b0;
    u_core.ref_phase_step_s = 0.0;
    u_core.ref_freq_ppm = 0.0;  ppm = 0.0;
    u_core.noise_on = 1'b1;
    u_core.set_seed(seed);
    cycles(4);
    slips = 0; lock_while_slip = 0; lock_cycles = 0; lock_rises = 0; lock_falls = 0;
    t_last_slip = -1.0; t_slip_locked = -1.0; t_lock_rise = -1.0; t_lock_fall = -1.0;
    search_band = -1; freq_dir = 0; freq_reversals = 0; search_entries = 0; cnt_fast_trials = 0;
    error_cycles = 0;
    rstb = 1'b1;
    t_release = now_s();
  endtask

  task automatic set_shift(input real s);
    u_core.dco_shift_x = s;
    shift_x = s;
  endtask

  // wait until lock is set or `limit` seconds after t0 have passed; returns the time from t0, or -1
  task automatic wait_lock(input real t0, input real limit, output real t_lock);
    t_lock = -1.0;
    while (now_s() - t0 <= limit) begin
      @(negedge ref_clk);
      if (lock) begin t_lock = now_s() - t0; return; end
    end
  endtask

  // wait until state is s or `limit` after t0; returns the time from t0, or -1
  task automatic wait_state(input logic [2:0] s, input real t0, input real limit, output real t);
    t = -1.0;
    while (now_s() - t0 <= limit) begin
      @(negedge ref_clk);
      if (state == s) begin t = now_s() - t0; return; end
    end
  endtask

  // ---- the checks of a locked loop ----
  // lock within 4 us of t0, then T_HOLD: lock held, N DCO cycles a fb cycle, the right band and
  // fine code, no error, no lock while slipping, no model assertion
  task automatic judge_lock(input string lbl, input int n, input real t0, input string from);
    real t_lock, fsum, fc, bd, mean;
    int  falls0, k, asserts0, b;
    wait_lock(t0, T_LOCK_MAX + 2.0e-6, t_lock);
    check({lbl, ".lock_time"}, t_lock >= 0.0 && t_lock <= T_LOCK_MAX,
          pick((t_lock >= 0.0), $sformatf("lock %.3f us after %s (limit %.1f us)", t_lock * 1e6, from, T_LOCK_MAX * 1e6),
              $sformatf("no lock within %.1f us of %s", (T_LOCK_MAX + 2.0e-6) * 1e6, from)));
    if (t_lock < 0.0) return;
    figure(lbl, "lock_us", t_lock * 1e6);
    falls0 = lock_falls;
    // count N over COUNT_FB fb cycles
    @(negedge ref_clk);
    count_n = 0; count_bad = 0; count_want = n; counting = 1;
    k = 0;
    while (count_n < COUNT_FB && k < 2 * COUNT_FB) begin @(negedge ref_clk); k++; end
    counting = 0;
    if (count_n < COUNT_FB) count_bad = count_bad + (COUNT_FB - count_n);
    check({lbl, ".count"}, count_bad == 0,
          $sformatf("%0d of %0d fb cycles held other than N = %0d DCO cycles", count_bad, count_n, n));
    // the fine code's mean over MEAN_CYC cycles
    fsum = 0.0;
    for (k = 0; k < MEAN_CYC; k++) begin @(posedge ref_clk); fsum = fsum + fine; end
    mean = fsum / MEAN_CYC;
    b = band;
    bd = best_dist(n, u_core.dco_offset_hz);
    fc = fine_c(b, n, u_core.dco_offset_hz);
    check({lbl, ".band"}, bd >= 0.0 && fc >= 0.0 && fc <= 127.0 && fabs(fc - 64.0) <= bd + TIE_LSB,
          $sformatf("band %0d (its fine_c %.2f); the law's best band %0d (fine_c %.2f)", b, fc,
                    best_band(n, u_core.dco_offset_hz),
                    fine_c(best_band(n, u_core.dco_offset_hz), n, u_core.dco_offset_hz)));
    check({lbl, ".fine"}, fabs(mean - fc) <= FINE_TOL_LSB,
          $sformatf("mean fine %.2f over %0d cycles, law %.2f (tolerance %.1f LSB)", mean, MEAN_CYC, fc, FINE_TOL_LSB));
    // hold to the end of T_HOLD
    while (now_s() - t0 < t_lock + T_HOLD) @(negedge ref_clk);
    check({lbl, ".lock_held"}, lock_falls == falls0 && lock,
          $sformatf("lock fell %0d times in %.1f us after it rose", lock_falls - falls0, T_HOLD * 1e6));
    check({lbl, ".error_low"}, error == 1'b0 && state == S_TRACK_LO,
          $sformatf("error %0d, state %0d at the end", error, state));
  endtask

  // the checks every run ends with
  task automatic judge_run(input string lbl, input int asserts0);
    check({lbl, ".no_lock_while_slipping"}, lock_while_slip == 0,
          $sformatf("%0d: rises of the flag within %0d cycles of a slip, and cycles it stood more than %0d cycles after one (%0d slips seen)",
                    lock_while_slip, SLIP_WIN, LOSS_GRACE, slips));
    check({lbl, ".model_assertions"}, u_core.assert_failures == asserts0,
          $sformatf("%0d of the model's assertions failed (states %s)", u_core.assert_failures - asserts0, u_core.states));
  endtask

  // a cold start at nsel: the search's result, FREQ's one way, the state sequence, the lock
  task automatic cold(input string lbl, input logic [1:0] ns, input int seed);
    int n, asserts0, bl;
    n = 2 * (6 + ns);
    start(seed);
    asserts0 = u_core.assert_failures;
    wreg(A_NSEL, {6'd0, ns});
    bl = b_lo(n);
    judge_lock(lbl, n, t_release, "reset release");
    check({lbl, ".search_result"}, search_band >= 0 && (search_band == bl || search_band == bl + 1
                                     || (bl < 0 && search_band == 0)),
          $sformatf("search ended on band %0d; the law's bracket %0d .. %0d", search_band, bl, bl + 1));
    check({lbl, ".freq_one_way"}, freq_reversals == 0,
          $sformatf("FREQ stepped the band back %0d times", freq_reversals));
    check({lbl, ".sequence"}, u_core.states == "0-1-2-3-4-5",
          $sformatf("states %s (a cold start: 0-1-2-3-4-5)", u_core.states));
    judge_run(lbl, asserts0);
  endtask

  // ---- the cases ----
  task automatic case_cold_start();
    cold("n12", 2'd0, 11);
    cold("n14", 2'd1, 12);
    cold("n16", 2'd2, 13);
    cold("n18", 2'd3, 14);
  endtask

  // the shift that puts the target of n at band b, fine f
  function automatic real shift_for(input int n, input int b, input real f);
    return x_at(target_hz(n) / push_now()) - (63.0 - b) - u_core.u_dco.dco_rf * (127.0 - f);
  endfunction

  // at N = 12: the tt law stays inside its domain (a positive, growing period) at band 63 fine 127
  // for each of these shifts; moving it to put band 32 at 4 GHz would not
  task automatic case_start_errors();
    real s0;
    s0 = shift_for(12, 32, 64.0);
    figure("law", "shift_in_band", s0);
    cold_shifted("in_band", s0, 32, 21);
    cold_shifted("one_off", s0 - 1.0, 31, 22);
    cold_shifted("three_off", s0 + 3.0, 35, 23);
  endtask

  // a cold start at N = 12 on a law moved by s, whose best band should be want
  task automatic cold_shifted(input string lbl, input real s, input int want, input int seed);
    int asserts0, bl;
    start(seed);
    asserts0 = u_core.assert_failures;
    set_shift(s);
    wreg(A_NSEL, 8'd0);
    bl = b_lo(12);
    check({lbl, ".law"}, best_band(12, 0.0) == want && law_valid(63, 127.0),
          $sformatf("the moved law's best band %0d (fine_c %.2f), meant %0d; top code %.3f GHz", best_band(12, 0.0),
                    fine_c(best_band(12, 0.0), 12, 0.0), want, f_law(63, 127.0) * 1e-9));
    judge_lock(lbl, 12, t_release, "reset release");
    check({lbl, ".search_result"}, search_band == bl || search_band == bl + 1,
          $sformatf("search ended on band %0d; the law's bracket %0d .. %0d", search_band, bl, bl + 1));
    check({lbl, ".freq_one_way"}, freq_reversals == 0,
          $sformatf("FREQ stepped the band back %0d times", freq_reversals));
    check({lbl, ".sequence"}, u_core.states == "0-1-2-3-4-5",
          $sformatf("states %s (a cold start: 0-1-2-3-4-5)", u_core.states));
    judge_run(lbl, asserts0);
  endtask

  // ERROR within 4 us of t0, error = 1, then held for T_HOLD: state, band and fine unchanged,
  // no lock at any time
  task automatic judge_error(input string lbl, input real t0, input string from);
    real t;
    int  b0, f0, moved, rises0;
    rises0 = lock_rises;
    wait_state(S_ERROR, t0, T_LOCK_MAX, t);
    check({lbl, ".error_time"}, t >= 0.0 && error == 1'b1,
          pick((t >= 0.0), $sformatf("ERROR %.3f us after %s, error flag %0d (limit %.1f us)", t * 1e6, from, error, T_LOCK_MAX * 1e6),
              $sformatf("no ERROR within %.1f us of %s (state %0d)", T_LOCK_MAX * 1e6, from, state)));
    if (t >= 0.0) figure(lbl, "error_us", t * 1e6);
    b0 = band; f0 = fine; moved = 0;
    repeat ($rtoi(T_HOLD / t_ref())) begin
      @(negedge ref_clk);
      if (state != S_ERROR || error != 1'b1 || band != b0 || fine != f0) moved++;
    end
    check({lbl, ".holds"}, t >= 0.0 && moved == 0,
          $sformatf("%0d of %0d cycles left ERROR, the flag or the codes", moved, $rtoi(T_HOLD / t_ref())));
    check({lbl, ".never_locked"}, lock_rises == rises0 && lock_cycles == 0,
          $sformatf("lock set %0d times", lock_rises - rises0));
  endtask

  // part "top" (the tt law, N = 16) and part "bottom" (run with the ff law, whose bottom end is
  // near 3.0 GHz, at N = 12: the tt law can't be moved that far up inside its domain)
  task automatic case_range_ends(input string part);
    int asserts0;
    if (part == "top") begin
      start(31);
      asserts0 = u_core.assert_failures;
      set_shift(shift_for(16, 63, 127.0 - EDGE_LSB));
      check("top_inside.law", best_band(16, 0.0) == 63 && law_valid(63, 127.0),
            $sformatf("band 63 reaches at fine_c %.2f", fine_c(63, 16, 0.0)));
      judge_lock("top_inside", 16, t_release, "reset release");
      judge_run("top_inside", asserts0);

      start(32);
      asserts0 = u_core.assert_failures;
      set_shift(shift_for(16, 63, 127.0 + EDGE_LSB));
      check("top_outside.law", best_dist(16, 0.0) < 0.0 && law_valid(63, 127.0),
            $sformatf("no band reaches: band 63 would need fine %.2f", fine_c(63, 16, 0.0)));
      judge_error("top_outside", t_release, "reset release");
      judge_run("top_outside", asserts0);
    end else if (part == "bottom") begin
      start(33);
      asserts0 = u_core.assert_failures;
      set_shift(shift_for(12, 0, EDGE_LSB));
      wreg(A_NSEL, 8'd0);
      check("bottom_inside.law", best_band(12, 0.0) == 0 && law_valid(63, 127.0),
            $sformatf("band 0 reaches at fine_c %.2f", fine_c(0, 12, 0.0)));
      judge_lock("bottom_inside", 12, t_release, "reset release");
      judge_run("bottom_inside", asserts0);

      start(34);
      asserts0 = u_core.assert_failures;
      set_shift(shift_for(12, 0, -EDGE_LSB));
      wreg(A_NSEL, 8'd0);
      check("bottom_outside.law", best_dist(12, 0.0) < 0.0 && law_valid(63, 127.0),
            $sformatf("no band reaches: band 0 would need fine %.2f", fine_c(0, 12, 0.0)));
      judge_error("bottom_outside", t_release, "reset release");
      judge_run("bottom_outside", asserts0);
    end else $fatal(1, "pll_ctrl_tb: case 3 has parts top and bottom, not '%s'", part);
  endtask

  task automatic case_held_offset();
    real t_lock, t_on;
    int  asserts0, rises0, slips0;
    start(41);
    asserts0 = u_core.assert_failures;
    wait_lock(t_release, T_LOCK_MAX, t_lock);
    check("offset.locked_first", t_lock >= 0.0,
          pick((t_lock >= 0.0), $sformatf("locked %.3f us after release, before the offset", t_lock * 1e6),
              $sformatf("no lock before the offset")));
    cycles(128);
    t_on = now_s();
    rises0 = lock_rises;
    slips0 = slips;
    offset_in_tracking = 1;
    u_core.dco_offset_hz = OFFSET_HZ;
    // the flag must fall within three lock windows
    while (lock && now_s() - t_on < 3 * 64 * t_ref()) @(negedge ref_clk);
    check("offset.lock_falls", !lock,
          $sformatf("lock %s within %0d cycles of the offset", pick(lock, $sformatf("still set"),
              $sformatf("fell")), 3 * 64));
    while (now_s() - t_on < 20.0e-6) @(negedge ref_clk);
    offset_in_tracking = 0;
    figure("offset", "slips", slips - slips0);
    figure("offset", "search_entries", search_entries);
    check("offset.slipped", slips - slips0 > 0,
          $sformatf("%0d slips in 20 us with %.0f MHz held in tracking", slips - slips0, OFFSET_HZ * 1e-6));
    check("offset.never_relocked", lock_rises == rises0,
          $sformatf("lock set %0d times in 20 us with the offset held in tracking (states %s)",
                    lock_rises - rises0, u_core.states));
    judge_run("offset", asserts0);
  endtask

  // a write of NSEL while locked: the flag falls at once, SEARCH, relock at the new N
  task automatic n_change_locked(input string lbl, input logic [1:0] ns);
    real t_w, t;
    wreg(A_NSEL, {6'd0, ns});
    t_w = now_s() - 0.5 * t_ref();
    cycles(2);
    check({lbl, ".flag_falls"}, !lock, $sformatf("lock %0d two cycles after the write", lock));
    wait_state(S_SEARCH, t_w, 8 * t_ref(), t);
    check({lbl, ".restarts"}, t >= 0.0, pick((t >= 0.0), $sformatf("SEARCH %.0f ns after the write", t * 1e9),
              $sformatf("no SEARCH within 8 cycles (state %0d)", state)));
    judge_lock(lbl, 2 * (6 + ns), t_w, "the write");
  endtask

  task automatic case_n_change();
    real t_lock, t, t_w;
    int  asserts0, k, entries0;
    logic [1:0] ns [0:3];
    logic [2:0] at_state [0:3];
    start(51);
    asserts0 = u_core.assert_failures;
    wait_lock(t_release, T_LOCK_MAX, t_lock);
    check("n16_18.locked_first", t_lock >= 0.0, pick((t_lock >= 0.0), $sformatf("locked at N = 16"),
              $sformatf("no lock at N = 16")));
    cycles(64);
    n_change_locked("n16_18", 2'd3);
    n_change_locked("to12", 2'd0);
    n_change_locked("to14", 2'd1);
    n_change_locked("to16", 2'd2);
    n_change_locked("to18", 2'd3);
    check("locked_changes.no_error", error_cycles == 0,
          $sformatf("error set in %0d cycles over five changes of N (states %s)", error_cycles, u_core.states));
    judge_run("locked_changes", asserts0);

    // four writes before lock: in FREQ, in TRACK_HI, in TRACK_LO before the flag, in SEARCH; each
    // restarts at SEARCH with no ERROR, and the last one locks at its N
    start(52);
    asserts0 = u_core.assert_failures;
    ns[0] = 2'd3;  at_state[0] = S_FREQ;
    ns[1] = 2'd0;  at_state[1] = S_TRACK_HI;
    ns[2] = 2'd1;  at_state[2] = S_TRACK_LO;
    ns[3] = 2'd2;  at_state[3] = S_SEARCH;
    for (k = 0; k < 4; k++) begin
      wait_state(at_state[k], now_s(), T_LOCK_MAX, t);
      if (k == 3) cycles(20);
      entries0 = search_entries;
      check($sformatf("early%0d.before_lock", k), t >= 0.0 && !lock && state == at_state[k],
            $sformatf("write of nsel %0d in state %0d (meant %0d), lock %0d", ns[k], state, at_state[k], lock));
      wreg(A_NSEL, {6'd0, ns[k]});
      t_w = now_s() - 0.5 * t_ref();
      cycles(2);
      check($sformatf("early%0d.restarts", k), state == S_SEARCH && error == 1'b0
                                               && (k == 3 || search_entries == entries0 + 1),
            $sformatf("state %0d, error %0d two cycles after the write", state, error));
    end
    judge_lock("early_last", 16, t_w, "the last write");
    check("early.no_error", error_cycles == 0, $sformatf("error set in %0d cycles (states %s)", error_cycles, u_core.states));
    judge_run("early", asserts0);
  endtask

  task automatic case_cal_fail();
    real t, t_w;
    int  asserts0;
    start(61);
    asserts0 = u_core.assert_failures;
    u_core.dco_dead = 1'b1;
    judge_error("dead", t_release, "reset release");
    wreg(A_NSEL, 8'd2);
    t_w = now_s() - t_ref();
    wait_state(S_SEARCH, t_w, 8 * t_ref(), t);
    check("dead.nsel_leaves_error", t >= 0.0 && error == 1'b0,
          pick((t >= 0.0), $sformatf("SEARCH %.0f ns after the write, error %0d", t * 1e9, error),
              $sformatf("still in state %0d 8 cycles after the write", state)));
    judge_error("dead_again", t_w, "the write");
    judge_run("dead", asserts0);

    // a law whose top runs between 3.0 and 4.5 GHz: N = 18 unreachable, N = 12 reachable
    start(62);
    asserts0 = u_core.assert_failures;
    set_shift(x_at(0.5 * (target_hz(12) + target_hz(18)) / push_now()));   // top code between the two
    wreg(A_NSEL, 8'd3);
    check("n18_unreachable.law", best_dist(18, 0.0) < 0.0 && best_dist(12, 0.0) >= 0.0,
          $sformatf("top of the moved law %.3f GHz", f_law(63, 127.0) * 1e-9));
    judge_error("n18_unreachable", t_release, "reset release");
    wreg(A_NSEL, 8'd0);
    t_w = now_s() - t_ref();
    wait_state(S_SEARCH, t_w, 8 * t_ref(), t);
    check("n18_unreachable.nsel_leaves_error", t >= 0.0, pick((t >= 0.0), $sformatf("SEARCH after the write of N = 12"),
              $sformatf("no SEARCH after the write of N = 12")));
    judge_lock("then_n12", 12, t_w, "the write of N = 12");
    judge_run("n18_then_n12", asserts0);
  endtask

  // a disturbance while locked: lock falls, SEARCH, relock on the right codes
  task automatic disturb(input string lbl, input int seed, input bit phase);
    real t_lock, t_d, t;
    int  asserts0, entries0;
    start(seed);
    asserts0 = u_core.assert_failures;
    wait_lock(t_release, T_LOCK_MAX, t_lock);
    check({lbl, ".locked_first"}, t_lock >= 0.0, pick((t_lock >= 0.0), $sformatf("locked before the disturbance"),
              $sformatf("no lock before it")));
    cycles(128);
    t_d = now_s();
    entries0 = search_entries;
    if (phase) begin
      u_core.ref_phase_step_t_s = t_d + 0.25 * t_ref();
      u_core.ref_phase_step_s = 0.4 * t_ref();
    end else begin
      u_core.ref_freq_ppm = REF_JUMP_PPM;
      ppm = REF_JUMP_PPM;
    end
    while (lock && now_s() - t_d < 4 * 64 * t_ref()) @(negedge ref_clk);
    check({lbl, ".lock_falls"}, !lock, $sformatf("lock %s within %0d cycles", pick(lock, $sformatf("still set"),
              $sformatf("fell")), 4 * 64));
    t = now_s();
    while (search_entries == entries0 && now_s() - t < 64 * t_ref()) @(negedge ref_clk);
    check({lbl, ".restarts"}, search_entries > entries0, $sformatf("states %s", u_core.states));
    judge_lock(lbl, 16, t, "the flag's fall");
    judge_run(lbl, asserts0);
  endtask

  task automatic case_slip_recovery();
    disturb("phase_step", 71, 1'b1);
    disturb("freq_jump", 72, 1'b0);
  endtask

  task automatic case_counter_trust();
    cold("ff_n16", 2'd2, 81);
    figure("ff_n16", "untrusted_search_cycles", cnt_fast_trials);
    check("ff_n16.untrusted_trials_ran", cnt_fast_trials > 0,
          $sformatf("%0d SEARCH cycles with ckdiv above cnt_fmax_hz = %.3f GHz", cnt_fast_trials,
                    u_core.u_div.cnt_fmax_hz * 1e-9));
    cold("ff_n12", 2'd0, 82);
    figure("ff_n12", "untrusted_search_cycles", cnt_fast_trials);
    check("ff_n12.untrusted_trials_ran", cnt_fast_trials > 0,
          $sformatf("%0d SEARCH cycles with ckdiv above cnt_fmax_hz", cnt_fast_trials));
  endtask

  task automatic case_large_lsb();
    real lsb;
    lsb = f_law(best_band(18, 0.0), fine_c(best_band(18, 0.0), 18, 0.0) + 0.5)
          - f_law(best_band(18, 0.0), fine_c(best_band(18, 0.0), 18, 0.0) - 0.5);
    figure("law", "lsb_mhz", lsb * 1e-6);
    check("law.lsb", lsb > 3.2e6 && lsb < 3.6e6, $sformatf("the law's LSB at 4.5 GHz %.3f MHz (3.4 meant)", lsb * 1e-6));
    cold("n18_a", 2'd3, 91);
    cold("n18_b", 2'd3, 92);
    cold("n18_c", 2'd3, 93);
  endtask

  task automatic case_band_step(input string part);
    real step;
    if (part != "long" && part != "short") $fatal(1, "pll_ctrl_tb: case 10 has parts long and short, not '%s'", part);
    step = 1.0 / u_core.u_dco.dco_rf;
    figure(part, "band_step_lsb", step);
    check({part, ".law"}, (part == "long") ? (step > 112.0 && step < 116.0) : (step > 82.0 && step < 86.0),
          $sformatf("band step %.1f fine LSB (99 x %s)", step, pick(part == "long", "1.15", "0.85")));
    cold({part, "_n12"}, 2'd0, (part == "long") ? 101 : 111);
    cold({part, "_n14"}, 2'd1, (part == "long") ? 102 : 112);
    cold({part, "_n16"}, 2'd2, (part == "long") ? 103 : 113);
    cold({part, "_n18"}, 2'd3, (part == "long") ? 104 : 114);
  endtask

  // SCALE's effective gains in 1/256 LSB at r (registers at their reset values)
  task automatic scale_gains(input logic [7:0] r, input int kp_lo, input int ki_lo, input int kp_hi, input int ki_hi);
    logic [7:0] d;
    wreg(A_SCALE, r);
    rreg(A_SCALE, d);
    check($sformatf("gains_r%0d", r), d == r && u_core.u_ctrl.kp_lo_eff == kp_lo && u_core.u_ctrl.ki_lo_eff == ki_lo
                                     && u_core.u_ctrl.kp_hi_eff == kp_hi && u_core.u_ctrl.ki_hi_eff == ki_hi,
          $sformatf("r %0d: Kp_lo %0d, Ki_lo %0d, Kp_hi %0d, Ki_hi %0d /256 LSB; want %0d %0d %0d %0d", d,
                    u_core.u_ctrl.kp_lo_eff, u_core.u_ctrl.ki_lo_eff, u_core.u_ctrl.kp_hi_eff, u_core.u_ctrl.ki_hi_eff,
                    kp_lo, ki_lo, kp_hi, ki_hi));
  endtask

  task automatic scale_write(input logic [7:0] w, input logic [7:0] want);
    logic [7:0] d;
    wreg(A_SCALE, w);
    rreg(A_SCALE, d);
    check($sformatf("write_%0d", w), d == want, $sformatf("wrote %0d, read %0d (want %0d)", w, d, want));
  endtask

  task automatic case_scale();
    logic [7:0] d;
    real t_lock, lsb, want;
    int b, asserts0;
    start(121);
    asserts0 = u_core.assert_failures;
    rreg(A_SCALE, d);
    check("reset", d == 8'd64, $sformatf("SCALE %0d after reset (want 64)", d));
    scale_write(8'd100, 8'd100);
    scale_write(8'd15, 8'd16);
    scale_write(8'd0, 8'd16);
    scale_write(8'd16, 8'd16);
    scale_write(8'd255, 8'd255);
    scale_write(8'd17, 8'd17);
    // Kp_lo 0.375 = 96/256, Ki_lo 3/256, Kp_hi 8 = 2048/256, Ki_hi 64/256, each x r / 64
    scale_gains(8'd32, 48, 2, 1024, 32);
    scale_gains(8'd64, 96, 3, 2048, 64);
    scale_gains(8'd128, 192, 6, 4096, 128);
    // a search overwrites the written r with the measure
    wreg(A_SCALE, 8'd200);
    wait_state(S_TRACK_HI, t_release, T_LOCK_MAX, t_lock);
    rreg(A_SCALE, d);
    b = band;
    lsb = f_law(b, fine_c(b, 16, 0.0) + 0.5) - f_law(b, fine_c(b, 16, 0.0) - 0.5);
    want = 64.0 * 1.58691e6 / lsb;
    figure("measured", "scale", d);
    figure("measured", "scale_law", want);
    check("measured", t_lock >= 0.0 && d != 8'd200 && d == u_core.u_ctrl.r_meas && fabs(d - want) <= 0.2 * want,
          $sformatf("SCALE %0d at the high gear's start (r measured %0d), law %.1f at band %0d (LSB %.3f MHz)",
                    d, u_core.u_ctrl.r_meas, want, b, lsb * 1e-6));
    // a jump keeps r as written
    wreg(A_SCALE, 8'd100);
    wreg(A_CTRL, 8'd1);
    cycles(4);
    rreg(A_SCALE, d);
    check("jump_keeps", d == 8'd100 && state == S_TRACK_LO && u_core.u_ctrl.kp_lo_eff == 150,
          $sformatf("SCALE %0d, state %0d, Kp_lo %0d/256 after a jump (want 100, 5, 150)", d, state, u_core.u_ctrl.kp_lo_eff));
    // and a jump keeps a measured r
    wreg(A_NSEL, 8'd2);
    wait_state(S_TRACK_HI, now_s(), T_LOCK_MAX, t_lock);
    rreg(A_SCALE, d);
    wreg(A_CTRL, 8'd1);
    cycles(4);
    check("jump_keeps_measured", t_lock >= 0.0 && u_core.u_ctrl.r_scale == d && d == u_core.u_ctrl.r_meas,
          $sformatf("SCALE %0d before the jump, %0d after (measured %0d)", d, u_core.u_ctrl.r_scale, u_core.u_ctrl.r_meas));
    judge_run("scale", asserts0);
  endtask

  // case 0: the law's expectations for the loaded parameters (no checks)
  task automatic case_law();
    int n;
    @(negedge ref_clk);
    for (n = 12; n <= 18; n += 2)
      $display("LAW n %0d target_hz %.12e best_band %0d fine_c %.9f b_lo %0d shift_band32 %.12f",
               n, target_hz(n), best_band(n, 0.0), fine_c(best_band(n, 0.0), n, 0.0), b_lo(n),
               shift_for(n, 32, 64.0));
    $display("LAW f_63_127 %.12e f_0_0 %.12e f_32_64 %.12e", f_law(63, 127.0), f_law(0, 0.0), f_law(32, 64.0));
  endtask

  // ---- main ----
  string pfile, part;
  initial begin
    if (!$value$plusargs("tbpart=%s", part)) part = "all";
    if (!$value$plusargs("params=%s", pfile)) $fatal(1, "pll_ctrl_tb: +params=FILE missing");
    if (!$value$plusargs("tbcase=%d", tbcase)) $fatal(1, "pll_ctrl_tb: +tbcase=K missing");
    u_core.load_params(pfile);
    case (tbcase)
      0: case_law();
      1: case_cold_start();
      2: case_start_errors();
      3: case_range_ends(part);
      4: case_held_offset();
      5: case_n_change();
      6: case_cal_fail();
      7: case_slip_recovery();
      8: case_counter_trust();
      9: case_large_lsb();
      10: case_band_step(part);
      11: case_scale();
      default: $fatal(1, "pll_ctrl_tb: no case %0d", tbcase);
    endcase
    if (tbcase != 0) $display("END %0d checks %0d failures %0d", tbcase, n_checks, n_fail);
    $finish;
  end
endmodule
