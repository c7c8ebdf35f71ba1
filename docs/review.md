# Review table: each finding of the plan's design review, and the test or run that shows it handled

The findings (R1 to R11) come from the design review of the plan; the plan carries each fix. A second
reading's cases are in `doc/design_review.rst`. "pending" names the part that will hold the test.

| id | finding | test or run that shows it handled | state |
|---|---|---|---|
| R1 | detector sense backwards | `benches/bbpd.py`: fb 5 ps late gives q = 1, 5 ps early q = 0, rows `bbpd_sense_late` and `bbpd_sense_early` at every corner; `tests/test_cosim.py`: up held at 1 raises the fine code, at 0 lowers it; `spice/pll_top.sp` wires d = fbb, db = fb | run at tt, ss, ff (schematic) |
| R2 | frequency count at fb rate too coarse | the Gray counter on div2.q and FREQ's +/- 1 count over 128 cycles, with the logic bench's three start errors | pending: sequencer, logic bench, model bench |
| R3 | lock detector calls a slipping loop locked | `benches/loop.py`: `loop.locked` from measured fb-to-ref edge times (settled phase error, no slip), and the logic's flag must agree; first-cut lock detector in `rtl/pll_ctrl.sv` (up-count window and integral movement) | partly: the fb-ref slip count and the logic-bench cases (held offset, change of N) are pending |
| R4 | no reliable ERROR at the range ends | end tests at the fine rails, band clamps, ERROR on an end band's outward rail or repeated failed attempts; model runs just inside and outside the range | pending: sequencer, model bench |
| R5 | band span short of the corner spread; follower doubles the threshold shift | replica-compensated divider in `spice/sfreg.sp`; `benches/range.py` prints span and every band's ends at each corner; `benches/divider.py` counts right far above the fastest band at ff | range run at tt (and every corner in CI); crossings pending |
| R6 | regulator's rejection far short at the slow corner | `benches/sfreg.py` row `sfreg_ripple` (<= -38 dB at 100 MHz) at every corner; `benches/supply.py` at every corner | run at tt, ss, ff (schematic) |
| R7 | ISF prediction leaves out obuf and kicks a node held by the decap | `benches/supply.py` prints the ring, obuf and control terms of the phasor sum at the edge it times; the vreg ISF comes from short pulses on an ideal vreg with no decap (`model/isf.py`); `tests/test_measure.py` tests the phasor sum on known two-term cases | run at tt, ss, ff |
| R8 | ring edges timed at vdd/2 | `model/measure.py` thresholds at half the node's own supply; `tests/test_measure.py` holds a 0.38 V swing timed at its own half supply, and catches a vdd/2 threshold on it; the range bench reads the frequency at `loc` | tested |
| R9 | 32 bands x 7-bit DAC can't give both overlap and 1 MHz LSB | 64 bands; `benches/range.py` prints every band's ends, the LSB, the fine range and the band step at each corner | run at tt, ss, ff; the plan's fine budget is missed (LSB 1.58 MHz at tt, 3.38 at ss against 1 and 1.5; fine range 1.28 band steps against 1.6), listed in `signoff/pending` as `fine_dac_budget`; the locked overlap row is met |
| R10 | whole transistor loop over 30 min; split had no step run | `benches/loop.py` runs the split by default: (a) settling with behavioural DCO, dividers, regulator and control buffers fitted at the corner (`model/split_blocks.sp`), refrx and bbpd as transistors, the logic co-simulated; (b) ten transistor cycles started in lock (count and correction sign); (c) 40 transistor cycles started in lock in the final gear with a 20 ps reference step after cycle 8 (spur, power, step response); each figure names its run and `loop.whole` = 0; `make loop-whole` is the whole run, recorded in `docs/runs/loop-whole.md` | split run at tt, ss and ff by hand and in CI; the whole run timed at tt (17.7 min alone, over 90 min beside other runs); model_agreement waits for the model bench |
| R11 | vdd ripple reaches the ring through the DCO's control levels | every control re-buffered on vreg inside `spice/dco.sp`; `benches/supply.py` drives the controls through kit buffers on the rippled vdd, prints `sj_ctrl_ps`, and a diagnostic case with ripple on the buffers' rail alone (`sj_ctrl_sim_ps`) | run at tt, ss, ff |
