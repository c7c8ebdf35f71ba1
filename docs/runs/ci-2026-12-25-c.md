# The clean-clone CI run of 2026-12-25, third

A fresh clone at commit 672d3e4 (the run record of the second run; the code as that run had it, plus
`model/fork_run.py`'s change that a forked branch always ends in its own process) with a copy of the
shared plan beside it ran `CI=true bash .ci/run` under `env -i` (PATH, PDK_ROOT and PYTHON_EXE kept)
with an empty HOME, on this machine (8 cores), from 05:20 UTC. Nothing else ran beside it.

**Wall time 2311 s (38.5 minutes). Exit status 0: `SIGNOFF OPEN`.** `make test`: 359 passed.
`signoff run signoff/pll.toml -j 8`: lock PASS; spec OPEN, 45 of 49 items in 2184 s (open:
`final_gear_bandwidth`, `model_agreement`, `logic_bench`, `loop_iterations`); faults OPEN, 1 of 2 in
114 s (`logic_lockdet_no_slip` can't be judged while `logic_bench` fails). Every open item is in
`signoff/pending`.

Every figure and iteration count repeated the first two runs of the day to the last digit (loop:
locked at every corner, spur -62.0 / -68.3 / -61.7 dBc, step_err_pct 48.7 / 84.9 / 19.4 %, 2,568,162 /
2,554,235 / 2,554,161 iterations; loop bench 23.9 / 23.3 / 24.1 minutes). The ngspice runs' own times
summed to 466 minutes (loop 226, model 66, supply 64, duty 46, range 40, divider 11, bbpd 9, sfreg 7,
obuf 3).

The day's three runs of the same work took 38.9, 43.6 and 38.5 minutes.
