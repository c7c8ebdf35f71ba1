# ci_time, attempt 7: the loop bench's hold runs on the reduced deck, and its twins as one forked run

Row: `ci_time` in `signoff/pending` (CI at most 40 minutes on this 8-core machine). Taken into the
bench (`benches/loop.py`, `model/spice.py`, `model/fork_run.py`).

## What changed

- The hold runs use run start's reduced deck (`pll_top` less refrx, the detector, div2, divn and
  retime, loc loaded with 3 fF). A new run, warm, then holds the last hold run's upper code for two
  reference cycles (8 ns) on the whole deck, so that refrx, the detector and the dividers run before
  the probe, the settle run and the twins start from its end state. Attempt 1 lost the settle run's
  operating point because the split started straight from a reduced state; warm is that hand-over.
- The twins lock and step are one ngspice run through ngspice's shared library, forked 2 ns before
  the step's first half (`model/fork_run.py`). Before the fork the two share every time point, the
  co-simulated logic's state included; after it each branch applies `alter vkstep dc = 0` or `= 1`
  (the step's two halves of the reference shift are scaled by the node kstep) and resumes. The
  bench counts the shared iterations once and each branch's own after the fork.

A check of the fork on the tt lock deck (50 ns, step moved to 35 ns): the stepped branch's ref, fb
and loc edges lay within 0.019 ps of a plain batch run of the stepped deck, and the two branches'
edges before the step were equal to the last digit.

## Runs

`signoff sim signoff/pll.toml loop --corner C --out build/lw-C`, 2026-12-25, the three corners
side by side beside four other bench runs (load 9 to 13 on 8 cores). ngspice seconds a run:

| run | tt | ss | ff |
|---|---|---|---|
| start (reduced) | 124 | 188 | 188 |
| hold1, hold2 (reduced) | 120, 117 | 146, 174 | 141, 191 |
| warm (whole, 8 ns) | 45 | 68 | 63 |
| probe | 200 | 338 | 364 |
| settle | 351 | 607 | 561 |
| twins: shared part, then each branch's own | 635, 1075, 1085 | 824, 418, 411 | 795, 423, 428 |
| bench wall (s) | 2384 | 2219 | 2251 |
| iterations | 2,616,629 | 2,600,336 | 2,602,744 |

Figures against the clean-clone CI run of 2026-12-24, third (whole-deck holds, separate twins):

| | tt | ss | ff |
|---|---|---|---|
| hold codes read (GHz) | 74: 4.001326 / 4.001321 (whole) | 89: 3.997239 | 21: 3.999517 |
| preset {FINE, FRAC}, SCALE | {73, 41}, 65 (was {73, 42}, 64) | {89, 205}, 30 (was {89, 206}, 30) | {21, 171}, 140 (was {21, 167}, 138) |
| window up of 16, pp (ps) | 5, 3.79 (was 6, 3.62) | 6, 3.47 (6, 4.42) | 5, 3.78 (9, 4.22) |
| locked | 1 | 1 | 1 |
| spur (dBc) | -62.0 (-67.1) | -68.3 (-75.2) | -62.6 (-72.3) |
| power (mW) | 3.15 (3.15) | 2.00 (2.00) | 5.33 (5.33) |
| step_err_pct | 6.3 (11.5) | 10.7 (6.5) | 8.7 (8.2) |

The hold runs on the reduced deck read the codes within 0.005 MHz of the whole deck at tt. The
twins' windows differ from the CI run's because the probe's phase error and the preset's fraction
changed with the warm state (tt -97.9 ps, ss 16.9, ff 189.4); the spur, read from a different
16-cycle window of a bang-bang limit cycle, moves by several dB and stays 30 dB inside its row.

## Tolerances tried, not taken

On the tt lock deck (50 ns): `trtol=14` gave the same 45,511 time points as the default (ngspice
reduces trtol to 1 for XSPICE devices, and 36,564 of the 42,029 steps sat on the 1.25 ps cap);
`reltol=2e-3` cut iterations by 9.6 % but moved fb and loc edges by up to 1.0 ps, against the 0.05 ps
accepted. Neither was taken.

## Then: the probe as a branch of run twins

The probe run (24.4 ns of the whole deck from the warm state, 200 to 364 s on the critical path) is
now a branch of run twins: the twins' run stops 2 ns before the alignment's shift, forks a branch
that runs to fb's first edge after the release (7.4 ns), and takes the alignment that the bench
reads from it (`alter valign`) before it goes on to the twins' fork. The settle run starts once the
probe is read and the pushing run, beside the twins, is done. The probe now jumps into the final gear
with the twins' writes (it jumped into the high gear before); fb's first edge comes before the first
decision moves the code, and the tt run read the same -97.9 ps.

`signoff sim signoff/pll.toml loop --corner tt --out build/lp-tt` (2026-12-25, beside two other
bench runs): the same preset and figures as the run above (locked, window 5 of 16 up, 3.80 ps pp,
spur -62.0 dBc, step_err_pct 6.31 %); run twins 867 s of wall (shared part to the probe 99 s, probe
branch 42 s, shared part to the twins' fork 321 s, branches 403 and 400 s), settle 230 s beside it;
bench wall 1357 s; 2,568,162 iterations. ss and ff ran this form first in the clean-clone CI run.
