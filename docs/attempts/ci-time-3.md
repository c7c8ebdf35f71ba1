# ci_time, attempt 3: the supply bench's cost

Row: `ci_time` in `signoff/pending` (CI at most 40 minutes on this 8-core machine). In the last
clean-clone CI run the supply bench took about 14 minutes a corner, 124 minutes of ngspice over its
six runs (tt, ss and ff, each also at doubled wire). The aim was half of that, with every printed
figure within a small fraction of its margin. What was kept is in `benches/supply.py`; its
docstring and the comments above its constants give the reasons.

## Where the time went

The unchanged bench at tt (`signoff sim`, runs of 2026-12-25, ngspice seconds and transient
iterations a run):

| run | tt | tt, doubled wire |
|---|---|---|
| probe | 164 s / 26,469 | 153 s / 25,601 |
| settle | 42 s / 35,462 | 40 s / 35,255 |
| ramp (4 systems, 0 to 15 ns, 4.7 ps) | 101 s / 13,220 | 94 s / 13,285 |
| ripple (4 systems, 15 to 60.2 ns, 1.22 ps) | 400 s / 112,756 | 412 s / 112,478 |
| isf | 194 s / 93,099 | 196 s / 92,757 |
| statics | 17 s / 13,253 | 18 s / 13,312 |
| whole bench | 918 s / 294,259 | 913 s / 292,688 |

The doubled-wire run repeated every run of the bench, although its one row (`supply_jitter_2x_wire`)
reads sj_pp_ps alone. The ripple run was 44 % of the bench, and its window (four ripple periods
from 20 ns, after a 5 ns resettle from the ramp) was 40 of its 45 ns.

Note that ngspice's seconds move with the machine's load as much as with the deck: the same probe,
settle, isf and statics decks (same iterations to the count) ran 1.2 to 1.8 times faster in the
new runs than in the baseline's. The comparisons therefore give iterations and, where they help,
the baseline's iterations priced at the rates of the new runs.

## What was changed

1. The window is two ripple periods (N_PER 2) in place of four. Read again from the baseline's own
   ripple runs, each 20 ns window moved sj_pp_ps and sj_pp_20mv_ps by under 1 % (table below).
2. The envelope rises over 10 ns (T_ON) and the window starts at 10 ns (T_MEAS), where it was 20 and
   20. The ramp at the settle step runs to 5 ns (T_FINE), so the 5 ns between the change of step
   and the window is kept. The ripple run is then 25.2 ns long at the jitter step, where it was
   45.2, and the ramp 5 ns, where it was 15.
3. At a wire load other than the corner table's (the doubled-wire run) the ramp and ripple runs hold
   the twin and r10 alone, and isf and statics are not run. That run prints sj_pp_ps, sj_floor_ps
   and the ripple run's other readings; the 20 mV and control-rail figures and the prediction are
   left out, since no row reads them there.
4. The probe is two decks side by side: probe_slow holds bands 32 and 44 (14 ns at 3 ps, 50 steps
   a cycle at 6.7 GHz; band 44 runs at 6.03 GHz at ff) and probe holds bands 54 and 63 and the two
   push copies (9 ns at 2 ps). Band 32 needs 12 ns for its 16 edges at ss (1.34 GHz), and band 63
   needs 2 ps at ff (12.3 GHz); in one deck every copy paid for both.

Nothing else changed: the decks' circuits, the jitter step (200 steps a cycle), the twin, the
isf run and the statics run are as they were.

Tests in `tests/test_supply_bench.py` cover the window's two periods (a known TIE read with its
sign), the 10 ns envelope's known values, and the probe's two decks (which copy goes where, each
deck's step and length, and a push band among the slow bands refused).

## Window re-read on the baseline's ripple runs

The same ripple runs read over 20 ns windows (figures in ps):

| window | sj_pp | sj_pp_20mv | sj_ctrl_sim | sj_floor |
|---|---|---|---|---|
| tt, 20 to 60 ns (the bench before) | 0.7849 | 1.5578 | 0.0127 | 0.2513 |
| tt, 20 to 40 ns | 0.7817 | 1.5626 | 0.0127 | 0.1082 |
| tt, 30 to 50 ns | 0.7804 | 1.5597 | 0.0128 | 0.0544 |
| tt, 40 to 60 ns | 0.7854 | 1.5714 | 0.0129 | 0.0351 |
| tt doubled wire, 20 to 60 ns | 0.8011 | 1.5880 | 0.0127 | 0.2549 |
| tt doubled wire, 20 to 40 ns | 0.7969 | 1.5816 | 0.0128 | 0.1103 |

sj_floor_ps falls with the shorter window, since the twin's own bend (the DCO's slow settling) has
less time to grow; the figures read against the twin do not depend on it.

## What it printed

`signoff sim signoff/pll.toml supply --corner C -j 1` (2026-12-25): "before" is the unchanged bench
(tt: its run of the same day; ss and ff: the runs of 2026-12-24 recorded with the bench's last change,
which recorded only the rows' figures), "1 to 3" the bench with changes 1 to 3, "kept" the bench with all
four. Figures in ps except pred_err_pct (%).

| tt | before | 1 to 3 | kept |
|---|---|---|---|
| sj_pp_ps | 0.7849 | 0.7911 | 0.7924 |
| sj_pp_20mv_ps | 1.5578 | 1.5761 | 1.5787 |
| sj_pred_ps | 0.8137 | 0.8127 | 0.8148 |
| pred_err_pct | 3.67 | 2.73 | 2.83 |
| sj_ctrl_sim_ps | 0.01272 | 0.01258 | 0.01255 |
| sj_floor_ps | 0.2513 | 0.1489 | 0.1411 |
| code (band/fine) | 49/72 | 49/72 | 49/72 |
| doubled wire: sj_pp_ps | 0.8011 | 0.8097 | 0.8102 |
| doubled wire: sj_floor_ps | 0.2549 | 0.1539 | 0.1023 |
| doubled wire: code | 49/77 | 49/77 | 49/76 |

| ss | before | 1 to 3 | kept |
|---|---|---|---|
| sj_pp_ps | 0.951 | 0.9325 | 0.9325 |
| sj_pp_20mv_ps | 1.897 | 1.8780 | 1.8860 |
| sj_pred_ps | not kept | 0.9072 | 0.9076 |
| pred_err_pct | 4.46 | 2.71 | 2.66 |
| sj_ctrl_sim_ps | not kept | 0.0678 | 0.0689 |
| sj_floor_ps | not kept | 0.1354 | 0.1647 |
| code | not kept | 62/76 | 62/76 |
| doubled wire: sj_pp_ps | 0.966 | 0.9704 | 0.9686 |
| doubled wire: sj_floor_ps | not kept | 0.1613 | 0.1893 |

| ff | before | 1 to 3 | kept |
|---|---|---|---|
| sj_pp_ps | 1.047 | 1.0452 | 1.0397 |
| sj_pp_20mv_ps | 2.091 | 2.0924 | 2.0830 |
| sj_pred_ps | not kept | 1.0049 | 1.0154 |
| pred_err_pct | 4.25 | 3.86 | 2.33 |
| sj_ctrl_sim_ps | not kept | 0.00098 | 0.00100 |
| sj_floor_ps | not kept | 0.0145 | 0.0193 |
| code | not kept | 21/66 | 21/68 |
| doubled wire: sj_pp_ps | not kept | 1.0537 | 1.0542 |
| doubled wire: sj_floor_ps | not kept | 0.0388 | 0.0278 |

Every row passed where it passed before. The largest move of a jitter figure is at ss, -0.019 ps
(-1.9 %) against a margin of about 5 ps. pred_err_pct moved most, by up to 1.9 points at ff against
a margin of about 21 points. The prediction itself moved by under 1.1 % between the runs that
print it (0.8137 to 0.8148 ps at tt), but pred_err_pct is the difference of two figures within 5 %
of each other, so a 1 % move of the simulated figure moves it by about a point. The probe's split moved the code by one fine LSB at tt
doubled wire and by two at ff and ff doubled wire (its fast copies read up to 0.03 % faster), which
moved sj_pp_ps by under 0.6 %. sj_floor_ps, the twin's own TIE, is smaller over the shorter window.

## What it cost

ngspice seconds / transient iterations a run, the kept bench (its runs one bench at a time beside the
other benches' work):

| run | tt | ss | ff | tt, doubled wire | ss, doubled wire | ff, doubled wire |
|---|---|---|---|---|---|---|
| probe_slow | 21 / 16,623 | 22 / 15,468 | 21 / 17,858 | 21 / 16,543 | 18 / 15,511 | 20 / 17,764 |
| probe | 48 / 16,791 | 47 / 15,560 | 42 / 17,106 | 47 / 16,234 | 47 / 15,380 | 45 / 16,533 |
| settle | 22 / 35,329 | 23 / 33,570 | 26 / 37,782 | 24 / 35,206 | 23 / 33,688 | 26 / 37,493 |
| ramp | 15 / 4,420 | 21 / 4,252 | 14 / 4,781 | 7 / 4,400 | 6 / 4,251 | 8 / 4,704 |
| ripple | 216 / 62,965 | 249 / 62,370 | 220 / 61,481 | 83 / 62,593 | 84 / 62,129 | 112 / 60,984 |
| isf | 112 / 93,082 | 153 / 92,452 | 109 / 91,233 | - | - | - |
| statics | 13 / 13,262 | 16 / 12,869 | 15 / 14,406 | - | - | - |
| whole bench | 447 / 242,472 | 531 / 236,541 | 447 / 244,647 | 182 / 134,976 | 178 / 130,959 | 211 / 137,478 |

With changes 1 to 3 alone the six runs took 481, 518, 595, 292, 241 and 261 s (235,669, 230,064,
235,570, 127,850, 124,276 and 129,392 iterations), the single probe deck 110 to 179 s of it.

Before, at tt: 918 s / 294,259 and 913 s / 292,688 at doubled wire (the table at the top), 1831 s
for the pair against 629 s now. Part of that is the machine's load. Priced at the rates of the new
tt runs (the unchanged decks at the seconds they took there, the ramp and ripple runs at the new
runs' seconds an iteration), the old pair comes to 698 and 694 s, so the cut is to 45 % of the old
bench at the same rates. The six runs now take 1996 s (33 minutes) of ngspice at this load, and
supply_iterations reads 236,541 to 244,647 against 400,000. The row counts more iterations than
with changes 1 to 3 alone, because iterations are counted a deck and the probe's two decks have more
time points between them than the one deck had, each point solving fewer copies; their seconds are
fewer.

## Looked at, not run

- The review's lever, the four systems in one 40 ns window at 200 steps a cycle: with the window
  at 10 to 30 ns this is one run of 30.2 ns at the jitter step, about 259 s at tt at the ripple run's
  rate, against 231 s for the ramp (5 ns at the settle step) and the ripple run. The split stays.
- Fewer vreg pulses in the isf run (it is now the second run at tt and ff): 16 pulses at
  golden-ratio phases leave a phase gap of 32 to 36 degrees, against the 36 degrees that the fifth
  harmonic needs, and 21 pulses would save about 11 % of the run.
- A shorter probe in one deck: band 32 at ss (1.34 GHz) needs 12 ns for its 16 edges.

## Where the time goes now

At tt the ripple run is 48 % of the bench, isf 25 %, the probe decks 15 %. The doubled-wire run is
now mostly the probe (37 %) and the ripple run's two systems (46 %).
