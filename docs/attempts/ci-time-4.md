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

The read runs (seeds_a, seeds_b) read 8 cycles instead of 20, at 100 steps a cycle instead of 200.
The duty of a settled ring repeats from cycle to cycle, and the edges at `out` are about 15 ps long,
so 2.4 ps steps still place each crossing well. Read at tt from the same saved state (seeds_a holds
the nominal copy and seeds 1 to 8, among them the least and the greatest):

| read | least (seed 5) | greatest (seed 8) | largest change of a copy | iterations |
|---|---|---|---|---|
| 20 cycles, 200 steps (before) | 48.7077 | 52.4916 | | 15,646 |
| 20 cycles, 100 steps | 48.7052 | 52.4875 | -0.007 | 9,666 |
| 10 cycles, 100 steps | 48.7031 | 52.4890 | -0.009 | 5,087 |

Over all 17 copies of the run before, its first 10 cycles moved a copy by at most 0.009 points and
its first 8 by at most 0.014. At ss (from the runs with 10 cycles), 8 cycles moved the least duty
by -0.007 and the greatest by +0.005 points. Fewer cycles read the window nearer its start, where
obuf's self-bias is least settled, so the least duty reads lower and the greatest higher: the change
goes the conservative way. MIN_CYCLES is now 6 (7 whole cycles were read at ss), and the drift check
(DRIFT_MAX, 0.1 points between the window's halves) is kept.

The probe's start run ends at 4 ns instead of 6, and the read that follows at 2 ps lasts 3 ns
instead of 8. Frequency and current are read over the whole cycles of that run, and a first cycle
more than 1 % off the mean fails the reading as a ring still starting. At tt the code came out 49/70
from a start of 4 ns and from one of 6 ns (49/71 before, from the second half of the edges over 14
ns). A start of 2 ns and a read to 5 ns gave 49/68, so it was not used.

The seeds' decks carry `.options rshunt=1e10` and drive a control's 0 at 1 mV. Codes one fine step
from the ones before left a seeds deck without an operating point at ss (`docs/failures.md`). At tt,
where the decks ran with and without the shunt, it moved the least and the greatest duty by -0.0006
points; at ss the 1 mV lows changed neither to four decimals.

## Tried and not kept

The settle runs at a 10 ps cap: ngspice's truncation control held the step near 5 ps anyway (1486
points and 7787 iterations against 1620 and 7338), and the read from that state moved seed 5 by
-0.013 points. With trtol 60 as well: 831 points but 6421 iterations, about 12 % saved, and the
read from that state moved seed 2 by +0.013 and seed 5 by -0.007 points, with twice the drift. The
settle runs were left as they were.

A shorter settle was not tried: at ss the worst seeds' duty still moves by about 0.1 points between
6 and 11 ns.

A first pass read 10 cycles and kept the probe's 6 ns start (iterations 44,776 to 46,748 a corner,
duty within 0.03 points of before). It was replaced by the one above.

## Results

`signoff sim signoff/pll.toml duty --corner C -j 1` (1x and doubled wire one after the other, two
ngspice runs at a time, the machine shared with other benches). Before: the unchanged bench at tt,
and at ss and ff the README's figures and the CI run's iterations (no doubled-wire figures were
recorded there).

| corner | least / greatest before (%) | after (%) | code before / after | iterations before / after | ngspice after (s) |
|---|---|---|---|---|---|
| tt | 48.7077 / 52.4916 | 48.7021 / 52.4883 | 49/71 / 49/70 | 86,222 / 41,310 | 204 (544 before) |
| tt, doubled wire | 48.6751 / 52.4857 | 48.6686 / 52.4832 | 49/75 / 49/74 | 83,740 / 39,982 | 184 (463 before) |
| ss | 47.998 / 53.107 | 47.9598 / 53.1177 | 62/59 / 62/58 | 82,712 / 39,592 | 204 |
| ss, doubled wire | | 47.9663 / 53.0935 | 62/65 / 62/64 | / 38,837 | 200 |
| ff | 49.147 / 52.256 | 49.1422 / 52.2490 | 21/31 / 21/30 | 84,901 / 41,274 | 177 |
| ff, doubled wire | | 49.1191 / 52.2499 | 21/32 / 21/32 | / 40,505 | 166 |

Every duty row passed at every corner, with 16 seeds at 15 mV. The least duty at ss moved most, by
-0.038 points (seed 7), against 2 points of margin to its row; every other figure moved by 0.011
points or less.

The iterations fell to about 48 % of before at every corner. ngspice's seconds depend on the
machine's load (the first pass above took 226 s at tt on one run and 268 s on another), so the
seconds in the table are not a clean ratio. Counted at the rates of the tt runs before (seconds an
iteration, run by run), the bench now costs 260 to 275 s a corner against 463 to 544 s, about half,
and its six runs about 27 minutes of ngspice. The settle runs (8 ns of 17 copies from the kick) are
now the largest share, about a third of the iterations and half of the seconds.
