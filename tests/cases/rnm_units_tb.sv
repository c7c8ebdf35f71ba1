// Unit bench for the real-number model's blocks, each alone (tests/test_rnm.py builds it with
// model/dco_rnm.sv, reg_rnm.sv, div_rnm.sv and bbpd_rnm.sv and checks the printed figures against
// the equations in their headers). +test=NAME picks one: dco, div, bbpd, reg, reg_ghf. It prints
// the parameters it set and what it measured as `name = value` lines, then `done = 1`.
`timescale 1ps/1fs

module rnm_units_tb;
  string test;

  // ---- DCO ----
  logic       dco_en = 1'b0;
  logic [5:0] band = 6'd49;
  logic [6:0] fine = 7'd46;
  real        vreg = 0.45, shift_x = 0.0, offset_hz = 0.0;
  logic       dead = 1'b0;
  logic       loc_d;
  real        f_hz;
  dco_rnm u_dco (.en (dco_en), .band (band), .fine (fine), .vreg (vreg), .shift_x (shift_x),
                 .offset_hz (offset_hz), .dead (dead), .noise_on (1'b0), .loc (loc_d), .f_hz (f_hz));

  // ---- divider, on its own ideal loc ----
  logic loc_i = 1'b0, div_rstb = 1'b0;
  logic [1:0] nsel = 2'd0;
  logic ckdiv, ckdiv_cnt, fb_d;
  div_rnm u_div (.loc (loc_i), .rstb (div_rstb), .nsel (nsel), .ckdiv (ckdiv),
                 .ckdiv_cnt (ckdiv_cnt), .fb (fb_d));

  // ---- detector, on its own reference and fb ----
  logic ref_clk = 1'b1, fb_p = 1'b0, up;
  real  t_next_rise = 0.0;
  bbpd_rnm u_pd (.ref_clk (ref_clk), .t_next_rise (t_next_rise), .fb (fb_p), .noise_on (1'b0), .up (up));

  // ---- regulator ----
  logic reg_en = 1'b0;
  real  step_mv = 0.0, step_t_s = 0.0, vdd, vreg_r;
  reg_rnm u_reg (.en (reg_en), .fast (1'b0), .step_mv (step_mv), .step_t_s (step_t_s),
                 .ramp_mv (0.0), .ramp_t0_s (0.0), .ramp_dur_s (0.0), .sine_mv (0.0),
                 .sine_hz (0.0), .sine_t0_s (0.0), .vdd (vdd), .vreg (vreg_r));

  // ---- helpers ----
  real t0, t1;
  integer k;

  // mean frequency of loc_d over n rising edges after 20 to settle
  task automatic dco_freq(input integer n, output real f);
    repeat (20) @(posedge loc_d);
    t0 = $realtime;
    repeat (n) @(posedge loc_d);
    t1 = $realtime;
    f = n / ((t1 - t0) * 1.0e-12);
  endtask

  // count loc_i rising edges between fb_d rising edges
  integer cnt_loc = 0, cnt_min, cnt_max, fb_seen;
  always @(posedge loc_i) cnt_loc = cnt_loc + 1;

  // detector: one reference cycle with fb rising d_s after ref's rising edge
  real t_ref;
  task automatic pd_cycle(input real d_s);
    // ref falling edge: announce the next rising edge 2 ns ahead
    t_ref = ($realtime + 2000.0) * 1.0e-12;
    t_next_rise = t_ref;
    ref_clk = 1'b0;
    fb_p = 1'b0;
    if (d_s < 0.0) begin
      #(2000.0 + d_s * 1.0e12) fb_p = 1'b1;
      #(-d_s * 1.0e12) ref_clk = 1'b1;
    end else begin
      #2000.0 ref_clk = 1'b1;
      #(d_s * 1.0e12) fb_p = 1'b1;
    end
    #((2000.0 - (d_s > 0.0 ? d_s : 0.0) * 1.0e12));
  endtask

  real fa, fb_, fc, vr, dv, t_step, v_lo, v_hi, tau;
  integer c_half;

  initial begin
    if (!$value$plusargs("test=%s", test)) $fatal(1, "+test=NAME missing");
    // DCO parameters: the tt set's law
    u_dco.dco_rf = 0.010110; u_dco.dco_p0_s = 117.1e-12; u_dco.dco_p1_s = 8.0322e-12;
    u_dco.dco_p2_s = 0.055253e-12; u_dco.dco_kv_per_v = 6.058; u_dco.dco_vreg0_v = 0.45;
    u_dco.dco_wfm_jit_s = 0.0;
    // divider
    u_div.div_delay_s = 14.7e-12; u_div.div_fmax_hz = 28e9; u_div.cnt_fmax_hz = 2.4e9;
    // detector
    u_pd.pd_tdec_s = 28e-12; u_pd.pd_sigma_s = 0.0; u_pd.pd_offset_s = 0.0;
    // regulator
    u_reg.vdd_v = 0.7; u_reg.reg_vreg0_v = 0.45; u_reg.reg_gdc = 0.65; u_reg.reg_fg_hz = 1.0e6;
    u_reg.reg_ghf = 0.0; u_reg.reg_ff_hz = 1.0e9; u_reg.reg_tstart_s = 0.2e-6;

    if (test == "dco") begin
      $display("dco_rf = %.9g", u_dco.dco_rf);
      $display("dco_p0_s = %.9g", u_dco.dco_p0_s);
      $display("dco_p1_s = %.9g", u_dco.dco_p1_s);
      $display("dco_p2_s = %.9g", u_dco.dco_p2_s);
      $display("dco_kv_per_v = %.9g", u_dco.dco_kv_per_v);
      $display("dco_vreg0_v = %.9g", u_dco.dco_vreg0_v);
      u_dco.ready = 1'b1;
      dco_en = 1'b1;
      band = 49; fine = 46; vreg = 0.45;
      dco_freq(2000, fa);
      $display("f_b49_f46_hz = %.9e", fa);
      band = 20; fine = 100;
      dco_freq(2000, fb_);
      $display("f_b20_f100_hz = %.9e", fb_);
      vreg = 0.46;
      dco_freq(2000, fc);
      $display("f_b20_f100_vreg460_hz = %.9e", fc);
      vreg = 0.45; shift_x = 1.0;
      dco_freq(2000, fc);
      $display("f_b20_f100_shift1_hz = %.9e", fc);
      shift_x = 0.0;
      // stopped: en low, and dead
      dco_en = 1'b0;
      #10000;
      k = u_dco.cycles;
      #10000;
      $display("cycles_while_off = %0d", u_dco.cycles - k);
      dco_en = 1'b1; dead = 1'b1;
      #10000;
      k = u_dco.cycles;
      #10000;
      $display("cycles_while_dead = %0d", u_dco.cycles - k);
    end else if (test == "div") begin
      // N = 12 and N = 18: loc edges between fb rises; and the first fb edge after the release
      for (int m = 0; m < 2; m++) begin
        nsel = (m == 0) ? 2'd0 : 2'd3;
        div_rstb = 1'b0;
        #10010;
        div_rstb = 1'b1;
        cnt_loc = 0;
        @(posedge fb_d);
        $display("loc_edges_to_first_fb_n%0d = %0d", 12 + 2 * nsel, cnt_loc);
        cnt_min = 1000; cnt_max = 0;
        for (int j = 0; j < 8; j++) begin
          cnt_loc = 0;
          @(posedge fb_d);
          if (cnt_loc < cnt_min) cnt_min = cnt_loc;
          if (cnt_loc > cnt_max) cnt_max = cnt_loc;
        end
        $display("loc_per_fb_min_n%0d = %0d", 12 + 2 * nsel, cnt_min);
        $display("loc_per_fb_max_n%0d = %0d", 12 + 2 * nsel, cnt_max);
      end
    end else if (test == "bbpd") begin
      u_pd.ready = 1'b1;
      pd_cycle(5e-12);  $display("up_late5 = %0d", up);
      pd_cycle(-5e-12); $display("up_early5 = %0d", up);
      pd_cycle(5e-12);  $display("up_late5_again = %0d", up);
      u_pd.pd_offset_s = 3e-12;
      pd_cycle(2e-12);  $display("up_late2_offset_p3 = %0d", up);
      pd_cycle(4e-12);  $display("up_late4_offset_p3 = %0d", up);
      u_pd.pd_offset_s = -3e-12;
      pd_cycle(-2e-12); $display("up_early2_offset_m3 = %0d", up);
      pd_cycle(-4e-12); $display("up_early4_offset_m3 = %0d", up);
      // hysteresis 2 ps about an offset of 1 ps: 0 -> 1 past 2 ps late, 1 -> 0 before 0 ps
      u_pd.pd_offset_s = 1e-12; u_pd.pd_hyst_s = 2e-12;
      pd_cycle(-5e-12);  $display("hyst_start = %0d", up);
      pd_cycle(1.5e-12); $display("hyst_from0_late1p5 = %0d", up);
      pd_cycle(2.5e-12); $display("hyst_from0_late2p5 = %0d", up);
      pd_cycle(0.5e-12); $display("hyst_from1_late0p5 = %0d", up);
      pd_cycle(-0.5e-12); $display("hyst_from1_early0p5 = %0d", up);
      u_pd.pd_hyst_s = 0.0;
      // decision time: up changes pd_tdec_s after ref's rising edge
      u_pd.pd_offset_s = 0.0;
      pd_cycle(-5e-12);                     // up = 0
      fork
        pd_cycle(5e-12);
        begin @(posedge ref_clk) t0 = $realtime; @(posedge up) t1 = $realtime; end
      join
      $display("pd_tdec_s = %.9g", u_pd.pd_tdec_s);
      $display("t_decision_s = %.9g", (t1 - t0) * 1.0e-12);
    end else if (test == "reg" || test == "reg_ghf") begin
      if (test == "reg_ghf") begin u_reg.reg_ghf = 0.05; u_reg.reg_gdc = 0.60; end
      $display("reg_gdc = %.9g", u_reg.reg_gdc);
      $display("reg_ghf = %.9g", u_reg.reg_ghf);
      $display("reg_fg_hz = %.9g", u_reg.reg_fg_hz);
      $display("reg_ff_hz = %.9g", u_reg.reg_ff_hz);
      $display("reg_vreg0_v = %.9g", u_reg.reg_vreg0_v);
      $display("reg_tstart_s = %.9g", u_reg.reg_tstart_s);
      step_t_s = 10.0e-6;
      step_mv = 10.0;                       // at 10 us
      u_reg.ready = 1'b1;
      #1000 reg_en = 1'b1;                  // en at 1 ns
      #(u_reg.reg_tstart_s * 1.0e12);
      $display("vreg_at_tstart_v = %.9g", vreg_r);
      #(8.0e6);                             // 9.2 us: settled
      v_lo = vreg_r;
      $display("vreg_before_step_v = %.9g", v_lo);
      // the time to 63.2% of the step, polled every 0.1 ns
      #(10.0e6 - $realtime);
      while ((vreg_r - v_lo) < 0.632 * (u_reg.reg_gdc + u_reg.reg_ghf) * 10.0e-3
             && $realtime < 20.0e6) #100;
      $display("t63_s = %.9g", ($realtime - 10.0e6) * 1.0e-12);
      #(20.0e6 - $realtime);                // 10 us after the step
      $display("dvreg_settled_v = %.9g", vreg_r - v_lo);
      $display("vdd_after_v = %.9g", vdd);
    end else $fatal(1, "unknown test '%s'", test);
    $display("done = 1");
    $finish;
  end

  // the divider's ideal loc runs in the background for the div test
  initial begin
    #1;
    if (test == "div") forever begin #125 loc_i = 1'b1; #125 loc_i = 1'b0; end
  end
endmodule
