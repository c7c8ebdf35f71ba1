# model_agreement, attempt 2: the model's law read in the locked loop

The row: loop.step_err_pct at most 20 % at tt, ss and ff, the model's response to the loop bench's
20 ps reference step against the transistors' (the twins' difference, 4-cycle block means, over the
transistors' own correction).

What it read before (loop bench, fourth clean-clone CI run of 2026-12-25): 48.7 / 84.9 / 19.4 % at tt / ss / ff.

Cause, read from that run's step.csv: after the step the step twin decides "early" in all 16 cycles,
so its pull-back is set by the DCO's frequency at the codes it drives and by the integral's state at
the step. Each cycle's change of the phase error in run lock, fitted against the code that cycle ran
on (compares 5 to 15, before the step), gives an LSB and a frequency that differ from run hold's:

| corner | LSB, run hold (MHz) | LSB, run lock (MHz) | N x fref at code, run hold | run lock | fit rms (ps) |
|---|---|---|---|---|---|
| tt | 1.566 | 1.500 | 73.162 | 73.054 | 0.014 |
| ss | 3.440 | 3.253 | 89.803 | 89.765 | 0.054 |
| ff | 0.723 | 0.686 | 21.667 | 21.349 | 0.030 |

The same fit on the step twin's 16 cycles after the step (not used by the bench) gives 1.483 / 3.256
/ 0.684 MHz and 73.057 / 89.763 / 21.411, so the locked loop's own law holds there. Run hold holds each
code for tens of ns, so its LSB includes the regulator's answer to the ring's load at each code; a
code held for one reference cycle does not see it. Part of the frequency's shift is ref's own drift:
refrx's edges come 0.1 to 0.15 ps later each cycle than a 4 ns grid (its input coupling still
settling), which the fit folds into f, as the phase error reads it.

What was changed (benches/loop.py): `lock_law` fits run lock's compares 5 to 15, and the model's law
is moved onto its frequency and LSB (`local_law`) instead of run hold's. Tests: known law read back,
the start and the step not read, one code, a wrong sign and an LSB off by two refused.

What it gave (the committed model_step on the CI run's step.csv and figures, model against
schematic, recomputed 2026-12-25): 53.9 / 44.1 / 35.2 %. The model's step twin now pulls back at
the transistors' rate, but align_step placed its step 4 compares early at tt and ff and 6 late at ss,
where its integral and modulator differed from the transistors'. Not kept alone: kept as part of
attempt 3, which without it reads 84.6 / 76.5 / 42.1 %.
