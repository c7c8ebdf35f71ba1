# The crossings run of 2026-12-23 (specification section 11)

What was run: the five commands of `make crossings` (the refrx, bbpd, divider, obuf, sfreg, duty and
range benches, with their doubled-wire rows, through `signoff sim signoff/pll.toml ... --corner C
--at ...`), side by side with `-j 2` each, from 14:21 on commit 55c0842 plus the working changes of
that hour (none in these benches' decks), on this machine (8 cores), beside the last ten minutes of a
CI run; 44 to 46 minutes each. Run folders `build/crossings/NAME/spec` (not committed). A first try
started at 11:50 niced beside a whole CI ran its sfreg bench past its wall-clock time-out and stopped
make at the first condition; it is not counted, and the make target now goes on past a failed
condition. Schematic throughout.

| condition | ss, 0.665 V, 125 C | ff, 0.665 V, 125 C | ff, 0.735 V, -40 C | ss, kr = kc = 0.8 | ff, kr = kc = 1.2 |
|---|---|---|---|---|---|
| range_low / range_high (GHz) | 0.971 / 6.517 | 2.377 / 11.672 | 2.424 / 12.358 | 0.979 / 5.785 | 1.974 / 11.568 |
| band_overlap (%) | 23.65 | 20.66 | 20.28 | 21.95 | 22.83 |
| band at 4 GHz; fine LSB there (MHz); vreg (V) | 56; 2.363; 0.4466 | 31; 0.861; 0.4494 | 31; 0.872; 0.4619 | 58; 2.244; 0.4144 | 38; 1.155; 0.4903 |
| doubled wire: low / high (GHz), overlap (%) | 0.971 / 6.462, 19.28 | 2.377 / 11.606, 16.08 | 2.423 / 12.286, 15.77 | 0.979 / 5.745, 17.49 | 1.974 / 11.486, 17.78 |
| duty least / greatest over 16 seeds (%) | 48.35 / 52.31 | 48.88 / 52.47 | 48.86 / 52.62 | 48.13 / 53.14 | 49.07 / 52.21 |
| duty, doubled wire (%) | 48.31 / 52.31 | 48.85 / 52.47 | 48.86 / 52.61 | 48.15 / 53.12 | 49.04 / 52.21 |
| bbpd: sense late / early; decision (ps); offset, worst of 8 seeds (ps) | no value: the bench stopped (below); with the fix, 1 / 0; 47.37; 0.750 | 1 / 0; 26.04; 0.498 | 1 / 0; 19.92; 0.380 | 1 / 0; 30.14; 0.498 | 1 / 0; 26.86; 0.368 |
| divider: counts at N = 12, 16, 18 | 12, 16, 18 | 12, 16, 18 | no value: count_n16 stopped (below); with the fix, 12, 16, 18 | 12, 16, 18 | 12, 16, 18 |
| obuf duty over its seeds (%) | 47.86 / 50.46 | 48.88 / 50.55 | 49.17 / 50.55 | 48.16 / 50.70 | 48.98 / 50.51 |
| refrx power (mW) | 0.028 | 0.062 | 0.049 | 0.011 | 0.090 |
| sfreg ripple at 100 MHz (dB); start (us) | -54.47; 0.080 | -44.90; 0.034 | -43.82; 0.027 | -52.52; 0.043 | -47.85; 0.052 |

Every row that gave a value met its limit. Two benches stopped without one; both were bench faults,
mended, and the mended benches were run again at that crossing:

- bbpd at ss, 0.665 V, 125 C: `staircase from -4.25403 to 0.744365 ps does not flip`. The offset
  deck's fine staircase was +/- 2.5 ps about the main run's flip point (-1.75 ps, the real retime
  driver); the deck's own sources flip the nominal copy 2.4 ps later (+0.56 ps), and two seeds
  flipped beyond the window. The staircase is now +/- 5 ps. Run again (`signoff sim ... bbpd --corner
  ss --at temp=125`): sense 1 / 0, decision 47.37 ps, offset 0.750 ps worst of 8 (rms 0.303), all
  met; at tt the same bench gives offset 0.379 ps, as in CI (0.3787).
- divider at ff, 0.735 V, -40 C: count_n16 stopped at 66.5 ps with "Timestep too small" at loc, on
  the source's first edge through the kit inverter (at the 4 ps step; 2 ps ran through by hand, and
  `method=gear` or `abstol=1e-11` did not). The count runs now step at most 2 ps. Run again
  (`signoff sim ... divider --corner ff --at temp=-40`): counts 12, 16 and 18, all six rows met; at
  tt the same bench counts 12, 16 and 18 as in CI (2.5 minutes each, alone with one other run).

The doubled-wire supply and model rows are not part of the crossings benches; the loop is not run at
the crossings (the specification asks each block's shortest bench).

Least margins seen at a crossing: duty_high 53.14 % (ss, passives 0.8; 0.86 points to 54), bbpd_offset
0.750 ps (ss, 125 C; 0.25 ps to 1), obuf_duty_mismatch_low 47.86 % (ss, 125 C; 1.86 points), and
band_overlap with doubled wire 15.77 % (ff, -40 C; 5.8 points). The range rows' margins are larger at
every crossing than at the ff and ss corners themselves (range_low 2.904 GHz at ff, 0.735 V, 125 C;
range_high 4.614 GHz at ss, 0.665 V, -40 C).

The two mended benches at the specification's ss and ff corners afterwards (`signoff sim
signoff/pll.toml bbpd divider --corner ss` and `ff`, side by side, 15:30 to 15:37): bbpd sense 1 / 0,
decision 35.15 / 23.70 ps, offset 0.503 / 0.505 ps; divider counts 12, 16, 18 at both; the same
figures as in the clean-clone CI run of 2026-12-23 (second). bbpd took 6.5 minutes a corner, the
divider 2.5.
