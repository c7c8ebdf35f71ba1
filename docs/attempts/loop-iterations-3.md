# loop_iterations, attempt 3: the settling run at 2.5 ps, the step after cycle 14

What was changed (benches/loop.py, commit "Loop bench: only what its preset ..."): the settling run
(behavioural DCO and dividers) at 2.5 ps (5, 10 and 20 ps stopped on "Timestep too small" at a
reference edge); the pushing run at 2.5 ps; the hold run 40 + 32 ns, whole reference cycles; the
step after cycle 14 of the twins, where the twin without it is in lock.

What it gave (`signoff sim signoff/pll.toml loop --corner C`, the three corners at once in clones,
2026-12-23/24, beside four other workers' benches, a load of 10 to 16):

| corner | iterations | wall | locked | window up of 16, pp | spur | step_err_pct |
|---|---|---|---|---|---|---|
| tt | 2,574,953 | 66 min | 1 | 8, 3.66 ps (3 x 2.29) | -85.8 dBc | 5.1 % |
| ff | 2,561,114 | 66 min | 1 | 7, 2.46 ps (3 x 1.08) | -69.3 dBc | 1.5 % |

Where the count goes at tt: settle about 1.15 million, the twins about 0.86 million, start, hold,
ends, probe and pushing about 0.56 million.

Analysis: the settling run is the specification's (R10's split: a settling run with behavioural
oscillator and dividers, from preset codes through the logic's 128-cycle high gear and 216 final-gear
cycles until its lock flag is up, 344 reference cycles), with refrx and the detector as transistors;
at the coarsest step that runs (2.5 ps) it alone takes about 1.15 million iterations, over the
900,000 of the row. The row stays unmet, with its best figure 2.56 million (ff). What would meet it
is outside the bench: a settling run with refrx and the detector behavioural too, or a shorter high
gear written by the bench (not what ships).
