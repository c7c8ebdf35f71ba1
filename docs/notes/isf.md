# ISF technique and supply bench: failure notes

Each note: symptom, cause, fix. Runs named are under `build/runs/isf/` and `build/runs/supply/`.

## Kit buffers driven straight from an ideal 0 V source stall the solver

- Symptom: a DCO with its 13 control pins driven through kit BUFx2_ASAP7_75t_L cells ran 2 ns of
  transient in 17 s (about 19 Newton iterations a time point, 891 of 5476 points rejected) where the
  same DCO with ideal sources on its pins took 0.7 s; with the default solver the operating point
  of 13 such buffers never finished (killed after 10 minutes); with 2 buffers it passed
  (runs `isf/ftest`, `isf/speed`: decks trap, gear, trapnoklu).
- Cause: an ideal source holding a kit cell's input at exactly 0 V. The kit cell's input net is an
  extracted network of milliohm resistors and attofarad capacitors; with its far end pinned by an
  ideal source, Newton does not settle at Vgs = 0 on the first stage's devices (BSIM-CMG with gate
  current on). Not the kit cells as such: the same cells with all inputs at vdd, or with the 0 V
  input through a resistor, converge in 2 iterations a point.
- Fix: every DC control source reaches its kit buffer through 1 kohm (the logic's output
  resistance, a real source impedance): 2 ns in 1.5 s, 2 iterations a point, no rejected point
  (`isf/speed`, deck r1k_trap). `model/isf.py` (controls) and `benches/supply.py` (en, fast) do this.
  KLU stays on for decks with kit cells; gear was 2.6x faster than trap with the ideal source but
  still 4x slower than trap with the resistor. Since then model/spice.py's kit_cells gives the
  kit's schematic view (no extracted meshes); the final runs (`isf/tt`, `supply/tt`, `supply/ss`,
  `supply/ff`) use it, with the 1 kohm kept as the logic's output resistance. The supply figures at
  tt moved by under 1 % between the two views (`supply/tt_first`: sj_pp_ps 0.471 with the extracted
  view, `supply/tt`: 0.465).

## A ring's operating point fails its gmin and source stepping

- Symptom: "Dynamic gmin stepping failed", "True gmin stepping failed", "source stepping failed"
  on every deck holding the ring; `.ic v(p0)=0` made it worse ("Transient op failed, timestep too
  small", NaN on every node) (run `isf/ftest`, decks t2, ft2).
- Cause: the ring has no stable DC point; its only one is the metastable point with all nodes
  near vreg/2, where the stepping methods do not converge.
- Fix: no `.ic` on ring nodes: ngspice's transient operating point (its last fallback) finds the
  metastable point, and the ring leaves it by itself within a few ns. The log's stepping warnings
  are expected; model/spice.py still fails a run on any error line.

## `.noise` plots restart their names

- Symptom: a deck running many `noise` analyses (frozen phases x nodes) must read each spectrum.
- Cause: each `noise` makes plots noise1 (spectral densities) and noise2 (integrals); after
  `destroy all` the names start again at noise1.
- Fix: after each analysis, `setplot noise1`, `wrdata` the spectrum, `destroy all`
  (model/isf.py, noise_deck).

## Kick phases scrambled by the ring's start-up edges

- Symptom: the first p0 ISF (run `isf/tt`, first extraction) jumped between +1.35 and -1.0 from
  one phase sample to the next, though each kick's edge shift was clean and settled at once.
- Cause: each kick's phase is (t_kick - t_ref) / T mod 1 with T from the twin's mean period; that
  mean held the ring's start-up edges (the first period 0.39 ns against 0.26 ns settled), a 0.36 %
  error in T that grew to 0.7 of a cycle by the last kick.
- Fix: both runs' edges are read from 1.5 ns before the first kick on (start-up is over by 3.6 ns;
  first kick at 6 ns), in `model/isf.py` and in the supply bench. The kicks are also spaced from
  the measured period of a short twin run (a golden-ratio step of a 4 GHz guess on a 3.8 GHz ring
  had bunched the phases into ten clusters).

## A ring that never starts

- Symptom: one of four probe DCOs in a deck stayed at 0.2237 V for the whole run ("threshold
  0.22505 V is never crossed", run `supply` probe, first try); at ss a slow band had started
  after more than 5 ns with a 2 fC kick (`supply/ss` probe).
- Cause: the transient operating point puts every ring at its metastable point; only numerical
  asymmetry moves it off, and a slow (heavily loaded) ring grows out of it slowly.
- Fix: every DCO copy gets the same start kick, 2 mA for 40 ps (80 fC) into p0 at 20 ps
  (model/isf.py, START_KICK), and runs that start from a saved state get none. The probe run is
  14 ns long so the slowest probe band at ss still gives 16 settled edges.

## The twin's TIE bent by the regulator's slow mode

- Symptom: sj_floor_ps = 0.44 ps at tt (the no-ripple twin's TIE pp), against sj_pp_ps = 0.66 ps,
  so pred_err_pct read 31 % (run `supply/tt_first`, 120 ns settle).
- Cause: the settle run starts at the operating point with the ring at its metastable point and
  vreg at 476 mV; when it oscillates vreg falls to 450 mV in about 60 ns, and the follower's Cgd
  carries 1 % of that step into the gate filter (36 pF, about 50 ns), which then creeps back:
  +0.06 mV over the last 50 ns, i.e. 1.5 MHz of frequency drift at 25 MHz/mV, a bend in any TIE.
- Fix: a 300 ns settle run (2.5 ps steps), the ripple runs starting from its saved state: the
  floor fell to 0.019 ps and the prediction's error to 2 % (run `supply/tt`). The bench also
  prints the TIE edge by edge against the twin (sj_pp_twin_diff_ps) as a check.

## The loop's code is not band 32 fine 64

- Symptom: band 32 fine 64 runs at 2.48 GHz at tt (run `isf/tt`, static deck), not 4.0 GHz; at ff
  the probe put 4 GHz below its lowest band (band 32 at 4.50 GHz) and the first settled frequency
  was 4.38 GHz (run `supply/ff`, before its retune).
- Cause: the dco's band bank spans 1.6 to 8.2 GHz at tt (range bench); 4 GHz sits near band 47 to
  49 at tt, 62 at ss and 21 at ff. The regulated vreg at ff (0.495 V) is 22 mV above the
  regulator's design tap that the probe assumes, and the pushing is 16 to 26 MHz/mV.
- Fix: the supply bench finds the code at each corner (probe, then one retune from the settled
  frequency and a second 150 ns settle from the first one's state); the ISF extraction for the
  budget runs at the tt code that the bench found.
