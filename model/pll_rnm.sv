// pll_rnm: the plusarg top of the real-number model (pll_rnm_core: the real logic around the
// models of the regulator, DCO, dividers and detector).
//
//   vvp build/model/pll_rnm.vvp +params=FILE +case=FILE [+log=FILE]
//
// +params: the model's parameters (pll_rnm_core's header), `name = value` lines, '#' comments.
// +case:   the run's settings, the same format; an unknown name, a missing required one, a repeated
//          one (but `write`) or a value that is not a number is a fatal error:
//   required  n (12, 14, 16 or 18), tstop_s, seed (the three noise streams), noise (1 on, 0 off)
//   optional  rstb_release_s (20e-9: the logic's reset release)
//             asserts_expected (0; 1: assertion failures are counted but do not stop the run)
//             write = WHEN ADDR DATA   a register write, as many lines as needed; WHEN is @K (the
//                       K-th reference rising edge after the release, K >= 1) or a time in s (the
//                       first rising edge after it); ADDR and DATA decimal or 0x hex. One write a
//                       reference cycle, in the order given when several fall due together.
//             decide = @K UP     the detector's decision for the K-th reference rising edge after
//                                the release, forced to UP (0 or 1); as many lines as needed
//             dco_shift_x, dco_shift_t_s          the knob and the time it is set (0)
//             dco_offset_hz, dco_offset_t_s       the same
//             dco_dead                            0 or 1, from the start
//             ref_phase_step_s, ref_phase_step_t_s, ref_align_s, ref_align_t_s
//             ref_freq_ppm, ref_freq_t_s
//             vdd_step_mv, vdd_step_t_s, vdd_ramp_mv, vdd_ramp_t0_s, vdd_ramp_dur_s,
//             vdd_sine_mv, vdd_sine_hz, vdd_sine_t0_s
//          n other than 16 (the logic's reset value) is written to NSEL at the first rising edge
//          after the release, before any write of the case.
// +log:    one CSV row a reference edge (pll_rnm_core's header).
// At tstop_s it prints the summary (`name = value` lines, pll_rnm_core's print_summary), then
// `done = 1`; with assertion failures and no asserts_expected it ends in $fatal.
`timescale 1ps/1fs

module pll_rnm;
  logic       rstb = 1'b1, wr = 1'b0;   // rstb falls at 1 ps (below): an edge, see there
  logic [4:0] addr = 5'h00;
  logic [7:0] wdata = 8'h00;
  logic [7:0] rdata;
  logic       ref_clk, up, fb, ckdiv, reg_en, reg_fast, div_rstb, lock, error;
  logic [5:0] band;
  logic [6:0] fine;
  logic [1:0] nsel;
  logic [2:0] state;
  real        vreg_v, f_dco_hz, phase_err_s;

  pll_rnm_core core (.*);

  // ---- the case ----
  localparam int NW = 64;
  int     n_div = 16, seed = 1, n_writes = 0, asserts_expected = 0;
  real    tstop_s = 0.0, rstb_release_s = 20.0e-9;
  real    shift_x = 0.0, shift_t_s = 0.0, offset_hz = 0.0, offset_t_s = 0.0;
  real    ppm = 0.0, ppm_t_s = 0.0;
  bit     w_edge [0:NW-1];
  real    w_when [0:NW-1];
  int     w_addr [0:NW-1];
  int     w_data [0:NW-1];
  bit     w_done [0:NW-1];
  localparam int ND = 256;
  bit     d_set [1:ND];
  bit     d_up  [1:ND];
  bit     got_n = 0, got_tstop = 0, got_seed = 0, got_noise = 0;

  // index of a case setting's name, -1 if unknown (write is handled apart)
  function automatic int case_index(input string name);
    if (name == "n") return 0;
    if (name == "tstop_s") return 1;
    if (name == "seed") return 2;
    if (name == "noise") return 3;
    if (name == "rstb_release_s") return 4;
    if (name == "asserts_expected") return 5;
    if (name == "dco_shift_x") return 6;
    if (name == "dco_shift_t_s") return 7;
    if (name == "dco_offset_hz") return 8;
    if (name == "dco_offset_t_s") return 9;
    if (name == "dco_dead") return 10;
    if (name == "ref_phase_step_s") return 11;
    if (name == "ref_phase_step_t_s") return 12;
    if (name == "ref_freq_ppm") return 13;
    if (name == "ref_freq_t_s") return 14;
    if (name == "vdd_step_mv") return 15;
    if (name == "vdd_step_t_s") return 16;
    if (name == "vdd_ramp_mv") return 17;
    if (name == "vdd_ramp_t0_s") return 18;
    if (name == "vdd_ramp_dur_s") return 19;
    if (name == "vdd_sine_mv") return 20;
    if (name == "vdd_sine_hz") return 21;
    if (name == "vdd_sine_t0_s") return 22;
    if (name == "ref_align_s") return 23;
    if (name == "ref_align_t_s") return 24;
    return -1;
  endfunction

  // an integer: decimal or 0x hex, the whole token
  task automatic parse_int(input string v, output int x, output bit ok);
    string rest;
    int n;
    ok = 0;
    x = 0;
    rest = "";
    if (v.len() > 2 && v.substr(0, 1) == "0x") n = $sscanf(v.substr(2, v.len() - 1), "%h%s", x, rest);
    else if (v.len() > 0 && v[0] >= "0" && v[0] <= "9") n = $sscanf(v, "%d%s", x, rest);
    else n = 0;
    ok = (n == 1);
  endtask

  task automatic load_case(input string fname);
    int fd, n, lineno, k, a, d;
    string line, s, name, value, t1, t2, t3, rest;
    bit ok;
    bit seen [0:31];
    real x;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "pll_rnm: can't open case file '%s'", fname);
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      lineno++;
      s = core.clean_line(line);
      if (s.len() == 0) continue;
      core.split_line(s, name, value, ok);
      if (!ok) $fatal(1, "%s:%0d: not a `name = value` line: '%s'", fname, lineno, s);
      if (name != "write" && name != "decide") begin
        k = case_index(name);
        if (k < 0) $fatal(1, "%s:%0d: unknown case setting '%s'", fname, lineno, name);
        if (seen[k] === 1'b1) $fatal(1, "%s:%0d: '%s' given twice", fname, lineno, name);
        seen[k] = 1;
        core.parse_real(value, x, ok);
        if (!ok) $fatal(1, "%s:%0d: value of '%s' is not a number: '%s'", fname, lineno, name, value);
      end
      if (name == "write") begin
        t1 = ""; t2 = ""; t3 = ""; rest = "";
        n = $sscanf(value, "%s %s %s %s", t1, t2, t3, rest);
        if (n != 3) $fatal(1, "%s:%0d: write needs WHEN ADDR DATA: '%s'", fname, lineno, value);
        if (n_writes >= NW) $fatal(1, "%s:%0d: more than %0d writes", fname, lineno, NW);
        if (t1[0] == "@") begin
          parse_int(t1.substr(1, t1.len() - 1), k, ok);
          if (!ok || k < 1) $fatal(1, "%s:%0d: bad edge '%s'", fname, lineno, t1);
          w_edge[n_writes] = 1; w_when[n_writes] = k;
        end else begin
          core.parse_real(t1, x, ok);
          if (!ok) $fatal(1, "%s:%0d: bad write time '%s'", fname, lineno, t1);
          w_edge[n_writes] = 0; w_when[n_writes] = x;
        end
        parse_int(t2, a, ok);
        if (!ok || a < 0 || a > 31) $fatal(1, "%s:%0d: bad address '%s'", fname, lineno, t2);
        parse_int(t3, d, ok);
        if (!ok || d < 0 || d > 255) $fatal(1, "%s:%0d: bad data '%s'", fname, lineno, t3);
        w_addr[n_writes] = a; w_data[n_writes] = d; w_done[n_writes] = 0;
        n_writes++;
      end else if (name == "decide") begin
        t1 = ""; t2 = ""; rest = "";
        n = $sscanf(value, "%s %s %s", t1, t2, rest);
        if (n != 2 || t1[0] != "@") $fatal(1, "%s:%0d: decide needs @K UP: '%s'", fname, lineno, value);
        parse_int(t1.substr(1, t1.len() - 1), k, ok);
        if (!ok || k < 1 || k > ND) $fatal(1, "%s:%0d: bad edge '%s' (1 to %0d)", fname, lineno, t1, ND);
        if (d_set[k] === 1'b1) $fatal(1, "%s:%0d: edge %0d decided twice", fname, lineno, k);
        parse_int(t2, d, ok);
        if (!ok || d > 1) $fatal(1, "%s:%0d: bad decision '%s'", fname, lineno, t2);
        d_set[k] = 1; d_up[k] = d[0];
      end else case (k)
        0: begin
          n_div = int'(x); got_n = 1;
          if (real'(n_div) != x || !(n_div == 12 || n_div == 14 || n_div == 16 || n_div == 18))
            $fatal(1, "%s:%0d: n must be 12, 14, 16 or 18", fname, lineno);
        end
        1:  begin tstop_s = x; got_tstop = 1; end
        2:  begin seed = int'(x); got_seed = 1; end
        3:  begin core.noise_on = (x != 0.0); got_noise = 1; end
        4:  rstb_release_s = x;
        5:  asserts_expected = int'(x);
        6:  shift_x = x;
        7:  shift_t_s = x;
        8:  offset_hz = x;
        9:  offset_t_s = x;
        10: core.dco_dead = (x != 0.0);
        11: core.ref_phase_step_s = x;
        12: core.ref_phase_step_t_s = x;
        13: ppm = x;
        14: ppm_t_s = x;
        15: core.vdd_step_mv = x;
        16: core.vdd_step_t_s = x;
        17: core.vdd_ramp_mv = x;
        18: core.vdd_ramp_t0_s = x;
        19: core.vdd_ramp_dur_s = x;
        20: core.vdd_sine_mv = x;
        21: core.vdd_sine_hz = x;
        22: core.vdd_sine_t0_s = x;
        23: core.ref_align_s = x;
        24: core.ref_align_t_s = x;
        default: $fatal(1, "%s:%0d: case setting '%s'", fname, lineno, name);
      endcase
    end
    $fclose(fd);
    if (!got_n)     $fatal(1, "%s: n missing", fname);
    if (!got_tstop) $fatal(1, "%s: tstop_s missing", fname);
    if (!got_seed)  $fatal(1, "%s: seed missing", fname);
    if (!got_noise) $fatal(1, "%s: noise missing", fname);
    if (!(tstop_s > rstb_release_s)) $fatal(1, "%s: tstop_s must be after rstb_release_s", fname);
  endtask

  // ---- start ----
  string pfile, cfile, lfile;
  initial begin
    if (!$value$plusargs("params=%s", pfile)) $fatal(1, "pll_rnm: +params=FILE missing");
    if (!$value$plusargs("case=%s", cfile))   $fatal(1, "pll_rnm: +case=FILE missing");
    core.load_params(pfile);
    load_case(cfile);
    core.set_seed(seed);
    if ($value$plusargs("log=%s", lfile)) core.open_log(lfile);
    // NSEL for n, ahead of the case's writes
    if (n_div != 16) begin
      for (int i = n_writes; i > 0; i--) begin
        w_edge[i] = w_edge[i-1]; w_when[i] = w_when[i-1]; w_addr[i] = w_addr[i-1];
        w_data[i] = w_data[i-1]; w_done[i] = 0;
      end
      w_edge[0] = 1; w_when[0] = 1; w_addr[0] = 1; w_data[0] = (n_div - 12) / 2; w_done[0] = 0;
      n_writes++;
    end
  end

  // ---- reset release and the timed knobs ----
  // rstb falls at 1 ps, a real edge: a variable's initial value makes no event, and the fast
  // counter's flops see no clock while the DCO is off, so only the asynchronous edge resets them
  initial begin
    #1 rstb = 1'b0;
    #((rstb_release_s * 1.0e12) - 1.0) rstb = 1'b1;
  end
  initial begin
    #1;
    if (shift_x != 0.0)   fork begin #((shift_t_s * 1.0e12) - 1.0)  core.dco_shift_x   = shift_x;   end join_none
    if (offset_hz != 0.0) fork begin #((offset_t_s * 1.0e12) - 1.0) core.dco_offset_hz = offset_hz; end join_none
    if (ppm != 0.0)       fork begin #((ppm_t_s * 1.0e12) - 1.0)    core.ref_freq_ppm  = ppm;       end join_none
  end

  // ---- register writes: driven at ref's falling edge, sampled at the next rising edge ----
  int edges_after = 0;      // rising edges since the release
  always @(posedge ref_clk) if (rstb) edges_after <= edges_after + 1;
  always @(negedge ref_clk) begin : writer
    int j;
    wr <= 1'b0;
    if (rstb) begin
      for (j = 0; j < n_writes; j++) begin
        if (w_done[j]) continue;
        // due at the next rising edge, which is edge number edges_after + 1
        if ((w_edge[j] && int'(w_when[j]) <= edges_after + 1)
            || (!w_edge[j] && w_when[j] <= $realtime * 1.0e-12)) begin
          wr <= 1'b1;
          addr <= w_addr[j][4:0];
          wdata <= w_data[j][7:0];
          w_done[j] = 1;
          break;
        end
      end
    end
  end

  // ---- forced decisions: set for the next rising edge, read at the detector's decision ----
  always @(negedge ref_clk) begin
    core.u_pd.force_on = rstb && edges_after + 1 <= ND && d_set[edges_after + 1] === 1'b1;
    core.u_pd.force_up = core.u_pd.force_on && d_up[edges_after + 1];
  end

  // ---- stop ----
  initial begin
    #1;
    #((tstop_s * 1.0e12) - 1.0);
    core.close_log();
    core.print_summary();
    $display("done = 1");
    if (core.assert_failures > 0 && asserts_expected == 0)
      $fatal(1, "pll_rnm: %0d assertion failures", core.assert_failures);
    $finish;
  end
endmodule
