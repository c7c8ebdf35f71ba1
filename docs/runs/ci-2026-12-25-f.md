# The clean-clone CI run of 2026-12-25, sixth

A fresh clone at commit 5a2e73d (the fifth run's code, plus the detector bench leaving `tau_ps`
unprinted, rather than stopping, when a resolve case decides against its side) with a copy of the
shared plan beside it ran `CI=true bash .ci/run` under `env -i` (PATH, PDK_ROOT and PYTHON_EXE kept)
with an empty HOME, on this machine (8 cores), from 11:09 UTC. Nothing else ran beside it.

**Wall time 2491 s (41.5 minutes), over the 40 minutes a submission is held to. Exit status 0:
`SIGNOFF OPEN`.** `make test`: 397 passed. `signoff run signoff/pll.toml -j 8`: lock PASS; spec OPEN,
46 of 50 items in 2355 s (open: `final_gear_bandwidth`, `model_agreement`, `logic_bench`,
`loop_iterations`); faults OPEN, 1 of 2 in 120 s: the detector's swapped pins caught by
`bbpd_sense_late` (0 at every corner), `logic_lockdet_no_slip` not judged while `logic_bench` fails.
Every open item is in `signoff/pending`.

Every figure in `values.csv` equals the fifth run's (`ci-2026-12-25-e.md`), whose tables hold them:
the loop locked at tt, ss and ff (windows 6 of 16 up, 2.48 / 3.41 / 1.70 ps peak to peak; spur -64.9
/ -63.2 / -69.4 dBc; step_err_pct 6.1 / 22.8 / 7.1 %), `bbpd_tau` 1.37 / 2.34 / 1.09 ps, `bw_mhz` 19.65 /
14.56 / 22.21 MHz. Minutes of the longest bench corners: loop 25.5 / 24.8 / 25.4, model 12.5 at ss and
16.8 at ff, range with doubled wire 12.9 at tt, flow 22.7 (OpenROAD on every core under CI's load).

The spec phase took 2355 s against 2207 s in the fourth run (`ci-2026-12-25-d.md`), for about 50
more CPU-minutes of work: the detector's 18 new devices in every loop and model deck, its resolve
case (about 1 minute a corner) and the flow's threads beside the benches.
