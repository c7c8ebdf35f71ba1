# bbpd_tau, attempt 1: regeneration tails

The detector before this attempt is the StrongARM of the previous datasheet: input buffers, a tail on
ck, the pair, the cross-coupled latch, precharge, and a NAND SR latch on the latch outputs sp and rp.

## Before

The detector bench's resolve case (`signoff sim signoff/pll.toml bbpd --corner C`, runs
`build/bbpd_C_before`, schematic) failed at every corner. The balance followed the last decision:
a case placed early of the fine flip, after a late decision, read late again, and every case after
it kept its level.

| figure | tt | ss | ff |
|---|---|---|---|
| fine flip, retime-driven (ps) | -1.153 | -1.828 | +0.185 |
| case decided against its side (ps from the flip) | -0.3 | -0.3 | -1.0, -0.3 |
| settle time, 10 / 3 / 1 / 0.3 ps late (ps) | 26.8 / 27.8 / 36.8 / 77.9 | 32.3 / 36.1 / 54.0 / 105.6 | 22.9 / 23.0 / 24.4 / kept |
| cases that kept their level, of 14 | 7 | 7 | 9 |
| tau_ps | no valid fit | no valid fit | no valid fit |
| iterations | 92,570 | 93,520 | 92,335 |

The internal nodes at ss (a run of the same deck with sp, rp, ps, pr, di and dbi saved) showed the
hang that design review R28 saw in the loop. With fb 1 ps late, ps fell, sp fell to 0.26 V, and then
di fell as fb's own edge came through the buffers, which cut off sp's discharge path. sp stayed at
0.28 V for the rest of the half period and rp at 0.65 V. A level near the NAND's threshold leaves q
part-way.

## Change

Two nmos of 2 fins from ps and pr to ground, gated by ckd, which is ck through two 1-fin inverters
(about 15 ps at ss). Once the pair has steered, the latch regenerates on its own tail whatever the
input does.

## After (prototype decks at ss, `build/runs/proto`, not the bench)

sp and rp now reach the rails in every cycle. In a resolve series about the new flip, the settle
times at 10, 3, 1 and 0.3 ps read 34.0 to 41.7 ps. But the flip moved with the last decision: a
rising staircase (each step after an early decision) flipped at -2.715 ps, a falling one at
-3.092 ps, 0.38 ps apart. The cases from -0.3 ps on all read late and kept their level, so the
resolve case would still fail its side check.

Not kept alone. The hysteresis is taken up in attempt 2.
