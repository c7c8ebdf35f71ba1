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
| range_low: lowest band, fine 0 (<= 3.0 GHz) | 1.417 | 0.652 | 2.905 | range bench by hand, each corner; schematic |
| range_high: highest band, fine 127 (>= 4.5 GHz) | 8.540 | 4.615 | 13.861 | range bench by hand; schematic |
| band_overlap (>= 10 %) | 22.2 | 21.1 | 20.9 | range bench by hand; schematic |
| random_jitter, 10 kHz to 100 MHz (<= 4 ps rms, tt) | 0.90 | (1.21) | - | model bench, `signoff sim ... model --corner tt` (ss: `--corner ss,ff`), 2026-12-22: the model's noisy run (white FM of the ring from its ISFs, reference, detector and obuf lines from `.noise` at the corner, limit cycle and quantisation) RSS the ring's flicker FM, the regulator's noise and obuf's out branch; **estimate** through the model |
| supply_jitter, 10 mV at 100 MHz (<= 6 ps pp) | 0.465 | 0.908 | 0.496 | supply bench by hand; schematic |
| supply_prediction (<= 25 %) | 1.9 | 4.3 | 13.0 | supply bench by hand; ISF prediction (estimate) against the transistor bench |
| reference_spur, first 8 final-gear cycles of run step (<= -32 dBc) | -81.3 | -50.1 (not holding lock) | -65.0 (not holding lock) | loop bench by hand, split, 2026-12-22, run step (transistors, started in lock in the final gear); schematic |
| lock_time, N = 16, band search included (<= 4 us) | 3.15 | 2.89 | LT_FF | model bench (tt, ss as above; ff: CI run of 2026-12-22); **model** (cold start from reset release, the real logic) |
| logic bench: failed checks of 245 (0); reset test: unknown bits (0) | 0; 0 | - | - | logic bench, `python3 benches/logic.py`, 2026-12-22; **model** and RTL |
| duty cycle, mismatch run (50 +/- 4 %) | pending | pending | pending | duty bench not built (obuf alone: 48.7 to 50.6 % over 16 seeds at tt, obuf bench, schematic) |
| power (<= 20 mW, tt) | 3.19 | 2.03 | 5.38 | loop bench by hand, split, run step, cycles 1 to 8; schematic |
| lock on transistors (1) | 1: settle 3.5 ps pp against 3 x 2.3, no slip, flag agrees; ten: 16 counts a cycle, correction -12.3 ps; step holds (2.9 ps pp) | **0**: settle and ten pass (7.9 ps pp against 3 x 5.0; correction -22.4 ps); step drifts 24.3 ps pp in its first 8 cycles | **0**: ten passes (correction -6.5 ps); settle locked only with the logic's 128-cycle high gear (2.8 ps pp, rerun), not with the 64 the bench then wrote; step drifts 22.6 ps pp | loop bench by hand, split (R10), 2026-12-22, about 55 min a corner beside two other corners, with the 64-cycle high gear that the bench then wrote (it now writes the logic's 128); settle: behavioural DCO and dividers fitted at the corner, refrx and bbpd as transistors, the logic co-simulated; ten and step: transistors; schematic |

The loop bench runs the split of design review R10 (the whole transistor run is over 30 minutes a
corner: 17.7 minutes at tt alone, past 90 beside the other benches; it is now `make loop-whole`, its
records in `docs/runs/loop-whole.md`). In its run step, a 20 ps reference step is not pulled back in 32
final-gear cycles at any corner; that, and the step run's drift at ss and ff, are open
(`final_gear_response`, `lock_every_corner` in `signoff/pending`). `docs/lock-transient-tt.png`
(generated by `benches/plot_lock.py`) is the whole transistor run of 2026-12-21 at tt: the high gear
for 64 cycles, the final gear, and a 20 ps step of the reference's phase after 168 final-gear cycles. Every corner's figures of the last CI run are in `build/signoff/pll/report.json`
of that run; the datasheet (`docs/datasheet.md`) holds each block's own figures. Missed budgets of the
plan with no locked row (the fine DAC's LSB, the band span's margin, a settled 10 mV supply step) are
listed in `signoff/pending`.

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
