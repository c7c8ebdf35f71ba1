# Review table: each finding of the plan's design review, and the test or run that shows it handled

The findings R1 to R11 come from the design review of the plan, R12 to R17 from the review of the
first loop; the plan carries each fix. A second reading's cases are in `doc/design_review.rst`.
"pending" names the part that will hold the test.

| id | finding | test or run that shows it handled | state |
|---|---|---|---|
| R1 | detector sense backwards | `benches/bbpd.py`: fb 5 ps late gives q = 1, 5 ps early q = 0, rows `bbpd_sense_late` and `bbpd_sense_early` at every corner; `tests/test_cosim.py`: up held at 1 raises the fine code, at 0 lowers it; `spice/pll_top.sp` wires d = fbb, db = fb | run at tt, ss, ff (schematic) |
| R2 | frequency count at fb rate too coarse | `rtl/pll_fcount.sv` (a Gray counter on div2.q, ckdiv) and FREQ's +/- 1 count over 128 cycles in `rtl/pll_acq.sv`; logic bench case 2 (three start errors: in band, one band off, three bands off) and case 8 (the counter's trust rule at ff: 38 search cycles ran with ckdiv above 2.4 GHz, none decided on the fast count, the search's result in the law's bracket) | run: logic bench (model), 0 failures of 245 checks |
| R3 | lock detector calls a slipping loop locked | `rtl/pll_lockdet.sv`: a window is good only with the up count in 32 +/- 12, the integral within 4 LSB and the fb count advancing by exactly 64 (no slip); logic bench case 4 (300 MHz held in tracking: 148 slips, lock never set) and `no_lock_while_slipping` in every case; the logic fault `tests/faults/logic_lockdet_no_slip.patch` (the slip count left out) is caught by case 4 (`[[fault]]`, `fails = spec:logic_bench`); `benches/loop.py`'s measured lock as before | run: logic bench (model); fault shown caught on a copy by hand |
| R4 | no reliable ERROR at the range ends | `rtl/pll_acq.sv`: end tests at the bank's ends, band codes built from bits (no wrap); `rtl/pll_ctrl.sv`: ERROR on the integral at an end band's outward rail in the final gear, or on three consecutive failed attempts; logic bench case 3 (6 LSB inside and outside each end: lock, and ERROR within 4 us) and case 6 (a calibration that can't succeed) | run: logic bench (model); top_outside ERROR 1.44 us, bottom_outside 2.54 us |
| R5 | band span short of the corner spread; follower doubles the threshold shift | replica-compensated divider in `spice/sfreg.sp`; `benches/range.py` prints span and every band's ends at each corner; `benches/divider.py` counts right far above the fastest band at ff | range run at tt (and every corner in CI); crossings pending |
| R6 | regulator's rejection far short at the slow corner | `benches/sfreg.py` row `sfreg_ripple` (<= -38 dB at 100 MHz) at every corner; `benches/supply.py` at every corner | run at tt, ss, ff (schematic) |
| R7 | ISF prediction leaves out obuf and kicks a node held by the decap | `benches/supply.py` prints the ring, obuf and control terms of the phasor sum at the edge it times; the vreg ISF comes from short pulses on an ideal vreg with no decap (`model/isf.py`); `tests/test_measure.py` tests the phasor sum on known two-term cases | run at tt, ss, ff |
| R8 | ring edges timed at vdd/2 | `model/measure.py` thresholds at half the node's own supply; `tests/test_measure.py` holds a 0.38 V swing timed at its own half supply, and catches a vdd/2 threshold on it; the range bench reads the frequency at `loc` | tested |
| R9 | 32 bands x 7-bit DAC can't give both overlap and 1 MHz LSB | 64 bands; `benches/range.py` prints every band's ends, the LSB, the fine range and the band step at each corner | run at tt, ss, ff; the plan's fine budget is missed (LSB 1.58 MHz at tt, 3.38 at ss against 1 and 1.5; fine range 1.28 band steps against 1.6), listed in `signoff/pending` as `fine_dac_budget`; the locked overlap row is met |
| R10 | whole transistor loop over 30 min; split had no step run | `benches/loop.py` runs the split by default: (a) settling with behavioural DCO, dividers, regulator and control buffers fitted at the corner (`model/split_blocks.sp`), refrx and bbpd as transistors, the logic co-simulated; (b) ten transistor cycles started in lock (count and correction sign); (c) 40 transistor cycles started in lock in the final gear with a 20 ps reference step after cycle 8 (spur, power, step response); each figure names its run and `loop.whole` = 0; `make loop-whole` is the whole run, recorded in `docs/runs/loop-whole.md` | split run at tt, ss and ff by hand and in CI; the whole run timed at tt (17.7 min alone, over 90 min beside other runs); model_agreement waits for the model bench |
| R11 | vdd ripple reaches the ring through the DCO's control levels | every control re-buffered on vreg inside `spice/dco.sp`; `benches/supply.py` drives the controls through kit buffers on the rippled vdd, prints `sj_ctrl_ps`, and a diagnostic case with ripple on the buffers' rail alone (`sj_ctrl_sim_ps`) | run at tt, ss, ff |
| R12 | the step run's hold test passes a slewing loop | `benches/loop.py`: `lock_window` (both decisions, up within W/2 +/- 12/64 W, no slip, peak-to-peak within 3 x the limit cycle) and `up_decisions`; v(up), v(vreg) and the code saved in every transistor run (`CONTROL_NETS`, step.csv); the spur and power printed as the rows' figures only from a locked window (else `spur_unlocked_dbc`); tests in `tests/test_loop_measure.py` | run: the clean-clone CI run of 2026-12-22 at tt, re-read with the committed measurement (`docs/runs/ci-2026-12-22.md`): run step's 16 cycles before the step 7 up, both decisions, 5.5 ps pp against 3 x 2.35, no slip: locked, spur -58.2 dBc from that window; ss not shown (the run stopped at an undecided read of up, since mended); schematic |
| R13 | "started in lock" is not in lock | FRAC register (0x9) in `rtl/pll_regs.sv`, loaded with FINE into the integral; the loop bench's start run holds the model's code at the loop runs' own 1.25 ps step, the model's law moved onto its frequency picks the code, a hold run holds that code 80 ns and reads two 20 ns frequency windows (`preset_settled`: they agree within Ki_lo x LSB a cycle, and `loop.locked` needs it); the integral's fraction is set from that frequency; the expected slew printed beside the step | run: same; tt: the model's code (band 49, fine 63) read 3.9736 GHz in the loop deck, the law moved by 0.99345 gave fine 79, held 80 ns: 3.998430 then 3.998417 GHz (drift -2.6 kHz a cycle against 18.3), preset {80, 3}; the step pulled back at 0.53 ps a cycle against the expected 0.59 (6.2 % from the linearised expectation); ss: the hold run read 4.067 GHz 30 codes off (law 4 % off at ss), so the preset is extrapolated; schematic |
| R14 | the split's behavioural regulator and DCO can't see vreg | not built: `model/split_blocks.sp` still holds vreg at its settled value and its DCO has no pushing term | open |
| R15 | supply noise below the gate filter's corner | the gate filter at 7.5 Mohm / 50 pF with a bootstrapped start switch (`spice/sfreg.sp`; sfreg bench: gate pole 433 Hz at tt, 686 at ff, switch leakage counted); the model bench's supply cases at every corner (settled +/- 10 mV, a 10 mV ramp over 10 us, 10 mV sines 10 kHz to 100 MHz: lock held or not, pp jitter); the fine range is not widened | listed: model bench at tt, ss, ff (2026-12-22): the settled +/- 10 mV steps lose lock at every corner, the 10 mV sine at 1 MHz loses lock at every corner (and at 100 kHz at ss); ramp and the other sines hold; `dc_supply_step` and `supply_tracking` in `signoff/pending` |
| R16 | four random-jitter lines typed in | `benches/model.py`: the limit cycle and quantisation from the model's noisy run (seeded noise), the reference from refrx's `.noise`, the detector's and obuf's lines from `.noise` of their input stages at the corner, the ring's white FM from the ISF extraction; `model.rj_ps` reads the total | run: model bench, rj_ps 0.90 ps at tt (0.78 at ff, 1.21 at ss, not bound); estimate through the model |
| R17 | CI over its 30-minute aim | the loop bench's transistor band search removed: the band and code come from the model's calibration at the corner (the model bench's characterisation, without its noise runs); the start run holds the model's code; every transistor run still at 1.25 ps (4 and 5 ps stalled, 2.5 ps moved the ring 2.4 MHz: `docs/failures.md`); each bench's minutes in the README | partly: the loop bench took about 100 minutes a corner in the clean-clone CI run beside the other benches (model characterisation 12 to 18 min, start 19 to 24, hold 9 to 13, step 22 at tt); CI's wall time in the README; `ci_time` in `signoff/pending` |
