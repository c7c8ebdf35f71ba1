# final_gear_bandwidth (R27), attempt 5: Kp_lo 5/32 LSB with the slew gear at Kp x 8, Ki x 4

What was changed (committed on the branch, then replaced by attempt 6): KP_LO in Q3.5 with the reset
value 5/32 LSB (0.248 MHz through SCALE), Ki_lo 1/256 LSB, HI_LEN 96, and the slew gear with
SLEW_LEN 12 and SLEW_GAIN 0x23 (Kp x 8, Ki x 4), copy h of attempt 4.

What it gave, 2026-12-25:

- Logic bench (`signoff sim signoff/pll.toml logic`): 0 failures of 397 checks, case 12 included
  (today's clean tree: 5 of 384). Cold starts of case 1 at 3.320 / 3.320 / 3.320 / 3.576 us (N = 12
  to 18), case 9 at 3.320, 3.896 and 3.896 us, case 10 long at N = 18 3.896 us. Model.
- Model bench at tt (`signoff sim signoff/pll.toml model -j 1 --corner tt`): bw_mhz 9.74 (Kp_eff
  0.152 LSB) against 19.41 in the clean-clone CI run of 2026-12-25; lock_time 3.574 us at N = 16,
  3.318 at 3.0 and at 4.5 GHz, 3.318 with doubled wire (CI: 3.702, 3.446, 3.958, 3.702); random
  jitter 0.739 ps (CI 0.910). Model (the bandwidth and jitter an estimate through it).
- The model's supply cases at tt: the +/- 10 mV steps and the 1 MHz sine lost lock, as with the
  shipped gains; the ramp, 10 kHz, 10 MHz (51.8 ps peak to peak) and 100 MHz held; the 100 kHz sine
  lost lock 3.79 us after it started, where the shipped gains hold it.

Why the 100 kHz case was lost (model/rnm.py on the supply case's own parameter and case files of that
run, with the logic of copies h, q and the clean tree): Ki_lo fell from 3/256 to 1/256 LSB with
Kp_lo, and the slew gear, engaged only on runs past 12 decisions, at 4 x 1/256 did not follow the
tone's slope; the clean tree's logic and copy q (Ki x 8) held it with no restart, h restarted twice.

Not kept: a supply case lost that the shipped final gear held. Attempt 6 raises the slew gear's Ki.
