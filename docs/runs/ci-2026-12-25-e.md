# The clean-clone CI run of 2026-12-25, fifth

A fresh clone at commit 16d7645 (the regenerating detector and its resolve case, the model's mend for
model_agreement, the flow on every core) with a copy of the shared plan beside it ran
`CI=true bash .ci/run` under `env -i` (PATH, PDK_ROOT and PYTHON_EXE kept) with an empty HOME, on this
machine (8 cores), from 10:24 UTC. Nothing else ran beside it.

**Wall time 2539 s (42.3 minutes). Exit status 1: `SIGNOFF FAIL`.** `make test`: 397 passed.
`signoff run signoff/pll.toml -j 8`: lock PASS; spec OPEN, 46 of 50 items in 2393 s (open:
`final_gear_bandwidth`, `model_agreement`, `logic_bench`, `loop_iterations`, all in
`signoff/pending`); faults FAIL, 0 of 2 in 129 s.

The swapped-pins fault of the detector was not caught: on the patched copy the detector bench printed
`late_q = 0` but then exited 1, because its new resolve case found the detector deciding against its
side and stopped the bench, so signoff read no value for `bbpd_sense_late` at any corner (a crash is
no catch). The bench was changed so that such a case leaves `tau_ps` unprinted (the row `bbpd_tau`
then fails with no value) while the other figures stand, and a patched copy at tt then printed
`bbpd_sense_late` 0 (missed) and `bbpd_tau` not measured (commit 5a2e73d). `logic_lockdet_no_slip`
can't be judged while `logic_bench` fails, as before.

## Loop bench

Schematic, R10's split, the final gear at the SCALE the part would run there.

| corner | preset {FINE, FRAC}, hold runs, SCALE | lock window (cycles 17 to 32) | spur | power | step_err_pct | iterations | minutes |
|---|---|---|---|---|---|---|---|
| tt | {73, 41} in band 49, 2, 65 | 6 of 16 up, 2.48 ps pp against 3 x 2.40: locked | -64.9 dBc | 3.15 mW | 6.1 % | 2,570,150 | 26.6 |
| ss | {89, 205} in band 62, 2, 30 | 6 of 16 up, 3.41 against 3 x 2.42: locked | -63.2 dBc | 2.00 mW | 22.8 % | 2,558,338 | 25.6 |
| ff | {21, 171} in band 22, 2, 140 | 6 of 16 up, 1.70 against 3 x 2.37: locked | -69.4 dBc | 5.33 mW | 7.1 % | 2,553,815 | 26.6 |

The settle run locked at every corner with its flag, and no compare of the settle run or of run
lock's window had `up` between 0.3 and 0.7 vdd where the logic samples it.

## Other rows

| row | tt | ss | ff |
|---|---|---|---|
| detector tau_ps (row 40 ps); slowest resolve case (ps) | 1.37; 42.5 | 2.34; 58.2 | 1.09; 37.9 |
| detector decision (ps), offset (ps) | 37.7, 0.248 | 47.8, 0.252 | 31.2, 0.252 |
| lock time N = 16 / 3.0 GHz / 4.5 GHz (us, model) | 3.702 / 3.446 / 3.702 | 3.702 / 3.446 / 3.85 | 3.446 / 3.446 / 3.702 |
| random jitter (ps rms, estimate) | 0.893 | (1.185) | (0.820) |
| final gear bandwidth (MHz, model; row 12.5) | 19.65 | 14.56 | 22.21 |

Range, supply, duty, divider, obuf, refrx, sfreg and flow figures equal the fourth run's
(`ci-2026-12-25-d.md`). Flow: setup slack 35.5 ps, hold 18.5 ps, no routing violation, 1374 um2,
22.9 minutes with OpenROAD on every core under CI's load.

## Cost

Minutes of each bench corner (its folder's first file to its last), doubled wire in parentheses:
loop 26.6 / 25.6 / 26.6, model 7.0 (7.0) / 14.8 (6.9) / 17.1 (5.2), supply 7.6 (9.1) / 7.2 (8.1) / 7.5
(7.8), range 4.1 (14.0) / 4.2 (14.4) / 3.6 (10.2), duty 3.6 (5.2) / 4.0 (4.0) / 3.3 (3.8), divider
3.2 / 3.4 / 3.0, sfreg 2.4 / 2.4 / 2.6, bbpd 2.8 / 2.9 / 2.7, obuf 1.0 / 1.1 / 0.9, refrx under 0.1,
flow 22.9, logic 0.4. Iterations: bbpd 74,792 / 76,775 / 74,804 (row 80,000, with its new resolve
case); the others as in the table of the README.
