# The clean-clone CI run of 2026-12-25, second

A fresh clone at commit 0d8dd5e ("Loop bench: step_err_pct reads the model's correction against the
transistors' own (R26)") with a copy of the shared plan beside it ran `CI=true bash .ci/run` under
`env -i` (PATH, PDK_ROOT and PYTHON_EXE kept) with an empty HOME, on this machine (8 cores), from
04:35 UTC. Nothing else ran beside it.

**Wall time 2613 s (43.6 minutes), over the 40 minutes a submission is held to. Exit status 0:
`SIGNOFF OPEN`.** `make test`: 359 passed. `signoff run signoff/pll.toml -j 8`: lock PASS; spec OPEN,
45 of 49 items in 2468 s, the open ones `final_gear_bandwidth`, `model_agreement` (new figure, R26),
`logic_bench` and `loop_iterations`; faults OPEN, 1 of 2 in 130 s (`logic_lockdet_no_slip` can't be
judged while `logic_bench` fails). Every open item is in `signoff/pending`.

The benches did the same work as in the first run of the day (`docs/runs/ci-2026-12-25.md`): every
transistor figure and iteration count repeated to the last digit (loop: locked at every corner, spur
-62.0 / -68.3 / -61.7 dBc, 2,568,162 / 2,554,235 / 2,554,161 iterations). The change between the two
runs only reads the twins' responses differently. Yet every bench corner took about 10 to 20 % longer
(the loop 28.7 / 27.9 / 28.8 minutes against 24.7 / 23.8 / 24.4, range at tt 4.4 against 3.7, supply
8.0 against 7.3), and the ngspice runs' own times summed to 543 minutes against 483 (loop 268, model
74, supply 74, duty 48, range 47, divider 12, bbpd 8, sfreg 8, obuf 4). The cause was not found; the
machine ran nothing else of this project's.

model_agreement with R26's figure, from this run's own twins: 48.7 / 84.9 / 19.4 % at tt / ss / ff.

The two runs of the day, 38.9 and 43.6 minutes for the same work, put CI about at its 40-minute
bound with no margin: `ci_time` is back in `signoff/pending`.
