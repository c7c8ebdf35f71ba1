# logic_bench, attempt 1: the range ends (logic bench case 3)

The row `logic_bench` (locked: `logic.failures` at most 0) counts every failed check of the logic's
bench (`benches/logic.py`, `tb/pll_ctrl_tb.sv`, model with the typed-in tt set and, for the bottom
end, the ff law of `tests/cases/logic_ff_law.txt`). Before this attempt case 3 failed four checks.

## What was seen (logic bench, model, run folder build/runs/logic_bench)

- top_inside (target 6 LSB below band 63's top code, N = 16, tt law): the high gear's last
  proportional kick (8 LSB, clipped at 127) was still on the fine code in the final gear's first
  cycle, the lock detector read "fine code at a rail" and called the attempt failed; the retry did
  the same, and the third failed attempt was ERROR.
- bottom_outside (6 LSB beyond band 0's bottom code, N = 12, ff law): at 0.37 MHz a LSB a 6-LSB
  error is within FREQ's +/- 1 count over 128 cycles, so FREQ passed at code 0; only the loop
  saw the integral reach 0, and three failed attempts (about 2.1 us each) gave ERROR after 6 us,
  against 4 us.

## What was changed (rtl/)

1. `pll_lockdet.sv`: the rail test reads the integral's integer code, not the driven code.
2. `pll_ctrl.sv`: the integral at the outward rail of an end band (band 63 at 127, band 0 at 0) in
   the final gear is ERROR at once, cause 1 or 2 (no band reaches the target).
3. `pll_pi.sv`: the gear change loads the integral with the mean driven word (integral plus the
   clipped kick) over the high gear's last 32 cycles. Near a rail the 8-LSB kick is clipped on one
   side, so the integral's own mean sat 1.4 LSB from the code that holds the frequency (top_inside:
   122.2 against about 120.8) and the final gear took six windows to lock (4.64 us).

## What it gave (logic bench, model)

| case | before | after |
|---|---|---|
| top_inside lock | none in 6 us | 3.876 us |
| top_outside ERROR | 1.444 us | 1.444 us |
| bottom_inside lock | none in 6 us | 4.068 us, lost once in the 2 us held after |
| bottom_outside ERROR | none in 4 us | 2.536 us |

Failures 4 -> 3, all bottom_inside (lock_time, lock_held, error_low). Cases 1, 2, 4 to 8 pass.

## Why bottom_inside still fails

At band 0, N = 12, with the ff law the fine LSB is about 0.37 MHz (against 1.5 at tt's 4 GHz code):
the final gear's Kp_lo of 0.375 LSB moves fb by about 0.2 ps a cycle, against the DCO's own random
walk of about 1 ps a reference cycle in the model (white FM, dco_wfm_jit_s over 12 cycles), so the
phase wanders in runs of one decision and the lock windows' up counts fall outside 32 +/- 12. A run
with the reset KP_LO at 0x04 (0.5 LSB) passed every case of the bench (cases 1 and 3 checked by hand),
but raises the final gear's bandwidth by a third where the LSB is large (ss, 3.4 MHz), against the
second reading's 10 MHz bound; not taken. Attempt 2 (`logic-bench-2.md`) scales the final gear's
gains by the DCO's gain that the band search measures.
