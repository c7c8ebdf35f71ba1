# ci_time, attempt 1: the loop bench's start and hold runs on a deck without the idle blocks

Row: `ci_time` in `signoff/pending` (CI at most 40 minutes on this 8-core machine; the clean-clone
CI run of 2026-12-24, second, took 62.0 minutes). Result: **not taken into the bench**; the bench
is as it was (`benches/loop.py` unchanged). What was tried, what ran and what it printed follow, so
that the next attempt starts from the figures.

## Where the loop bench's time goes (read from its runs)

The loop bench at tt, ss and ff, `signoff sim signoff/pll.toml loop --corner tt,ss,ff -j 3 --out
build/signoff/loop3` (2026-12-24, committed bench, beside the supply and duty benches at tt), printed
CI's figures again to the last digit (tt locked, spur -85.79 dBc, step_err 5.57 %, 2,574,953
iterations; ff locked, -69.33 dBc, 4.41 %). Its chain at tt: ends 90 s, start 550 s, hold1 549 s,
probe and pushing 184 s, then settle 337 s beside lock 1234 s and step 1239 s: bench wall 2613 s.
At ss a second hold run (529 s) follows, since hold1's windows drift 46.5 kHz a cycle against 38.2
allowed (R13).

In run lock at tt (ngspice's own `rusage all`): 1125 of 1234 s are matrix load (the BSIM-CMG
devices' evaluation), 39 s factor, 13 s solve; 126,005 accepted and 10,548 rejected time points
over 150 ns, 3.1 iterations a point. So the twins' cost is set by the device count and the time
points: the step cap is not a lever (design review, "Review of the logic and model landing"), and
the solver is not either.

The twins' phase errors at tt and ff (compares 1 to 32 of run lock): within -3.3 to +1.9 ps at tt
from compare 1 on (up 11111100000110000111100000001111); at ff within -1.0 to +1.6 ps, but up reads
00001111000000000001111111000000: ff's limit cycle is about 20 cycles long, so a 16-cycle window
from compare 1 holds 4 ups (8 +/- 3 needed) and one from compare 9 holds 5. The twins' length
(32 compares) therefore stays while the final gear runs at r = 64 at ff (gains_shipped).

## What was tried

Runs start and hold on `pll_top` less the blocks that the held controls leave idle or that do not
load the ring (refrx, the detector, div2, divn, retime), loc loaded with 3 fF in their place (the
dummies' loc load); the same node names, so the hold run's end state is the probe's and the twins'
start, less the nets that only the dropped blocks drive (those start from their operating point).

| run (ngspice s) | tt | ss | ff |
|---|---|---|---|
| start, whole deck (loop3) | 550 | 535 | 569 |
| start, reduced deck (loopB) | 152 | 147 | 156 |
| hold, whole deck (loop3) | 549 | 560 + 529 | 541 |
| hold, reduced deck (loopB) | 153 | 155 + 165 | 153 |

Frequencies read (GHz), whole deck against reduced deck:
- start at tt: fine 101 4.041645 / 4.041611, fine 85 4.016229 / 4.016213; ss 3.634615 / 3.634613 and
  3.589832 / 3.589831; ff 4.035922 / 4.035915 and 4.024199 / 4.024194.
- hold at tt: fine 74 4.001346 / 4.001316, fine 75 4.002872 / 4.002853 (0.02 LSB); the preset code
  73.118 / 73.144; ss 89.804 / 89.803 (after hold2); ff 21.631 / 21.705 (0.07 LSB at 0.73 MHz).
- A hold run on the whole deck started from the reduced start's state (scratch run, tt): fine 74
  4.001321 then 4.001313, fine 75 4.002859 then 4.002845 GHz, vreg 0.44754 V, 545 s.

Then the probe and the three split runs, each from the reduced hold's state (loopB): the twins ran
(lock / step 981 / 1013 s at tt, 970 / 960 at ss, 996 / 985 at ff, lighter load than loop3), but
run settle stopped at its operating point at every corner ("Transient op failed, timestep too
small"). The cause as the bench's `split_state` records it for this case (not probed further
here): with refrx and the detector from their operating point (refrx's output at its trip point)
and the behavioural dividers' outputs at the rails, the detector's latch has no unique point, which
is what `split_state` in the bench guards against by keeping those nodes. The probe's first-edge
error moved too (tt -90.5 -> -91.8 ps, ss 266.4 -> 12.0, ff -69.3 -> 182.6): the divider and refrx
start from their operating point, not from the hold run's running state.

## What the next attempt takes from it

The reduced deck is the lever for run start (under a third of the time, frequencies within
0.02 LSB at 2.5 ps) where nothing after it reads refrx or the dividers: run start on the reduced
deck, the hold runs on the whole deck from its state (the scratch run above), would cut about
400 s from each corner's chain and about 20 CPU-minutes from CI (estimate, from the runs above), with the probe, settle and twins
starting from a whole-deck state as today. Not taken now: it needs the loop bench at every corner
and a clean-clone CI after it, longer than the time left for this attempt.

Also read, no bench changed: CPU time of one bench run at tt (with its doubled-wire run, `signoff
sim ... --corner tt`, /usr/bin/time): supply 2133 s user for the two (ngspice: ripple 572, isf 234,
probe 197, ramp 100, settle 47, statics 28 s a run), duty 1035 s for the two (probes 207, settles
170, seeds 287 s a run), model 1425 s for the two (ngspice about 185 s a run; the rest the
model's own runs). The supply bench's ripple window read again over fewer periods from the same
tt runs: two periods (20 to 40 ns) keep sj_pp_ps and sj_pp_20mv_ps within 0.6 %, but pred_err_pct
moves from 3.67 to 3.92 % (tt) and 3.55 to 3.85 % (doubled wire), and over other windows within the
same run from 3.48 to 4.74 %: that figure moves with the window by more than 3 % of itself.
