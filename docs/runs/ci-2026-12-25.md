# The clean-clone CI run of 2026-12-25

A fresh clone of the repository at commit 9127d1f ("Merge the model bench's cost cut") with a copy of
the shared plan beside it ran `CI=true bash .ci/run` under `env -i` (PATH, PDK_ROOT and PYTHON_EXE
kept) with an empty HOME, on this machine (8 cores), from 03:38 UTC. Nothing else ran beside it.

**Wall time 2332 s (38.9 minutes). Exit status 0: `SIGNOFF OPEN`.** `make test`: 358 passed.
`signoff run signoff/pll.toml -j 8`: lock PASS (2 of 2); spec OPEN, 46 of 49 items passed in 2211 s,
the open ones `final_gear_bandwidth`, `logic_bench` and `loop_iterations`; faults OPEN, 1 of 2 in
107 s (the detector's swapped pins caught; `logic_lockdet_no_slip` can't be judged while
`logic_bench` fails on the clean tree). Every open item is listed in `signoff/pending`.

## Loop bench

Schematic, R10's split, the final gear at the SCALE the part would run there.

| corner | preset {FINE, FRAC}, hold runs, SCALE | probe | lock window (cycles 17 to 32) | spur | power | step_err_pct | iterations | minutes |
|---|---|---|---|---|---|---|---|---|
| tt | {73, 41} in band 49, 2, 65 | -97.9 ps | 5 of 16 up, 3.80 ps pp against 3 x 2.40: locked | -62.0 dBc | 3.15 mW | 6.3 % | 2,568,162 | 24.7 |
| ss | {89, 205} in band 62, 2, 30 | 16.9 ps | 6 of 16 up, 3.47 against 3 x 2.42: locked | -68.3 dBc | 2.00 mW | 10.8 % | 2,554,235 | 23.8 |
| ff | {21, 171} in band 22, 2, 140 | 189.2 ps | 7 of 16 up, 4.29 against 3 x 2.37: locked | -61.7 dBc | 5.33 mW | 4.8 % | 2,554,161 | 24.4 |

The settle run locked at every corner, and its flag agreed.

## Other rows

| row | tt | ss | ff |
|---|---|---|---|
| range low / high (GHz), overlap (%) | 1.401 / 8.457, 21.71 | 0.643 / 4.553, 20.24 | 2.888 / 13.795, 22.33 |
| the same, doubled wire | 1.401 / 8.397, 17.79 | 0.643 / 4.516, 17.04 | 2.888 / 13.720, 19.64 |
| supply jitter, 10 mV (ps pp); 20 mV; prediction error (%) | 0.792; 1.579; 2.83 | 0.932; 1.886; 2.66 | 1.040; 2.083; 2.33 |
| supply jitter, doubled wire (ps pp) | 0.810 | 0.969 | 1.054 |
| lock time N = 16 / 3.0 GHz / 4.5 GHz (us, model) | 3.702 / 3.446 / 3.958 | 3.446 / 3.446 / 3.85 | 3.702 / 3.702 / 3.702 |
| lock time N = 16, doubled wire (us, model) | 3.702 | 3.446 | 3.446 |
| random jitter (ps rms, estimate) | 0.910 | (1.210) | (0.817) |
| final gear bandwidth (MHz, model; row 12.5) | 19.41 | 14.49 | 22.26 |
| fine DAC least step over mean | 0.954 | 0.908 | 0.955 |
| duty least / greatest over 16 seeds (%) | 48.70 / 52.49 | 47.96 / 53.12 | 49.14 / 52.25 |
| duty, doubled wire (%) | 48.67 / 52.48 | 47.97 / 53.09 | 49.12 / 52.25 |

Logic bench: 384 checks, 5 failures (the late locks listed in `signoff/pending`), reset_x 0. Flow:
setup slack 35.5 ps, hold 18.5 ps, no routing violation, 1374 um2.

## Cost

Minutes of each bench corner (its folder's first file to its figures) and ngspice's transient
iterations. Doubled wire in parentheses.

| bench | tt | ss | ff | iterations tt / ss / ff |
|---|---|---|---|---|
| loop | 24.7 | 23.8 | 24.4 | 2.57M / 2.55M / 2.55M |
| model | 6.9 (6.8) | 11.2 (6.9) | 13.4 (6.3) | 349k / 380k / 347k |
| supply | 7.3 (8.8) | 7.0 (8.6) | 7.1 (8.4) | 242k / 237k / 245k |
| range | 3.7 (9.6) | 4.2 (10.2) | 3.5 (9.3) | 229k / 240k / 218k |
| duty | 3.9 (4.3) | 4.3 (4.3) | 3.5 (2.7) | 41k / 40k / 41k |
| divider | 3.9 | 3.8 | 3.6 | 66k / 66k / 66k |
| sfreg | 2.4 | 2.3 | 2.7 | 49k / 49k / 54k |
| bbpd | 2.7 | 2.4 | 2.6 | 71k / 72k / 71k |
| obuf | 1.5 | 1.5 | 1.0 | 62k / 65k / 60k |
| refrx | under 0.1 | under 0.1 | under 0.1 | 25k / 26k / 24k |
| flow | 19.4 (no corners) | | | |
| logic | 0.4 (no corners) | | | |

The ngspice runs' own times (each run's `Total analysis time`, a wall time under CI's load) sum to
483 minutes: loop 231, model 69, supply 66, duty 45, range 40, divider 13, bbpd 8, sfreg 7, obuf 4.
The run before these cuts summed to about 610. The loop bench was no longer the longest path: the
last benches to finish were the block benches, which signoff started after the longer ones.
