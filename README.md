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

RESULTS_TABLE

## Two commands on a fresh machine

The machine needs this kind of workplace's EDA tools (ngspice 45 with OSDI and d_cosim, Verilator 5,
Icarus 13, Yosys, the ASAP7 kit under `$PDK_ROOT`) and the project's sign-off command `signoff`.

- Run the closed loop on transistors at the typical corner (builds the logic library first):
  `make cosim && signoff sim signoff/pll.toml loop --corner tt`
- Pass the tests: `make test`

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
- `rtl/` the loop's logic (SystemVerilog) and its co-simulation wrapper; `make cosim` builds it with
  Verilator for ngspice's d_cosim.
- `benches/` the benches that `signoff/pll.toml` names (range, supply, loop, and each block's own).
- `model/` measurement code (`measure.py`), the ngspice runner (`spice.py`), the ISF technique
  (`isf.py`) and the budget (`budget.py`).
- `signoff/` the configuration, the locked limits' copy and `pending`.
- `tests/` unit tests (`cases/` the project's own inputs, `fixtures/` files from elsewhere, `faults/`
  planted bugs).
- `docs/` the datasheet, the ISF budget, the review table, the failure notes and plots.
