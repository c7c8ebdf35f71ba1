# Model bench (benches/model.py): characterisation, fits and the model's figures

`SIGNOFF_CORNER=tt python3 benches/model.py` (run folder `build/runs/model/CORNER`), or under signoff
as the command bench `model` once `signoff/pll.toml` names it. Every fit comes from runs the script
makes at the corner; the decks are the block benches' own (range, bbpd, divider, refrx), imported.
The loop bench imports `characterise(folder, files, corner) -> (params, info)`,
`calibration(params, n) -> (band, fine, frac)` and `replayed_step(params, band, fine, frac, step_s,
decide, codes, align_to, post_cycles)`; load the file by path (`importlib`: its name would hide the `model`
package on `sys.path`).

## What it fits, and from which run

| parameter | run | how |
|---|---|---|
| dco_rf, dco_p0_s..p2_s | probe, law_lo, law_hi, fine (sfreg + dco + obuf, frequency at loc) | 1/f = p0 + p1 x + p2 x^2 on 34 codes, rf by a golden-section search; worst relative error printed (`law_worst_pct`, and at the 4 GHz band `law_fine_worst_pct`) |
| reg_vreg0_v, dco_vreg0_v | fine | mean vreg at the 4 GHz band, fine 64 |
| dco_kv_per_v | isf (static twins at vreg +/- 5 mV) | d f / d vreg / f0 |
| reg_gdc, reg_fg_hz, reg_ghf, reg_ff_hz | regac (.ac, 1 Hz to 1 GHz, ring as its DC current load) | Nelder-Mead on log H (magnitude and phase); checked against the fine run's 10 mV, 100 MHz transient |
| reg_tstart_s | start (en from 0, fast for the logic's REG_FAST_CYC cycles) | vreg (1 ns mean) within 1 % of its end value |
| div_delay_s, div_fmax_hz | chain (the divider bench's deck) | loc rise to fb rise; the chain counts N at 1.1 x the corner's top code (a bound) |
| cnt_fmax_hz | the logic's stated rate (not a transistor figure) | 2.4 GHz until the logic states one |
| pd_offset_s, pd_tdec_s | det (the detector bench's cal and main decks) | staircase flip point; worst decision time |
| dco_wfm_jit_s | isf + model/budget.py | white-FM part of the ring's phase noise: sigma = sqrt(S_phi f^2 / (2 f0^3)) |
| ref_jit_s | refrx (its bench's deck and estimate) | noise at n2 over s2's gain, over n1's slope |
| pd_hyst_s | none here (0); the loop bench reads it in its run lock | the detector bench's staircase moves one way only |
| pd_sigma_s | detnoise, obufnoise (.noise at the trip point) | input-referred noise up to the first stage's bandwidth over the input's slope; detector RSS obuf's loc branch |

## Random jitter (R16)

`rj_ps` = the model's noisy run in lock (the DCO's white FM, the reference, the detector and obuf's loc
branch, the limit cycle and the DAC's quantisation: the TIE of fb's edges, periodogram, integrated
10 kHz to 100 MHz with model/measure.py) RSS the lines the model does not carry: the ring's flicker FM
and the regulator's noise (ISF budget, high-passed at the model's bandwidth) and obuf's out branch.
All are estimates. `bw_mhz` is the linearised bang-bang bandwidth sqrt(2/pi) Kp_lo dt_lsb / sigma_t
x fref / 2 pi with sigma_t the rms phase error of the same noisy run.

Not computed: the retime flop's and the dividers' own noise (a clocked flop has no small-signal
operating point; kicks are the way, not built); the first-stage .noise lines count only the first
stage of each chain (the later stages' noise, divided by its gain, is left out): both are open.

## Cost

ISF extraction with 20 kicks and 8 frozen phases: about 6 minutes at tt by itself (the whole
extraction with 24 kicks and 12 phases took 5.9 minutes of wall time on a loaded machine, run by hand
while writing the bench). The law runs: probe and detector 81 s, law_lo and law_hi 104 s at tt.

## Failures met

- **Probe stopped at its code change.** Symptom: "Timestep too small ... vf6#branch" at 33 ns, tt.
  Cause: the code change sat exactly on the 2 ps step's grid. Fix: the change at 33.0137 ns.
