// reg_rnm: real-number model of the source-follower regulator (spice/sfreg.sp) and of the digital
// rail vdd that feeds it.
//
// Rail: vdd(t) = vdd_v + u(t), with the case's disturbances (each 0 when its amplitude is 0):
//   u(t) = step_mv  * 1e-3 * [t >= step_t_s]
//        + ramp_mv  * 1e-3 * clamp((t - ramp_t0_s) / ramp_dur_s, 0, 1)
//        + sine_mv  * 1e-3 * sin(2 pi sine_hz (t - sine_t0_s))  for t >= sine_t0_s
//
// Regulator, small signal about its settled output (parameters fitted at the corner):
//   vreg(t) = vs(t) + y(t),   Y(s) = H(s) U(s),
//   H(s) = [reg_gdc / (1 + s/wg) + reg_ghf] / (1 + s/wf),  wg = 2 pi reg_fg_hz, wf = 2 pi reg_ff_hz
// reg_gdc: DC line regulation through the gate's filtered divider; wg its pole; reg_ghf: the part of
// vdd that reaches vreg around the gate filter (the follower's Cgd and drain); wf: the follower's
// output pole with the decap. Settled, dvreg/dvdd = reg_gdc + reg_ghf.
// Two first-order states, each updated exactly for an input linear over the step (exact exponential):
//   a' = wg (reg_gdc u - a)           the gate filter
//   y' = wf (a + reg_ghf u - y)       the follower with the decap (a taken linear over the step)
// Step: at most TICK_MAX (1 ns), at most 1/64 of the sine's period, and a tick falls on the step's
// time, so the piecewise-linear input is exact for the step and the ramp and close for the sine.
//
// Start: en = 0 holds vreg at 0 and resets both states. From en's rise,
//   vs(t) = reg_vreg0_v (1 - exp(-(t - t_en) / tau_s)),  tau_s = reg_tstart_s / ln(100),
// so vreg is within 1% of reg_vreg0_v at reg_tstart_s, as the sfreg bench measures it with fast held
// for the first 100 ns (the logic's REG_ON does the same). The fast input is not otherwise modelled;
// nor is vreg's shift with the ring's current when the code changes.
`timescale 1ps/1fs

module reg_rnm (
  input  logic en,           // logic's reg_en
  input  logic fast,         // logic's reg_fast (see the header: not modelled beyond reg_tstart_s)
  input  real  step_mv,      // knob: vdd step, mV
  input  real  step_t_s,     //       its time, s
  input  real  ramp_mv,      // knob: vdd ramp, mV in all
  input  real  ramp_t0_s,    //       its start, s
  input  real  ramp_dur_s,   //       its length, s
  input  real  sine_mv,      // knob: vdd sine, mV peak
  input  real  sine_hz,      //       its frequency, Hz
  input  real  sine_t0_s,    //       its start, s
  output real  vdd,          // the rail now, V
  output real  vreg          // the regulator's output now, V
);
  // ---- parameters (set by pll_rnm_core's parameter loader) ----
  real vdd_v, reg_vreg0_v, reg_gdc, reg_fg_hz, reg_ghf, reg_ff_hz, reg_tstart_s;
  logic ready = 1'b0;

  localparam real PI       = 3.141592653589793;
  localparam real TICK_MAX = 1.0e-9;

  function automatic real u_at(input real t);
    real u, r;
    u = 0.0;
    if (step_mv != 0.0 && t >= step_t_s) u = u + step_mv * 1.0e-3;
    if (ramp_mv != 0.0 && t > ramp_t0_s) begin
      r = (ramp_dur_s > 0.0) ? (t - ramp_t0_s) / ramp_dur_s : 1.0;
      if (r > 1.0) r = 1.0;
      u = u + ramp_mv * 1.0e-3 * r;
    end
    if (sine_mv != 0.0 && t >= sine_t0_s) u = u + sine_mv * 1.0e-3 * $sin(2.0 * PI * sine_hz * (t - sine_t0_s));
    return u;
  endfunction

  // exact update of x' = w (g v(t) - x) over h, v linear from v0 to v1
  function automatic real lin_step(input real x0, input real w, input real g, input real v0,
                                   input real v1, input real h);
    real e, s;
    if (h <= 0.0) return x0;
    e = $exp(-w * h);
    s = (v1 - v0) / h;                        // input slope
    return g * (v1 - s / w) + e * (x0 - g * (v0 - s / w));
  endfunction

  real t_last, u_last, a, y, vs, t_en, tau_s, wg, wf, t_now, h, u1, a1, t_tick;

  // advance the states from t_last to t (input linear between the two)
  task automatic advance(input real t);
    h  = t - t_last;
    if (h <= 0.0) return;
    u1 = u_at(t);
    a1 = lin_step(a, wg, reg_gdc, u_last, u1, h);
    y  = lin_step(y, wf, 1.0, a + reg_ghf * u_last, a1 + reg_ghf * u1, h);
    a  = a1;
    u_last = u1;
    t_last = t;
  endtask

  function automatic real next_tick(input real t);
    real dt, tn;
    dt = TICK_MAX;
    if (sine_mv != 0.0 && sine_hz > 0.0 && 1.0 / (64.0 * sine_hz) < dt) dt = 1.0 / (64.0 * sine_hz);
    tn = t + dt;
    if (step_mv != 0.0 && step_t_s > t && step_t_s < tn) tn = step_t_s;
    if (ramp_mv != 0.0 && ramp_t0_s > t && ramp_t0_s < tn) tn = ramp_t0_s;
    if (ramp_mv != 0.0 && ramp_t0_s + ramp_dur_s > t && ramp_t0_s + ramp_dur_s < tn)
      tn = ramp_t0_s + ramp_dur_s;
    if (sine_mv != 0.0 && sine_t0_s > t && sine_t0_s < tn) tn = sine_t0_s;
    // a breakpoint closer than the simulator's resolution (1 fs) is taken as reached
    if (tn - t < 2.0e-15) tn = t + dt;
    return tn;
  endfunction

  // the state now: the regulator's output while en, 0 otherwise
  task automatic update();
    t_now = $realtime * 1.0e-12;
    if (!en) begin
      a = 0.0; y = 0.0; vreg = 0.0;
      t_last = t_now; u_last = u_at(t_now);
    end else begin
      advance(t_now);
      vs   = reg_vreg0_v * (1.0 - $exp(-(t_now - t_en) / tau_s));
      vreg = vs + y;
    end
    vdd = vdd_v + u_last;
  endtask

  initial begin
    vreg = 0.0;
    vdd  = 0.0;
    wait (ready);
    wg    = 2.0 * PI * reg_fg_hz;
    wf    = 2.0 * PI * reg_ff_hz;
    tau_s = reg_tstart_s / $ln(100.0);
    t_last = $realtime * 1.0e-12;
    u_last = u_at(t_last);
    a = 0.0;
    y = 0.0;
    t_en = t_last;                // en already high when the parameters arrive (a unit bench)
    forever begin
      update();
      t_tick = next_tick(t_now);
      #((t_tick - t_now) * 1.0e12);
    end
  end

  // en's edges take effect at once, between the ticks
  always @(en) if (ready) begin
    t_now = $realtime * 1.0e-12;
    if (en) begin
      // start from the rail as it is: the states at their settled values for u now
      t_en = t_now;
      t_last = t_now; u_last = u_at(t_now);
      a = reg_gdc * u_last; y = (reg_gdc + reg_ghf) * u_last;
    end
    update();
  end
endmodule
