# The clean-clone CI run of 2026-12-24, third

What was run: a fresh clone of the repository at commit "Loop bench: run settle at 2.4 ps at every
corner ..." (4734972) with a copy of the shared plan beside it, `CI=true bash .ci/run` under `env -i`
(PATH, PDK_ROOT and PYTHON_EXE kept) with an empty HOME, on this machine (8 cores), started at 23:24
UTC. Nothing else ran beside it.

**Wall time 3729 s (62.2 minutes). Exit status 1: `SIGNOFF FAIL`.** `make test`: 339 passed.
`signoff run signoff/pll.toml -j 8`: lock PASS (2 of 2); spec OPEN, 46 of 49 items passed in 3592 s,
the open ones `final_gear_bandwidth`, `logic_bench` and `loop_iterations` (all three listed in
`signoff/pending`); faults FAIL, 1 of 2 items passed in 117 s: the detector's swapped pins caught at
every corner, but `logic_lockdet_no_slip` could not be judged, since its row `logic_bench` fails on
the clean tree too (5 late locks after R24's gain trials). signoff asked for
`pll:faults:logic_lockdet_no_slip` in `signoff/pending`; the row was not there.

Fixed after the run: the pending row `pll:faults:logic_lockdet_no_slip`, with the patched bench's
own count read from this run (8 failed checks against 5 on the clean tree). A full CI run with that
row was not made: it takes about an hour. In the same clone, `signoff run signoff/pll.toml --only
faults -j 8` was started with the new pending file under a 25-minute time-out; it runs the clean spec
again before the faults, was stopped by that time-out before the faults stage (no verdict), and it
overwrote this run's bench folders under `build/signoff/pll` before their per-corner figures were
read. What is recorded below was read from the run's own output (`.ci/run`'s log) and, for the
loop bench, from its folders before they were overwritten.

The loop bench (schematic, the split of R10; SCALE written at the r the part would run there):

| corner | preset, hold runs, SCALE | lock window (cycles 17 to 32) | spur | power | step_err_pct | iterations | bench wall |
|---|---|---|---|---|---|---|---|
| tt | {73, 42}, 2, 64 | 6 of 16 up, 3.62 ps pp against 3 x 2.37: locked | -67.1 dBc | 3.15 mW | 11.5 % | 2,832,532 | 2450 s |
| ss | {89, 206}, 2, 30 | 6 of 16 up, 4.42 against 3 x 2.41: locked | -75.2 dBc | 2.00 mW | 6.5 % | 2,804,857 | 2369 s |
| ff | {21, 167}, 2, 138 | 9 of 16 up, 4.22 against 3 x 2.38: locked | -72.3 dBc | 5.33 mW | 8.2 % | 2,818,716 | 2413 s |

Other figures printed by signoff (rows that fail or are notes): final_gear_bandwidth 14.5 to 22.3 MHz
(22.3 at ff), logic_bench 5, loop_iterations 2.80 to 2.83 million; stretch rows lock_time_3g0 3.446
to 3.702 us, lock_time_4g5 3.702 to 3.958 us, lock_time_2x_wire 3.446 to 3.702 us (all met),
lock_whole_run 0 (the split). The met rows' values at each corner are not printed by signoff and
were not read from the folders before they were overwritten.

Against CI's aim: 62.2 minutes, over the 30-minute aim and the 40 minutes a submission is held to
(`ci_time`). The loop bench, CI's longest path, took 39 to 41 minutes a corner (2369 to 2450 s):
two hold runs at every corner now (R25's interpolation), run start on the reduced deck.
