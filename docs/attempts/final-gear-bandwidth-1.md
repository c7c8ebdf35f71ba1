# final_gear_bandwidth (second reading, case 4), attempt 1: the final gear's Kp a third

What was changed (on a copy, not committed): the logic's reset final-gear Kp (`D_KP_LO` in
rtl/pll_ctrl.sv) from 3 (0.375 LSB, Q5.3) to 1 (0.125 LSB), Ki left at 3/256.

What it gave, 2026-12-22:

- Model bench at tt (`signoff sim signoff/pll.toml model --corner tt` from the copy, 14 minutes):
  bw_mhz 7.78 (kp_lo_eff 0.125) against 10, where the shipped gains give 19.8; lock_us 3.41, 3.47
  and 3.47 us at N = 16, 12 and 18; the supply cases as with the shipped gains (the settled +/- 10
  mV steps and the 1 MHz sine lose lock, the rest hold). Kind: model.
- Logic bench (`python3 benches/logic.py` from the copy, no corner): 19 failures of 235 checks
  (shipped gains: 0 of 245): at N = 16 the lock flag fell once within 2 us of rising and the logic
  went back to SEARCH; no lock at N = 18 within 6 us; in the held-offset case no lock before the
  offset was applied; two of the N changes lost lock after it.

Likely cause (not examined by a further run): with Kp a third and Ki unchanged, Ki / Kp goes from
1/32 to 3/32, the final gear's limit cycle grows slower and longer, and the lock detector's window
(up counted 32 +/- 12 of 64) sees long runs of one decision. Not taken: the bandwidth would be met
at tt, the logic's own cases would not.
