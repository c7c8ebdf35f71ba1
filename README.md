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
| range_low: lowest band, fine 0 (<= 3.0 GHz) | 1.416 | 0.652 | 2.905 | range bench: tt by `signoff sim ... range --corner tt` on 2026-12-22 with the 0.4 kHz gate filter; ss and ff by hand before that filter; schematic |
| range_high: highest band, fine 127 (>= 4.5 GHz) | 8.538 | 4.615 | 13.861 | as above; schematic |
| band_overlap (>= 10 %) | 22.3 | 21.1 | 20.9 | as above; schematic |
| random_jitter, 10 kHz to 100 MHz (<= 4 ps rms, tt) | 0.90 | (1.21) | - | model bench, `signoff sim ... model --corner tt` (ss: `--corner ss,ff`), 2026-12-22: the model's noisy run (white FM of the ring from its ISFs, reference, detector and obuf lines from `.noise` at the corner, limit cycle and quantisation) RSS the ring's flicker FM, the regulator's noise and obuf's out branch; **estimate** through the model |
| supply_jitter, 10 mV at 100 MHz (<= 6 ps pp) | 0.465 | 0.908 | 0.496 | supply bench by hand; schematic |
| supply_prediction (<= 25 %) | 1.9 | 4.3 | 13.0 | supply bench by hand; ISF prediction (estimate) against the transistor bench |
| reference_spur, run step's 16 final-gear cycles before the step, locked window only (<= -32 dBc) | -58.2 | not shown | not locked (-78.0 dBc read from the unlocked window, not the row's) | loop bench in the clean-clone CI run of 2026-12-22, its saved data re-read with the committed measurement (`docs/runs/ci-2026-12-22.md`); schematic |
| lock_time, N = 16, band search included (<= 4 us) | 3.15 | 2.89 | 3.53 | model bench, `signoff sim signoff/pll.toml model --corner C`, 2026-12-22 (ff after the ISF kick count was raised to 28); **model** (cold start from reset release, the real logic around models fitted at the corner) |
| logic bench: failed checks of 245 (0); reset test: unknown bits (0) | 0; 0 | - | - | logic bench, `python3 benches/logic.py`, 2026-12-22; **model** and RTL |
| duty cycle, mismatch run (50 +/- 4 %) | pending | pending | pending | duty bench not built (obuf alone: 48.7 to 50.6 % over 16 seeds at tt, obuf bench, schematic) |
| power (<= 20 mW, tt) | 3.14 | - | - | same run and window; schematic |
| lock on transistors (1) | 1: preset {80, 3} settled; settle 3.5 ps pp against 3 x 2.35, flag agrees; ten 16 counts a cycle; step 7 of 16 up, 5.5 ps pp | not shown: the bench stopped at an undecided read of up (since mended) | **0**: preset settled, settle and ten pass; run step 0 of 16 up (fb early every cycle), 5.5 ps pp against 3 x 1.17 | same; schematic, logic co-simulated |
| model_agreement: model against transistors on the 20 ps step (<= 20 %) | 5.0 | not shown | 16.8 | the CI run's transistor data (re-read) against the model run with the committed code (jump after its regulator settles, reference aligned onto fb's first edge; the CI run's own figures, before those mends, were 69.6 and 48.7); model and schematic |

The loop bench runs the split of design review R10 (the whole transistor run is over 30 minutes a
corner; it is `make loop-whole`, its records in `docs/runs/loop-whole.md`). Its band and code come
from the model's calibration at the corner, measured again at the loop deck's own step (R13, R17).
`docs/lock-transient-tt.png` (generated by `benches/plot_lock.py`) is the whole transistor run of
2026-12-21 at tt. The datasheet (`docs/datasheet.md`) holds each block's own figures, the model's
and the logic's. Missed budgets of the plan and open review cases with no locked row are listed in
`signoff/pending`.

### Bench minutes

From the clean-clone CI run of 2026-12-22 (`docs/runs/ci-2026-12-22.md`; eight jobs at once on 8
cores, so each bench ran beside others): minutes a corner, taken from each run folder's first and last files.

| bench | tt | ss | ff | with doubled wire (tt / ss / ff) |
|---|---|---|---|---|
| loop | 92 (stopped at its last reading) | 57 (stopped after settle) | 88 | - |
| model | 24 | 20 | 22 (stopped in the ISF; 17 alone after the fix) | 22 / 21 / 19 |
| range | 16 | 18 | 16 | 14 / 15 / 14 |
| supply | 19 | 24 | 24 | 17 / 21 / 21 |
| sfreg | 9 | 9 | 9 | - |
| bbpd | 4 | 4 | 4 | - |
| divider | 2 | 2 | 2 | - |
| obuf, refrx | 1, 0 | 1, 0 | 1, 0 | - |
| logic (no corner) | 0.2 | - | - | - |

CI in all (install, `make test`, `signoff run`): 105.5 minutes (6330 s), against its 30-minute aim
(R17; `ci_time` in `signoff/pending`). Its verdict was SIGNOFF FAIL: the range bench stopped at its
pushing figure (vreg no longer follows a vdd step through the 0.4 kHz gate filter; the figure is now
left out; the range bench at tt then passed alone in 10 minutes: 1.416 and 8.538 GHz, 22.3 % overlap), the model bench at ff on an ISF phase gap (28 kicks now; the model bench at ff then passed
alone: lock 3.53 us), and the loop bench at tt and ss on an undecided read of up (now read where the
logic samples it; tt's saved data re-read with it: locked). Those mends are not yet run by a whole CI.

![lock transient at tt](docs/lock-transient-tt.png)


## Two commands on a fresh machine

The machine needs this kind of workplace's EDA tools (ngspice 45 with OSDI and d_cosim, Verilator 5,
Icarus 13, Yosys, the ASAP7 kit under `$PDK_ROOT`) and the project's sign-off command `signoff`.

- Run the closed loop at the typical corner (installs the Python packages, builds the logic library,
  then runs the loop bench's split with the model's characterisation, about 65 minutes alone):
  `python3 -m pip install -r requirements.txt && make cosim && signoff sim signoff/pll.toml loop --corner tt`
- Pass the tests: `python3 -m pip install -r requirements.txt && make test`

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
