# final_gear_bandwidth (second reading, case 4), attempt 3: a wider lock window, and Kp between

What was changed (on copies, not committed), four variants of the logic's reset values
(`rtl/pll_ctrl.sv`) and the lock detector's lock window (`rtl/pll_lockdet.sv`, up count of 64):

| variant | Kp_lo (Q5.3) | Ki_lo (Q0.8) | HI_LEN | lock window | logic bench failures (of 245 checks) |
|---|---|---|---|---|---|
| shipped | 3 (0.375 LSB) | 3 | 128 | 32 +/- 12 | 0 |
| a | 1 (0.125) | 3 | 128 | 32 +/- 16 | 14 |
| b | 1 | 1 | 255 | 32 +/- 12 | 39 |
| c | 1 | 2 | 128 | 32 +/- 12 | 29 |
| d | 2 (0.25) | 2 | 128 | 32 +/- 12 | 5 |
| e | 1 | 1 | 255 | 32 +/- 16 | 38 |

Logic bench: `python3 benches/logic.py` from each copy (no corner, the tt parameter set), 2026-12-23.
Variant a's misses: the N = 18 cold start lost lock within 2 us of gaining it and went back to
SEARCH; the top-inside range end, one N change and the frequency-jump recovery lost lock after
it; the held offset never locked before the offset. Variant d's: the top-inside range end lost lock
after gaining it, two N changes and the frequency jump locked after their time limits.

The model at tt (model/rnm.py around each copy's logic, with the parameters the model bench fitted at
tt in the clean-clone CI run of 2026-12-23, its own noisy run and supply cases; model):

| variant | bw_mhz | lock_us N = 16 / 12 / 18 | supply cases that lost lock |
|---|---|---|---|
| shipped (that CI run's model bench) | see `docs/runs/ci-2026-12-23-b.md` | | |
| a | 6.81 (Kp_eff 0.125) | 3.662 / 3.47 / 2.894 | +/- 10 mV steps, 1 MHz sine (as shipped) |
| d | 13.64 (Kp_eff 0.25) | 3.406 / 3.47 / 2.894 | +/- 10 mV steps, 100 kHz and 1 MHz sines |

So a Kp of 0.125 LSB meets 10 MHz at tt in the model, and even a lock window widened to 32 +/- 16
does not keep the logic's own cases locked with it; a Kp of 0.25 LSB keeps them nearly (5 misses)
but gives 13.6 MHz. The Q5.3 register has nothing between 0.125 and 0.25.

Why (from these runs; not examined further): with Kp smaller against Ki the final gear's loop is
led by its integral, which wanders in slow swings that take the up count of a 64-cycle window
outside the loss bounds (32 +/- 24) or trip the integral's 4-LSB spread; holding Ki / Kp at 1/32
(variants b, e) makes the integral too slow to absorb the gear change's residual within the lock
windows. A final gear of 10 MHz needs the lock detector and the gear change designed with it
(longer windows, a middle gear, or a finer Kp format); that is logic work not done here.

`final_gear_bandwidth` stays in `signoff/pending` after three recorded attempts, with the shipped
gains' figures.
