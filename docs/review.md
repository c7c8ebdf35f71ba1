# Review table: each finding of the plan's design review, and the test or run that shows it handled

The findings R1 to R11 come from the design review of the plan, R12 to R17 from the review of the
first loop, R18 to R25 from the review of the logic and model landing; the plan carries each fix. A second reading's cases are in `doc/design_review.rst`.
"pending" names the part that will hold the test.

| id | finding | test or run that shows it handled | state |
|---|---|---|---|
| R1 | detector sense backwards | `benches/bbpd.py`: fb 5 ps late gives q = 1, 5 ps early q = 0, rows `bbpd_sense_late` and `bbpd_sense_early` at every corner; `tests/test_cosim.py`: up held at 1 raises the fine code, at 0 lowers it; `spice/pll_top.sp` wires d = fbb, db = fb; the circuit fault `tests/faults/circuit_bbpd_data_pins_swapped.patch` (the detector's data pins swapped in its subcircuit line) is a `[[fault]]` on `bbpd_sense_late`: on a patched copy at tt the bench printed late_q = 0 and early_q = 1 (2026-12-23) | run at tt, ss, ff (schematic) |
| R2 | frequency count at fb rate too coarse | `rtl/pll_fcount.sv` (a Gray counter on div2.q, ckdiv) and FREQ's +/- 1 count over 128 cycles in `rtl/pll_acq.sv`; logic bench case 2 (three start errors: in band, one band off, three bands off) and case 8 (the counter's trust rule at ff: 38 search cycles ran with ckdiv above 2.4 GHz, none decided on the fast count, the search's result in the law's bracket) | run: logic bench (model), 0 failures of 245 checks |
| R3 | lock detector calls a slipping loop locked | `rtl/pll_lockdet.sv`: a window is good only with the up count in 32 +/- 12, the integral within 4 LSB and the fb count advancing by exactly 64 (no slip); logic bench case 4 (300 MHz held in tracking: 148 slips, lock never set) and `no_lock_while_slipping` in every case; the logic fault `tests/faults/logic_lockdet_no_slip.patch` (the slip count left out) is caught by case 4 (`[[fault]]`, `fails = spec:logic_bench`); `benches/loop.py`'s measured lock as before | run: logic bench (model); fault shown caught on a copy by hand |
| R4 | no reliable ERROR at the range ends | `rtl/pll_acq.sv`: end tests at the bank's ends, band codes built from bits (no wrap); `rtl/pll_ctrl.sv`: ERROR on the integral at an end band's outward rail in the final gear, or on three consecutive failed attempts; logic bench case 3 (6 LSB inside and outside each end: lock, and ERROR within 4 us) and case 6 (a calibration that can't succeed) | run: logic bench (model); top_outside ERROR 1.44 us, bottom_outside 2.54 us |
| R5 | band span short of the corner spread; follower doubles the threshold shift | replica-compensated divider in `spice/sfreg.sp`; `benches/range.py` prints span and every band's ends at each corner; `benches/divider.py` counts right far above the fastest band at ff | range run at every corner in CI and at the five crossings (`docs/runs/crossings.md`): overlap 20.3 to 23.7 %, range rows met with larger margins than at the ss and ff corners |
| R6 | regulator's rejection far short at the slow corner | `benches/sfreg.py` row `sfreg_ripple` (<= -38 dB at 100 MHz) at every corner; `benches/supply.py` at every corner | run at tt, ss, ff (schematic) |
| R7 | ISF prediction leaves out obuf and kicks a node held by the decap | `benches/supply.py` prints the ring, obuf and control terms of the phasor sum at the edge it times; the vreg ISF comes from short pulses on an ideal vreg with no decap (`model/isf.py`); `tests/test_measure.py` tests the phasor sum on known two-term cases | run at tt, ss, ff |
| R8 | ring edges timed at vdd/2 | `model/measure.py` thresholds at half the node's own supply; `tests/test_measure.py` holds a 0.38 V swing timed at its own half supply, and catches a vdd/2 threshold on it; the range bench reads the frequency at `loc` | tested |
| R9 | 32 bands x 7-bit DAC can't give both overlap and 1 MHz LSB | 64 bands; `benches/range.py` prints every band's ends, the LSB, the fine range and the band step at each corner | run at tt, ss, ff; the plan's fine budget is missed (LSB 1.58 MHz at tt, 3.38 at ss against 1 and 1.5; fine range 1.28 band steps against 1.6), listed in `signoff/pending` as `fine_dac_budget`; the locked overlap row is met |
| R10 | whole transistor loop over 30 min; split had no step run | `benches/loop.py` runs the split by default: (a) settling with behavioural DCO, dividers, regulator and control buffers fitted at the corner (`model/split_blocks.sp`), refrx and bbpd as transistors, the logic co-simulated; (b) ten transistor cycles started in lock (count and correction sign); (c) 40 transistor cycles started in lock in the final gear with a 20 ps reference step after cycle 8 (spur, power, step response); each figure names its run and `loop.whole` = 0; `make loop-whole` is the whole run, recorded in `docs/runs/loop-whole.md` | split run at tt, ss and ff by hand and in CI; the whole run timed at tt (17.7 min alone, over 90 min beside other runs); model_agreement waits for the model bench |
| R11 | vdd ripple reaches the ring through the DCO's control levels | every control re-buffered on vreg inside `spice/dco.sp`; `benches/supply.py` drives the controls through kit buffers on the rippled vdd, prints `sj_ctrl_ps`, and a diagnostic case with ripple on the buffers' rail alone (`sj_ctrl_sim_ps`) | run at tt, ss, ff |
| R12 | the step run's hold test passes a slewing loop | `benches/loop.py`: `lock_window` over the 16 cycles just before the step, after 4 that hold the alignment's transient (both decisions, up within W/2 +/- 12/64 W, no slip, peak-to-peak within 3 x the limit cycle) and `up_decisions`; v(up), v(vreg) and the code saved in every transistor run (`CONTROL_NETS`, step.csv); the spur and power printed as the rows' figures only from a locked window (else `spur_unlocked_dbc`); tests in `tests/test_loop_measure.py` | run: the second clean-clone CI run of 2026-12-22 (`docs/runs/ci-2026-12-22-b.md`): run step's window locked at tt, ss and ff (8, 5 and 8 of 16 up, both decisions, 3.88 / 9.30 / 3.06 ps pp against 7.35 / 15.0 / 3.23, no slip); spur -76.5 / -56.4 / -69.2 dBc from those windows; schematic |
| R13 | "started in lock" is not in lock | FRAC register (0x9) in `rtl/pll_regs.sv`, loaded with FINE into the integral; the loop bench's start run holds the model's code at the loop runs' own 1.25 ps step; each hold run holds its code c 80 ns and c + 1 60 ns and reads each in two 20 ns windows (`preset_settled`: they agree within Ki_lo x LSB a cycle, and `loop.locked` needs it); the local LSB is measured, not read from the model's law; up to three hold runs move c onto the preset (`next_hold`); the integral's fraction is set between the two measured codes; the expected slew printed beside the step; tests in `tests/test_loop_measure.py` | run: loop bench at tt, ss and ff (`signoff sim ... loop --corner C`, 2026-12-22, and again in the second clean-clone CI run with the same presets): measured LSB 1.634 / 3.337 / 0.717 MHz against the model's law's 1.565 / 2.190 / 0.783; presets {79, 248}, {94, 220}, {28, 90} after 1, 2 and 2 hold runs, every one settled; run step's code mean before the step 79.94 / 94.82 / 28.29 against the presets 79.97 / 94.86 / 28.35; the step pulled back within 6.8 / 7.4 / 10.2 % of the linearised expectation (`docs/attempts/lock-every-corner-3.md`); schematic |
| R14 | the split's behavioural regulator and DCO can't see vreg | `model/split_blocks.sp`: the behavioural regulator creeps from the transistor runs' state to its settled value with one pole (`fit_creep` over the start and hold runs' vreg: its time constant and the residual left at the split's start), the behavioural DCO pushes with d ln f / d vreg measured at the preset code by a static run of the ring (`pushing_run`, model/isf.py's static deck); tests in `tests/test_loop_measure.py` | run: by hand on the loop bench runs' folders of 2026-12-22: pushing 25.3 MHz/mV at tt and 16.0 at ff; creep poles 8.3 ns (tt), 16 ns (ss), unresolved at ff with 1.3 uV left; the tt settle deck with them locked (4.05 ps pp against 3 x 2.45), the ff settle deck 2.67 ps pp against 3 x 1.076 (3.235 without R14); in the second clean-clone CI run the bench with R14: settle locked at tt, ss, ff (3.86 / 7.22 / 2.67 ps pp; pushing 25.3 / 38.7 / 16.0 MHz/mV); schematic |
| R15 | supply noise below the gate filter's corner | the gate filter at 7.5 Mohm / 50 pF with a bootstrapped start switch (`spice/sfreg.sp`; sfreg bench: gate pole 433 Hz at tt, 686 at ff, switch leakage counted); the model bench's supply cases at every corner (settled +/- 10 mV, a 10 mV ramp over 10 us, 10 mV sines 10 kHz to 100 MHz: lock held or not, pp jitter); the fine range is not widened | listed: model bench at tt, ss, ff (2026-12-22): the settled +/- 10 mV steps lose lock at every corner, the 10 mV sine at 1 MHz loses lock at every corner (and at 100 kHz at ss); ramp and the other sines hold; `dc_supply_step` and `supply_tracking` in `signoff/pending` |
| R16 | four random-jitter lines typed in | `benches/model.py`: the limit cycle and quantisation from the model's noisy run (seeded noise), the reference from refrx's `.noise`, the detector's and obuf's lines from `.noise` of their input stages at the corner, the ring's white FM from the ISF extraction; `model.rj_ps` reads the total | run: model bench, rj_ps 0.90 ps at tt (0.78 at ff, 1.21 at ss, not bound); estimate through the model |
| R17 | CI over its 30-minute aim | the loop bench's transistor band search removed (the model's calibration at the corner); its start run beside the model's characterisation (no regulator start there); the first hold code from the model's fine curve scaled onto run start, a preset up to 4 codes from the measured pair (one hold run at every corner, where ss and ff took two); pushing beside probe, and settle, ten and step side by side (three ngspice runs); the model bench's start run 250 ns; every transistor run of the loop still at 1.25 ps (4 and 5 ps stalled, 2.5 ps moved the ring 2.4 MHz: `docs/failures.md`); the layout fault kept out of CI (16 minutes of flow after every row); each bench's minutes in the README | partly: the clean-clone CI run of 2026-12-23 (second, `docs/runs/ci-2026-12-23-b.md`) took 110.1 minutes on 8 cores, under its 120-minute limit and far over the 30-minute aim; the loop bench's corners take 82 to 92 minutes each and set the length; `ci_time` in `signoff/pending` |
| R18 | drift after lock runs the fine code out of room | next issue (the tracking bank) | open: `dc_supply_step` in `signoff/pending` |
| R19 | the regulator settles on the start copy; its gate leaks | next issue | open |
| R20 | per-device mismatch at the range ends | next issue | open |
| R21 | supply ripple from 100 kHz to 10 MHz | next issue | open: `supply_tracking` in `signoff/pending` |
| R22 | transistor runs at gains the part never ships | the gain scale r is the register SCALE (0x10, Q2.6, 64 = x 1): read, write (clamped to 16 .. 255), loaded by the search's measure, kept by a jump; the loop bench writes round(64 x 1.58691 MHz / LSB) from its hold run's LSB before the jump, and the model's step run writes the same; logic bench case 11 writes, reads back and checks the clamp, the gains at r = 32, 64 and 128 in 1/256 LSB, r kept through a jump and loaded by a search | run: loop bench at tt, ss and ff in the third clean-clone CI run of 2026-12-24 at SCALE 64, 30 and 138: locked at every corner (`docs/runs/ci-2026-12-24-c.md`) |
| R23 | CI past its limit | `model/spice.py` ends every deck with `rusage all` and sums the transient iterations (a run whose count can't be read fails; `tests/test_spice_iterations.py`); every bench prints `iterations`, rows `BENCH_iterations` bound them (architecture section 6); range, supply, duty, sfreg, bbpd, divider, obuf and refrx now run from the regulator's operating point and fold their copies into few decks; the loop bench no longer repeats the model's characterisation | run: each bench by `signoff sim` at tt, ss and ff (range 218k to 240k, supply 336k to 340k, sfreg 91k, bbpd 70k, divider 66k, obuf 60k to 65k, refrx 24k to 26k, duty 120k to 126k: met); model bench cut to 347k to 379k at every corner and doubled wire (`signoff sim`, 2026-12-24: met); loop 2.56 to 2.74 million: `loop_iterations` (three attempts) in `signoff/pending`; CI's wall time in `docs/runs/` (104.3 minutes, then 62.0 after the model, supply and duty cuts, then 62.2 with run start on the reduced deck and two hold runs a corner, all on 2026-12-24: `ci_time`) |
| R24 | the logic at a large DCO gain | both gears scaled by r at 1/256 LSB, so the final gear's Kp is Kp_lo x 1.58691 MHz (0.595 MHz) at every LSB inside r's clamp, 0.36 MHz at the least; the fast count read wherever the slow count bounds ckdiv at or below 2.4 GHz; the gain and the band step measured by two 64-cycle trials in the band nearer the target (the band step no longer the constant 99); logic bench cases 9 (LSB 3.4 MHz, N = 18, three seeds) and 10 (band step 15 % long and short) | run: logic bench (2026-12-24): 5 of 384 checks fail, each a lock later than 4 us, among them case 9 (two seeds) and case 10 long at N = 18: open, `logic_bench` in `signoff/pending` with three attempts |
| R25 | the slow corner's preset extrapolated on the model's slope | `benches/loop.py`: the hold run's code planned from run start's own LSB over 16 codes on the loop's deck, each preset interpolated between the two codes measured in the loop's own deck, never extrapolated (another hold run otherwise), a second hold run when the windows disagree; the lock window is run lock's last 16 cycles (17 to 32), after the start's transient; an unlocked window prints its figures and 0 | run: loop bench in the third clean-clone CI run of 2026-12-24: two hold runs at every corner, presets {73, 42}, {89, 206} and {21, 167}, windows 6, 6 and 9 of 16 up, locked at tt, ss and ff; the model's step against the transistors' 11.5 / 6.5 / 8.2 % (`docs/runs/ci-2026-12-24-c.md`) |

## Faults, doubled wire loads and crossings

| part | what stands | state |
|---|---|---|
| logic fault | `tests/faults/logic_lockdet_no_slip.patch` (the lock detector's slip count left out), `[[fault]]` on `logic_bench` | caught in the clean-clone CI runs of 2026-12-22 |
| circuit fault caught by a block bench | `tests/faults/circuit_bbpd_data_pins_swapped.patch` (the detector's two data pins swapped in its subcircuit line), `[[fault]]` on `bbpd_sense_late` | caught on a patched copy at tt by `signoff sim` (late_q = 0, early_q = 1), 2026-12-23; the bench first stopped on an inverted staircase and now reads both directions (`docs/failures.md`) |
| circuit fault tried, not caught | `tests/faults/circuit_bbpd_pair_flavour.patch` (one side of the detector's input pair in nmos_rvt): the systematic offset moved from -1.26 to -0.76 ps at tt and every bbpd row passed; no row bounds the systematic offset. Kept as a listed miss, not a `[[fault]]` | listed miss |
| circuit fault that moves a row of the model | `tests/faults/circuit_dco_fine_msb_half_weight.patch` (the fine DAC's MSB capacitor written with bit 5's value): the DAC steps back at 63 -> 64. The model's smooth law fits it within 0.70 % and the model still locks (2.894 us at tt), so `lock_time` can't see it; the model bench's fine run now prints `fine_step_min_lsb` (the staircase's least 16-code step over its mean step), held by the project row `dco_fine_monotonic` (at least 0.5; the architecture's "higher code = higher frequency") | caught on a patched copy at tt by hand (`make start`, the model bench's characterisation without its noise runs, 2026-12-23): -1.478 against 0.958 on the clean tree; not a `[[fault]]` in CI (it reruns the model bench at every corner, about 25 minutes): `fault_circuit_a` in `signoff/pending` |
| layout fault | `tests/faults/layout_ckdiv_period_ns.patch` (ckdiv's period in ns in the ps SDC): setup slack -0.372 ns on a patched copy (flow bench, 2026-12-23) | built, not a `[[fault]]` in CI (its flow run would take CI past its limit): `fault_layout` in `signoff/pending` |
| doubled wire loads | the stretch rows at cwire = 0.30 fF run in CI; `docs/margins.md` (generated by `docs/margins.py` from a run's values) gives every row at tt, ss, ff with 1x and 2x wire and its margin | run in the clean-clone CI run of 2026-12-23 (second): range and duty met at every corner with doubled wire (least overlap 16.41 % at ff, duty 47.98 to 53.09 %); supply_jitter_2x_wire stopped at ss ("Timestep too small"), lock_time_2x_wire read at tt only (3.726 us; the model bench exited 1 at ss and ff); see `docs/margins.md` |
| crossings | `make crossings`: refrx, bbpd, divider, obuf, sfreg, duty and range benches at ss 0.665 V 125 C, ff 0.665 V 125 C, ff 0.735 V -40 C, and passives against transistors (kr = kc = 0.8 at ss, 1.2 at ff) | run 2026-12-23 (`docs/runs/crossings.md`): every row that gave a value met; two benches stopped on bench faults (bbpd's offset staircase too narrow at ss 125 C; the divider's 4 ps step at ff -40 C), mended and run again at that crossing: met |
