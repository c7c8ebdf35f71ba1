// bbpd_rnm: real-number model of the bang-bang detector (spice/bbpd.sp: StrongARM and SR latch,
// ck = ref, d = fbb, db = fb; design review R1's sense).
//
// For the reference's rising edge at t_ref (the edge as the reference source made it, with its
// jitter), the detector decides at
//   t_th = t_ref + pd_offset_s -/+ pd_hyst_s / 2 + pd_sigma_s * n,  n a seeded standard normal draw,
//   up   = 1 when fb is still low at t_th (fb rises after t_th: fb late, raise the code), else 0,
// and q (up) takes that value at t_ref + pd_tdec_s, the latch's decision time; it holds until the
// next decision. The logic samples up on ref's falling edge.
// pd_offset_s is the zero-phase point: the fb delay after ck at which q turns from 0 to 1 (negative:
// an fb edge that reaches the pins before ck reads as on time, and the loop locks with fb that much
// early). pd_hyst_s is the hysteresis: the balance point lies pd_hyst_s / 2 earlier after a decision
// of 1 and as much later after a 0, so a decision tends to repeat. pd_sigma_s is the detector's
// input-referred timing noise, rms.
//
// A forced decision (force_on, set by the plusarg top from the case's `decide` lines) replaces !fb
// at t_th with force_up: a run started from another run's decisions, whose logic state it then holds.
//
// The reference source announces each rising edge's time half a period ahead (t_next_rise, valid
// from ref's falling edge before it), so the decision can fall before t_ref when the offset is
// negative.
`timescale 1ps/1fs

module bbpd_rnm (
  input  logic ref_clk,          // the reference clock
  input  real  t_next_rise,      // time of ref's next rising edge, s (valid at ref's falling edge)
  input  logic fb,               // retime q
  input  logic noise_on,
  output logic up                // q: 1 = fb late
);
  // ---- parameters (set by pll_rnm_core's parameter loader) ----
  real    pd_offset_s, pd_tdec_s, pd_sigma_s, pd_hyst_s = 0.0;
  integer seed = 2;
  logic   ready = 1'b0;
  logic   force_on = 1'b0, force_up = 1'b0;

  real    t_ref, t_th, t_now;
  logic   q_next;
  integer decisions = 0;          // observation

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial up = 1'b0;

  always @(negedge ref_clk) if (ready && t_next_rise > $realtime * 1.0e-12) begin
    t_ref = t_next_rise;
    t_th  = t_ref + pd_offset_s + (up ? -0.5 : 0.5) * pd_hyst_s + ((noise_on && pd_sigma_s > 0.0) ? pd_sigma_s * gauss() : 0.0);
    t_now = $realtime * 1.0e-12;
    if (t_th < t_now) $fatal(1, "bbpd_rnm: decision time %g s lies before now (%g s)", t_th, t_now);
    #((t_th - t_now) * 1.0e12);
    q_next = force_on ? force_up : !fb;
    t_now = $realtime * 1.0e-12;
    if (t_ref + pd_tdec_s > t_now) #((t_ref + pd_tdec_s - t_now) * 1.0e12);
    up = q_next;
    decisions = decisions + 1;
  end
endmodule
