# The clean-clone CI run of 2026-12-25, seventh

A fresh clone at commit 0e21f65 (the sixth run's circuits, logic, benches and limits; changes to the
documents, `signoff/pending`'s rows `range_mismatch` and `regulator_settling`, and a comment of
`rtl/pll_regs.sv`) with a copy of the shared plan beside it ran `CI=true bash .ci/run` under `env -i`
(PATH, PDK_ROOT and PYTHON_EXE kept) with an empty HOME, on this machine (8 cores), from 22:05 UTC.
Nothing else ran beside it.

**Wall time 3218 s (53.6 minutes), over the 40 minutes a submission is held to. Exit status 0:
`SIGNOFF OPEN`.** `make test`: 397 passed. `signoff run signoff/pll.toml -j 8`: lock PASS; spec OPEN,
46 of 50 items in 3031 s (open: `final_gear_bandwidth`, `model_agreement`, `logic_bench`,
`loop_iterations`); faults OPEN, 1 of 2 in 162 s: the detector's swapped pins caught by
`bbpd_sense_late` (0 at every corner), `logic_lockdet_no_slip` not judged while `logic_bench` fails.
CI printed `signoff/pending` with its two new rows. Every open item is in `signoff/pending`.

Every bench's iterations equal the sixth run's (`ci-2026-12-25-f.md`) to the count (loop 2,570,150 /
2,558,338 / 2,553,815), and every row's figure equals it: range 1.401 / 0.643 / 2.888 GHz low and
8.457 / 4.553 / 13.795 high, supply jitter 0.792 / 0.932 / 1.040 ps, spur -64.9 / -63.2 / -69.4 dBc,
step_err_pct 6.1 / 22.8 / 7.1 %, `bw_mhz` 19.65 / 14.56 / 22.21 MHz, `bbpd_tau` 1.37 / 2.34 / 1.09 ps,
flow setup / hold slack 35.5 / 18.5 ps. The same work took 30 to 40 % longer in every bench than in
the sixth run; the cause was not probed, and no other work ran on the machine.

## Supply bench

Schematic; 10 mV peak at 100 MHz unless marked; every figure the bench printed that datasheet
section 4.7 gives.

| figure | tt | ss | ff |
|---|---|---|---|
| code (band / fine), frequency | 49/72, 4.02591 GHz | 62/76, 4.00469 GHz | 21/68, 3.97699 GHz |
| sj_pp_ps (against the twin) | 0.792361 | 0.932462 | 1.03971 |
| sj_pp_20mv_ps | 1.5787 | 1.88603 | 2.08302 |
| sj_floor_ps (the twin's own TIE) | 0.14109 | 0.164653 | 0.0192694 |
| sj_pred_ps | 0.814821 | 0.90762 | 1.01544 |
| pred_err_pct | 2.83455 | 2.66418 | 2.33458 |
| sj_ring_ps / sj_obuf_ps / sj_ctrl_ps | 0.626716 / 0.893064 / 0.01135 | 0.418881 / 1.14037 / 0.0630886 | 0.91625 / 0.742728 / 0.000944 |
| sj_ctrl_sim_ps | 0.0125458 | 0.0689323 | 0.00100438 |
| gamma_v_dc_mhz_per_mv | 25.99 | 40.0081 | 16.2643 |
| obuf_dtd_dvdd_ps_per_mv, phase (deg) | 0.044661, 129.489 | 0.0570286, 145.884 | 0.0371429, 123.72 |
| vreg_v | 0.448569 | 0.410247 | 0.4938 |
| doubled wire: sj_pp_ps | 0.810219 | 0.968607 | 1.05416 |

## Cost

Minutes of each bench corner (its folder's first file to its last), doubled wire in parentheses:
loop 36.3 / 34.2 / 34.7, model 8.9 (7.8) / 15.9 (7.8) / 23.3 (7.3), supply 9.5 (9.6) / 9.1 (8.9) /
9.1 (8.2), range 5.3 (19.7) / 5.8 (20.7) / 5.2 (16.3), duty 4.3 (5.0) / 4.4 (4.0) / 3.9 (3.6),
divider 4.0 / 4.1 / 3.2, sfreg 2.5 / 2.8 / 3.2, bbpd 3.4 / 3.7 / 3.3, obuf 1.3 / 1.4 / 1.1, refrx under
0.1, flow 27.8, logic 0.4.
