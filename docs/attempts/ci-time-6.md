# ci_time, attempt 6: the divider, regulator and detector benches' runs cut

Row: `ci_time` in `signoff/pending` (CI at most 40 minutes on this 8-core machine). In the last
clean-clone CI run the divider bench took 7.2 to 7.4 minutes a corner, sfreg 4.2 to 4.4 and bbpd 2.3
to 2.8, about 43 CPU-minutes over their nine runs. Result: **taken into the benches**. The divider
bench's ngspice time falls to 35 to 45 % of what it was, sfreg's to 45 to 65 % and bbpd's by about
a tenth. Over the nine runs, the sum read here falls from 3107 s to 1645 s (53 %), a little short of
the aim of half. Every row these benches feed reads the same figure as before at tt, ss and ff, or one
moved by a small fraction of its margin (ripple by at most 0.02 dB against at least 5 dB, the
regulator's start by 0.3 ns against 0.3 us). No circuit, row or limit was changed.

Before the change, tt is the run of the unchanged benches from main's tree (`signoff sim`, the same
day), and ss and ff are `signoff sim signoff/pll.toml BENCH --corner C` in this tree before any
edit. The sfreg bench at ss stopped in its small-signal run on the bench's 600 s time-out, because
that run waited for a free slot while other runs held the machine. Its small-signal deck was then
run by hand from the same folder, and its two figures that need the start run (`vreg_creep_mv`,
`op_vs_dc_mv`) were read from the transient's waveforms with the bench's own functions.

Seconds are ngspice's `Total analysis time`, read while the 8 cores carried 10 to 14 other jobs. The
same deck took 73 s in one run and 105 s in another, so a second is only good to about a third.
Iterations and time points are exact.

## Divider bench

What costs is the count deck. It held five divider chains (about 260 BSIM-CMG devices each) and
divn on its staircase, for 24 ns at 2 ps, at about 10 ms an iteration. The N = 18 chain set that
length, but fb's third counted edge comes at 18.5 ns, and the staircase's 16 GHz edges added time
points to every chain.

Changes (`benches/divider.py`):

- Counts are read over 2 fb periods after the settling period, not 3. After the first period that
  follows the reset (N + 1 loc edges), the counter repeats the same state sequence every period, so
  the third period only repeats the second. Two periods still show a count that alternates.
- Each chain's clock lasts exactly as long as its counted periods need and one loc cycle more
  (`base_cycles`). fb's k-th rising edge after the reset comes about 40 ps before the end of loc
  cycle 2 + k x N. The bench now raises if the counted periods don't end inside the chain's own
  4 GHz cycles.
- The N = 12 chain's source goes on at 9.9 GHz after its count (`count_n12_top`), in place of a
  fifth chain. The burst starts 3.9 loc cycles into a divider period, as it did on the fifth chain.
- divn on its staircase runs as its own deck (`stair_divn`), beside the count deck.

The count deck now lasts 15.1 ns and holds four chains.

| run, corner | before: s / iterations / points | after: s / iterations / points |
|---|---|---|
| count, tt | 605 / 52,508 / 15,323 | 188 / 28,405 / 8,795 |
| count, ss | 526 / 52,350 / 15,324 | 219 / 28,520 / 8,791 |
| count, ff | 610 / 52,097 / 15,320 | 240 / 27,953 / 8,791 |
| stair_divn, tt / ss / ff | (in count) | 20 / 19 / 20 s; 24.4k / 24.4k / 24.2k; 7,449 |
| stair_div2, tt / ss / ff | 1.6 / 2.2 / 2.1 s; 13.5k / 13.6k / 13.6k | 1.5 / 1.4 / 1.4 s; the same |
| bench, tt / ss / ff | 607 / 529 / 612 s; 66,009 / 65,931 / 65,686 | 210 / 240 / 263 s; 66,281 / 66,459 / 65,714 |

The iteration count stays the same (three runs now, each counted), under the 80k row. The count
deck's cost per iteration fell with its size, which the count does not show.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| count_n12 | 12 | 12 | 12 | 12 | 12 | 12 |
| count_n14 | 14 | 14 | 14 | 14 | 14 | 14 |
| count_n16 | 16 | 16 | 16 | 16 | 16 | 16 |
| count_n18 | 18 | 18 | 18 | 18 | 18 | 18 |
| count_n12_top | 12 | 12 | 12 | 12 | 12 | 12 |
| duty_n12_pct | 49.7508 | 49.7509 | 49.6934 | 49.693 | 49.7749 | 49.7737 |
| duty_n14_pct | 42.6413 | 42.6387 | 42.5901 | 42.5907 | 42.6586 | 42.6564 |
| duty_n16_pct | 49.8024 | 49.8013 | 49.7588 | 49.7577 | 49.8165 | 49.8191 |
| duty_n18_pct | 44.2656 | 44.2666 | 44.2266 | 44.227 | 44.2797 | 44.279 |
| clk_to_q_rise_ps | 14.6282 | 14.5812 | 17.775 | 17.7539 | 12.8941 | 12.8513 |
| clk_to_q_fall_ps | 16.2353 | 16.2552 | 19.6518 | 19.6494 | 14.4185 | 14.4338 |
| clk_to_q_ps | 16.2353 | 16.2552 | 19.6518 | 19.6494 | 14.4185 | 14.4338 |
| fb_skew_ps | 1.73258 | 1.7497 | 1.97626 | 1.98602 | 1.62839 | 1.62257 |
| out_delay_ps | 70.0231 | 70.0816 | 86.8525 | 86.8999 | 59.3949 | 59.3544 |
| power_div2_mw | 0.00700262 | 0.00699645 | 0.00616871 | 0.00617032 | 0.00844954 | 0.0084604 |
| power_divn_mw | 0.00433931 | 0.00433953 | 0.00390424 | 0.00390438 | 0.00557342 | 0.00557561 |
| power_retime_mw | 0.00200669 | 0.00199804 | 0.00170139 | 0.00170384 | 0.00265305 | 0.00266569 |
| power_mw | 0.0133486 | 0.013334 | 0.0117743 | 0.0117785 | 0.016676 | 0.0167017 |
| fmax_divn_ghz | 14.8001 | 14.8001 | 11.7488 | 11.7488 | 15.9841 | 15.9841 |
| fmax_divn_at_top | 0 | 0 | 0 | 0 | 1 | 1 |
| fmax_div2_ghz | 27.9657 | 27.9657 | 27.9657 | 27.9657 | 27.9657 | 27.9657 |
| fmax_div2_at_top | 1 | 1 | 1 | 1 | 1 | 1 |

The counts (the rows) and both fmax figures are unchanged. Edge delays move by at most 0.05 ps,
because fewer edges are averaged on a slightly different time grid. Duty and power move by at most
0.003 points and 0.5 %.

## Regulator bench

One transient holds four copies of the regulator and its ring: the start copy, which must run to
121 ns (fast's fall plus the 20 ns hold), and three copies that read the op figures in a window.
The run's 30.4k time points were set by the 5 ps step cap, with one rejected point.

Changes (`benches/sfreg.py`):

- The step cap is 7.5 ps, not 5 ps. A cap of 10 ps was tried first. At tt and ss it halved the
  points (15.2k, three rejected) and read the same figures, but at ff the ring (4.8 GHz) made
  ngspice reject 8.0k of 27.5k points, and the run cost more than before (97.7k iterations, 396 s).
  At 7.5 ps, ff rejected 13 points.
- The op copies' window is 2 sine cycles ending at 121 ns, where the start copy ends, not 4 cycles
  ending at 152 ns. Its settling is 99 ns after the stimuli start, not 110 ns. Read from the
  unchanged bench's own waveforms, the two windows differ by 0.03 dB in ripple, 0.7 % in line
  regulation and 0.3 % in load current at ss, and by less at tt and ff. The run ends two steps after
  the window, and the sine fits take samples from one step either side of it, so the fit always
  holds both periods.

| step cap, window | tt: s / iterations / points | ss | ff |
|---|---|---|---|
| 5 ps, 4 cycles to 152 ns (before) | 321 / 91,343 / 30,439 | 254 / 91,334 / 30,438 | 289 / 91,462 / 30,439 |
| 10 ps, the same window (not kept) | 155 / 48,764 / 15,248 | 151 / 45,781 / 15,248 | 396 / 97,664 / 27,502 |
| 7.5 ps, the same window (step only) | 172 / 61,446 / 20,313 | 172 / 60,969 / 20,313 | 234 / 68,112 / 20,447 |
| 7.5 ps, 2 cycles to 121 ns (kept) | 143 / 49,035 / 16,182 | 141 / 48,576 / 16,182 | 192 / 54,099 / 16,288 |

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ripple_db | -50.36 | -50.37 | -57.74 | -57.76 | -43.08 | -43.08 |
| start_us | 0.0447 | 0.0447 | 0.0970 | 0.0967 | 0.0294 | 0.0294 |
| vreg_v | 0.4483 | 0.4483 | 0.4101 | 0.4101 | 0.4936 | 0.4936 |
| line_reg | 0.0154 | 0.0153 | 0.0120 | 0.0119 | 0.0212 | 0.0212 |
| iload_ma | 2.807 | 2.805 | 1.391 | 1.394 | 5.301 | 5.296 |
| power_mw | 2.217 | 2.216 | 1.107 | 1.105 | 4.263 | 4.259 |
| f_ring_ghz | 2.441 | 2.437 | 1.139 | 1.139 | 4.866 | 4.832 |
| tf_db_100 | -2.09712 | -2.09712 | -2.1322 | -2.13217 | -2.02185 | -2.02185 |
| tf_db_1k | -9.87575 | -9.87575 | -12.5297 | -12.5297 | -6.85099 | -6.85099 |
| tf_db_10k | -28.0282 | -28.0282 | -30.804 | -30.804 | -24.3312 | -24.3311 |
| tf_db_100k | -34.3016 | -34.3014 | -36.3488 | -36.3491 | -31.5473 | -31.5468 |
| tf_db_1m | -34.4609 | -34.4608 | -36.5189 | -36.519 | -31.7428 | -31.7423 |
| tf_db_10m | -35.828 | -35.8292 | -40.1148 | -40.1055 | -32.2354 | -32.2356 |
| tf_db_100m | -50.2951 | -50.2999 | -57.6937 | -57.6772 | -42.9105 | -42.9162 |
| fg_hz | 431.609 | 431.608 | 297.496 | 297.495 | 685.92 | 685.92 |
| vreg_dc_v | 0.448721 | 0.448737 | 0.410497 | 0.410455 | 0.493832 | 0.493862 |
| line_dc | 0.806107 | 0.806069 | 0.825938 | 0.825983 | 0.80073 | 0.800748 |
| g_drop_uv | 2152.64 | 2153.58 | 1864.14 | 1862.31 | 1748.8 | 1748.02 |
| sw_off_pa | 283.421 | 283.421 | 191.108 | 190.994 | 429.736 | 429.736 |
| pmos_off_ns | 24.67 | 24.7837 | 0.682121 | 0.682121 | 844.58 | 844.693 |
| ac_minus_tran_db | 0.068 | 0.067 | 0.046 | 0.083 | 0.169 | 0.167 |
| vreg_creep_mv | 1.960 | 1.973 | 1.825 | 2.722 | 1.457 | 1.472 |
| op_vs_dc_mv | -0.400 | -0.399 | -0.443 | -0.344 | -0.215 | -0.213 |
| iterations | 91343 | 49035 | 91334 | 48576 | 91462 | 54099 |

`vreg_creep_mv` is vreg at the start run's end against its final value. The start run now ends at
121 ns instead of 152 ns, so at ss, where fast's fall at 101 ns still moves vreg, it reads 2.72 mV
instead of 1.83 mV. `start_us` at ss moves by 0.3 ns, because the final value it is timed against
moved by 0.06 mV.

## Detector bench

The main deck held the retime-driven detector and the nine copies (nominal and eight mismatch
seeds) for 18.7 ns at 2 ps. Of that time, 8 ns were the two 250 MHz R1 cycles, whose power and
decision time are read on the retime-driven detector alone.

Changes (`benches/bbpd.py`):

- main holds only the retime-driven detector, for the warm-up cycle and the two 250 MHz R1 cycles
  (9.5 ns). The sense rows, decision time, placement and power are read there as before.
- A new run, coarse, holds the retime-driven detector, the nominal copy and the eight seeds on one
  ref source, at 1 GHz: the warm-up cycle, the R1 cases and the coarse staircase (12 ns). Each copy
  must still read the R1 cases apart, the same way round as the nominal copy, now at 1 GHz. The
  coarse brackets for the fine run come from this run. main and coarse run side by side.
- cal, coarse and fine stop at their last cycle's decision (half a cycle after ck rises), not
  1.2 ns later. Nothing after it was read.
- The fine run is unchanged but for its stop.

A first version kept the retime-driven detector's coarse staircase in main (main on the old
schedule, without the copies). It was cheaper (main 8 s, coarse 23 s at tt), but its four runs
counted 79,770 iterations at tt against the row's 80,000, so it was not kept.

| run, corner | before: s / iterations / points | after: s / iterations / points |
|---|---|---|
| cal, tt / ss / ff | 3.7 / 2.5 / 1.6 s; 4.9k; 1,984 | 1.5 / 1.4 / 1.1 s; 4.1k to 4.2k; 1,626 |
| main, tt | 73 / 24,782 / 10,178 | 3.6 / 10,842 / 4,924 |
| main, ss | 74 / 24,839 / 10,123 | 4 / 10,981 / 4,914 |
| main, ff | 41 / 24,775 / 10,228 | 6 / 10,769 / 4,907 |
| coarse, tt / ss / ff | (in main) | 40 / 52 / 42 s; 17,869 / 17,909 / 17,876; 6,814 / 6,762 / 6,863 |
| fine, tt | 80 / 39,817 / 15,701 | 105 / 38,324 / 14,986 |
| fine, ss | 110 / 40,262 / 15,681 | 105 / 38,696 / 14,968 |
| fine, ff | 108 / 40,163 / 15,790 | 91 / 38,592 / 15,074 |
| bench, tt / ss / ff | 157 / 187 / 150 s; 69,528 / 70,082 / 69,836 | 150 / 164 / 141 s; 71,174 / 71,780 / 71,354 |

To compare under one load, the tt decks of both versions were run again side by side (one ngspice
each, load average about 5): before, main 53.5 s and fine 77.2 s; after, main 3.7 s, coarse 37.2 s
and fine 73.4 s. With cal, the bench's ngspice time falls from about 132 s to 116 s, by 12 %.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| late_q | 1 | 1 | 1 | 1 | 1 | 1 |
| early_q | 0 | 0 | 0 | 0 | 0 | 0 |
| decision_ps | 28.3075 | 28.3221 | 35.4711 | 35.4363 | 23.736 | 23.7474 |
| offset_max_ps | 0.376258 | 0.376258 | 0.493935 | 0.493935 | 0.496409 | 0.496409 |
| offset_rms_ps | 0.224265 | 0.224255 | 0.292235 | 0.292235 | 0.192097 | 0.192097 |
| systematic_ps | -1.15152 | -1.15316 | -1.82793 | -1.82793 | 0.185136 | 0.185136 |
| offset_systematic_src_ps | -0.0704396 | -0.0704397 | -0.563933 | -0.563933 | 1.04267 | 1.04267 |
| turn_band_max_ps, turning_copies | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| fb_edge_10_90_ps | 10.331 | 10.331 | 11.4784 | 11.4784 | 10.1366 | 10.1366 |
| late_placed_ps | 5.11844 | 5.05071 | 5.08525 | 5.05136 | 5.10235 | 5.06126 |
| early_placed_ps | -4.88617 | -4.84169 | -4.91242 | -4.9233 | -4.92166 | -4.88847 |
| placement_err_ps | 0.118439 | 0.158307 | 0.0875763 | 0.0766981 | 0.102354 | 0.111526 |
| power_mw | 0.000549594 | 0.00055302 | 0.000471975 | 0.000472824 | 0.000834269 | 0.000825174 |
| coarse_systematic_ps | -0.494599 | -1.48885 | -1.45914 | -1.45988 | 0.549348 | 0.549889 |
| coarse_systematic_src_ps | 0.47534 | 0.475746 | -0.500199 | -0.500099 | 1.4445 | 1.44481 |

The fine figures (the offset row among them) are unchanged, the retime-driven flip at tt by
0.002 ps. The decision time moves by at most 0.04 ps of its 150 ps bound. The placed delays and
power move by up to 0.07 ps and 1.1 %. main at 2 ps now holds one detector, so its time grid
around fb's edges differs. At tt the retime-driven detector's coarse bracket moved from -1 to 0 ps
down to -2 to -1 ps. Its fine flip (-1.15 ps) lies in the new bracket, not in the old one, and the
fine staircase, which starts two steps below either bracket, read it in both.

The circuit fault of the detector (its two data pins swapped, `tests/faults/`) was run on a
patched copy with the changed bench at tt: it printed late_q = 0 and early_q = 1, so
bbpd_sense_late still fails on it.

## Not done

- The fine staircase of the detector bench (14 cycles at 1 ps, 10 detectors) is now most of its
  cost. Its levels above the coarse bracket (j = 9, 10) were never where a flip was read in the
  runs above (the highest turn was between j = 6 and 7), but they were kept as a margin.
- The regulator bench's small-signal run has a 600 s time-out that includes time spent waiting for
  a free core. It was not changed.
