# logic_bench, attempt 4: two gain trials of 64 cycles in the band nearer the target (shipped)

Row: `logic_bench` (at most 0 failed checks).

Tried and kept: the two gain trials at 64 cycles in whichever of b_r and b_r + 1 has its fine 64
nearer the target (fine 16 and 112 in b_r, or 0 and 64 in b_r + 1); trials always in b_r started
FREQ a band away at N = 16 (cold start 4.02 us, `docs/failures.md`). Logic bench (`python3
benches/logic.py`, 2026-12-24): 5 failed checks of 384, each a lock later than 4 us: case 4
held_offset (4.22 us), case 5 n_change to N = 18 (4.07 us), case 9 large_lsb at an LSB of 3.4 MHz
and N = 18 (4.02 and 5.30 us of three seeds), case 10 band_step 15 % long at N = 18 (4.28 us).
`make test`: 339 passed. The quickest start is 3.45 us against 2.90 before the trials.

Where the time goes (state sequence, FREQ's and the lock detector's windows, read in the five runs):
a start takes at least 3.44 us (REG_ON 0.40, SEARCH with both trials 1.44, one FREQ window 0.58,
TRACK_HI 0.51, two good lock windows 0.51); each failed FREQ window adds 0.58 us and each lock window
that is not good 0.26 us. Cases 9 and 10 ran a second FREQ window (the trials' secant 2 counts off);
cases 4, 5 and 9's slowest seed took 5 to 7 lock windows in the final gear.
