# DCO: design notes

The block `spice/dco.sp` (architecture sections 2 and 4): a three-stage inverter ring on vreg, a
6-bit binary band bank and a 7-bit binary fine DAC of switched ideal capacitors on every ring node,
every control re-buffered by an inverter on vreg (R11). Its bench is `benches/range.py` (sfreg +
dco + obuf, frequency read at obuf's `loc`, R8); `benches/plot_range.py` draws `docs/dco-tuning.png`
from the bench's three corner runs.

Every figure below is schematic unless it says estimate, and names its run. Runs by hand:
`SIGNOFF_CORNER=<c> python3 benches/range.py`, run folder `build/runs/dco/range_<c>/` (figures in
its `figures.txt`); design runs under `build/runs/dco/explore/`.

## 1. How the sizes came about

**The ring's law (explore runs `ring2`, `ring3`: a bare 3-stage ring, ideal vreg, ideal load).**
Near threshold the ring is current-limited: the supply current a fin of ring device hardly moves
with the load (l = 40 nm, 0.45 V, tt: 4.23 uA a fin from 2 to 20 fF a node), so f = K / C_node with
K = I / (3 vreg), and the ring's own capacitance is 0.14 (ss) to 0.20 (ff) fF a fin. Self-loaded at
ss the 40 nm ring still runs at 14.8 GHz, so twice the minimum length costs no range (flicker).
d ln f / d ln vreg of the bare ring: 3.4 (ss), 2.75 (tt), 2.1 (ff).

**Power.** 672 + 672 fins a stage: 672 x 4.23 uA = 2.84 mA at tt, about 2.0 mW from vdd. The range
bench reads 2.26 mW from vdd for sfreg and the ring together at the 4 GHz code (`range_tt`).

**The two range ends.** Both rows pin one end each: band 63 fine 127 at ss (cold, slow, kc 1.2,
lowest vreg) must reach 4.5 GHz, band 0 fine 0 at ff must come down to 3.0 GHz. Between them lie
the corner spread of K (current, 2.5x from ss to ff at fixed vreg) and of the ideal capacitors (kc
1.2 against 0.8), and sfreg's vreg, which rises from ss to ff too. So the fixed capacitance is set
for the ss top (Cfix 113 fF a node: top code 4.61 GHz at ss) and the bank for the ff bottom (63 band
steps + 127 fine steps = 1263 fF effective a node: 2.90 GHz at ff). A smaller Cfix would only move
both ends up and need a larger bank.

**Band and fine steps.** 127 Cf = 1.3 Cb: the fine range is 1.3 band steps, so adjacent bands
overlap by about 23% of a fine range at every corner (both scale as f^2 / K, so the ratio does not
move with the corner). Cb = 19.67 fF, Cf = 0.200 fF (effective, kc = 1).

**Switches.** NMOS from the bottom plate to vss, gate at vreg from the re-buffer (explore run `sw`:
8.0 kohm a fin at vgs 0.45 V, 20 nm, tt; 9.8 kohm at ss; 0.011 fF a fin at the drain when off).
Band bit k: 32 x 2^k fins (Ron Cu = 5 ps at tt). Fine bit k: 2^k fins. Each capacitor is sized so
that its effective step Cu^2 / (Cu + Cbp) (Cbp: 0.15 fF of wire + the switch's fins) is binary,
which is what keeps the fine DAC's small bits binary with a wire load as large as the LSB
capacitor: fine 63 -> 64 reads 1.16 (ss), 1.02 (tt), 0.96 (ff) LSB (runs `range_<c>`, tail; the
step reads to about 0.1 MHz, so run to run it moves by 0.1 to 0.15 LSB).
Explore run `fine` (tt, ideal vreg 0.45 V, band 47): bit weights 1.06, 1.96, 3.86, 7.69, 15.5,
31.0, 62.8 LSB.

## 2. Figures of the range bench (schematic)

| figure | ss (`range_ss`) | tt (`range_tt`) | ff (`range_ff`) | row or budget |
|---|---|---|---|---|
| fmin_ghz (band 0, fine 0) | 0.652 | 1.417 | **2.905** | range_low <= 3.0: met (3.2% margin at ff) |
| fmax_ghz (band 63, fine 127) | **4.615** | 8.540 | 13.861 | range_high >= 4.5: met (2.6% margin at ss) |
| overlap_pct (least) | 21.1 | 22.2 | 20.9 | band_overlap >= 10: met |
| band nearest 4 GHz | 62 | 49 | 21 | |
| lsb_mhz (fine range / 127 there) | 3.38 | 1.59 | 0.72 | <= 1.0 tt, <= 1.5 any: **missed** at tt and ss |
| fine_range_mhz | 428.7 | 201.4 | 91.1 | |
| band_step_mhz | 337.0 | 156.9 | 70.3 | |
| fine range / band step | 1.27 | 1.28 | 1.30 | >= 1.6 (R9): **missed** |
| fine_msb_step_mhz (63 -> 64) | 3.93 | 1.62 | 0.69 | monotonic |
| span (band 63 / band 0, lesser) | 6.32 | 5.49 | 4.45 | >= 3.0: met; >= 1.65 x spread: **missed** (below) |
| vreg_v (sfreg) | 0.412 | 0.450 | 0.495 | |
| ring_power_mw (sfreg's vdd current x vdd) | 1.14 | 2.26 | 4.29 | about 2 mW at tt |
| pushing_mhz_per_mv at about 4.16 GHz | 38.2 | 25.2 | 16.1 | reported for sfreg |
| pushing_kv (d ln f / d ln vreg) | 3.84 | 2.76 | 1.94 | |
| wall time of the bench (shared machine) | 95 s | 89 s | 90 s | <= 10 min a corner |

Doubled wire loads (cwire 0.30 fF, stretch rows; runs `range_ss_cwire0.3f`, `range_ff_cwire0.3f`):
fmax 4.574 GHz at ss, fmin 2.904 GHz at ff, overlap 19.2% (ss) and 16.3% (ff); at tt (signoff sim,
`build/signoff/pll.sim.range/spec`) 1.416 to 8.478 GHz, overlap 17.9%. The wire on the
fine DAC's bottom plates is what moves: the small bits were sized for 0.15 fF.

**Spread of one code from ss to ff** (the three runs): band 63 fine 127: 3.00; band 32 fine 0: 4.26;
band 0 fine 0: 4.46. The rows need span(ff) x (fine range) >= 1.5 x the top code's spread, which
holds with 5.9% to spare (4.615 / 4.5 x 3.0 / 2.905); R5 asks 10%, and asks the band span alone to
be 1.65 x the spread (4.95): missed, span(ff) = 4.45.

**Why the LSB and the 1.6 ratio are missed.** Both steps grow as f^2 / K, so at a fixed 4 GHz the
band step is set by how far apart the range ends sit: the 1/f range of the bank at tt is
(1/f_bot - 1/f_top), and the rows force it to cover the whole corner spread. With a spread of 3.0
at the top code the band step at 4 GHz is 157 MHz at tt and 337 MHz at ss; an LSB of 1.0 MHz at tt
would leave a fine range of 127 MHz, less than one band step. So the fine range was kept at 1.3
band steps (the overlap row, at every corner, with margin for mismatch) and the LSB is what gives.
At ss, 4 GHz sits in band 62, where the steps are largest (LSB 3.4 MHz).

**What would recover them: vreg.** The bank's spread comes as much from vreg as from the devices:
sfreg gives 0.412 V at ss and 0.495 V at ff, against 0.43 and 0.47 V in the plan, and the ring's
d ln f / d ln vreg is 2 to 3.8. With vreg at the plan's values the first sizing (Cfix 127 fF, bank
1111 fF, explore run `dco1` with an ideal vreg) covered 3.0 to 4.5 GHz with an LSB of 1.34 MHz at tt.
A vreg that falls from ss to ff (a threshold-tracking reference) instead of rising would shrink the
spread further: the bare ring at vreg 0.50 V (ss) against 0.43 V (ff) spreads by 1.6, not 3.2
(explore run `ring3`). That is sfreg's choice; the pushing figures above are what it must reject.

**Margins against vreg.** At the ss top, 115 MHz of margin is about 2.7 mV of vreg (38 MHz/mV at
4.1 GHz, more at 4.6); at the ff bottom, 95 MHz is about 8 mV. A change to sfreg's vreg at ss of
more than a few millivolts needs Cfix retuned (1 fF of Cfix moves the ss top by about 20 MHz).

**For other blocks.** The fastest band at ff runs at 13.9 GHz (`range_ff`): the dividers' "count
right up to 1.1 x the fastest band at ff" (R5) means 15.2 GHz at loc. The ring draws 1.6 mA (ss)
to 6.1 mA (ff) from vreg. Every node carries about 1.3 to 1.6 pF at the bottom code.

## 3. The bench

- One start run (en and fast through kit buffers, fast released at 250 ns, vreg checked settled at
  450 ns: under 0.3 mV in its last 40 ns; then two probe codes that plan the others), then three runs
  from its last state, two at a time: bands 0..31, bands 32..63 (snake order, fine 0 and 127 at each
  band), and a tail at the band nearest 4 GHz (fine 63 -> 64 over 10 ns each, then a 20 mV step of
  vdd whose slow rise of vreg through sfreg's filter gives df/dvreg by a fit of windowed frequency
  against windowed mean vreg).
- Frequencies from rising edges of loc at half of vdd's mean in each window (model/measure.py), over
  whole cycles (at least 8, at least 0.8 ns) after max(0.5 ns, 2 cycles) of settling; a window
  with fewer than 6 edges or a time step over 1/50 of its period fails the bench.
- Time step: 1/54 of the shortest period a run is planned to meet, and at most 5 ps.
- The obuf on p0 drives 100 fF at out and 3 fF at loc; p1 and p2 each carry an identical obuf with
  the same loads (matched dummies).

## 4. Failure notes (symptom / cause / fix)

**Transient stalled at the first control edge.** Symptom: a 22 ns staircase ran over 10 minutes
without finishing; the same deck with ideal sources at the control pins took 1 s. Cause: the kit's
extracted BUFx2 view (milliohm resistor meshes, attofarad capacitors) made ngspice's default sparse
solver take about 10 Newton iterations a point (buffer alone: 40000 iterations for 3 ns). Fix:
`.options klu` (6000 iterations for the same run); the project's kit-cell helper now takes the
kit's schematic view, which has no such meshes.

**vreg kicked 16 mV at the start of every staircase run.** Symptom: bands 0 to 6 read flat and out
of order, a 180 MHz jump between band 31 and 32, vreg relaxing over 200 ns. Cause: the runs started
from the start run's last state with `uic`; `wrnodev` writes only the circuit's nodes, so the
BSIM-CMG devices' internal nodes started at 0 and 60 mA flowed in the first nanosecond. Fix: keep
the `.ic` lines and drop `uic`: the operating point then holds every node at its value and sets the
internal nodes to match (vreg within 0.1 mV from the first nanosecond).

**First sizing missed both range rows with the real regulator.** Symptom: start runs at ss and ff
read band 63 fine 127 at 4.37 GHz (ss) and band 0 fine 0 at 3.19 GHz (ff). Cause: the sizing
assumed vreg 0.428 V (ss) and 0.473 V (ff); sfreg delivers 0.412 V and 0.495 V, and the ring's
d ln f / d ln vreg is 2 to 3.8. Fix: Cfix 127 -> 113 fF, bank and fine DAC scaled by 1.137 (band
LSB 17.3 -> 19.67 fF), switch fins with them; the LSB at tt rose from 1.34 to 1.59 MHz.

**Start-up judged settled too early at ss.** Symptom: "vreg still moving at 290 ns (0.4068 ->
0.4096 V)". Cause: at ss, -40 C, sfreg's follower gate runs near vdd and vreg creeps up over
several hundred ns. Fix: start run settles to 450 ns and checks under 0.3 mV of movement in its last
40 ns.

**Band 32 read 2 MHz high at ss; fine MSB step read twice the LSB.** Symptom: a 12% larger step
from band 31 to 32 (first code of the second run) at ss; fine 63 -> 64 read 2.6 MHz against a
1.34 MHz LSB at tt. Cause: vreg moves by up to 0.4 mV for about 30 ns after a run's first
operating point and after a large code change (the 1 nF decap against the follower's output
resistance), and the ring moves 38 MHz/mV with it at ss. Fix: 30 ns of settling for each run's
first code and before fine 63, and the fine MSB step read over 10 ns.

**Time step collapsed to femtoseconds at ff.** Symptom: the high-band run at ff (1.2 ps steps) had
not finished after 30 minutes; 0.15 ns of it took 190000 iterations, with 1.0, 1.2 and 1.6 ps
steps but not 1.4 or 2 ps. Cause: ngspice's default current tolerance (abstol 1 pA) against
1024-fin switches and sfreg's 40000-fin follower, whose currents never settled to it. Fix:
abstol 10 pA (the smallest current that matters, a fine LSB's 90 aC in 20 ps, is 4.5 uA); 3 ns of
the same run then took 2 s.

**The pushing window failed its own time-step check under signoff (tt, doubled wire).** Symptom:
"time step 4.67e-12 s is over 1/50 of the period 2.333e-10 s". Cause: the tail run's step was
planned for the frequency before the vdd step; vreg's rise lifts it by 7% (tt) to 12% (ss). Fix:
the tail run's step allows 25% more frequency.

**"Timestep too small" at random times at ss.** Symptom: the low-band run at ss (16 ps steps)
stopped at 111, 149, 158, 160 or 242 ns depending on the tolerances, "trouble with node" a kit
buffer's output or its inner node, all static at that time; gear stopped at 4 ns. Cause: steps far
longer than those nodes' time constants: trap rang point to point on the lightly loaded buffer and
obuf nodes (alternating signs of 1e-5 V seen at obuf's inner nodes), and Newton failed at the next
edge elsewhere. Fix: no run steps over 5 ps (8 ps ran 300 ns clean).
