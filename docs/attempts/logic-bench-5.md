# logic_bench, attempt 5: the second gain point taken from FREQ's first window

Row: `logic_bench` (at most 0 failed checks). Starting point: attempt 4 (5 failed checks).

Tried: one 64-cycle gain trial (fine 16 in b_r, or 112 in b_r + 1), FREQ's first code from it and
the search's 32-cycle point at fine 64, and FREQ's first 128-cycle window as the second gain point
(69 cycles saved). Logic bench (2026-12-24): 8 failed checks of 384 (the quickest start 3.22 us, but
FREQ's first code extrapolated past the search's +/- 4-count point landed 6 to 16 LSB off at tt, and
the first window failed after all 128 cycles); `make test` failed the model's cold start at tt (4.05
us). A variant that ends a failed first window at cycle 64: 6 failed checks (cases 1, 4, 5 and 9
passed, but case 3 top_inside, case 8 ff_n16 and four runs of case 10 became late: the band step
after a pass rests on the search's 32-cycle point of the other band), and the same `make test`
failure (4.01 us). Neither kept; `rtl/pll_acq.sv` is attempt 4's. Figures and causes in
`docs/failures.md` ("the second gain point taken from FREQ's first window", "the failed gain window
ended at 64 cycles").

What is left: both costs of attempt 4 at once, a FREQ first code good to 1 count and a final gear that
settles within two lock windows at an LSB of 3.4 MHz, without changing the lock detector's windows or
the high gear's length; not found within these three attempts.
