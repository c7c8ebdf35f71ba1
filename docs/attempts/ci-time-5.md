# ci_time, attempt 5: the model and range benches' cost

Row: `ci_time` in `signoff/pending` (CI at most 40 minutes on this 8-core machine). This attempt cut
the model bench (`benches/model.py`) without a change to the circuits, the logic, the model's
equations or any row, and tried a cut of the range bench (`benches/range.py`). The model bench's
change was taken; the range bench's was not, and that bench is as it was. The aim was half of the
model bench's time and two thirds of the range bench's at every corner. The model bench reached 62 to
71 % of its wall time (see below); the range bench's cut reached 43 to 56 % of its ngspice time at tt
and ff, but moved the band overlap by up to 2.2 points, so it was not kept.

Runs: `signoff sim signoff/pll.toml BENCH --corner C -j 1` on 2026-12-25, one bench at a time (the
1x and the doubled-wire run of a corner one after the other), beside other engineers' runs on the
same machine. The baselines are the unchanged benches: at tt the run folders of the profiling run of
the same day (`signoff sim ... -j 6` beside seven other benches, so under a heavier load), at ss (model)
and ff (model at 1x, range at both loads) runs of the unchanged benches here, and the CI record
(`docs/runs/ci-2026-12-24-b.md`) and the README's table elsewhere. ngspice seconds are `Total
analysis time` summed over a bench's decks. They move with the machine's load by 20 % or more between runs of the same deck (the tt kick run
below took 169 s at 1x and 224 s at 2x with the same iterations), so the iterations are the firm
figure.

## Why the model bench took 26 minutes at ff in CI

It does not take longer at ff. The unchanged bench at ff, run here, took 422 s of wall time and
475 s of ngspice (347,084 iterations), less than at tt. CI's record of the same commit shows the
same 347,084 iterations at ff, so the bench did the same work there. The likely cause, not checked
against CI's own logs: in CI the model bench runs under `nice -n 10` and the loop bench does not, so
a model corner that runs beside the loop bench's transistor twins gets a small share of a core. The
25.8 minutes came from the bench's share of the machine, not from its runs (the doubled-wire run at ff took 7.8 minutes in the same CI run).

## Model bench

Where the wall time went (tt, unchanged bench, 551 s): the chain of DCO runs (settle, probe, four
law runs, the fine run) about 135 s, with the detector and the regulator's start beside it; then the
ISF extraction, 346 s, of which the kick run was 333 s of ngspice (54 % of the bench's 617 s); then
the blocks' runs two at a time, 34 s; then the model's twelve Icarus runs one after another, about
38 s.

What was changed:

1. The kick run holds the p0 and vreg kinds only (`ISF_KINDS`). p1's four kicked copies gave only
   the symmetry figure `p1_vs_p0_rel_rms` of `model/budget.py`, which the model bench never printed
   or checked: the budget takes p1's and p2's ISFs from p0's by the ring's symmetry. The run has 9
   DCO copies in place of 13, with the same time points and iterations.
2. The blocks' runs (regac, chain, refrx, the detector's and obuf's noise) run one at a time beside
   the kick run, in the worker that the static twins free (`model/isf.py`, `extract(beside=...)`),
   so they are off the bench's longest path.
3. The model's runs go two at a time (`model_figures(workers=2)`), the 110 us noisy run and the
   158 us supply case first. Each run writes its own folder; the figures are printed in the old
   order.

Every measurement function and every deck other than the kick run is unchanged. Leaving out p1's
copies changes the kick run's time grid (its pulse sources add breakpoints), so the twin's frequency
and the p0 and vreg ISFs move slightly: dco_wfm_jit_s by +4.9e-5 at tt and -5.4e-5 at ff relative,
dco_kv_per_v by -6.6e-7 at tt.

Figures (rows first; every other printed figure was compared too):

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| lock_us | 3.702 | 3.702 | 3.446 | 3.446 | 3.702 | 3.702 |
| lock_us_3g0 | 3.446 | 3.446 | 3.446 | 3.446 | 3.702 | 3.702 |
| lock_us_4g5 | 3.958 | 3.958 | 3.85 | 3.85 | 3.702 | 3.702 |
| rj_ps | 0.9095 | 0.9098 | 1.2102 | 1.2100 | 0.8185 | 0.8168 |
| bw_mhz (row open) | 19.50 | 19.41 | 14.53 | 14.49 | 22.28 | 22.26 |
| fine_step_min_lsb | 0.9540 | 0.9540 | 0.9084 | 0.9084 | 0.9550 | 0.9550 |
| iterations | 349,124 | 349,082 | 380,036 | 379,940 | 347,084 | 347,069 |
| lock_us, doubled wire | (3.702) | 3.702 | 3.446 | 3.446 | (3.446, README) | 3.446 |

The tt doubled-wire baseline folder holds the unchanged bench's characterisation and its lock runs
only (lock_n12 4.022 us, lock_n16 3.702, lock_n18 3.702, read from their model logs); the new run
printed the same three. At ss the unchanged bench was run here at both loads (lock_us_4g5 with
doubled wire 3.594 before and after, rj_ps 1.1175 and 1.1154, bw_mhz 16.50 and 16.52). Law, detector,
regulator, chain and fine-run figures are the same to every printed digit at tt, ss and ff, since
those decks did not change.

The supply cases moved at tt: sup_ramp_10mv_10us_pp_ps 5.128 to 5.051, sup_sine_10khz_pp_ps 5.412 to
5.482, sup_sine_100khz_pp_ps 5.935 to 6.071, sup_sine_100mhz_pp_ps 4.389 to 4.417; held and lost
cases are the same, and at ff every supply figure is unchanged; at ss they moved by up to 2.3 %
(sup_sine_10mhz_pp_ps 55.76 to 54.49 with doubled wire). No row reads them. They are
noiseless runs, so dco_wfm_jit_s does not enter them, and the move comes from dco_kv_per_v alone:
the unchanged tt ramp case rerun with only dco_kv_per_v set to the new value (6.2694644 against
6.2694685 V^-1) read 5.051 ps, and with only dco_wfm_jit_s changed it read 5.128 ps. The noiseless
loop's limit cycle moves with a parameter change of under a part per million, so these figures
carry about 2 % of that scatter.

Cost (wall s is the bench's own `bench_wall_s`):

| run | wall s before | wall s after | ngspice s before | ngspice s after | kick run s before / after |
|---|---|---|---|---|---|
| tt | 551 | 343 | 617 | 460 | 333 / 169 |
| tt, doubled wire | characterisation 425 | 350 (characterisation 316) | 552 | 428 | 231 / 224 |
| ss | 476 | 315 | 509 | 405 | 272 / 155 |
| ss, doubled wire | 469 | 327 | 506 | 417 | 263 / 173 |
| ff | 422 | 298 | 475 | 426 | 240 / 168 |
| ff, doubled wire | 7.8 min in CI | 314 | not run | 440 | |

Iterations, doubled wire: tt 349,086 before and 349,024 after, ss 392,478 and 392,349, ff 346,563
after.

What is left on the longest path (tt after, 343 s): the DCO chain about 135 s, the wave run 7 s, the
kick run 169 s, the model's runs about 24 s. Half of the bench's time would need the kick run
itself shorter (its spacing of 6 periods, its 2 ns lead and tail, its 200 steps a cycle): each of
those moves the ISF and so dco_wfm_jit_s, which the lock runs take, and was not tried here.

Not taken: running the supply cases beside the kick run. They need dco_kv_per_v, which divides the
static twins' slope by the kick run's twin frequency, so they would have run on a parameter that
differs from the final one in its sixth digit, which moves them by about 2 % as shown above.

## Range bench (tried, not kept)

Where the time goes: one staircase run over bands 0 to 63 (run0: 229 s of the bench's 239 s at tt,
216,348 of 229,393 iterations), at the step of its fastest code: 2.19 ps at tt, 1.34 ps at ff, 4 ps
(the cap) at ss. At tt bands 0 to 52 would keep 54 steps a cycle at the 4 ps cap, so 40 % of the
run's points go on bands that do not need the finer step for the bench's own step rule.

What was tried: the staircase in up to three parts, one after another, each from the last part's end
state (`.ic` lines from `wrnodev`), so the staircase stays one transient in time and starts at band 0
fine 0 as before, each part at its own step; the cut with the fewest planned time points. At ss every
code is at the cap already, so the bench ran one part and its deck and figures were as before (0.6428
/ 4.5525 GHz, 20.24 %, 239,510 iterations; doubled wire 0.6427 / 4.5159 GHz, 17.04 %, 239,203).

| variant, corner | parts (bands, step ps) | fmin_ghz | fmax_ghz | overlap_pct (band) | iterations | ngspice s |
|---|---|---|---|---|---|---|
| unchanged, tt | 0-63 2.19 | 1.4010 | 8.4569 | 21.71 (31) | 229,393 | 239 |
| parts at 4 ps, tt | 0-52 4.00, 52-58 3.03, 58-63 2.19 | 1.4010 | 8.4564 | 20.92 (25) | 150,710 | 103 |
| parts at 3 ps, tt | 0-58 3.00, 58-63 2.18 | 1.4010 | 8.4601 | 21.22 (11) | 180,586 | 115 |
| unchanged, tt doubled wire | 0-63 2.20 | 1.4008 | 8.3965 | 17.79 (31) | 226,714 | 236 |
| parts at 4 ps, tt doubled wire | as at 1x | 1.4004 | 8.3963 | 17.79 (31) | 149,873 | 101 |
| parts at 3 ps, tt doubled wire | as at 1x | 1.4007 | 8.3964 | 17.13 | 179,974 | 118 |
| unchanged, ff | 0-63 1.34 | 2.8884 | 13.7949 | 22.33 (1) | 217,796 | 147 |
| parts at 4 ps, ff | 0-32 3.76, 32-50 2.35, 50-63 1.34 | 2.8875 | 13.7936 | 21.40 (1) | 128,876 | 81 |
| parts at 3 ps, ff | 0-42 3.0, 42-53 2.1, 53-63 1.33 | 2.8868 | 13.7954 | 20.13 (14) | 136,256 | |
| unchanged, ff doubled wire | 0-63 1.35 | 2.8878 | 13.7201 | 19.64 | 215,655 | 144 |
| parts at 4 ps, ff doubled wire | 0-32 3.76, 32-49 2.42, 49-63 1.35 | 2.8873 | 13.7196 | 17.48 (31) | 127,475 | 81 |
| parts at 3 ps, ff doubled wire | | 2.8875 | 13.7196 | 18.95 | 135,151 | |

(The unchanged ff rows are a run of the unchanged bench on the same day.)

What moved and why: the bands read at the coarser step read lower by 1e-4 at band 0 up to 1.2e-3 at
band 51 (tt, 4 ps), growing as the steps a cycle fall. Part of it is the trapezoidal rule's phase
error, about (2 pi / N)^2 / 12 at N steps a cycle, which moves neighbouring bands alike and so
leaves the overlap nearly alone; the rest is the scatter of loc's sampled edges (TMAX_CAP's note),
about 0.1 ps a read at 3 ps, which does not cancel. A band's overlap is a difference of two reads
over a fine range of 1.3 to 2 % of the frequency, so single bands' overlaps moved by up to 1.8 points
at tt and 2.2 at ff, and the least overlap by 0.5 to 2.2 points against margins of 7.8 to 12.3 (up
to 22 % of the margin, ff doubled wire at 4 ps, and 18 % at ff at 3 ps). fmin and fmax moved by under
6e-4 of themselves. With the parts at 3 ps a second effect showed: a part that begins at a shared
band read every later band's two fine codes in the other order, and band 60 (a carry of weight 4,
which gets no extra settling) then read 1.5e-3 and 3.2e-3 off at tt, since the code read first
after that carry errs. A later version kept the one-run order across the parts; it was not run,
since the overlap's move at ff already ruled the change out.

Not kept: the overlap moved by more than a small fraction of its margin at ff, and the range bench is
as it was. A cut that keeps the overlap would keep the fine step on the low bands too, which is where
the time goes. At ss nothing was gained either way: every code already runs at the 4 ps cap, and the
time goes on the slow bands' long periods (band 0 at 1.55 ns) with the bench's least settle and read
windows (0.15 ns plus 0.5 period, then 1.6 periods).
