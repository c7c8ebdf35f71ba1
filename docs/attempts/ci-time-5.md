# ci_time, attempt 5: the model and range benches' cost

Row: `ci_time` in `signoff/pending` (CI at most 40 minutes on this 8-core machine). This attempt cut
the model bench (`benches/model.py`) and the range bench (`benches/range.py`) without a change to
the circuits, the logic, the model's equations or any row. Both changes were taken into the benches.
The aim was half of the model bench's time and two thirds of the range bench's at every corner. It
was met by the range bench at tt and ff, not at ss, and by the model bench at no corner (57 to 71 %
of its wall time, see below).

Runs: `signoff sim signoff/pll.toml BENCH --corner C -j 1` on 2026-12-25, one bench at a time (the
1x and the doubled-wire run of a corner one after the other), beside other engineers' runs on the
same machine. The baselines are the unchanged benches: at tt the run folders of the profiling run of
the same day (`signoff sim ... -j 6` beside seven other benches, so under a heavier load), at ff a run
of the unchanged model bench here, and the CI record (`docs/runs/ci-2026-12-24-b.md`) and the
README's table elsewhere. ngspice seconds are `Total analysis time` summed over a bench's decks.
They move with the machine's load by 20 % or more between runs of the same deck (the tt kick run
below took 169 s at 1x and 224 s at 2x with the same iterations), so the iterations are the firm
figure.

## Why the model bench took 26 minutes at ff in CI

It does not take longer at ff. The unchanged bench at ff, run here, took 422 s of wall time and
475 s of ngspice (347,084 iterations), less than at tt. CI's record of the same commit shows the
same 347,084 iterations at ff, so the bench did the same work there. In CI the model bench runs
under `nice -n 10` and the loop bench does not, so a model corner that runs beside the loop bench's
transistor twins gets a small share of a core. Its 25.8 minutes came from that share, not from its
runs (the doubled-wire run at ff took 7.8 minutes in the same CI run).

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

| figure | tt before | tt after | ss before (README, CI) | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| lock_us | 3.702 | 3.702 | 3.446 | 3.446 | 3.702 | 3.702 |
| lock_us_3g0 | 3.446 | 3.446 | 3.446 | 3.446 | 3.702 | 3.702 |
| lock_us_4g5 | 3.958 | 3.958 | 3.85 | 3.85 | 3.702 | 3.702 |
| rj_ps | 0.9095 | 0.9098 | (1.21) | 1.2100 | 0.8185 | 0.8168 |
| bw_mhz (row open) | 19.50 | 19.41 | 14.5 | 14.49 | 22.28 | 22.26 |
| fine_step_min_lsb | 0.9540 | 0.9540 | 0.908 | 0.9084 | 0.9550 | 0.9550 |
| iterations | 349,124 | 349,082 | 380,036 | 379,940 | 347,084 | 347,069 |
| lock_us, doubled wire | (3.702) | 3.702 | 3.446 | 3.446 | 3.446 | 3.446 |

The tt doubled-wire baseline folder holds the unchanged bench's characterisation and its lock runs
only (lock_n12 4.022 us, lock_n16 3.702, lock_n18 3.702, read from their model logs); the new run
printed the same three. Law, detector, regulator, chain and fine-run figures are the same to every
printed digit at every corner, since those decks did not change.

The supply cases moved at tt: sup_ramp_10mv_10us_pp_ps 5.128 to 5.051, sup_sine_10khz_pp_ps 5.412 to
5.482, sup_sine_100khz_pp_ps 5.935 to 6.071, sup_sine_100mhz_pp_ps 4.389 to 4.417; held and lost
cases are the same, and at ff every supply figure is unchanged. No row reads them. They are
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
| ss | 12.3 min in CI | 315 | not run | 405 | not run / 155 |
| ss, doubled wire | 9.1 min in CI | 327 | not run | 417 | |
| ff | 422 | 298 | 475 | 426 | 240 / 168 |
| ff, doubled wire | 7.8 min in CI | 314 | not run | 440 | |

Iterations after, doubled wire: 349,024 (tt), 392,349 (ss), 346,563 (ff).

What is left on the longest path (tt after, 343 s): the DCO chain about 135 s, the wave run 7 s, the
kick run 169 s, the model's runs about 24 s. Half of the bench's time would need the kick run
itself shorter (its spacing of 6 periods, its 2 ns lead and tail, its 200 steps a cycle): each of
those moves the ISF and so dco_wfm_jit_s, which the lock runs take, and was not tried here.

Not taken: running the supply cases beside the kick run. They need dco_kv_per_v, which divides the
static twins' slope by the kick run's twin frequency, so they would have run on a parameter that
differs from the final one in its sixth digit, which moves them by about 2 % as shown above.

## Range bench

Where the time went: one staircase run over bands 0 to 63 (run0: 229 s of the bench's 239 s at tt,
216,348 of 229,393 iterations), at the step of its fastest code: 2.19 ps at tt, 1.34 ps at ff, 4 ps
(the cap) at ss. At tt bands 0 to 52 read at the cap would do, so 40 % of the run's points went on
bands that did not need the finer step.

What was changed: the staircase runs in up to three parts (`MAX_GROUPS`), one after another, each
from the last part's end state (`.ic` lines from `wrnodev`) at the code the last part ended at, so
the staircase stays one transient in time and starts at band 0 fine 0 as before. Each part runs at
its own step (1/54 of its shortest period, at most 4 ps). `chain_groups` picks the cut with the
fewest planned time points. Only pre0 is run now (the other groups' pre runs are gone with the
groups). At ss every code is at the cap already, so the bench runs one part and its deck and
figures are the same as before.

Parts chosen: tt 0-52 at 4.00 ps, 52-58 at 3.02 ps, 58-63 at 2.19 ps; ff 0-32 at 3.76 ps, 32-50 at
2.35 ps, 50-63 at 1.34 ps; ss 0-63 at 4.00 ps.

| figure | tt before | tt after | ss before (README) | ss after | ff before (README) | ff after |
|---|---|---|---|---|---|---|
| fmin_ghz | 1.4010 | 1.4010 | 0.643 | 0.6428 | 2.888 | 2.8875 |
| fmax_ghz | 8.4569 | 8.4564 | 4.553 | 4.5525 | 13.795 | 13.7936 |
| overlap_pct | 21.71 (band 31) | 20.92 (band 25) | 20.24 | 20.24 | 22.33 | 21.40 (band 1) |
| iterations | 229,393 | 150,710 | 239,510 | 239,510 | 217,796 | 128,876 |

Doubled wire: tt 1.4008 / 8.3965 / 17.79 % before and 1.4004 / 8.3963 / 17.79 % after (226,714 and
149,873 iterations); ss after 0.6427 / 4.5159 / 17.04 % (239,203); ff after 2.8873 / 13.7196 /
17.48 % (127,475).

Cost: tt 239 s of wall before, 105 after (ngspice 239 s and 103 s); tt doubled wire 236 and 103 s;
ff after 83 s at 1x and at doubled wire (81 s of ngspice each), against 3.7 minutes in CI; ss 164 s
and 162 s, unchanged.

How the figures moved and why: the bands now read at 4 ps in place of 2.19 ps (tt) read lower by
1e-4 at band 0 up to 1.2e-3 at band 51 (4.4534 to 4.4480 GHz), growing as the steps a cycle fall
(178 at band 0, 59 at band 51). That is the trapezoidal rule's phase error, which grows as the square
of the step over the period, about (2 pi / N)^2 / 12 at N steps a cycle: 1.1e-3 at 54 steps, as the
old run had at its top code and as the ss run has at every top band. A band's overlap is a difference
of two reads about a fine range apart, so single bands' overlaps moved by up to 1.8 points (band 25
at tt, 22.70 to 20.86 %) and the least overlap by 0.79 points at tt (margin 11.71) and 0.93 at ff
(margin 12.33). fmin and fmax moved by under 6e-4 of themselves against margins of over half of
their limits. The printed fine_msb_step_mhz, a difference of reads 0.04 % apart, moved from 1.546 to
1.436 MHz at tt (5.084 to 5.216 with doubled wire); lsb_mhz from 1.571 to 1.561. No row reads them.

Kept, since every row's figure moved by under a tenth of its margin and the reads keep the bench's
own rule (at least 50 steps a cycle, at most 4 ps), as the ss corner always has.

Not reached: two thirds at ss. At ss every code already runs at the 4 ps cap, and the time goes on
the slow bands' long periods (band 0 at 1.55 ns). Its settle and read windows (0.15 ns plus 0.5
period, then 1.6 periods) are the bench's least; a larger cap for the slow bands moves loc's
sampled edges (the cap's note) and was not tried.
