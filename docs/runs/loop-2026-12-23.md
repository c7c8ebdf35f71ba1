# Loop bench runs of 2026-12-23 (the CI time cut, R17)

What was run: `signoff sim signoff/pll.toml loop --corner C --out /tmp/...` at tt, ss and ff at once,
on this machine (8 cores) beside other runs (a load of 6 to 17), three times. Schematic, logic
co-simulated; run settle with R14's behavioural regulator and DCO. Wall times are the bench's own
(`bench_wall_s`) and include the wait for cores.

## First runs (start run 120 ns; reference shifts in one piece)

- ss stopped: `start: vreg still moving at 1.2e-07 s (0.4108 -> 0.4087 V)`. The start run went back
  to 160 ns (benches/loop.py, T_START).
- ss also showed the model's fine run riding on the regulator's settling (fine 0 read above fine 16
  and 32): the model bench's first settle went from 40 to 110 ns (benches/model.py, FIRST_SETTLE).
- tt locked (preset {79, 246}, one hold run; spur -74.8 dBc; step_err_pct 8.3 %).
- ff NOT locked: run step's compares 1 to 4 read +8.40, +5.31, +2.50, +0.60 ps after a +128 ps
  alignment shift (-9.0 ps after -136 ps the day before), then 0 of 16 up in cycles 5 to 20. That
  traced the alignment's transient to refrx's input coupling: the shift is now made in two halves
  (docs/failures.md).

## Second runs (start 160 ns, shifts in two halves, model first settle 110 ns; commit "Loop bench: start run beside the characterisation, ...")

| | tt | ss | ff |
|---|---|---|---|
| model's first law fit: worst error; band nearest 4 GHz | 0.71 %; 49 | 0.39 % (3.61 % with 40 ns); 62 | 0.95 %; 21 |
| start code (first law fit), frequency at its end | 49/67, 3.979767 GHz | 62/81, 3.953660 GHz | 21/80, 3.967605 GHz |
| first hold code: from | 79: the fine curve, code 79.89 | 94: the fine curve, 94.70 | 22/31: the model's law moved onto run start (its band differs) |
| hold runs; measured LSB | 1; 1.637 MHz | 1; 3.310 MHz | 1; 0.732 MHz |
| preset {FINE, FRAC} | {79, 254} | {94, 218} | {28, 96}, 2.6 codes below the measured pair |
| pushing; creep pole | 25.3 MHz/mV; 8.3 ns | 38.7 MHz/mV; 16.1 ns | 16.0 MHz/mV; 3.1 ns |
| probe: fb's first edge after its reference edge (the alignment shift) | +271.7 ps | +261.6 ps | -49.1 ps |
| settle: pp against 3 x limit cycle; up of 64 | 3.62 / 7.36 ps; 31 | 6.88 / 14.9 ps; 32 | 2.59 / 3.29 ps; 31 |
| ten: counts; correction | 16 every cycle; -9.9 ps | 16; -21.9 ps | 16; -4.6 ps |
| step, compares 1 to 4 | -2.01, -0.02, 0.19, 0.27 ps | -1.55, 1.36, 0.89, 0.35 ps | 0.56, 1.12, 1.06, 0.36 ps |
| step, cycles 5 to 20: up of 16; pp | 7; 3.58 ps | 5; 9.72 ps | 1; 1.82 ps (NOT locked) |
| locked | 1 | 1 | 0 |
| spur (that window) | -62.2 dBc | -54.5 dBc | (unlocked: -72.5) |
| power (that window) | 3.14 mW | 2.00 mW | (unlocked: 5.33) |
| step_err_pct (model against schematic) | 3.4 % | 5.7 % | 4.0 % |
| bench wall time (a load of 10 to 17) | 110 min | 107 min | 113 min |

At ff the alignment now left about 1 ps at compares 2 to 4; three ups moved the code up 2, and the
final gear, slewing 0.27 ps a cycle at ff, then ran early and came back over 15 cycles: down at
every compare from 6 to 21, across zero at compare 19. The window now follows 20 cycles (run step
68 cycles; docs/failures.md).

## Run step at ff with the window after 20 cycles (by hand, from the second runs' state)

What was run: run step alone at ff with the committed constants (STEP_SKIP 20, 68 cycles, the step
after cycle 36), from the second ff run's hold state, preset {28, 96} and alignment shift (-49.1 ps),
through the bench's own functions (`loop_run`, `compare_errors`, `up_decisions`, `lock_window`,
`spur_and_power`), in a folder of its own; 2371 s of ngspice for 294 ns. Its first 21 compares
repeat the second run's (0.56, 1.12, 1.06, 0.36, -0.32, ..., 0.25 ps). Cycles 21 to 36: 5 of 16 up,
both decisions, 1.76 ps pp against 3 x 1.10, no slip: locked (the up count on the window's lower
edge, as at ss). Spur -70.9 dBc and power 5.33 mW from that window. The loop's limit cycle at ff is
about 15 cycles long (up at compares 22 to 26, down from 27 to 36).

The whole bench with this window was started at tt, ss and ff (05:17); tt was stopped to free cores
for the run above, and ss and ff had not finished when this record was written: the committed
bench's lock at tt, ss and ff rests on the second runs (tt, ss, unchanged before cycle 21) and the
run above (ff), not on a whole run of it.
