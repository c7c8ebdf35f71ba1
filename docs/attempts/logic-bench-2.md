# logic_bench, attempt 2: the final gear's gain scaled by the DCO's measured gain

After attempt 1 three checks of case 3 failed, all bottom_inside (N = 12, the ff law of
`tests/cases/logic_ff_law.txt`, target 6 LSB inside band 0's bottom code): lock 4.068 us after
reset release (limit 4.0 us), lost once in the 2 us held after, and the run ended in SEARCH. The
fine LSB there is about 0.37 MHz; the final gear's Kp_lo of 0.375 LSB moves fb about 0.2 ps a
cycle, below the DCO's random walk in the model (about 1 ps a reference cycle), so the phase wandered
past the lock detector's window.

## What was changed

`rtl/pll_gain.sv` (new): the final gear's Kp and Ki are scaled by r = 26 x dc / de (Q2.6, 64 = x 1,
clamped x 0.25 to x 4), where dc and de are the code and error distances of the band search's two
bracketing points (`rtl/pll_acq.sv`, at FREQ's start): r = 1 at the tt 4 GHz code's LSB (1.59 MHz),
for which Kp_lo and Ki_lo were chosen. A jump from preset codes keeps r = 1 (the gains as written).
The reset values of the registers are unchanged. Known answers in `tests/test_gain.py`.

## What it gave (logic bench, model, `python3 benches/logic.py`, 2026-12-22)

`failures = 0` of `checks = 245`; `reset_x = 0`; slowest cold start 3.728 us (N = 16, tt set).
r read in the runs (debug print at TRACK_LO's entry): tt set, N = 12, 14, 16, 18: 92, 80, 64, 50
(Kp_eff 0.5, 0.5, 0.375, 0.25 LSB); top_inside 68; bottom_inside 255 and 212 (x 4 clamped, x 3.3);
ff law at 4 GHz 215 (x 3.4, against the x 2.3 that its 0.69 MHz LSB calls for: de is 12 +/- 8 counts
there, the search's 32-cycle trials being coarse at small gains).

## What stays open

The measure is coarse where the gain is small (de quantised to +/- 8 of 10 to 40): the final gear's
bandwidth after a cold start varies by up to about 1.5 x around its target at the ff corner. The
model bench prints the bandwidth with the gains the logic chose (`model.bw_mhz`, `kp_lo_eff`) at
every corner.
