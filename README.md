# acasampleclock

acasampleclock is the sampling-clock PLL of a time-interleaved ADC of up to 4.5 GS/s: a bang-bang
digital PLL that makes 3.0 to 4.5 GHz (N = 12, 14, 16, 18) from a 250 MHz reference, designed at
transistor level on ASAP7 LVT FinFETs at 0.7 V (0.665 to 0.735 V), -40 to 125 C. Its point is supply
noise: the three-stage inverter ring runs near 0.45 V on a source-follower island (sfreg) whose
rejection is sized from an impulse-sensitivity-function (ISF) budget, and the ISF prediction of the
supply-induced jitter is checked against the transistor bench at every corner. This is a pre-layout
design on predictive models: resistors and capacitors are ideal (ASAP7 has none), spread 20% over the
corners, with 0.15 fF of wire load on every local net.

```
 refin --[50R]--> refrx --ref--+---------------------------------------> logic (rtl/, clk = ref)
                               |                                          ^ up   | band[5:0] fine[6:0]
                               v ck                                       |      | reg_en reg_fast
            fbb -> d, fb -> db bbpd --q (fb late: raise)------------------+      | nsel[1:0] div_rstb
                        ^                                                        v (kit BUFx2 on vdd)
                        |                    vdd -> sfreg --vreg--> dco --p0--> obuf --out--> 100 fF
                        |                                            p1,p2: matched dummy obufs
                      retime <-- divn (N/2) <-- div2 <------------------------- loc
                        ^ ck = loc
```

## Results

Each figure names its run and says what it is: **schematic** (transistors, ngspice), **model**
(real-number models) or **estimate** (ISF and `.noise` budget). No figure here comes from an extracted
layout: on ASAP7 no analog block is drawn. A row marked *missed* or *pending* is not met; the full
list with reasons is `signoff/pending`. Runs were made with `signoff sim signoff/pll.toml BENCH
--corner C` or by the bench script named (run folders under `build/`, not committed).

| row (limit) | tt | ss | ff | run; kind |
|---|---|---|---|---|
| range_low: lowest band, fine 0 (<= 3.0 GHz) | 1.416 | 0.652 | 2.904 | range bench in the clean-clone CI run of 2026-12-23, second (`docs/runs/ci-2026-12-23-b.md`); schematic |
| range_high: highest band, fine 127 (>= 4.5 GHz) | 8.538 | 4.614 | 13.860 | as above; schematic |
| band_overlap (>= 10 %) | 22.3 | 22.2 | 20.9 | as above; schematic |
| random_jitter, 10 kHz to 100 MHz (<= 4 ps rms, tt) | 0.91 | (1.14) | (0.99) | model bench in the clean-clone CI run of 2026-12-23, second (`docs/runs/ci-2026-12-23-b.md`): the model's noisy run (white FM of the ring from its ISFs, reference, detector and obuf lines from `.noise` at the corner, limit cycle and quantisation) RSS the ring's flicker FM, the regulator's noise and obuf's out branch; **estimate** through the model |
| supply_jitter, 10 mV at 100 MHz (<= 6 ps pp) | 0.782 | 0.939 | 1.039 | supply bench in the clean-clone CI run of 2026-12-23, second (`docs/runs/ci-2026-12-23-b.md`); schematic |
| supply_prediction (<= 25 %) | 5.4 | 2.1 | 3.0 | same runs; ISF prediction (estimate) against the transistor bench |
| reference_spur, run step's cycles 21 to 36, locked window only (<= -32 dBc) | -62.7 | -78.3 (read again by hand) | -66.3 | loop bench in the clean-clone CI run of 2026-12-23, second (`docs/runs/ci-2026-12-23-b.md`); at ss the bench stopped on an undecided detector level outside its judged window (`docs/failures.md`), and its saved waveforms were read again by hand with the fixed bench; schematic |
| lock_time, N = 16, band search included (<= 4 us) | 3.15 | 3.15 | 2.894 | model bench in the clean-clone CI run of 2026-12-23, second (`docs/runs/ci-2026-12-23-b.md`); **model** (cold start from reset release, the real logic around models fitted at the corner) |
| dco_fine_monotonic, project row: fine DAC's least 16-code step over its mean (>= 0.5) | 0.958 | 0.907 | 0.978 | model bench's fine run in the clean-clone CI run of 2026-12-23, second (`docs/runs/ci-2026-12-23-b.md`); schematic |
| logic bench: failed checks of 245 (0); reset test: unknown bits (0) | 0; 0 | - | - | logic bench in the clean-clone CI run of 2026-12-23, second (`docs/runs/ci-2026-12-23-b.md`); **model** and RTL |
| duty cycle, least and greatest over 16 mismatch seeds, 15 mV (50 +/- 4 %) | 48.71 / 52.49 | 48.00 / 53.11 | 49.15 / 52.26 | duty bench in the clean-clone CI run of 2026-12-23, second (`docs/runs/ci-2026-12-23-b.md`); schematic |
| logic's routed layout: setup / hold slack (>= 0 ns), routing violations (0) | 0.038 / 0.017 ns, 0 | - | - | flow bench in the clean-clone CI run of 2026-12-23, second (`docs/runs/ci-2026-12-23-b.md`) (worst of the slow and fast corners, 5 % derate; 996 um2 of cells); routed layout |
| power (<= 20 mW, tt) | 3.15 | (2.00, by hand) | (5.33) | loop bench, run step's judged window, same runs; schematic |
| lock on transistors (1) | 1: preset {73, 42} after 1 hold run; settle 3.59 ps pp against 3 x 2.35; ten 16 counts; step 7 of 16 up, 2.79 ps pp | 1 (read again by hand): preset {89, 206}; settle 7.87 against 3 x 5.13; step 7 of 16 up, 6.91 ps pp | 1: preset {21, 166} in band 22; settle 2.47 against 3 x 1.08; step 7 of 16 up, 2.75 ps pp | loop bench in the clean-clone CI run of 2026-12-23, second (`docs/runs/ci-2026-12-23-b.md`); schematic, logic co-simulated (settle: behavioural regulator and DCO with R14's creep and pushing) |
| model_agreement: model against transistors on the 20 ps step (<= 20 %) | 9.4 | 14.5 (by hand) | 1.1 | same runs: the model fitted at the corner, its law moved onto the hold run's measured frequency and LSB, from the same preset; model against schematic |

The loop bench runs the split of design review R10 (the whole transistor run is over 30 minutes a
corner; it is `make loop-whole`, its records in `docs/runs/loop-whole.md`). Its band and code come
from the model's calibration at the corner, measured again at the loop deck's own step (R13, R17).
`docs/lock-transient-tt.png` (generated by `benches/plot_lock.py`) is the whole transistor run of
2026-12-21 at tt. The datasheet (`docs/datasheet.md`) holds each block's own figures, the model's
and the logic's. Missed budgets of the plan and open review cases with no locked row are listed in
`signoff/pending`.

### Bench minutes

Minutes a corner, from each run folder's first and last files (the loop bench: its own bench_wall_s),
in the last clean-clone CI run, the second of 2026-12-23 (`docs/runs/ci-2026-12-23-b.md`: eight jobs
on 8 cores; two `make start` runs beside its first 20 minutes and the crossings runs beside its last
ten).

| bench | tt / ss / ff | doubled wire, tt / ss / ff |
|---|---|---|
| loop | 92 / 82 (stopped after its runs, see the record) / 83 | - |
| model | 27 / 23 / 25 | 22 / 21 / 22 |
| range | 16 / 21 / 19 | 13 / 15 / 13 |
| supply | 23 / 27 / 27 | 17 / 23 / 23 |
| duty | 7 / 7 / 6 | 6 / 8 / 8 |
| sfreg | 8 / 8 / 8 | - |
| bbpd | 6 / 5 / 5 | - |
| divider | 3 / 2 / 2 | - |
| obuf, refrx | 1, 0 | - |
| flow (no corner) | 12.8 | - |
| logic (no corner) | 0.2 | - |

CI in all (install, `make test` with 221 tests, `signoff run` with its spec check 102 minutes and its
faults 8): 110.1 minutes, against CI's 30-minute aim and its 120-minute limit (`ci_time` in
`signoff/pending`). The loop bench sets the length: its corners run 82 to 92 minutes each, the step
run alone 34 to 43. signoff runs the faults after every row, so the layout fault's flow run (16
minutes) and the fine DAC's fault (the model bench at every corner, about 25) are kept out of CI
(`fault_layout`, `fault_circuit_a`).

![lock transient at tt](docs/lock-transient-tt.png)

![cold start from reset, model, tt](docs/lock-from-reset-tt.png)


## Two commands on a fresh machine

The machine needs this kind of workplace's EDA tools (ngspice 45 with OSDI and d_cosim, Verilator 5,
Icarus 13, Yosys, the ASAP7 kit under `$PDK_ROOT`) and the project's sign-off command `signoff`.

- Start the clock at the typical corner (installs the Python packages, builds the model, then runs
  the model bench's short transistor runs at tt without their noise runs, fits the real-number model
  to them and starts it from reset release at N = 16; 15 minutes at tt beside a full CI on 8 cores,
  2026-12-23): `python3 -m pip install -r requirements.txt && make start`. It prints the fitted
  law's ends, the fine LSB and the fine DAC's least step, lock_us (model, noiseless: the start-up's
  sequence and timing), the final band and fine codes, and writes the plot
  `build/start/tt/lock-from-reset-tt.png` (states, codes, frequency and phase error against time;
  the committed `docs/lock-from-reset-tt.png` is that run's). `make start CORNER=ss` for another corner.
- Pass the tests: `python3 -m pip install -r requirements.txt && make test`

The closed loop on transistors at tt is the loop bench (about an hour beside other runs):
`make cosim && signoff sim signoff/pll.toml loop --corner tt`.

CI (`.ci/run`) installs the Python packages in `requirements.txt`, runs `make test`, then
`signoff run signoff/pll.toml -j $(nproc)` whole, and prints `signoff/pending`.

## Sign-off

`signoff` is the sign-off tool this project needs (`signoff help`); the project does not write, wrap
or test its checks. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, with its reason; the design is not
signed off while it says so.

## Layout of the repository

- `spice/` the eight leaf blocks, one a file (refrx, bbpd, dco, sfreg, div2, divn, retime, obuf), and
  `pll_top.sp`, which joins them.
- `rtl/` the loop's logic (SystemVerilog, one module a file: sequencer, registers, counters,
  acquisition, filter, gain scale, lock detector) and its co-simulation wrapper; `make cosim` builds it with
  Verilator for ngspice's d_cosim.
- `benches/` the benches that `signoff/pll.toml` names (range, supply, loop, model, logic, and each
  block's own).
- `model/` the real-number models (`*_rnm.sv`: DCO, regulator, dividers, detector; `pll_rnm.sv` wraps
  them around the logic; `make model` builds it in Icarus, `rnm.py` runs it), measurement code
  (`measure.py`), the ngspice runner (`spice.py`), the ISF technique (`isf.py`) and the budget
  (`budget.py`).
- `tb/` the logic's self-checking bench around the model (`pll_ctrl_tb.sv`, `make logic-bench`) and
  its reset test (`pll_ctrl_reset_tb.sv`, `make reset-test`).
- `signoff/` the configuration, the locked limits' copy and `pending`.
- `tests/` unit tests (`cases/` the project's own inputs, `fixtures/` files from elsewhere, `faults/`
  planted bugs).
- `docs/` the datasheet, the ISF budget, the review table, the failure notes, the attempts at missed
  rows (`attempts/`), run records (`runs/`) and plots; `doc/design_review.rst` the second reading's
  cases.
