# logic_bench, attempt 3: two gain trials of 32 cycles

Row: `logic_bench` (locked: `logic.failures` at most 0). Before R24's measure the logic bench failed
no check; the measure of the DCO's gain and band step by two trials after the band search (in
`rtl/pll_acq.sv`) adds their cycles to every start.

Tried: the two trials at 32 cycles each (74 cycles with their settling, against 138 at 64 cycles).
Logic bench (`python3 benches/logic.py`, 2026-12-24, model with the tt set and the cases' own laws):
13 failed checks of 384, each a lock later than 4 us (cold start at N = 12 in 4.34 us, case 8 at
N = 16 in 5.13 us). A 32-cycle point reads e to +/- 4 counts, about +/- 10 LSB of FREQ's first code
at tt, so FREQ needed one or two more windows of up to 133 cycles, more than the 64 cycles saved.
Not kept: the trials are 64 cycles (attempt 4).
