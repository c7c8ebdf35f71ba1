# ci_time, attempt 4: the duty bench's probe and read runs cut

Row: `ci_time` in `signoff/pending`. The duty bench spent about 113 minutes of ngspice over its six
runs in the clean-clone CI of 2026-12-24 (second), the third largest share. At tt the unchanged bench
spent 544 s of ngspice at 1x wire and 463 s at doubled wire (86,222 and 83,740 iterations).

## What the bench spent its time on

At tt, 1x wire, before the change:

| runs | what they do | points | iterations | ngspice (s) |
|---|---|---|---|---|
| probe_a_start, probe_b_start | 4 bands from the kick, 6 ns at 5 ps | 1220 each | 10,809 | 35 |
| probe_a, probe_b | the same from that state, 8 ns at 2 ps | 4008 each | 29,607 | 110 |
| settle_a, settle_b | 17 copies from the kick, 8 ns at 5 ps | 1620 each | 14,638 | 141 |
| seeds_a, seeds_b | 20 cycles at 200 steps a cycle | 4904 each | 31,168 | 258 |

## Kept

The read runs (seeds_a, seeds_b) read 10 cycles instead of 20 at 100 steps a cycle instead of
200. The duty of a settled ring repeats from cycle to cycle, and the edges at `out` are about 15 ps
long, so 2.4 ps steps still place each crossing well. Read from the same saved state at tt
(seeds_a: the nominal copy and seeds 1 to 8, which hold the least and the greatest seed):

| read | least (seed 5) | greatest (seed 8) | largest change of a copy | iterations |
|---|---|---|---|---|
| 20 cycles, 200 steps (before) | 48.7077 | 52.4916 | | 15,646 |
| 20 cycles, 100 steps | 48.7052 | 52.4875 | -0.007 | 9,666 |
| 10 cycles, 200 steps (the first 10 of the run before) | 48.7051 | 52.4931 | -0.009 | |
| 10 cycles, 100 steps | 48.7031 | 52.4890 | -0.009 | 5,087 |
| 8 cycles, 200 steps (as above) | 48.7037 | 52.4940 | -0.014 | |

Fewer cycles read the window nearer its start, where obuf's self-bias is least settled, so the least
duty reads lower and the greatest higher: the change goes the conservative way. MIN_CYCLES is now 8
and the drift check (DRIFT_MAX, 0.1 points between the window's halves) is kept.

The probe reads its frequencies and currents over a 3 ns run at 2 ps (6 to 9 ns) instead of 8 ns
(6 to 14 ns); the start run to 6 ns is as before. Frequency and current are read over the whole
cycles of that run, and a first cycle more than 1 % off the mean fails the reading as a ring still
starting. Read from the runs before the change cut at 9 ns, the code came out 49/70 at tt (49/71
before) and 49/75 at doubled wire (as before). A start run of only 2 ns and a read to 5 ns moved the
code by 3 fine steps at tt (49/68), so the 6 ns start was kept.

The seeds' decks carry `.options rshunt=1e10`. The probe's new code at ss (62/58 against 62/59)
left settle_b without an operating point (`docs/failures.md`). At tt, where both ran, the shunt moved
the least and greatest duty by -0.0006 points.

## Tried and not kept

The settle runs at a 10 ps cap: ngspice's truncation control held the step near 5 ps anyway (1486
points and 7787 iterations against 1620 and 7338), and the read from that state moved seed 5 by
-0.013 points. With trtol 60 as well: 831 points but 6421 iterations, about 12 % saved, and the
read from that state moved seed 2 by +0.013 and seed 5 by -0.007 points, with twice the drift, so
the settle runs were left as they were.

A shorter settle was not tried: at ss the worst seeds' duty still moves by about 0.1 points between
6 and 11 ns.

## Results

`signoff sim signoff/pll.toml duty --corner C -j 1` (1x and doubled wire one after the other, two
ngspice runs at a time, the machine shared with other benches). Before: the unchanged bench at tt,
and at ss and ff the README's figures and the CI run's iterations (no doubled-wire figures were
recorded there).

| corner | least / greatest before (%) | after (%) | code before / after | iterations before / after | ngspice before / after (s) |
|---|---|---|---|---|---|
| tt | 48.7077 / 52.4916 | 48.7045 / 52.4888 | 49/71 / 49/70 | 86,222 / 46,748 | 544 / 268 |
| tt, doubled wire | 48.6751 / 52.4857 | 48.6682 / 52.4827 | 49/75 / 49/75 | 83,740 / 45,271 | 463 / 236 |
| ss | 47.998 / 53.107 | 47.9723 / 53.1168 | 62/59 / 62/58 | 82,712 / 44,776 | / 287 |
| ss, doubled wire | | 47.9678 / 53.0938 | 62/65 / 62/65 | / 43,907 | / 238 |
| ff | 49.147 / 52.256 | 49.1419 / 52.2502 | 21/31 / 21/31 | 84,901 / 46,722 | / 244 |
| ff, doubled wire | | 49.1207 / 52.2504 | 21/32 / 21/32 | / 45,861 | / 208 |

Every duty row passed at every corner, with 16 seeds at 15 mV. The iterations fell to about 54 % of
before at every corner. ngspice's seconds depend on the machine's load: at tt the same runs took
226 s on one pass and 268 s on another. Counted at the before run's own seconds an iteration, the
probe now costs about 81 s, the settle 141 s and the read 85 s, about 56 % of 544 s. The settle
runs are now the largest share.
