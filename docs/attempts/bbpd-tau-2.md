# bbpd_tau, attempt 2: regeneration tails and buffers before the SR latch

## Change

Attempt 1's regeneration tails, and an inverter pair between each latch output and the SR latch
(spb = sp, rpb = rp, 1-fin devices). A NAND input's load on its driver depends on the other input's
state, so the SR latch loaded sp and rp according to the last decision. An inverter's input load does
not. On a prototype deck at ss the rising and falling staircases then flipped at the same point
(-2.9695 ps both ways, to the 0.125 ps step).

## After

Detector bench, runs `build/bbpd_tt`, `build/bbpd_ss`, `build/bbpd_ff` (the bench with its cost cut,
see below); schematic. All figures in ps unless stated.

| figure | tt | ss | ff |
|---|---|---|---|
| tau_ps (row max 40) | 1.37 | 2.34 | 1.09 |
| settle time, slowest case (resolve_max_ps) | 42.5 | 58.2 | 37.9 |
| settle time, 10 / 1 / 0.3 / 0.1 ps late | 36.5 / 40.1 / 42.5 / kept | 45.2 / 51.0 / 57.3 / 58.2 | 30.5 / 32.8 / 34.6 / 37.9 |
| cases that kept their level, of 10 | 4 | 2 | 2 |
| nearest fitted case to the fitted balance | 0.115 | 0.030 | 0.010 |
| fitted balance / fine flip, retime-driven | -2.240 / -2.369 | -2.860 / -2.963 | -2.253 / -2.331 |
| fb 5 ps late / early: q (rows min 1, max 0) | 1 / 0 | 1 / 0 | 1 / 0 |
| decision time, R1 cases (row max 150) | 37.7 | 47.8 | 31.2 |
| offset, 8 seeds, worst / rms (row max 1.0) | 0.248 / 0.175 | 0.252 / 0.193 | 0.252 / 0.159 |
| zero-phase point, source-driven | -1.54 | -1.95 | -1.44 |
| power at 250 MHz (mW) | 0.00086 | 0.00075 | 0.00120 |
| iterations (row max 80,000) | 74,792 | 76,775 | 74,804 |

The decision time (ck's rise to q and qb within 10 % of their rails) rises from 35.4 to 47.8 ps at
ss with the two inverters, against the 150 ps row. The fine flip moves 1.1 to 2.5 ps earlier (ff the
most), because the tails end the pair's integration sooner. The model and loop benches read both
from the transistors, so the model carries them.

The resolve deck runs at a 2 ps step against the fine run's 1 ps, and its own balance lies 0.05 to
0.13 ps later than the fine flip. Cases placed 0.1 ps or less from the fine flip can then all fall
on one side, where they keep the last level and give no time. They stay within the side check's
0.125 ps, and the fit uses the timed cases. The nearest fitted case is listed as
`resolve_nearest_ps`.

## Bench cost

With the resolve deck the bench counted 91,000 to 93,200 iterations against the 80,000 row. The
coarse and fine runs now use 0.75 ns cycles with ck high for 0.25 ns and low for 0.5 ns, as long as
the 1 GHz cycles' precharge. At ss this read the same figures to 0.014 ps (systematic -2.9629
against -2.9639 ps, offset worst 0.2519 against 0.2529 ps, rms 0.1927 against 0.1933 ps). The
resolve cases were cut from seven distances to five (10, 1, 0.3, 0.1 and 0.01 ps).

## The loop and the model with this detector

Loop bench (`signoff sim signoff/pll.toml loop --corner C --out build/loop_C`, 2026-12-25; schematic,
R10's split, the logic co-simulated), against the clean-clone CI run of 2026-12-25:

| figure | tt | ss | CI tt / ss |
|---|---|---|---|
| locked | 1 | 1 | 1 / 1 |
| lock window, cycles 17 to 32 | 6 of 16 up, 2.48 ps pp against 3 x 2.40 | 6 of 16 up, 3.41 against 3 x 2.42 | 5 of 16, 3.80 / 6 of 16, 3.47 |
| undecided compares (0.3 to 0.7 vdd at the sample), settle / lock | 0 / 0 | 0 / 0 | not read at this band |
| reference spur (dBc) | -64.9 | -63.2 | -62.0 / -68.3 |
| power (mW) | 3.15 | 2.00 | 3.15 / 2.00 |
| step_err_pct (row max 20, missed before) | 80.8 | 132.4 | 48.7 / 84.9 |
| detector balance / decision in run lock (ps) | -2.32 / 40.9 | -3.74 / 60.7 | |
| iterations | 2,570,150 | 2,558,338 | 2,568,162 / 2,554,235 |

At ff (`build/loop_ff`): locked 1, 6 of 16 up, 1.70 ps pp against 3 x 2.37, no undecided compare,
spur -69.4 dBc (CI -61.7), power 5.33 mW (5.33), step_err_pct 72.4 % (CI 19.4 %, which met the
row there), detector balance -2.72 ps and decision 35.5 ps in run lock, 2,553,815 iterations.

Model bench at tt (`build/model_tt`; model, the blocks measured at the corner): lock_us 3.702,
lock_us_3g0 3.446, lock_us_4g5 3.702 us (CI 3.702 / 3.446 / 3.958), rj_ps 0.893 (0.910), bw_mhz 19.65
(19.41), iterations 348,786 (349k), the detector read at -2.55 ps and 37.5 ps. The supply cases that
lost lock before (the 10 mV steps and the 1 MHz sine) still lose it.

The model's step error grew at every corner, and at ff it now misses the row it met before. The row
was already open at tt and ss, and the model is not mended here.

Kept.
