# The clean-clone CI run of 2026-12-25, fourth

A fresh clone at commit cd947d0 (the third run's code, plus `model/spice.py` judging a run's log
through one helper for plain and forked runs) with a copy of the shared plan beside it ran
`CI=true bash .ci/run` under `env -i` (PATH, PDK_ROOT and PYTHON_EXE kept) with an empty HOME, on this
machine (8 cores), from 06:01 UTC. Nothing else ran beside it.

**Wall time 2342 s (39.0 minutes). Exit status 0: `SIGNOFF OPEN`.** `make test`: 359 passed.
`signoff run signoff/pll.toml -j 8`: lock PASS; spec OPEN, 45 of 49 items in 2207 s (the same four
open items as the third run, all in `signoff/pending`); faults OPEN, 1 of 2 in 120 s.

The day's four runs of the same work took 38.9, 43.6, 38.5 and 39.0 minutes.
