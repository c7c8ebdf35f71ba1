// pll_rnm_core: the real logic (rtl/pll_ctrl.sv) closed around real-number models of the regulator
// (reg_rnm), the DCO (dco_rnm), the dividers (div_rnm) and the detector (bbpd_rnm), with a reference
// source, a per-cycle log and procedural assertions. A top (model/pll_rnm.sv, or a bench) drives
// rstb and the register write port, loads the parameters, and sets the knobs.
//
//   ref --> bbpd_rnm --up--> pll_ctrl --band, fine--> dco_rnm --loc--> div_rnm --fb--> bbpd_rnm
//                              |  ^  ^--ckdiv_cnt, fb------------------------'
//                              |  reg_en --> reg_rnm --vreg--> dco_rnm
//
// Parameters: load_params(FILE) reads `name = value` lines (SI units, '#' starts a comment); every
// name below must be there once; an unknown name, a missing one, a repeated one or a value that is
// not a plain number is a fatal error. Until they are loaded nothing runs (the reference starts
// after them); a bench must load them at time 0.
//   fref_hz vdd_v | dco_rf dco_p0_s dco_p1_s dco_p2_s dco_kv_per_v dco_vreg0_v dco_wfm_jit_s |
//   reg_vreg0_v reg_gdc reg_fg_hz reg_ghf reg_ff_hz reg_tstart_s | div_delay_s div_fmax_hz
//   cnt_fmax_hz | pd_offset_s pd_tdec_s pd_sigma_s pd_hyst_s | ref_jit_s
// Each is documented in the header of the model that uses it; fref_hz and ref_jit_s here.
//
// Reference source: rising edges at t_k = REF_T0 + sum of periods 1 / (fref_hz (1 + ppm 1e-6)),
// plus ref_phase_step_s for every edge at or after ref_phase_step_t_s (positive: the reference
// later), plus a white jitter draw ref_jit_s * n on each rising edge (noise on). Falling edges half a
// period after the ideal rising edge, without jitter. Each rising edge's time is known half a period
// ahead (t_next_rise) for the detector.
//
// Knobs (variables of this module; a bench sets them by hierarchical reference at any time, the
// plusarg top from its case file; each takes effect at once):
//   dco_shift_x        added to the DCO's x: moves the law by whole bands (0)
//   dco_offset_hz      added to the DCO's frequency (0)
//   dco_dead           1: the ring never runs, a calibration that can't succeed (0)
//   ref_phase_step_s   reference phase step, s, + = later (0); ref_phase_step_t_s its time (0)
//   ref_align_s        a second reference phase shift, s, + = later (0); ref_align_t_s its time (0)
//   ref_freq_ppm       reference frequency offset, ppm (0)
//   vdd_step_mv, vdd_step_t_s                    a step of vdd
//   vdd_ramp_mv, vdd_ramp_t0_s, vdd_ramp_dur_s   a ramp of vdd (mV in all, over dur)
//   vdd_sine_mv, vdd_sine_hz, vdd_sine_t0_s      a sine on vdd (mV peak)
//   noise_on           0: no random draws anywhere (1); set_seed(S) seeds the three streams
//
// Observation (at each reference falling edge, for the rising edge before it):
//   phase_err_s  fb's nearest rising edge (within half a reference period) minus the ref edge,
//                + = fb late; not a number when there is none (divider held, ring stopped)
//   one log row: t_ref_s, phase_err_s, up, state, lock, error, band, fine, vreg_v, f_dco_hz
//   (up is the decision for that edge; state, lock, error, band and fine as that edge left them;
//   vreg and the DCO's frequency at the edge)
//
// Assertions (procedural; each failure is an $error and counted in assert_failures; the top stops
// with $fatal at the end when any failed and the case did not say they were expected):
//   seq_transition  only legal state changes: RESET -> REG_ON -> SEARCH -> FREQ -> TRACK_HI ->
//                   TRACK_LO; SEARCH, FREQ, TRACK_HI, TRACK_LO -> SEARCH (restart) or ERROR;
//                   FREQ -> TRACK_LO (no high gear); ERROR -> SEARCH only on a write of NSEL;
//                   any state -> SEARCH on a write of NSEL; any -> TRACK_HI or TRACK_LO on the CTRL
//                   jump; -> RESET only with rstb low; codes 6 never
//   seq_reg_en      reg_en high in SEARCH, FREQ, TRACK_HI and TRACK_LO, and SEARCH entered no
//                   sooner than reg_tstart_s after reg_en rose (the regulator has started)
//   seq_known       band, fine, state, lock, error, reg_en, div_rstb never unknown after release
//   seq_band        band changes only in SEARCH and FREQ, or by a write (BAND, CTRL jump, NSEL)
//   seq_div         div_rstb high by the end of TRACK_HI's first cycle (the divider released)
//   seq_lock_state  lock only in TRACK_LO;  seq_error_state  error only in ERROR
//   lock_window     when lock rises: each of the last 64 phase errors within LOCK_BOUND_S (20 ps,
//                   about a twelfth of a DCO period at 4 GHz: a loop that slips or slews further
//                   than that in a window is not in lock), and both detector decisions among them
//
// Summary (print_summary, `name = value`): t_release_s (rstb's rise); lock_time_s (from the release
// to the reference edge at which lock last rose, when it is still set at the end; nan otherwise);
// locked; final_state, final_band, final_fine, final_nsel, final_kp_lo, final_ki_lo (the final gear's
// gains as rtl/pll_gain.sv scaled them, in the registers' units: Q5.3 and Q0.8, with fractions),
// final_scale (SCALE, r); error; states (the sequence of states
// from the release, e.g. 0-1-2-3-4-5); state_changes; assert_failures; lock_checks (lock_window
// evaluations); slips_lo (cycles in TRACK_LO where fb's nearest edge jumped by over half a
// reference period from the edge before: a cycle slip); ref_edges; dco_cycles; pd_decisions;
// sim_time_s.
`timescale 1ps/1fs

module pll_rnm_core (
  input  logic       rstb,        // asynchronous reset of the logic, active low
  input  logic       wr,          // register write strobe (sampled on ref's rising edge)
  input  logic [4:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  output logic       ref_clk,     // observation from here on
  output logic       up,
  output logic       fb,
  output logic       ckdiv,
  output logic [5:0] band,
  output logic [6:0] fine,
  output logic       reg_en,
  output logic       reg_fast,
  output logic [1:0] nsel,
  output logic       div_rstb,
  output logic       lock,
  output logic       error,
  output logic [2:0] state,
  output real        vreg_v,
  output real        f_dco_hz,
  output real        phase_err_s  // the last logged phase error (see the header)
);
  localparam real REF_T0       = 2.0e-9;   // first reference rising edge
  localparam real LOCK_BOUND_S = 20.0e-12; // lock_window bound, s
  localparam int  LOCK_WIN     = 64;

  localparam logic [2:0] S_RESET = 3'd0, S_REG_ON = 3'd1, S_SEARCH = 3'd2, S_FREQ = 3'd3,
                         S_TRACK_HI = 3'd4, S_TRACK_LO = 3'd5, S_ERROR = 3'd7;

  // ---- parameters of this module ----
  real fref_hz, ref_jit_s;

  // ---- knobs ----
  real  dco_shift_x = 0.0, dco_offset_hz = 0.0;
  logic dco_dead = 1'b0;
  real  ref_phase_step_s = 0.0, ref_phase_step_t_s = 0.0, ref_freq_ppm = 0.0;
  real  ref_align_s = 0.0, ref_align_t_s = 0.0;    // a second phase shift (aligns a preset run)
  real  vdd_step_mv = 0.0, vdd_step_t_s = 0.0;
  real  vdd_ramp_mv = 0.0, vdd_ramp_t0_s = 0.0, vdd_ramp_dur_s = 0.0;
  real  vdd_sine_mv = 0.0, vdd_sine_hz = 0.0, vdd_sine_t0_s = 0.0;
  logic noise_on = 1'b1;
  integer ref_seed = 3;

  // ---- the blocks ----
  logic loc, ckdiv_cnt;
  real  vdd_now, t_next_rise;

  pll_ctrl u_ctrl (
    .ref_clk (ref_clk), .rstb (rstb), .up (up), .fb (fb), .ckdiv (ckdiv_cnt),
    .wr (wr), .addr (addr), .wdata (wdata), .rdata (rdata),
    .band (band), .fine (fine), .reg_en (reg_en), .reg_fast (reg_fast), .nsel (nsel),
    .div_rstb (div_rstb), .lock (lock), .error (error), .state (state)
  );

  reg_rnm u_reg (
    .en (reg_en), .fast (reg_fast),
    .step_mv (vdd_step_mv), .step_t_s (vdd_step_t_s),
    .ramp_mv (vdd_ramp_mv), .ramp_t0_s (vdd_ramp_t0_s), .ramp_dur_s (vdd_ramp_dur_s),
    .sine_mv (vdd_sine_mv), .sine_hz (vdd_sine_hz), .sine_t0_s (vdd_sine_t0_s),
    .vdd (vdd_now), .vreg (vreg_v)
  );

  dco_rnm u_dco (
    .en (reg_en), .band (band), .fine (fine), .vreg (vreg_v), .shift_x (dco_shift_x),
    .offset_hz (dco_offset_hz), .dead (dco_dead), .noise_on (noise_on), .loc (loc), .f_hz (f_dco_hz)
  );

  div_rnm u_div (
    .loc (loc), .rstb (div_rstb), .nsel (nsel), .ckdiv (ckdiv), .ckdiv_cnt (ckdiv_cnt), .fb (fb)
  );

  bbpd_rnm u_pd (
    .ref_clk (ref_clk), .t_next_rise (t_next_rise), .fb (fb), .noise_on (noise_on), .up (up)
  );

  // ==== parameters ===============================================================================
  localparam int NPAR = 23;
  logic [NPAR-1:0] got = '0;
  logic params_ok = 1'b0;

  // index of a parameter name, -1 if unknown
  // index of a parameter name, -1 if unknown (Icarus takes no case on strings)
  function automatic int par_index(input string name);
    int i;
    for (i = 0; i < NPAR; i++) if (name == par_name(i)) return i;
    return -1;
  endfunction

  task automatic set_par(input int i, input real v);
    case (i)
      0:  fref_hz = v;                1:  u_reg.vdd_v = v;
      2:  u_dco.dco_rf = v;           3:  u_dco.dco_p0_s = v;
      4:  u_dco.dco_p1_s = v;         5:  u_dco.dco_p2_s = v;
      6:  u_dco.dco_kv_per_v = v;     7:  u_dco.dco_vreg0_v = v;
      8:  u_dco.dco_wfm_jit_s = v;    9:  u_reg.reg_vreg0_v = v;
      10: u_reg.reg_gdc = v;          11: u_reg.reg_fg_hz = v;
      12: u_reg.reg_ghf = v;          13: u_reg.reg_ff_hz = v;
      14: u_reg.reg_tstart_s = v;     15: u_div.div_delay_s = v;
      16: u_div.div_fmax_hz = v;      17: u_div.cnt_fmax_hz = v;
      18: u_pd.pd_offset_s = v;       19: u_pd.pd_tdec_s = v;
      20: u_pd.pd_sigma_s = v;        21: ref_jit_s = v;
      22: u_pd.pd_hyst_s = v;
      default: $fatal(1, "pll_rnm_core: parameter index %0d", i);
    endcase
  endtask

  function automatic string par_name(input int i);
    string s;
    case (i)
      0: s = "fref_hz"; 1: s = "vdd_v"; 2: s = "dco_rf"; 3: s = "dco_p0_s"; 4: s = "dco_p1_s";
      5: s = "dco_p2_s"; 6: s = "dco_kv_per_v"; 7: s = "dco_vreg0_v"; 8: s = "dco_wfm_jit_s";
      9: s = "reg_vreg0_v"; 10: s = "reg_gdc"; 11: s = "reg_fg_hz"; 12: s = "reg_ghf";
      13: s = "reg_ff_hz"; 14: s = "reg_tstart_s"; 15: s = "div_delay_s"; 16: s = "div_fmax_hz";
      17: s = "cnt_fmax_hz"; 18: s = "pd_offset_s"; 19: s = "pd_tdec_s"; 20: s = "pd_sigma_s";
      21: s = "ref_jit_s"; 22: s = "pd_hyst_s"; default: s = "?";
    endcase
    return s;
  endfunction

  // ---- `name = value` line reading, shared with the plusarg top ----
  // strip a comment and the blanks around; returns the cleaned line
  function automatic string clean_line(input string line);
    int i, a, b;
    string s;
    s = line;
    for (i = 0; i < s.len(); i++) if (s[i] == "#") begin s = s.substr(0, i - 1); break; end
    a = 0;
    b = s.len() - 1;
    while (a <= b && (s[a] == " " || s[a] == "\t" || s[a] == "\n" || s[a] == 8'd13)) a++;
    while (b >= a && (s[b] == " " || s[b] == "\t" || s[b] == "\n" || s[b] == 8'd13)) b--;
    if (b < a) return "";
    return s.substr(a, b);
  endfunction

  // split `name = value`; ok = 0 when there is no '=' or no name or no value
  task automatic split_line(input string s, output string name, output string value, output bit ok);
    int i, eq;
    eq = -1;
    for (i = 0; i < s.len(); i++) if (s[i] == "=") begin eq = i; break; end
    ok = 0;
    name = "";
    value = "";
    if (eq <= 0 || eq >= s.len() - 1) return;
    name  = clean_line(s.substr(0, eq - 1));
    value = clean_line(s.substr(eq + 1, s.len() - 1));
    ok = (name.len() > 0) && (value.len() > 0);
  endtask

  // a plain number: %g must take the whole value, which starts with a digit, a sign or a point
  task automatic parse_real(input string value, output real x, output bit ok);
    string rest;
    int n;
    byte c;
    ok = 0;
    x = 0.0;
    if (value.len() == 0) return;
    c = value[0];
    if (!((c >= "0" && c <= "9") || c == "-" || c == "+" || c == ".")) return;
    rest = "";
    n = $sscanf(value, "%g%s", x, rest);
    ok = (n == 1);
  endtask

  task automatic load_params(input string fname);
    int fd, n, lineno, i;
    string line, s, name, value;
    bit ok;
    real x;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "pll_rnm_core: can't open parameter file '%s'", fname);
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      lineno++;
      s = clean_line(line);
      if (s.len() == 0) continue;
      split_line(s, name, value, ok);
      if (!ok) $fatal(1, "%s:%0d: not a `name = value` line: '%s'", fname, lineno, s);
      i = par_index(name);
      if (i < 0) $fatal(1, "%s:%0d: unknown parameter '%s'", fname, lineno, name);
      if (got[i]) $fatal(1, "%s:%0d: parameter '%s' given twice", fname, lineno, name);
      parse_real(value, x, ok);
      if (!ok) $fatal(1, "%s:%0d: value of '%s' is not a number: '%s'", fname, lineno, name, value);
      set_par(i, x);
      got[i] = 1'b1;
    end
    $fclose(fd);
    for (i = 0; i < NPAR; i++)
      if (!got[i]) $fatal(1, "%s: parameter '%s' missing", fname, par_name(i));
    check_params();
    u_reg.ready = 1'b1;
    u_dco.ready = 1'b1;
    u_pd.ready  = 1'b1;
    params_ok   = 1'b1;
  endtask

  // values the equations can't take
  task automatic check_params();
    if (!(fref_hz > 0.0))               $fatal(1, "fref_hz must be > 0");
    if (!(u_reg.vdd_v > 0.0))           $fatal(1, "vdd_v must be > 0");
    if (!(u_dco.dco_rf > 0.0))          $fatal(1, "dco_rf must be > 0");
    if (!(u_dco.dco_p0_s > 0.0))        $fatal(1, "dco_p0_s must be > 0");
    if (!(u_dco.dco_wfm_jit_s >= 0.0))  $fatal(1, "dco_wfm_jit_s must be >= 0");
    if (!(u_reg.reg_vreg0_v > 0.0))     $fatal(1, "reg_vreg0_v must be > 0");
    if (!(u_reg.reg_fg_hz > 0.0))       $fatal(1, "reg_fg_hz must be > 0");
    if (!(u_reg.reg_ff_hz > 0.0))       $fatal(1, "reg_ff_hz must be > 0");
    if (!(u_reg.reg_tstart_s > 0.0))    $fatal(1, "reg_tstart_s must be > 0");
    if (!(u_div.div_delay_s >= 0.0))    $fatal(1, "div_delay_s must be >= 0");
    if (!(u_div.div_fmax_hz > 0.0))     $fatal(1, "div_fmax_hz must be > 0");
    if (!(u_div.cnt_fmax_hz > 0.0))     $fatal(1, "cnt_fmax_hz must be > 0");
    if (!(u_pd.pd_tdec_s >= 0.0 && u_pd.pd_tdec_s < 0.25 / fref_hz))
                                        $fatal(1, "pd_tdec_s must lie in 0 .. a quarter reference period");
    if (!(u_pd.pd_sigma_s >= 0.0))      $fatal(1, "pd_sigma_s must be >= 0");
    if (!(u_pd.pd_hyst_s >= 0.0 && u_pd.pd_hyst_s < 0.25 / fref_hz))
                                        $fatal(1, "pd_hyst_s must lie in 0 .. a quarter reference period");
    if (!(ref_jit_s >= 0.0))            $fatal(1, "ref_jit_s must be >= 0");
  endtask

  task automatic set_seed(input int s);
    u_dco.seed = 4 * s + 1;
    u_pd.seed  = 4 * s + 2;
    ref_seed   = 4 * s + 3;
  endtask

  initial #1 if (!params_ok) $fatal(1, "pll_rnm_core: parameters not loaded at time 0 (load_params)");

  // ==== reference source ==========================================================================
  real t_ideal, t_rise, t_fall, t_step_acc, t_edge_now;
  bit  stepped = 0;

  function automatic real ref_edge(input real ti);
    real t;
    t = ti;
    if (ref_phase_step_s != 0.0 && ti >= ref_phase_step_t_s) t = t + ref_phase_step_s;
    if (ref_align_s != 0.0 && ti >= ref_align_t_s) t = t + ref_align_s;
    if (noise_on && ref_jit_s > 0.0) t = t + ref_jit_s * ($dist_normal(ref_seed, 0, 1000000) / 1.0e6);
    return t;
  endfunction

  initial begin
    ref_clk = 1'b0;
    t_next_rise = 0.0;
    wait (params_ok);
    t_ideal = REF_T0;
    t_rise  = ref_edge(t_ideal);
    t_next_rise = t_rise;
    forever begin
      #((t_rise - $realtime * 1.0e-12) * 1.0e12);
      ref_clk = 1'b1;
      t_edge_now = t_rise;
      t_fall  = t_ideal + 0.5 / (fref_hz * (1.0 + ref_freq_ppm * 1.0e-6));
      if (ref_phase_step_s != 0.0 && t_ideal >= ref_phase_step_t_s) t_fall = t_fall + ref_phase_step_s;
      if (ref_align_s != 0.0 && t_ideal >= ref_align_t_s) t_fall = t_fall + ref_align_s;
      t_ideal = t_ideal + 1.0 / (fref_hz * (1.0 + ref_freq_ppm * 1.0e-6));
      t_rise  = ref_edge(t_ideal);
      if (t_rise <= t_fall) $fatal(1, "pll_rnm_core: reference edges out of order");
      #((t_fall - $realtime * 1.0e-12) * 1.0e12);
      t_next_rise = t_rise;     // announced before the falling edge's processes run
      ref_clk = 1'b0;
    end
  end

  // ==== observation ===============================================================================
  real    t_fb_last = -1.0, t_fb_prev = -1.0;
  always @(posedge fb) begin
    t_fb_prev = t_fb_last;
    t_fb_last = $realtime * 1.0e-12;
  end

  real    t_ref_k, vreg_k, f_k;
  logic   wr_jump_k, wr_nsel_k, wr_band_k;
  integer ref_edges = 0;
  always @(posedge ref_clk) begin
    t_ref_k   = t_edge_now;
    vreg_k    = vreg_v;
    f_k       = f_dco_hz;
    wr_jump_k = wr && (addr == 5'h00) && wdata[0];
    wr_nsel_k = wr && (addr == 5'h01);
    wr_band_k = wr && (addr == 5'h02);
    ref_edges = ref_edges + 1;
  end

  // ---- summary figures ----
  integer assert_failures = 0, lock_checks = 0, slips_lo = 0, state_changes = 0;
  real    t_release = -1.0, t_lock_rise = -1.0, t_reg_en = -1.0;
  string  states = "";
  logic   lock_prev = 1'b0, reg_en_prev = 1'b0;
  logic [2:0] st_prev = 3'd0;
  logic [5:0] band_prev;
  integer cyc_in_state = 0;
  integer log_fd = 0;

  // the last LOCK_WIN phase errors and decisions
  real    pe_buf [0:LOCK_WIN-1];
  bit     pe_ok  [0:LOCK_WIN-1];
  bit     up_buf [0:LOCK_WIN-1];
  integer pe_n = 0;
  bit     pe_valid, pe_prev_ok = 0;
  real    pe, pe_prev = 0.0;

  function automatic real fabs(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  task automatic fail(input string what, input string msg);
    assert_failures = assert_failures + 1;
    $error("assertion %s failed (%0d so far) at t = %.4f ns: %s", what, assert_failures,
           $realtime * 1.0e-3, msg);
  endtask

  always @(negedge rstb) t_release = -1.0;
  always @(posedge rstb) begin
    t_release = $realtime * 1.0e-12;
    states = $sformatf("%0d", state);
    st_prev = state;
    band_prev = band;
    cyc_in_state = 0;
  end
  always @(posedge reg_en) t_reg_en = $realtime * 1.0e-12;

  task automatic open_log(input string fname);
    log_fd = $fopen(fname, "w");
    if (log_fd == 0) $fatal(1, "pll_rnm_core: can't write log '%s'", fname);
    $fdisplay(log_fd, "t_ref_s,phase_err_s,up,state,lock,error,band,fine,vreg_v,f_dco_hz");
  endtask

  task automatic close_log();
    if (log_fd != 0) $fclose(log_fd);
    log_fd = 0;
  endtask

  integer i, nup, bad;
  real    worst;
  always @(negedge ref_clk) if (params_ok && ref_edges > 0) begin
    // ---- phase error: fb's nearest rising edge within half a period of the ref edge ----
    pe_valid = 0;
    pe = 0.0;
    if (t_fb_last > 0.0 && fabs(t_fb_last - t_ref_k) <= 0.5 / fref_hz) begin
      pe = t_fb_last - t_ref_k; pe_valid = 1;
    end
    if (t_fb_prev > 0.0 && fabs(t_fb_prev - t_ref_k) <= 0.5 / fref_hz
        && (!pe_valid || fabs(t_fb_prev - t_ref_k) < fabs(pe))) begin
      pe = t_fb_prev - t_ref_k; pe_valid = 1;
    end
    phase_err_s = pe_valid ? pe : 0.0;
    pe_buf[pe_n % LOCK_WIN] = pe;
    pe_ok [pe_n % LOCK_WIN] = pe_valid;
    up_buf[pe_n % LOCK_WIN] = up;
    pe_n = pe_n + 1;

    if (log_fd != 0) begin
      if (pe_valid)
        $fdisplay(log_fd, "%.9e,%.6e,%0d,%0d,%0d,%0d,%0d,%0d,%.6e,%.9e", t_ref_k, pe, up, state,
                  lock, error, band, fine, vreg_k, f_k);
      else
        $fdisplay(log_fd, "%.9e,nan,%0d,%0d,%0d,%0d,%0d,%0d,%.6e,%.9e", t_ref_k, up, state,
                  lock, error, band, fine, vreg_k, f_k);
    end

    if (rstb && t_release >= 0.0) begin
      // ---- sequencing ----
      if ((^{band, fine, state, lock, error, reg_en, div_rstb}) === 1'bx)
        fail("seq_known", $sformatf("unknown output: band %b fine %b state %b lock %b error %b reg_en %b div_rstb %b",
             band, fine, state, lock, error, reg_en, div_rstb));
      if (state != st_prev) begin
        if (!legal(st_prev, state, wr_jump_k, wr_nsel_k))
          fail("seq_transition", $sformatf("%0d -> %0d", st_prev, state));
        if (state == S_SEARCH && st_prev == S_REG_ON
            && (t_reg_en < 0.0 || t_ref_k - t_reg_en < u_reg.reg_tstart_s))
          fail("seq_reg_en", "SEARCH entered before the regulator's start time after reg_en");
        state_changes = state_changes + 1;
        if (state_changes <= 200) states = {states, $sformatf("-%0d", state)};
        else if (state_changes == 201) states = {states, "-..."};
        cyc_in_state = 1;
      end else begin
        cyc_in_state = cyc_in_state + 1;
      end
      if ((state == S_SEARCH || state == S_FREQ || state == S_TRACK_HI || state == S_TRACK_LO) && !reg_en)
        fail("seq_reg_en", $sformatf("reg_en low in state %0d", state));
      if (band !== band_prev && !(state == S_SEARCH || state == S_FREQ || st_prev == S_SEARCH
          || st_prev == S_FREQ || wr_band_k || wr_jump_k || wr_nsel_k))
        fail("seq_band", $sformatf("band %0d -> %0d in state %0d", band_prev, band, state));
      if (state == S_TRACK_HI && cyc_in_state == 2 && !div_rstb)
        fail("seq_div", "divider still held at the end of TRACK_HI's first cycle");
      if (lock && state != S_TRACK_LO)
        fail("seq_lock_state", $sformatf("lock in state %0d", state));
      if (error && state != S_ERROR)
        fail("seq_error_state", $sformatf("error in state %0d", state));
      // a slip: the nearest fb edge jumps by over half a reference period from one edge to the next
      if (state == S_TRACK_LO && st_prev == S_TRACK_LO && pe_valid && pe_prev_ok
          && fabs(pe - pe_prev) > 0.5 / fref_hz)
        slips_lo = slips_lo + 1;

      // ---- lock ----
      if (lock && !lock_prev) begin
        lock_checks = lock_checks + 1;
        t_lock_rise = t_ref_k;
        nup = 0; bad = 0; worst = 0.0;
        for (i = 0; i < LOCK_WIN; i++) begin
          if (i >= pe_n) begin bad = bad + 1; continue; end
          nup = nup + up_buf[i];
          if (!pe_ok[i]) bad = bad + 1;
          else begin
            if (fabs(pe_buf[i]) > worst) worst = fabs(pe_buf[i]);
            if (fabs(pe_buf[i]) > LOCK_BOUND_S) bad = bad + 1;
          end
        end
        if (bad > 0)
          fail("lock_window", $sformatf("%0d of the last %0d phase errors missing or beyond %.1f ps (worst %.2f ps)",
               bad, LOCK_WIN, LOCK_BOUND_S * 1e12, worst * 1e12));
        if (nup == 0 || nup == LOCK_WIN)
          fail("lock_window", $sformatf("one detector decision only in the last %0d (ups %0d)", LOCK_WIN, nup));
      end
    end
    lock_prev = lock;
    pe_prev   = pe;
    pe_prev_ok = pe_valid;
    st_prev   = state;
    band_prev = band;
  end

  function automatic bit legal(input logic [2:0] from, input logic [2:0] to, input logic jump,
                               input logic wnsel);
    if (to == S_RESET) return !rstb;
    if (to == 3'd6) return 0;
    if (jump && (to == S_TRACK_HI || to == S_TRACK_LO)) return 1;
    if (wnsel && to == S_SEARCH && from != S_RESET) return 1;
    case (from)
      S_RESET:    return to == S_REG_ON;
      S_REG_ON:   return to == S_SEARCH;
      S_SEARCH:   return to == S_FREQ || to == S_ERROR;
      S_FREQ:     return to == S_TRACK_HI || to == S_TRACK_LO || to == S_SEARCH || to == S_ERROR;
      S_TRACK_HI: return to == S_TRACK_LO || to == S_SEARCH || to == S_ERROR;
      S_TRACK_LO: return to == S_SEARCH || to == S_ERROR;
      default:    return 0;     // ERROR leaves only on a write of NSEL (above)
    endcase
  endfunction

  // ---- the summary (`name = value` lines) ----
  task automatic print_summary();
    real lt;
    lt = (lock && t_lock_rise >= 0.0 && t_release >= 0.0) ? t_lock_rise - t_release : -1.0;
    $display("t_release_s = %.6e", t_release);
    if (lt >= 0.0) $display("lock_time_s = %.6e", lt);
    else           $display("lock_time_s = nan");
    $display("locked = %0d", lock);
    $display("final_state = %0d", state);
    $display("final_band = %0d", band);
    $display("final_fine = %0d", fine);
    $display("final_nsel = %0d", nsel);
    // the final gear's gains as the logic scaled them (rtl/pll_gain.sv; read inside the logic)
    $display("final_kp_lo = %.5f", u_ctrl.kp_lo_eff / 32.0);
    $display("final_ki_lo = %.5f", real'(u_ctrl.ki_lo_eff));
    $display("final_scale = %0d", u_ctrl.r_scale);
    $display("error = %0d", error);
    $display("states = %s", states);
    $display("state_changes = %0d", state_changes);
    $display("assert_failures = %0d", assert_failures);
    $display("lock_checks = %0d", lock_checks);
    $display("slips_lo = %0d", slips_lo);
    $display("ref_edges = %0d", ref_edges);
    $display("dco_cycles = %0d", u_dco.cycles);
    $display("pd_decisions = %0d", u_pd.decisions);
    $display("sim_time_s = %.6e", $realtime * 1.0e-12);
  endtask
endmodule
