# The second clean-clone CI run of 2026-12-23

What was run: a fresh clone of the repository at commit 55c0842 ("Fine DAC's least 16-code step
printed by the model bench and held by the row dco_fine_monotonic; ...") with a copy of the shared
plan beside it, `CI=true bash .ci/run` under `env -i` (PATH and PDK_ROOT kept) with an empty HOME, on
this machine (8 cores). Wall time 110.1 minutes (12:42:20 to 14:32:27): install, `make test` (221
passed), `signoff run signoff/pll.toml -j 8` (spec 6134 s, faults 460 s). Beside it: two runs of
`make start` (2 ngspice runs each) in its first 20 minutes, and from 14:21 the five crossings runs
(`docs/runs/crossings.md`, niced from 14:24) over its last ten minutes (the loop bench's ff step run and
the faults).

Last line: `SIGNOFF FAIL pll (not signed off): 2 passed; failed: spec` (exit 1). lock passed; faults
2 of 2 caught (the logic fault on logic_bench, the detector's swapped data pins on bbpd_sense_late).
spec: 35 of 38 items passed; the three errors are the loop bench at ss, which stopped after all its
runs with `loop bench failed: decisions: an undecided level of up`, so reference_spur,
lock_every_corner and model_agreement had no value at ss (and lock_whole_run, a stretch row).

Why the loop bench stopped at ss: run step lists every compare's decision, and at compare 16 (in
the alignment's transient, before the judged window of cycles 21 to 36) the detector's output sat
at 0.29 to 0.30 V (vdd/2 = 0.33 V) from ref's rise until its fall: the latch did not resolve for a
whole half period (phase error -2.11 ps at vdd/2, against the detector's own offset of -1.90 ps at
ss). The bench refused the undecided level for the listing, not only inside the window it judges.
The settle run at ss shows one more such cycle of 344 (at 810 ns, outside its judged window). Fixed in the
bench since (`up_levels`: a compare outside the judged window is listed as -1 and counted in
`step_up_undecided`; the judged window still refuses an undecided level), and the detector's hang
is listed (`bbpd_metastability` in `signoff/pending`; `docs/failures.md`).

The loop bench at ss read again with the fixed code, by hand, from that run's saved waveforms (the
three runs settle, ten and step, unchanged; `judge_split` and `model_step` on a copy of its folder,
with the run's own preset {89, 206}, LSB 3.422 MHz and model parameters): settle locked (7.87 ps pp
against 3 x 5.13, up 33 of 64, no slip, the flag set); ten 16 counts every cycle, correction
-26.9 ps; step cycles 21 to 36 up 7 of 16, 6.91 ps pp against 3 x 5.13: locked; spur -78.3 dBc, power
2.00 mW; step_err_pct 14.5 %. So `locked` = 1 at ss (the preset was settled). The whole CI has not
run since the fix.

The loop bench (schematic, logic co-simulated; settle with R14's behavioural regulator and DCO):

| | tt | ss (read again by hand) | ff |
|---|---|---|---|
| start run (kicked ring, 100 + 60 ns) | band 49 fine 67, 3.990405 then 3.990394 GHz | band 62 fine 81, 3.970200 then 3.970199 GHz | band 21 fine 80, 3.972410 then 3.972409 GHz |
| hold runs; measured LSB | 1; 1.569 MHz | 1; 3.422 MHz | 1 (band 22); 0.721 MHz |
| preset {FINE, FRAC} | {73, 42} | {89, 206} | {21, 166} (band 22) |
| pushing at the code; creep pole | 25.21 MHz/mV; 5.5 ns | 38.54 MHz/mV; 13.8 ns | 16.02 MHz/mV; 48.7 ns |
| settle: pp against 3 x limit cycle, up of 64 | 3.59 / 7.06 ps, 30 | 7.87 / 15.4 ps, 33 | 2.47 / 3.25 ps, 30 |
| ten: counts; correction | 16; -12.6 ps | 16; -26.9 ps | 16; -5.8 ps |
| step, cycles 21 to 36: up of 16; pp against 3 x limit cycle | 7; 2.79 / 7.06 ps | 7; 6.91 / 15.4 ps | 7; 2.75 / 3.25 ps |
| locked | 1 | 1 (by hand) | 1 |
| reference spur (that window) | -62.7 dBc | -78.3 dBc (by hand) | -66.3 dBc |
| power (that window) | 3.15 mW | 2.00 mW (by hand) | 5.33 mW |
| step_err_pct (model against schematic) | 9.4 % | 14.5 % (by hand) | 1.1 % |
| bench wall time | 92 min | 82 min to its stop | 83 min |

Margins that are thin: ff's step and settle pp (2.75 and 2.47 ps) against 3 x 1.08 ps.

Other benches (schematic unless said; minutes from each run folder's first and last files):

| bench | tt | ss | ff | minutes tt / ss / ff (doubled wire) |
|---|---|---|---|---|
| range: low / high (GHz), overlap (%) | 1.416 / 8.538, 22.3 | 0.652 / 4.614, 22.2 | 2.904 / 13.86, 20.9 | 16 / 21 / 19 (13 / 15 / 13) |
| supply: sj pp (ps), prediction error (%), 20 mV pp (ps) | 0.782, 5.4, 1.559 | 0.939, 2.1, 1.897 | 1.039, 3.0, 2.073 | 23 / 27 / 27 (17 / 23 / 23) |
| model: lock_us N = 16 / 12 / 18 (model) | 3.15 / 3.47 / 2.894 | 3.15 / 3.47 / 4.642 | 2.894 / 3.534 / 3.47 | 27 / 23 / 25 (22 / 21 / 22) |
| model: rj_ps (estimate), bw_mhz, Kp_eff | 0.911, 19.5, 0.375 | 1.136, 11.3, 0.125 | 0.989, 23.6, 1 | |
| model: fine LSB at 4 GHz, fine_step_min_lsb, law worst | 1.557 MHz, 0.958, 0.58 % | 3.296 MHz, 0.907, 0.36 % | 0.705 MHz, 0.978, 1.04 % | |
| duty: least / greatest over 16 seeds (%) | 48.71 / 52.49 | 48.00 / 53.11 | 49.15 / 52.26 | 7 / 7 / 6 (6 / 8 / 8) |
| sfreg, bbpd, divider, obuf, refrx | | | | 8, 6, 3, 1, 0 / 8, 5, 2, 1, 0 / 8, 5, 2, 1, 0 |
| flow (no corner): setup / hold slack, violations, area | 38.1 / 17.1 ps (slow 38.1 / 48.1, fast 213.9 / 17.1), 0, 996 um2 | | | 12.8 |
| logic (no corner): failures of checks, reset_x, slowest cold start | 0 of 245, 0, 3.728 us (model) | | | 0.2 |

Model supply cases (model, noiseless, 10 mV; pp jitter of fb where lock held): settled +/- 10 mV
steps lost lock at every corner; the 10 us ramp held (5.09 / 7.55 / 4.58 ps); sines at 10 kHz held
(5.62 / 7.95 / 4.90 ps), 100 kHz held at tt and ff (5.62, 5.43 ps) and lost at ss, 1 MHz lost at
every corner, 10 MHz held (51.4 / 59.4 / 39.8 ps), 100 MHz held (4.15 / 5.52 / 4.83 ps).

Stretch rows: lock_time_4g5 missed at ss (4.642 us); with doubled wire the model bench exited 1 at
ss (no lock in 8 us at N = 18; it printed lock_us 4.174 and 3.726 us at N = 16 and 12) and at ff (the
1 MHz supply sine's run stopped on the model's lock-window assertion; it printed lock_us 2.894,
7.502 and 2.894 us), so lock_time_2x_wire read a value at tt only (3.726 us); supply_jitter_2x_wire
stopped at ss with "Timestep too small" in its static run (tt 0.805, ff 1.052 ps); range and duty
at doubled wire met at every corner.
