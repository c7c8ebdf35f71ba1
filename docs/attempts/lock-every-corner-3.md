# lock_every_corner, attempt 3: the preset read between two measured codes

What was changed (loop bench, `benches/loop.py`): each hold run holds its code c for 80 ns and then
c + 1 for 60 ns, and reads both in two 20 ns windows; the local LSB is their difference (not the
model's law's); up to three hold runs move c onto the code N x fref needs (`next_hold`: taken when it
lies within -0.25..+1.25 codes of c); the integral's fraction comes from those two codes; the
model's law is moved onto that frequency and LSB (`local_law`) for the split's behavioural DCO and
the model's step run.

What it gave (loop bench runs of 2026-12-22, `signoff sim signoff/pll.toml loop --corner C --out
...`, the three corners at once, 75 to 90 minutes each; schematic, logic co-simulated):

| corner | hold runs | measured LSB (model's law) | preset | settle | ten | step, cycles 1 to 16 | locked |
|---|---|---|---|---|---|---|---|
| tt | 1 | 1.634 MHz (1.565) | {79, 248} | locked, 3.78 ps pp against 3 x 2.45 | 16 counts, correction -9.9 ps | 8 of 16 up, 5.50 ps pp against 3 x 2.45 | 1 |
| ss | 2 (fine 114, then 94) | 3.337 MHz (2.190) | {94, 220} | locked | passed | 8 of 16 up, 12.16 ps pp against 3 x 5.01 | 1 |
| ff | 2 (fine 32, then 28) | 0.717 MHz (0.783) | {28, 90} | 3.235 ps pp against 3 x 1.076: not locked by 0.2 % (flag 1, 35 of 64 up) | passed | 8 of 16 up, both decisions, 10.68 ps pp against 3 x 1.08: not locked | 0 |

At ff run step's compares 1 to 3 read -9.0, -4.0 and -1.6 ps; from compare 4 to the step the error
stayed within -1.4..+1.7 ps (3.1 ps pp). The same start transient is there at tt (-3.9 ps) and ss
(-5.9 ps), under their wider bounds. Spur -60.6 dBc (tt), -53.2 dBc (ss); step_err_pct 12.6 % (tt),
4.8 % (ss), 11.4 % (ff).

Mended after these runs and not yet run whole at ff by the bench: run step's lock window is the 16
cycles just before the step, after 4 cycles that hold the alignment's transient (`STEP_SKIP`);
the split's behavioural regulator and DCO carry the creep and the pushing (R14): the ff settle deck
of this run, re-run by hand with them, read 2.67 ps pp against 3 x 1.076. Lock at ff stays pending
until a whole run of the committed bench shows it.

Outcome (the second clean-clone CI run of 2026-12-22, `docs/runs/ci-2026-12-22-b.md`, the committed
bench with both mends): locked at tt, ss and ff. ff: settle 2.67 ps pp against 3 x 1.08; run step's
cycles 5 to 20 8 of 16 up, 3.06 ps pp against 3 x 1.08, no slip; spur -69.2 dBc. The row is met and
out of `signoff/pending`; its margins at ff (5 % on pp) and ss (up 5 of 16, the window's edge) are thin.
