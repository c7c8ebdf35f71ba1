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
| range_low: lowest band, fine 0 (<= 3.0 GHz) | 1.401 | 0.643 | 2.888 | range bench in the clean-clone CI run of 2026-12-25, sixth (`docs/runs/ci-2026-12-25-f.md`); schematic; no mismatch; with the specification's 15 mV per device the range is not covered at ss's top and ff's bottom (design review R20) |
| range_high: highest band, fine 127 (>= 4.5 GHz) | 8.457 | 4.553 | 13.795 | as above; schematic (doubled wire at ss: 4.516); no mismatch; with the specification's 15 mV per device the range is not covered at ss's top and ff's bottom (design review R20) |
| band_overlap (>= 10 %) | 21.71 | 20.24 | 22.33 | as above; schematic |
| random_jitter, 10 kHz to 100 MHz (<= 4 ps rms, tt) | 0.89 | (1.19) | (0.82) | model bench in the same CI run; **estimate** through the model |
| supply_jitter, 10 mV at 100 MHz (<= 6 ps pp) | 0.792 | 0.932 | 1.040 | supply bench in the same CI run, read against the no-ripple twin edge by edge; schematic |
| supply_prediction (<= 25 %) | 2.8 | 2.7 | 2.3 | same runs; ISF prediction (estimate) against the transistor bench |
| reference_spur, run lock's cycles 17 to 32, locked window only (<= -32 dBc) | -64.9 | -63.2 | -69.4 | loop bench in the same CI run, the final gear at the SCALE the part would run there (65, 30, 140); schematic |
| lock_time, N = 16, band search and gain trials included (<= 4 us) | 3.702 | 3.702 | 3.446 | model bench in the same CI run; **model** (doubled wire: 3.702 / 3.702 / 3.446; N = 18: 3.702 / 3.85 / 3.702) |
| dco_fine_monotonic, project row (>= 0.5) | 0.954 | 0.908 | 0.955 | model bench's fine run, same runs; schematic |
| logic bench: failed checks of 384 (0); reset test: unknown bits (0) | 5 (*missed*: late locks after R24's gain trials, `signoff/pending`); 0 | - | - | logic bench in the same CI run; **model** and RTL |
| duty cycle, least and greatest over 16 mismatch seeds, 15 mV (50 +/- 4 %) | 48.70 / 52.49 | 47.96 / 53.12 | 49.14 / 52.25 | duty bench in the same CI run; schematic |
| logic's routed layout: setup / hold slack (>= 0 ns), routing violations (0) | 0.036 / 0.019 ns, 0 | - | - | flow bench in the same CI run |
| power (<= 20 mW, tt) | 3.15 | (2.00) | (5.33) | loop bench in the same CI run, run lock's window; schematic |
| lock on transistors (1) | 1: preset {73, 41} after 2 hold runs, SCALE 65; settle locked; window 6 of 16 up, 2.48 ps pp against 3 x 2.40 | 1: preset {89, 205} after 2 hold runs, SCALE 30; window 6 of 16 up, 3.41 against 3 x 2.42 | 1: preset {21, 171} in band 22 after 2 hold runs, SCALE 140; window 6 of 16 up, 1.70 against 3 x 2.37 | loop bench in the same CI run; schematic, logic co-simulated (settle: behavioural regulator and DCO with R14's creep and pushing) |
| model_agreement: model's correction against the transistors' own on the 20 ps step (<= 20 %) | 6.1 | 22.8 (*missed*) | 7.1 | loop bench in the same CI run (48.7 / 84.9 / 19.4 before the model's mend); model against schematic |
| bbpd_tau, project row: the detector's regeneration time constant (<= 40 ps) | 1.37 | 2.34 | 1.09 | detector bench in the same CI run (slowest of its resolve cases 42.5 / 58.2 / 37.9 ps); schematic |
| cost: `BENCH.iterations` (bounds: loop 900k, model 400k, range 250k, supply 400k, duty 200k, sfreg 120k, bbpd / divider / obuf 80k, refrx 40k) | loop 2.57M (*missed*), model 349k, range 229k, supply 242k, duty 41k, sfreg 49k, bbpd 75k, divider 66k, obuf 62k, refrx 25k | loop 2.56M, model 380k, range 240k, supply 237k, duty 40k, sfreg 49k, bbpd 77k, divider 66k, obuf 65k, refrx 26k | loop 2.55M, model 347k, range 218k, supply 245k, duty 41k, sfreg 54k, bbpd 75k, divider 66k, obuf 60k, refrx 24k | the same CI run |

The loop bench runs the split of design review R10 (the whole transistor run is over 30 minutes a
corner; it is `make loop-whole`, its records in `docs/runs/loop-whole.md`). It measures only what its
preset and the model's step run need: run ends plans the code (the period model between the two end
codes), run start settles the ring at it from the operating point, and the hold runs measure the
preset at the loop's step; these three run on the deck less the blocks that idle there, and a short
warm-up of the whole deck follows. The transistor step run is two twins (R10's run (c): run lock's
last 16 cycles are the lock window, spur, power and the ten cycles of run (b); run step is its twin
with the 20 ps step after cycle 14; the response is their difference). The twins are one ngspice run
through ngspice's shared library (`model/fork_run.py`): it forks a probe branch that reads fb's
first edge, takes the alignment from it, and forks the twins 2 ns before the step, so that they
share every time point before it.
`docs/lock-transient-tt.png` (generated by `benches/plot_lock.py`) is the whole transistor run of
2026-12-21 at tt. The datasheet (`docs/datasheet.md`) holds each block's own figures, the model's
and the logic's; its figures predate the benches' cost cuts of 2026-12-24. Missed budgets of the plan
and open review cases with no locked row are listed in `signoff/pending`.

### Bench cost and minutes

Cost is counted: every bench prints `iterations` (ngspice's transient Newton iterations over its runs
at the corner; `rusage all` at the end of every deck, read by `model/spice.py`), in the table above.
What costs is iterations times the size of the deck. The last clean-clone CI run
(`docs/runs/ci-2026-12-25-g.md`) took **53.6 minutes**, over the 40-minute bound, and ended `SIGNOFF OPEN`, with every open item
in `signoff/pending`; it did the same work to the last iteration as the sixth (`-f.md`), which took
41.5 minutes, every bench 30 to 40 % slower. The sixth's spec phase took 39.3 minutes, 39.9 in the
run before it (`-e.md`), which did the same work. The day's earlier runs, before the regenerating detector and
its resolve case, took 38.5 to 43.6 minutes (`ci_time` holds the 40-minute bound). Minutes a corner
in the fifth run (`-e.md`; tt / ss / ff, doubled wire in parentheses): loop 26.6 / 25.6 / 26.6, model 7.0
(7.0) / 14.8 (6.9) / 17.1 (5.2), supply 7.6 (9.1) / 7.2 (8.1) / 7.5 (7.8), range 4.1 (14.0) / 4.2
(14.4) / 3.6 (10.2), duty 3.6 (5.2) / 4.0 (4.0) / 3.3 (3.8), divider 3.2 / 3.4 / 3.0, sfreg 2.4 / 2.4 /
2.6, bbpd 2.8 / 2.9 / 2.7, obuf 1.0 / 1.1 / 0.9, refrx under 0.1; flow 22.9 (OpenROAD on every core)
and logic 0.4 once. The loop bench's counted cost by run, at tt: the settling run (behavioural DCO and
dividers, 344 reference cycles at 2.4 ps) about 1.23 million, the forked twins 0.68 million with their
probe, ends, start, two hold runs, warm and pushing the rest.

CI's wall time on a clean clone is in `docs/runs/`; `ci_time` in `signoff/pending` holds it against
the 40-minute bound and `ci_budget` against the plan's 30 minutes with the four faults. signoff runs
the faults after every row, so the layout fault's flow run and the fine DAC's fault (the model bench
at every corner) are kept out of CI (`fault_layout`, `fault_circuit_a`).

![lock transient at tt](docs/lock-transient-tt.png)

![cold start from reset, model, tt](docs/lock-from-reset-tt.png)


## Two commands on a fresh machine

The machine needs this kind of workplace's EDA tools (ngspice 45 with OSDI and d_cosim, Verilator 5,
Icarus 13, Yosys, the ASAP7 kit under `$PDK_ROOT`) and the project's sign-off command `signoff`.

- Start the clock at the typical corner (installs the Python packages, builds the model, then runs
  the model bench's short transistor runs at tt without their noise runs, fits the real-number model
  to them and starts it from reset release at N = 16; 2.4 minutes at tt beside the loop and flow benches'
  runs, 2026-12-24): `python3 -m pip install -r requirements.txt && make start`. It prints the fitted
  law's ends, the fine LSB and the fine DAC's least step, lock_us (model, noiseless: the start-up's
  sequence and timing), the final band and fine codes, and writes the plot
  `build/start/tt/lock-from-reset-tt.png` (states, codes, frequency and phase error against time;
  the committed `docs/lock-from-reset-tt.png` is that run of 2026-12-24, with the gain trials after the
  search: lock_us 3.446 us, final code {49, 63}, law worst 0.60 %, LSB 1.553 MHz). `make start CORNER=ss` for another corner.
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
