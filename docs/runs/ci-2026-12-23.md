# The clean-clone CI run of 2026-12-23

What was run: a fresh clone of the repository at commit "Duty bench over 16 mismatch seeds; the
logic's OpenROAD flow and its bench; ..." with a copy of the shared plan beside it, `CI=true bash
.ci/run` under `env -i` (PATH and PDK_ROOT kept) with an empty HOME, on this machine (8 cores), from
04:12. It ran beside the loop bench's own runs at tt, ss and ff (`docs/runs/loop-2026-12-23.md`,
second runs, up to 9 more ngspice runs), so the machine carried a load of 10 to 17 and every bench
took longer than in CI alone. `make test`: passed.

What stopped it from being a clean verdict:
- The range and supply benches at tt, ss and ff (and supply at ss and ff with doubled wire) were
  stopped by signoff at their 25-minute time-out (`minutes = 25`): no figure. The time-outs are now
  at least twice the longest run seen (docs/failures.md).
- Its three loop benches were stopped by hand at 05:45, after the loop bench's own second runs had
  shown the same code NOT locked at ff (run step's window of cycles 5 to 20 read a slewing loop,
  1 of 16 up): the CI's loop runs were the same deterministic runs, and the cores were needed for
  the run with the window moved after 20 cycles. Their rows read "not measured".

Figures it did make (schematic unless said):

| bench | tt | ss | ff |
|---|---|---|---|
| model: lock_us (N = 16) / 3g0 / 4g5; model | 3.15 / 3.47 / 2.894 us | 3.15 / 3.47 / 4.642 us (stretch row missed) | 2.894 / 3.534 / 3.47 us |
| model: rj_ps (estimate), bw_mhz, law worst error, fine LSB at 4 GHz | 0.911 ps, 19.5 MHz, 0.58 %, 1.571 MHz | 1.136 ps, 11.3 MHz, 0.36 % (3.95 % before the 110 ns first settle), 3.403 MHz | 0.989 ps, 23.6 MHz, 1.04 %, 0.779 MHz |
| duty: least / greatest over 16 seeds (15 mV) | 48.71 / 52.49 % | 48.00 / 53.11 % | 49.15 / 52.26 % |
| flow (no corner): setup / hold slack, violations, area | 38.1 / 17.1 ps (worst of slow and fast), 0, 996 um2 | | |
| logic bench | 0 failed of its checks; reset test 0 unknown bits | | |

Verdict: `SIGNOFF FAIL pll (not signed off): 2 passed; failed: spec` (exit 1), after 129 minutes
(04:12 to 06:21): the spec check took 6746 s and reported as errors exactly the rows of the stopped
benches (range and supply: time-out; loop: stopped by hand); every other binding row passed.
`faults`: 3 of 3 caught, 978 s (the logic fault on logic_bench, the detector's swapped data pins on
bbpd_sense_late, the layout fault's ckdiv period in ns on flow_setup; the last is a flow run of about
16 minutes after every row, and has since been taken out of the configuration for CI's time limit).
Stretch rows: lock_time_4g5 missed at ss (4.642 us, the model with the corrected law), and at ss
with doubled wire the model bench exited 1 (no lock in 8 us at N = 18), so lock_time_2x_wire read no
value there; duty and range at doubled wire met at every corner.
