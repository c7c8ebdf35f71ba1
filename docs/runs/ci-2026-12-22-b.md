# The second clean-clone CI run of 2026-12-22

What was run: a fresh clone of the repository at commit "Loop bench: run step's lock window is the
16 cycles just before the step, ..." with a copy of the shared plan beside it, `CI=true bash .ci/run`
under `env -i` (PATH and PDK_ROOT kept) with an empty HOME, on this machine (8 cores). Wall time
126.5 minutes (21:36:22 to 23:42:51): install, `make test` (163 passed), `signoff run
signoff/pll.toml -j 8`. Last line: `SIGNOFF FAIL pll (not signed off): 2 passed; failed: spec`
(lock and faults passed: the logic fault was caught).

What made it FAIL: `nothing fails under the pending row pll:spec:lock_every_corner: remove the row`
and the same for `pll:spec:reference_spur`. Every other failed item was on the pending list (the
duty and flow rows, whose benches are not built). Both rows were listed because the runs before
this one had not shown lock at ff; this run did. They are now out of `signoff/pending`; the whole
CI has not been run again after that change.

The loop bench in this run (schematic, logic co-simulated; settle with R14's behavioural regulator
and DCO):

| | tt | ss | ff |
|---|---|---|---|
| hold runs; measured LSB | 1; 1.634 MHz | 2; 3.337 MHz | 2; 0.717 MHz |
| preset {FINE, FRAC} | {79, 248} | {94, 220} | {28, 90} |
| pushing at the code (static run) | 25.3 MHz/mV | 38.7 MHz/mV | 16.0 MHz/mV |
| creep pole; left at the split's start | 8.3 ns; 0 | 16.1 ns; 0 | not resolved (400 ns, the longest tried); 1.3 uV |
| settle: pp against 3 x limit cycle, up of 64 | 3.86 / 7.35 ps, 33 | 7.22 / 15.0 ps, 31 | 2.67 / 3.23 ps, 30 |
| ten: counts; correction | 16 every cycle; -9.9 ps | 16; -27.6 ps | 16; -5.0 ps |
| step, compares 1 to 4 (outside the window) | -3.91, -1.13, -0.34, 1.58 ps | -5.89, -1.57, 2.38, -1.89 ps | -8.99, -4.01, -1.59, -0.13 ps |
| step, cycles 5 to 20: up of 16; pp against 3 x limit cycle | 8; 3.88 / 7.35 ps | 5; 9.30 / 15.0 ps | 8; 3.06 / 3.23 ps |
| locked | 1 | 1 | 1 |
| reference spur (that window) | -76.5 dBc | -56.4 dBc | -69.2 dBc |
| power (that window) | 3.14 mW | 2.00 mW | 5.33 mW |
| pull-back against the linearised expectation | 8.2 % | 14.5 % | 4.3 % |
| step_err_pct (model against schematic) | 15.7 % | 13.5 % | 5.9 % |
| bench wall time | 100 min | 105 min | 110 min |

Margins that are thin: ss's up count 5 of 16 sits on the window's lower edge (5.0 to 11.0); ff's
run step 3.06 ps pp against 3.23 and its settle 2.67 against 3.23.

Other benches (figures in the README's results table): range at tt / ss / ff 1.416 / 0.652 /
2.904 GHz low, 8.538 / 4.614 / 13.860 GHz high, 22.3 / 22.2 / 20.9 % overlap; model lock 3.15 /
3.15 / 3.53 us (N = 16), rj 0.89 ps at tt, bw 20.0 / 13.6 / 21.6 MHz; supply 0.782 / 0.939 / 1.039
ps pp, prediction 5.4 / 2.1 / 3.0 %. Stretch rows: lock_time_3g0 4.046 us at ss (missed), and with
doubled wire 7.50 us at ff (in that row's 2x run, not bound); supply_jitter_2x_wire stopped at ss with
"Timestep too small" in its static run (as in the first run); lock_whole_run 0 (the split, by design).
