// dco_rnm: real-number model of the DCO (spice/dco.sp: three-stage ring on vreg, 6-bit band bank,
// 7-bit fine DAC), event-driven: it emits the edges of loc (the ring's clock as obuf passes it on).
//
// Law (parameters fitted at the corner by the model bench; names as the parameter file spells them):
//   x      = (63 - band) + dco_rf * (127 - fine) + shift_x          capacitance-like code distance
//   1/f_c  = dco_p0_s + dco_p1_s * x + dco_p2_s * x^2                period at the code, vreg = vreg0
//   f      = f_c * (1 + dco_kv_per_v * (vreg - dco_vreg0_v)) + offset_hz
// dco_rf is the fine LSB in band steps; dco_p0_s is the period of the top code (band 63, fine 127);
// dco_kv_per_v is the pushing, d ln f / d vreg.
//
// Edges: each half period is 1 / (2 f) with f read at the start of that half (band, fine, vreg and
// the knobs as they are then), so a code change from the logic takes effect within half a DCO cycle.
// White-FM jitter: at each rising edge one normal draw n (seeded $dist_normal) sets the period's
// error dco_wfm_jit_s * n, split equally over its two halves; the cycle jitter is then
// dco_wfm_jit_s rms and independent from cycle to cycle (phase noise L(df) = f^3 sigma^2 / df^2).
//
// Running: the ring runs while en (the regulator enabled), not dead, and the pushing factor
// 1 + dco_kv_per_v (vreg - dco_vreg0_v) is at least RUN_MIN (0.25). Below that vreg the linear law
// (fitted about vreg0) does not hold and the ring is taken as stopped: loc stays low. The model is
// not the regulator's start-up waveform of the ring; the logic waits for the regulator in REG_ON.
//
// Knob inputs (set on pll_rnm_core): shift_x adds to x (moves the law by whole bands: a start error
// or a corner the fit did not see); offset_hz is added to f (a frequency error the loop must hold);
// dead = 1 stops the ring for good (a calibration that can't succeed). An unknown band or fine
// code (x or z from the logic) stops the ring too, rather than giving it a made-up frequency; the
// core's seq_known assertion reports it.
`timescale 1ps/1fs

module dco_rnm (
  input  logic       en,          // the regulator is enabled (logic's reg_en)
  input  logic [5:0] band,        // band code from the logic
  input  logic [6:0] fine,        // fine code from the logic
  input  real        vreg,        // ring supply from reg_rnm, V
  input  real        shift_x,     // knob: added to x
  input  real        offset_hz,   // knob: added to f
  input  logic       dead,        // knob: the ring never runs
  input  logic       noise_on,    // 0: no jitter draws
  output logic       loc,         // the DCO's clock
  output real        f_hz         // the frequency of the half period now running (0 when stopped)
);
  // ---- parameters (set by pll_rnm_core's parameter loader) ----
  real dco_rf, dco_p0_s, dco_p1_s, dco_p2_s, dco_kv_per_v, dco_vreg0_v, dco_wfm_jit_s;
  integer seed = 1;               // set by the core from the case's seed
  logic   ready = 1'b0;           // the core sets it once every parameter is loaded

  localparam real RUN_MIN = 0.25; // least pushing factor at which the ring is taken as running

  // ---- the law ----
  function automatic real code_x(input logic [5:0] b, input logic [6:0] f, input real sx);
    return (63.0 - b) + dco_rf * (127.0 - f) + sx;
  endfunction

  function automatic real f_code(input logic [5:0] b, input logic [6:0] f, input real sx);
    real x;
    x = code_x(b, f, sx);
    return 1.0 / (dco_p0_s + dco_p1_s * x + dco_p2_s * x * x);
  endfunction

  function automatic real push(input real v);
    return 1.0 + dco_kv_per_v * (v - dco_vreg0_v);
  endfunction

  function automatic real f_now();
    return f_code(band, fine, shift_x) * push(vreg) + offset_hz;
  endfunction

  function automatic logic running();
    return ready && en === 1'b1 && !dead && ((^{band, fine}) !== 1'bx) && (push(vreg) >= RUN_MIN);
  endfunction

  // one standard normal draw from the seeded stream (resolution 1e-6)
  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // ---- edges ----
  real half_s, jit_half_s, f;
  integer cycles = 0;             // rising edges emitted (observation)

  initial begin
    loc  = 1'b0;
    f_hz = 0.0;
    forever begin
      while (!running()) begin
        f_hz = 0.0;
        loc  = 1'b0;
        @(en, dead, vreg, ready, band, fine);
      end
      // rising edge: the period's jitter draw
      loc = 1'b1;
      cycles = cycles + 1;
      jit_half_s = (noise_on && dco_wfm_jit_s > 0.0) ? 0.5 * dco_wfm_jit_s * gauss() : 0.0;
      f = f_now();
      f_hz = f;
      half_s = 0.5 / f + jit_half_s;
      if (half_s <= 0.0) $fatal(1, "dco_rnm: half period %g s not positive (f %g Hz)", half_s, f);
      #(half_s * 1.0e12);
      loc = 1'b0;
      if (!running()) continue;
      f = f_now();
      f_hz = f;
      half_s = 0.5 / f + jit_half_s;
      if (half_s <= 0.0) $fatal(1, "dco_rnm: half period %g s not positive (f %g Hz)", half_s, f);
      #(half_s * 1.0e12);
    end
  end
endmodule
