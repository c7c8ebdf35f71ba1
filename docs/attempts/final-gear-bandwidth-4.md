# final_gear_bandwidth (R27), attempt 4: a slew gear, swept in the logic bench

What was changed (on copies, not committed): the slew gear in `rtl/pll_pi.sv` as it now ships (after
a run of one sign longer than SLEW_LEN decisions in the final gear, a decision is applied with the
final gear's Kp and Ki shifted up by SLEW_GAIN's two fields; the first decision of the other sign
goes back to the final gear's own gains), KP_LO in Q3.5 so that it can hold 5/32 LSB, and Ki_lo
1/256 LSB. Each row is one copy's reset values, run through the logic bench (`benches/logic.py`
with the tt parameter set and the cases' own laws, 384 checks, 2026-12-25; model).

The four checks of case 11 that compare the effective gains with the old reset values failed in
every row, because that case still expected Kp_lo 3/8 and Ki_lo 3/256; they are left out of the
counts below. Case 12 (the slew gear) did not exist yet.

| copy | Kp_lo (1/32 LSB) | SLEW_LEN | SLEW_GAIN (Kp, Ki) | HI_LEN | failures | the misses |
|---|---|---|---|---|---|---|
| a | 5 | 16 | x 4, x 8 | 128 | 8 | cases 4, 5 and 7 no lock before the disturbance; case 9 model assertion (phase beyond 20 ps at lock) twice and two late locks; case 10 long, N = 18 late |
| b | 5 | 8 | x 4, x 8 | 128 | 4 | case 4; case 9 two late; case 10 long, N = 18 late |
| c | 5 | 16 | x 8, x 16 | 128 | 4 | case 9 one assertion, two late; case 10 long, N = 18 late |
| d | 5 | 16 | x 8, x 16 | 96 | 3 | case 9 three assertions |
| e | 5 | 16 | x 8, x 16 | 64 | 7 | assertions in cases 1, 8, 9 and 10 |
| f | 5 | 12 | x 8, x 16 | 96 | 2 | case 9 two assertions |
| g | 5 | 12 | x 8, x 2 | 96 | 3 | late locks in cases 3, 7 and 9 |
| h | 5 | 12 | x 8, x 4 | 96 | 0 | |
| i | 5 | 12 | x 4, x 2 | 96 | 4 | cases 3, 7 (two) and 10 |
| j | 5 | 16 | x 8, x 2 | 96 | 4 | cases 3 and 7 (three) |
| k | 5 | 8 | x 8, x 2 | 96 | 1 | case 7 |
| l | 5 | 12 | x 8, x 1 | 96 | 11 | cases 1, 2, 3, 7 (seven) and 9 |
| m | 6 | 12 | x 8, x 4 | 96 | 0 | |
| n | 5 | 16 | x 8, x 4 | 96 | 1 | case 7 |
| o | 4 | 12 | x 8, x 4 | 96 | 2 | cases 7 and 9 |
| p | 5 | 10 | x 8, x 4 | 96 | 0 | |
| q | 5 | 12 | x 8, x 8 | 96 | 0 | |
| r | 5 | 12 | x 8, x 4 | 128 | 5 | cases 3, 5, 9 (two) and 10 |
| s | 5 | 20 | x 8, x 4 | 96 | 10 | cases 3 (two), 5, 7 (six) and 8 |
| t | 5 | 20 | x 8, x 8 | 96 | 3 | cases 7 (two) and 9 |
| u | 5 | 24 | x 8, x 8 | 96 | 8 | cases 7 (six), 8 and 9 |
| x | 5 | 16 | x 8, x 8 | 96 | 1 | case 9 assertion |
| z | 6 | 16 | x 8, x 8 | 96 | 1 | case 7 |
| v | 5 | 20 | x 16, x 4 | 96 | 8 | cases 1, 3 and 7 (six) |
| w | 5 | 24 | x 16, x 4 | 96 | 9 | cases 3 (two), 7 (six) and 8 |
| y | 5 | 16 | x 16, x 8 | 96 | 2 | case 1 assertion, case 9 late |
| aa | 5 | 14 | x 8, x 8 | 96 | 1 | case 5 |
| ab | 6 | 20 | x 8, x 8 | 96 | 2 | cases 7 and 10 |
| ac | 6 | 16 | x 8, x 4 | 96 | 2 | cases 3 and 7 |
| ad | 6 | 20 | x 16, x 8 | 96 | 4 | cases 3, 5 and 9 (two) |

What the rows show:

- With HI_LEN at 128, an N = 18 start whose FREQ fails its first window (cases 9 and 10) locks at
  4.02 us at the earliest, whatever the final gear does: FREQ's second window costs 144 cycles.
  At 96 that start locks at 3.90 us when its first lock window is good; at 64 the high gear leaves
  the phase too far out and the model's lock-window assertion fails.
- A slew gear whose Ki is large against its Kp (x 4 and x 8, x 8 and x 16) winds the integral past
  the target at an LSB of 3.4 MHz and swings the phase by 25 to 30 ps (case 9).
- A threshold of 16 or more leaves cold starts late (cases 3, 7 and 8): the residual runs for too
  long before the slew gear helps.

In a settled lock the decisions of the model's noisy loop run longer than the noise-free limit
cycle's. Counted over the locked cycles of case 1 (tt set, its own seeds), the shipped 3/8 LSB gear
already has 6.3 % of its cycles in a run longer than 12 and 3.5 % in one longer than 16; copy h has
11.4 % and 1.8 %. So the slew gear is never fully idle in the model's noisy lock.

Kept from this sweep: h, with p, m and q as its neighbours that also pass. Not kept as shipped:
the model at tt (attempt 5) found that h loses a supply case that the old final gear held.
