# loop_iterations, attempt 2: no characterisation, a lean preset, the step run as twins

What was changed (benches/loop.py): the model bench's characterisation left out (944k iterations
at tt in attempt 1); run ends (the model bench's DCO deck, band 0 fine 0 and band 63 fine 127, 40 ns
at 1.4 ps) plans the code by the period model; run start holds the planned code plus 16 for 100 ns
and the planned code for 20 ns at 2.5 ps; a hold run of 40 + 30 ns at 1.25 ps; the ten run folded
into the transistor step run, made two twins side by side (32 compares each, the 20 ps step after
cycle 8 in one of them); the model's parameters from these runs.

What it gave (`signoff sim signoff/pll.toml loop --corner tt`, in a clone, 2026-12-23, load 6 to 13):

| run | iterations |
|---|---|
| ends | 81,631 |
| start | 183,804 |
| hold1 | 177,029 |
| probe, pushing | 118,820 |
| settle (1391 ns at 1.25 ps) | 2,306,317 |
| lock and step twins (150 ns each) | about 857,000 |
| in all (`loop.iterations`) | 3,724,595 |

locked = 1 (run lock's window 5 of 16 up, 4.46 ps pp against 3 x 2.30), spur -68.8 dBc, power
3.15 mW; but step_err_pct 28.0 %: the twins were not yet in lock at the step (docs/failures.md).
Wall time 50 minutes. The settle run alone is 2.6 times the row's bound.
