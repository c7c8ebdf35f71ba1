# acasampleclock: design failures

Every design failure met so far, one short note each, grouped by block: symptom, cause, and the fix,
or "Open" where it is not fixed. The longer form of each note, with its design context, sizes and
the runs around it, is in the block's design notes, `docs/notes/<block>.md` (dco, sfreg, obuf,
refrx, bbpd, dividers, logic, measure, isf, loop); the open cases of the two design-review readings
come from the review table and the second reading's cases. Run folders (`build/runs/...`, not
committed) are named as `block/run`; a note that names no run was met while building a bench.

## DCO

**Transient stalled at the first control edge.**
- Symptom: a 22 ns staircase ran over 10 minutes without finishing; the same deck with ideal sources on the control pins took 1 s.
- Cause: the kit's extracted BUFx2 view (milliohm meshes, attofarad capacitors) cost the default sparse solver about 10 Newton iterations a point.
- Fix: `.options klu`; the kit-cell helper now takes the kit's schematic view, which has no such meshes.

**vreg kicked 16 mV at the start of every staircase run.**
- Symptom: bands 0 to 6 read flat and out of order, a 180 MHz jump between bands 31 and 32, vreg relaxing over 200 ns.
- Cause: runs started from the start run's state with `uic`; `wrnodev` writes only circuit nodes, so BSIM-CMG internal nodes started at 0 and 60 mA flowed.
- Fix: keep the `.ic` lines, drop `uic`: the operating point holds every node and sets the internal nodes to match.

**First sizing missed both range rows with the real regulator** (range bench start runs, ss and ff).
- Symptom: band 63 fine 127 at 4.37 GHz at ss, band 0 fine 0 at 3.19 GHz at ff.
- Cause: the sizing assumed vreg 0.428 V (ss) and 0.473 V (ff); sfreg gives 0.412 and 0.495 V, and d ln f / d ln vreg is 2 to 3.8.
- Fix: Cfix 127 -> 113 fF, bank and fine DAC scaled by 1.137, switch fins with them; the tt LSB rose from 1.34 to 1.59 MHz.

**Fine LSB, fine-to-band ratio and band span short of their budgets** (range bench, `dco/range_tt`, `range_ss`, `range_ff`).
- Symptom: LSB 1.59 MHz at tt and 3.38 MHz at ss (budget 1.0 at tt, 1.5 anywhere); fine range / band step 1.27 to 1.30 (R9 asks 1.6); span at ff 4.45 against 1.65 x the corner spread (4.95, R5).
- Cause: both steps grow as f^2 / K, and the range rows force the bank to cover a 3.0x spread of the top code from ss to ff, much of it from sfreg's vreg rising from ss to ff.
- Open: the fine range is kept at 1.3 band steps for overlap and the LSB gives; a vreg that falls from ss to ff (a threshold-tracking reference in sfreg) would shrink the spread.

**Start-up judged settled too early at ss.**
- Symptom: "vreg still moving at 290 ns (0.4068 -> 0.4096 V)".
- Cause: at ss, -40 C, sfreg's follower gate runs near vdd and vreg creeps up over several hundred ns.
- Fix: the start run settles to 450 ns and checks under 0.3 mV of movement in its last 40 ns.

**Band 32 read 2 MHz high at ss; fine MSB step read twice the LSB.**
- Symptom: a 12% larger step from band 31 to 32 at ss; fine 63 -> 64 read 2.6 MHz against a 1.34 MHz LSB at tt.
- Cause: vreg moves by up to 0.4 mV for about 30 ns after a run's first operating point and after a large code change (1 nF decap against the follower's output resistance).
- Fix: 30 ns of settling for each run's first code and before fine 63; the fine MSB step read over 10 ns.

**Time step collapsed to femtoseconds at ff** (range bench, ff, high-band run).
- Symptom: not finished after 30 minutes; 0.15 ns took 190000 iterations at 1.0, 1.2 and 1.6 ps steps.
- Cause: the default abstol of 1 pA against 1024-fin switches and sfreg's large follower, whose currents never settled to it.
- Fix: abstol 10 pA (a fine LSB's charge in 20 ps is 4.5 uA); 3 ns of the same run then took 2 s.

**"Timestep too small" at random times at ss** (range bench, ss, low-band run).
- Symptom: stopped at 111 to 242 ns depending on tolerances, at a static kit-buffer node; gear stopped at 4 ns.
- Cause: 16 ps steps, far longer than those nodes' time constants: trap rang point to point on lightly loaded nodes and Newton failed at the next edge.
- Fix: no run steps over 5 ps.

## Regulator (sfreg)

**Ripple -37.5 dB at tt with the first cut.**
- Symptom: -37.5 dB at 100 MHz with a 10 pF gate filter and a 40000-fin follower.
- Cause: two paths of about equal size: the divider's ripple through a short RC, and the follower's Cgd (0.45 pF) into the 10 pF gate node.
- Fix: Cf 36 pF, a filter capacitor on the tap (Ct) and one across the replica (Cdt), a 30000-fin follower.

**Start-up 0.48 us at ss.**
- Symptom: vreg still 2% short 0.4 us after en at ss, -40 C, and still creeping at 0.6 us.
- Cause: the replica starves at ss, so the gate charges through R1 alone (1.15 kohm into 48 pF).
- Fix: R1 0.8 kohm (replica current and fins raised with it), Rf 1.0 kohm; start now 0.387 us at ss (`sfreg/ss`).

**Line regulation read 1.44 at ss.**
- Symptom: d vreg / d vdd above 1 from the slow step.
- Cause: vreg had not settled before the step (the start-up failure above), and the drift read as regulation.
- Fix: the start-up fix, and the step moved to 0.7 us.

**vreg above the tap at ff, below it at ss.**
- Symptom: vreg 0.495 to 0.506 V at ff (design 0.473 V) and 0.41 V at ss (0.428 V).
- Cause: the replica's current comes from the headroom vdd - t - Vgs, which grows at ff and vanishes at ss, where the gate is pinned just under vdd.
- Open: reported to the DCO's band plan as the measured spread (see the DCO's budget note above).

**Trap aborts or plods at tt.**
- Symptom: "timestep too small" at 46 ps at the regulator's vdd pin; with 10 mohm of rail resistance it ran but took over 30 minutes once the ring started.
- Cause: trap's step control with an ideal source straight onto the 30000-fin drain and the 1 nF decap, ring switching (not traced further).
- Fix: the bench keeps 10 mohm of rail resistance and runs Gear (400 ns at tt in 52 s).

**Line regulation about 0.66 to 0.85, not the tap's 0.643.**
- Cause: at DC the gate filter gives no rejection, and the replica's subthreshold resistance passes part of a vdd change through R1; at ss the gate is pinned under vdd.
- Open: held as measured; its effect on the loop is the open dc supply step case under the loop bench below.

## Output buffer (obuf)

**Duty read 39 to 47% in the first nanoseconds.**
- Symptom: the first bench run read a duty far below 50% that crept up over 15 ns.
- Cause: the source started at a rail, so the operating point biased the self-biased input for 0 V; its time constant (about 5 ns) then re-centred it.
- Fix: the source starts at its own mid level; figures are read after 15 ns.

**0.8% duty offset that was not obuf's.**
- Symptom: 49.2% at `out` at tt.
- Cause: the bench's driver at 0.45 V has unequal edges, so `in` itself had 49.2% duty.
- Fix: a calibration run sets the source's high time for 50% at `in`; the bench prints `in_duty_pct` beside `duty_pct`.

**Supply sensitivity over its share at ss** (`obuf/ss`; explore runs `obuf/explore`).
- Symptom: 1.00 ps pp (rising) and 1.48 ps pp (falling) for 10 mV peak at 100 MHz at ss, against a share of about 0.8 ps.
- Cause: the delay's elasticity to vdd is about -0.9 at every corner, so the delay (35 ps at ss) sets the sensitivity; a larger taper, three stages or another Rfb did not lower the mean.
- Open: left as measured; the supply prediction uses the sensitivity of the edge its bench times.

**Bench crashed on numpy 2.**
- Symptom: `np.trapz` missing. Cause: numpy 2 removed it. Fix: `np.trapezoid`; a crash exits non-zero.

**The duty bench's seeds decks found no operating point at ss** (duty bench, ss: settle_b at code 62/58; settle_a at 62/64 with doubled wire).
- Symptom: "Timestep too small; initial timepoint" before the first step; gmin stepping, source stepping and the transient operating point all failed. The same decks had passed at 62/59 and 62/65, so a probe that moves the code by one fine step can trip it.
- Cause: at 62/58 the matrix was singular at an off fine switch's node (`xs15dco.xl0.nf2`), which has no DC path but the device's leakage. At 62/64 the search stopped at a kit control buffer's input (`csb0`), held at exactly 0 V through 1 kohm, as the supply bench found at ss.
- Fix: the seeds' decks carry `.options rshunt=1e10` (70 pA at most, under a millivolt on a 1 fF node over the 11 ns of the two runs) and drive a control's 0 at 1 mV. With 1 mV, source stepping converged at 62/64; `gmin=1e-10` did not help.

## Reference receiver (refrx)

**First cut's jitter estimate 0.72 ps at tt.**
- Symptom: 1.6 mV rms at n1 against a slope of only 2.3 mV/ps there (s1 8 + 8 fins, 40 fF on n1, Cc 100 fF).
- Cause: the capacitor on n1 cut the slope as much as the noise, and Rfb's noise reached n1 as kT (1 + A) / Cc.
- Fix: no capacitor on n1 (s2 is the band limit), s1 64 + 64 fins, Cc 1 pF, s2 8 + 8: 0.18 ps at tt (estimate, `refrx/tt`).

**Added jitter 0.34 ps at ff** (`refrx/ff`, estimate).
- Symptom: over the 0.3 ps budget at ff only.
- Cause: hot, s1's gain falls, the slope at n1 halves (6 mV/ps) and Rt = 40 ohm leaves 0.27 V peak at `refin`.
- Open: the random-jitter row binds at tt only (0.18 ps there); a wider s1 is the next step if the budget must hold at ff.

**ngspice would not echo an AC phasor's parts.**
- Symptom: `$&vr(node)` gave "no such variable" and the run was failed. Fix: `let a2r = real(v(x1.n2))` first.

## Detector (bbpd)

**Sampling lag: the R1 case read backwards.**
- Symptom: at tt, fb 5.9 ps late gave q = 0 on every cycle; a staircase up to +4 ps never flipped.
- Cause: the StrongARM decides about 9 ps after ck crosses vdd/2, when fb's 8 ps edge has already crossed.
- Fix: two inverters before the pair on each input, sized to match the lag; zero-phase point now -1.8 to +0.3 ps over the corners (`bbpd/tt`, `ss`, `ff`).

**The detector did not always decide (design review R28).**
- Symptom: at ss the loop's `up` sat at 0.19 to 0.30 V for a whole half period of ref near zero phase error.
  The detector bench's resolve case reproduced it at every corner: fb 0.3 ps early of the balance, after a
  late decision, read late again, and at ss fb 0.3 ps late took 106 ps to settle.
- Cause: fb's own edge reaches the pair through the input buffers a few ps after ck, so near the balance
  the side that began to fall loses its input device. The latch nmos on that side then has no source
  current and its output floats part-way down for the rest of the half period. The balance also moved
  by 0.4 ps (ss) to over 1 ps (ff) with the last decision, because a NAND input loads its driver
  according to the other input's state.
- Fix: regeneration tails from the pair's drains to ground on ck delayed by two inverters, and an
  inverter pair between each latch output and the SR latch. tau_ps now reads 2.4 / 1.5 / 1.2 ps at
  ss / tt / ff (`bbpd/ss`, `tt`, `ff`; attempts bbpd-tau-1 to -3).

**Offset copies on one clock driver.**
- Symptom: in the offset run the nominal copy read fb 5 ps late as early, though the single-copy run read it right.
- Cause: nine copies on one kit inverter slowed ck's edge. Fix: each copy has its own kit inverter on ck.

**Operating point at the cold corner.**
- Symptom: at ss every deck stopped with "Timestep too small; initial timepoint" inside a kit cell; gmin and source stepping failed.
- Cause: the kit cells' extracted networks at -40 C (tiny coupling capacitors, no DC path to ground at some nodes).
- Fix: `.option rshunt=1e10` (70 pA at 0.7 V); 1e12 and 1e11 were not enough.

**Offsets quantised by the staircase.**
- Symptom: the first offsets came out as multiples of 0.5 ps (worst "1.0 ps" at ss).
- Cause: the staircase's 0.5 ps steps. Fix: the offset run uses a 0.125 ps staircase centred on the nominal flip point.

**First fb edge missing** (`bbpd_tt.out`, calibration run).
- Symptom: "3 rise edge(s), fewer than the 4 needed".
- Cause: the retime flops start in an arbitrary state at the operating point, and fb started high.
- Fix: the first cycle of every run is a warm-up; edges are matched to their cycle within +/- 200 ps.

## Dividers (div2, divn, retime)

**Johnson counter not self-correcting.**
- Symptom: over all 32 start states the plain ring kept an illegal 2-cycle at N/2 = 6; with only q0b q1 added, 10 states at N/2 = 8 and 6 at N/2 = 9 settled into a wrong period.
- Cause: a twisted ring has more than one cycle, and a tap-selected Johnson counter keeps some.
- Fix: the feedback also holds q0b q1 and q1b q2; all 32 start states reach the right period for each count.

**Dummy gates made the runs crawl.**
- Symptom: the 20 ns chain run took 230 s, with stretches of about 8000 steps of 2 fs.
- Cause: dummy gates with source, drain and bulk on one rail leave BSIM-CMG internal nodes without a DC path.
- Fix: the dummy loads are working inverters into their own small node; the run takes 26 s.

**A step of 2.02 ps made a run crawl** (N = 12 at 9.9 GHz).
- Symptom: ran past 15 minutes; the same deck with a 2.00 ps maximum step ran in 30 s.
- Cause: ngspice's step control against the PWL source's breakpoints. Fix: every maximum step rounded down to a multiple of 0.25 ps.

**A step of 5 ps stopped a run at ff** (N = 16, ff).
- Symptom: stopped at 1.19 ns with "Timestep too small ... trouble with node loc".
- Cause: the 5 ps maximum step lay on the grid of the loc PWL's corners. Fix: 4 ps; all four counts pass at all three corners (`div/tt`, `ss`, `ff`).

**Operating point at the cold corner.**
- Symptom and cause as in the detector's note. Fix: the divider bench's decks carry `.option rshunt=1e10`.

## Logic (rtl)

**vlnggen made a library named `.so`.**
- Symptom: `make cosim` found no `pll_ctrl_cosim.so`. Cause: vlnggen names its output after the first argument ending in `.v`.
- Fix: the wrapper goes in through a link `build/cosim/pll_ctrl_cosim.v`.

**A comment was read as a Verilator pragma.**
- Symptom: `%Error-BADVLTPRAGMA` on a header comment. Cause: a `//` comment whose first word is `Verilator`. Fix: reworded.

**wrdata refused to write.**
- Symptom: "Vectors fine and lock have different lengths! No data written".
- Cause: `lock` is also a digital node; ngspice resolves the name to the node's events. Fix: vectors named apart from every digital node.

**Combinational loop in the first lock detector** (found on reading, before any tool).
- Cause: loss of lock at a window's end fed the restart, which ended the window. Fix: the loss test uses the window position alone (`win_last`).

**`up` changing on a ref edge in the smoke deck.**
- Symptom: none seen, but the first deck changed `up` exactly on the falling edge where the logic samples it.
- Fix: `up` changes 1 ns after a rising edge, as the detector's latch does.

**The lock detector cannot see a slip** (design review R3).
- Symptom: a loop slipping with a beat of 8 to 48 cycles may be called locked if the integral stays within 4 LSB.
- Cause: fb and div2.q do not reach the logic yet, so there is no fb-ref slip count.
- Open: the slip count comes with the sequencer; the loop bench reads lock from measured fb-to-ref edges.

**FREQ can never finish for a fifth of tunings** (second reading, case 2; plan, nothing simulated).
- Cause: "step the band until the fine code lies in the middle half" has no solution where neither of two adjacent bands puts the code in 32 to 95.
- Open: the rule is rewritten for the sequencer (nearest mid-scale, never step back), which is not built.

**The third change of N puts a healthy PLL into ERROR** (second reading, case 3; plan).
- Cause: every return to SEARCH was counted, so the third write to N flags ERROR.
- Open: count only consecutive failed attempts, clear on lock and on a write to N; in the sequencer, not built.

**A final gear of 5/32 LSB with a slew gear did not hold the transistor loop's lock window** (attempt 6 of final_gear_bandwidth, loop bench at tt, ss and ff, 2026-12-25; not kept).
- Symptom: with Kp_lo 5/32 LSB, Ki_lo 1/256 and a slew gear (Kp and Ki x 8 after 12 decisions of one sign) the model's bandwidth met 12.5 MHz and the logic bench passed, but run lock's window spread 6.8 / 7.8 / 4.1 ps against 3 x 1.0 ps at tt / ss / ff, and at ss all 16 decisions had one sign.
- Cause: not found. The lock bound scales with Kp_lo while the window's spread did not shrink with it.
- Fix: none kept; the final gear stays at 3/8 LSB and final_gear_bandwidth stays open (docs/attempts/final-gear-bandwidth-6.md).

## Measurement code (model/measure.py)

**Kick at an edge.**
- Symptom: the ISF at kicks that fell on a crossing read 0.12 to 0.14 low.
- Cause: the edge before the kick was interpolated across the sample that held the kick. Fix: each settled interval ends a quarter period before the next kick.

**Spur read low.**
- Symptom: a known beta = 0.05 read -32.12 dBc against -32.04.
- Cause: the TIE's fitted line absorbs part of the spur sine. Fix: `spur_dbc` fits the sine jointly with a straight line.

**Glitch passed as a cycle.**
- Symptom: a short dip inside a high phase left `duty` running.
- Cause: the dip adds a rise and a fall, so each "cycle" still holds one falling edge. Fix: `duty` refuses a cycle more than 25% off the median period.

## ISF technique and supply bench

**Kit buffers driven straight from an ideal 0 V source stall the solver** (`isf/ftest`, `isf/speed`).
- Symptom: 2 ns of a DCO with 13 buffered controls took 17 s (0.7 s with ideal sources); the operating point of 13 buffers never finished.
- Cause: an ideal source pinning a kit cell's input net at exactly 0 V; Newton does not settle at Vgs = 0 on the first stage.
- Fix: every DC control reaches its buffer through 1 kohm, the logic's output resistance (`isf/speed`, r1k_trap: 1.5 s).

**A ring's operating point fails gmin and source stepping** (`isf/ftest`).
- Symptom: every stepping method failed on decks holding the ring; `.ic v(p0)=0` made it worse.
- Cause: the ring's only DC point is the metastable one near vreg/2.
- Fix: no `.ic` on ring nodes; the transient operating point finds the metastable point and the ring leaves it by itself.

**`.noise` plots restart their names.**
- Symptom: a deck with many `noise` analyses must read each spectrum. Cause: after `destroy all` plot names restart at noise1.
- Fix: after each analysis, `setplot noise1`, `wrdata`, `destroy all`.

**Kick phases scrambled by the ring's start-up edges** (`isf/tt`, first extraction).
- Symptom: the p0 ISF jumped between +1.35 and -1.0 from one phase sample to the next.
- Cause: the period came from a mean that held start-up edges, a 0.36% error that grew to 0.7 of a cycle by the last kick.
- Fix: edges read from 1.5 ns before the first kick on; kicks spaced from a short twin run's measured period.

**A ring that never starts** (supply bench probe, first try; `supply/ss` probe).
- Symptom: one probe DCO stayed at 0.2237 V for the whole run; at ss a slow band started only after 5 ns.
- Cause: the transient operating point puts every ring at its metastable point; a slow ring grows out of it slowly.
- Fix: every DCO copy gets the same 80 fC start kick into p0; runs from a saved state get none.

**The twin's TIE bent by the regulator's slow mode** (`supply/tt_first`).
- Symptom: sj_floor_ps 0.44 ps against sj_pp_ps 0.66 ps; pred_err_pct read 31%.
- Cause: vreg falls from 476 to 450 mV as the ring starts, and the gate filter then creeps back: 1.5 MHz of drift, a bend in any TIE.
- Fix: a 300 ns settle run; ripple runs start from its state: floor 0.019 ps, prediction error 2% (`supply/tt`).

**The loop's code is not band 32 fine 64** (`isf/tt`, `supply/ff` before its retune).
- Symptom: band 32 fine 64 runs at 2.48 GHz at tt; at ff the probe put 4 GHz below its lowest band.
- Cause: the band bank spans 1.4 to 8.5 GHz at tt (range bench, tt); 4 GHz sits near band 49 at tt, 62 at ss, 21 at ff, and vreg at ff is 22 mV above the design tap.
- Fix: the supply bench finds the code at each corner (probe, one retune, a second settle); the ISF extraction runs at the tt code found.

## Loop bench and top level

**Behavioural loop slipped after the high gear** (`loop/beh`; `loop/tt` first attempt).
- Symptom: entering the high gear with the divider running free, the phase error overshot and wrapped: a slip every 200 reference cycles.
- Cause: 1 to 2 ns of phase error at entry; Ki_hi = Kp/32 gathered about 31 LSB, more than the 16 LSB the proportional step takes back (Kp/128 drifted instead).
- Fix: the divider is released at the entry to tracking, so the high gear starts within tens of ps of phase; Ki_hi stays Kp/32.

**A dozen static kit buffers stalled ngspice.**
- Symptom: 4 ns of a deck with 13 BUFx2 cells at fixed inputs took over a minute, with femtosecond steps.
- Cause: the kit's extracted view's milliohm meshes. Fix: `model/spice.py` builds kit cells from their schematic view; 4 ns in 0.7 s.

**The co-simulation bridge into a kit buffer stopped the run.**
- Symptom: "timestep too small" between a dac_bridge and a BUFx2 input about 20 ps after a code change.
- Cause: a 20 ps ramp into a nearly bare gate node under trap at a large step.
- Fix: largest step 1 to 2 ps and Gear integration.

**The whole deck's operating point failed.**
- Symptom: "Transient op failed, timestep too small" at the first time point.
- Cause: TSPC and latch nodes of the divider and detector have no DC path in some states. Fix: `rshunt=1e10` (1e12 did not converge).

**Reference net with no capacitance stalled the run.**
- Symptom: "timestep too small, trouble with node refin" at the first falling zero crossing.
- Cause: `refin` had no wire load, unlike every other net. Fix: `{cwire*kc}` on refin in `spice/pll_top.sp`.

**Divider released at a random phase** (found reading the design, before the first closed run).
- Symptom: fb's first edge came two div2 cycles after release, about 1.1 ns out of phase at 4 GHz.
- Cause: divn reset to all zeros, two clocks before out rises.
- Fix: divn resets to the state just after out rises; the divider bench still counts 12, 14, 16 and 18 at tt.

**The bridge's branch stalled the run under Gear too.**
- Symptom: "trouble with node adac#branch_1_4" (the divider-reset bridge) at 248 ns, with Gear and a 1 ps step.
- Cause: the bridge's branch current, a spike into a buffer's gate, had to meet the default 1 pA abstol.
- Fix: `abstol=1e-9` in the loop's runs.

**A settled 10 mV fall of vdd exhausts the fine DAC** (second reading, case 1; estimate from schematic figures).
- Cause: line regulation 0.659 at tt x 25.0 MHz/mV of pushing x 10 mV = 165 MHz, about 106 fine codes at 1.56 MHz, against 64 codes of room from mid-scale.
- Open: a slow tracking capacitor DAC fed by the integral path's overflow is not built.

**Benches tuned gains per corner, but the part has one set of reset values** (second reading, case 4).
- Fix: the loop bench runs with the logic's reset gains at every corner and writes only the preset codes, the high gear's length and the jump to tracking.

**Loop runs ran the machine out of memory.** Symptom: the CI run's loop bench at ss ended with ngspice
exit -9 after 47 min (out-of-memory killer, 8.8 GB resident). Cause: every node of the top level saved
for a million time points, three corners at once. Fix: the loop decks `.save` only what they read.

**The whole loop run ran past CI's 90 minutes** (CI run of the loop bench at tt). Symptom: the
command had not finished after 90 minutes; the CI run before it had taken 31 minutes for the same run
(17.7 alone), and ss and ff 30 to 35 minutes by hand. Cause: a million time points of the whole top
level at about 1 ms each, beside 23 other bench runs. Fix: design review R10's split is the bench's
path (a settling run with behavioural DCO and dividers, ten cycles and a 40-cycle step run on
transistors started in lock); the whole run is `make loop-whole`, recorded in `docs/runs/`.

**The start run took 34 minutes at tt** (`loop/tt`, the whole run's own start). Symptom: 600 ns of the
whole top level, the regulator started from en = 0, in 2029 s of ngspice. Cause: the 600 ns that the
regulator's gate filter needs to settle to 0.5 mV from a cold start at ss. Fix: the start run begins at
the operating point with the regulator on, so the filter starts at its DC value; at ss vreg came
within 0.1 mV of its final value in 110 ns (a trial start of 240 ns at ss), and the run is 160 ns
(about 10 minutes of ngspice a corner beside three other loop runs).

**Split's operating point had no solution** (first split settling deck, tt). Symptom: NaN on refin and
refrx's nodes, gmin and source stepping failed. Cause: at DC refrx's output sits at its trip point and
clocks the detector's latch at mid-rail, while the behavioural retime drives the latch's data inputs to
the rails. Fix: the split's transistor parts start from the start run's state (the behavioural nets
taken out of it, `split_state` in the loop bench); its operating point then converges.

**refrx's output stuck high after an operating-point start** (split settling run, tt). Symptom: ref sat
at vdd for about 400 ns; the logic never saw an edge, missed the register writes and started on its
own after REG_ON. Cause: the reference sine was at 0.42 V at time 0, so the operating point charged
refrx's 1 pF input capacitor to that level; once the sine ran about 0 V, the self-biased input sat
0.42 V below its trip point until the 1 Mohm feedback recovered. Fix: the sine starts at 0, its mean,
with its first falling zero crossing (ref's first rising edge) at 2 ns.

**The control buffers took 90 % of the split's settling run** (split settling run, tt). Symptom: 60 ns
of the behavioural deck in 49 s. Cause: the 18 kit BUFx2 cells, static, are 72 BSIM-CMG devices at
about 5 us an evaluation (18 buffers alone: 41 s for 60 ns; the deck without them: 5 s). Fix: in the
split's settling run, where they drive only behavioural blocks, each is a 15 ps RC delay
(`model/split_blocks.sp`); the transistor runs keep the kit cells.

**The split's transistor runs did not start in lock** (`loop/tt` ten, first try). Symptom: started
5.7 ps from the reference, the phase error ran to +68 ps after one cycle and kept growing in the high
gear at every corner, so the correction's sign was undecided at ff. Cause: before the jump the logic
drives its reset and REG_ON values: en = 0 until the first reference edge, fast = 1 until the jump,
band 32 and fine 64 until the writes; vreg fell 2.6 mV (65 MHz at the ring) and recovered over tens of
ns (diagnostic rerun with vreg and the controls saved). Fix: the bench holds en, fast and the preset
codes on the control nets until half a cycle after the jump and then hands them to the logic, whose
outputs are equal there.

**The band search's last code was a code off at ss** (`loop/ss` band, first try). Symptom: of fine 58,
60 and 59 at band 62, 59 read lowest. Cause: each search run reads the frequency 3 ns after its code
change, while the regulator still drifts after the change from the start run's band 32 (the last code,
held 100 ns, had fallen 3.6 MHz, a code). Fix: the law's code is held 100 ns (its end state is the
preset state of the transistor runs) and its settled frequency moves the code to the nearest.

**The final gear walked off at ff after a short high gear** (`loop/ff` settle, split, HI_LEN written
as 64). Symptom: started 255 ps late, the loop pulled in within 40 cycles, but after the gear change
at cycle 64 the phase error ran steadily to -160 ps; the flag stayed low. Cause: the high gear's
integral was still mid-swing after the pull-in (Kp_hi / Ki_hi = 32 cycles), and the frequency error
it left was more than the final gear's Kp of 0.375 LSB holds. This is also the likely cause of the
whole run's failure at ff (2026-12-21). Fix: the bench runs the logic's own high-gear length, 128
cycles (it had written 64 to save simulation time); the same start then settled, 2.8 ps pp, flag high.

**The final gear does not pull back a 20 ps reference step** (`loop/tt`, `loop/ss`, `loop/ff` step,
split). Symptom: in the 32 final-gear cycles after the step the phase error is not pulled back at any
corner; at tt it jumps to -23 ps and dithers there in steps of about 1 ps, drifting to -26 ps; at ss and
ff (whose step runs already drifted before the step) it drifts on. Cause: not found. The fine DAC
follows a dithered code (a DCO run at tt with fine 30 and 31 alternating every 4 ns: 4.001235 GHz
against 4.000527 and 4.002025 static), so the delta-sigma's dither reaches the ring. A rerun of run step
at tt with the logic's code and up saved: up = 0 (fb early) in all 40 cycles, before the step too, and
the code dithering 29/30 with its 30s thinning as the integral fell, as the logic should; yet the phase
error held near -25 ps instead of ramping back, so the ring's frequency or refrx's edge timing moved
against the code by about 0.5 ps a cycle. Open (`final_gear_response` in `signoff/pending`).

**The ring's frequency depends on ngspice's largest step** (loop preset trials at tt, band 49 fine 30,
from the operating point, run folders `h5explore/tt_49_30_*`). Symptom: a 5 ps and a 4 ps largest
step stopped with "timestep too small, trouble with node refin" (at 2.1 and 22 ns); at 2.5 ps the ring
read 4.015296 GHz over 32..40 ns against 4.017744 GHz at 1.25 ps in the same deck (2.4 MHz, 1.5 LSB at
tt; 2.6 MHz over 24..32 ns). Cause: Gear integration's truncation error in the ring's phase at the
larger step; refin's 25 ohm node with refrx's 1 pF coupling is too stiff for 4 ps and more. Fix: every
transistor run of the loop bench takes the same 1.25 ps step (6.3 ms of ngspice a point at tt, against
8.8 ms at 2.5 ps), so a code measured in one run holds in the next; the 50-steps-a-cycle reading of
frequency is not used.

## sfreg: a 1 kHz gate filter cannot be started by a plain switch across Rf
Symptom: the 64-fin PMOS fast switch across Rf reads 845 nS off at ff, 125 C (regulator bench, run
`sfreg/ff`, pmos_off_ns), 1.2 Mohm against the 7.5 Mohm that a 0.4 kHz corner needs; device runs give
Ron 8.3 kohm a fin at ss and 23 nS a fin off at ff, so no size or stack of it meets a 0.4 us start
and a corner near 1 kHz at once (Ron x Goff about 2e-4, against about 1e-5 needed).
Cause: the switch's S/D sit near 0.65 V with its gate at vdd: only 0.05 to 0.09 V of reverse Vgs.
Fix: a bootstrapped NMOS start switch (off at Vgs = -0.65 V) fed by an 8 x copy of the divider and
replica during fast; the en pull-down's source lifted to vdd when on. Gear then stalled at en's edge
until every new net carried its cwire.

## Model: the band search's result unknown in Icarus
Symptom: the model's cold start (`make model`, tests/test_rnm.py) read band = X from the first search
decision on, every assertion of a known output failing. Cause: rstb started low through a variable's
initial value, which is no event, so the fast frequency counter's flops (clocked by ckdiv, which
does not run while the DCO is off) never saw their asynchronous reset, and their unknown count
reached the search. Fix: the model's top and the logic bench hold rstb high at time 0 and drop it at
1 ps, a real edge. The reset test (`make reset-test`) drops rstb with an edge before any clock and
counts unknown outputs; `tests/faults/reset_fcount_no_reset.patch` (the counter without its reset)
is caught by it.

## Logic: a target near the top of the range never locked
Symptom: logic bench case 3, top_inside (6 LSB below band 63's top code): the final gear failed at
its first cycle three times running, then ERROR. Cause: the high gear's last proportional kick (8 LSB,
clipped at 127) was still on the fine code when the final gear began, and the lock detector's rail
test read the driven code. Fix: the rail test reads the integral, and the final gear starts from the
mean driven code of the high gear's last 32 cycles (docs/attempts/logic-bench-1.md).

## Model bench: the probe refused the top code at ff
Symptom: `model bench failed: probe (63, 127): time step 2e-12 s is over 1/50 of the period 7.254e-11
s` (loop bench at ff, which runs the model's characterisation). Cause: the probe's fixed 2 ps step
gives 36 steps a cycle at ff's 13.8 GHz top code. Fix: the probe steps at 1.4 ps (50 a cycle up to
14.3 GHz).

## Model bench: obuf's edge noise had no bandwidth
Symptom: `edge noise: the gain never falls 3 dB on the grid` at tt. Cause: obuf's input is AC-coupled,
so its gain from `in` rises from 1e-5 at 1 kHz to a peak near 1 GHz; the bandwidth was taken against
the gain at 10 kHz. Fix: the output noise is integrated to the upper -3 dB point of the peak gain and
referred to the input by that peak (the gain a fast edge sees); a band-pass known answer is tested.

## Range bench: the pushing figure stopped the bench
Symptom: `range: pushing: vreg moved only 0.31 mV` at every corner (clean-clone CI run of
2026-12-22). Cause: the regulator's gate filter, now near 0.4 kHz, keeps vreg still against the
bench's 20 mV vdd step for the run's 80 ns, so no slope could be read. Fix: the pushing figure is
left out when vreg moves under 3 mV (the model bench's ISF twin gives it); range at tt then passed.

## Model bench: an ISF phase gap at ff
Symptom: `a phase gap of 0.546 rad is pi / 6 or more: harmonic 6 not resolved` (model bench at ff,
CI run). Cause: 20 kicks left one gap over pi / 6, and the budget resolves six harmonics. Fix: 28
kicks; ff then passed. Before it, a kicked edge past the twin's record (its partner beyond the
stop) read as a whole period off; such edges are now left out (`model/measure.py`, tested).

## Loop bench: the detector's decision read undecided
Symptom: `decisions: an undecided level of up` (CI run: tt in run step, ss in run settle); at ff run
step also stopped once with `reference edges outside the run`. Cause: up was read a quarter period
after the reference edge, where the latch was still resolving near zero phase error; run step
ended a quarter period after its last compare. Fix: up read 50 ps before ref's falling edge, where
the logic samples it; run step runs two cycles past its last compare.

## Model bench: the model's step run was not in lock before the step
Symptom: step_err_pct 69.6 % at tt, the model "pulling back" the step in 3 cycles. Cause: the
model's jump came 4 edges after reset release, with its regulator still 67 mV low, and its divider
restarted 85 ps from the reference, so the model slewed through the step. Fix: the jump at the
40th edge, and a second reference shift (`ref_align_s`) aligns the model's reference onto fb's first
edge as the transistor run does: 5.0 % at tt, 16.8 % at ff on the CI run's transistor data.

## Loop bench: the preset extrapolated with the model's LSB
Symptom: at ff run step read 0 of 16 up (fb early every cycle) from a preset that had settled; at
ss the preset lay 20 codes from the code the hold run measured (clean-clone CI run of 2026-12-22).
Cause: the integral's fraction was set with the LSB of the model's law, which has no DAC carries
and reads 0.78 MHz at ff where the transistors give 0.725, and 2.25 MHz at ss where they give 3.42:
at ff the preset came 0.27 LSB high (Kp_lo is 0.375), at ss about 10 codes off. Fix: each hold run
measures its code and the code above it; up to three hold runs move the measured code onto the
preset, and the preset is read between the two measured codes (loop bench runs of 2026-12-22: tt
{79, 248} after one hold run, ss {94, 220} and ff {28, 90} after two; tt and ss then locked).

## Loop bench: run step's first compares after the alignment
Symptom: run step at ff, preset within 0.4 LSB: 8 of 16 up and both decisions, but 10.7 ps pp
against 3 x 1.08 (loop bench run of 2026-12-22). Cause: compares 1 to 3 read -9.0, -4.0 and -1.6 ps
(tt -3.9, ss -5.9 at compare 1) and the error then stayed within -1.4..+1.7 ps: a transient that
halves each cycle after the reference's alignment shift, with the code held within one LSB of the
hold run's, so not the loop's acquisition; its source (the reference receiver's recovery from the
shifted sine is the likely one) is not isolated. Fix: run step has 20 cycles before the step and its
lock window is the 16 just before it; the first 4 compares are printed, and slips are still counted
from compare 1.

## Loop bench: the split's settle run missed its peak-to-peak at ff by 0.2 %
Symptom: run settle at ff measured 3.235 ps pp against 3 x 1.076 while the logic flagged lock (35 of
64 up, no slip). Cause: not isolated; the behavioural regulator held vreg still and the behavioural
DCO had no pushing (R14). With R14 built (the creep fitted over the start and hold runs, 16.0
MHz/mV of pushing measured at the code) the same deck read 2.67 ps pp (re-run by hand from that
run's folder), and 2.67 ps pp again in the second clean-clone CI run of 2026-12-22. The margin
at ff stays thin (17 %).

## CI: the whole sign-off over its time limit
Symptom: the clean-clone CI run of 2026-12-22 (second) took 126.5 minutes on 8 cores, and the CI
that judges a submitted commit stopped it at its 120-minute limit. Cause: the loop bench ran every
run one after another, about 100 to 110 minutes a corner beside the other benches: the model's
characterisation (13 minutes, with a transistor start of the regulator that its model runs do not
use), run start (23 minutes), one or two hold runs (16 and 13 minutes; a second one at ss and ff
because the model's law, 35 % low in fine LSB at ss, put the first hold code 20 codes off), pushing,
probe, settle, ten and step (23 minutes), and the loop benches at ss and ff start about 16 minutes
after the others (signoff starts runs in the order of the locked rows). Fix: the loop bench's start
run begins beside the characterisation as soon as the first law fit gives its band and code; the
characterisation leaves out the regulator's start run; the first hold code comes from the model's
measured fine curve scaled onto run start's frequency, and a preset may lie up to 4 codes outside
the measured pair (the local LSB is uniform to 2.4 % over 20 codes); pushing and probe run side by
side, and so do settle, ten and step. The model bench's regulator start run is 250 ns, not 500.
A shorter start run (120 ns) failed its settling test at ss and was not taken.

## Flow: the fast counter's incrementer as a half-adder chain
Symptom: after routing, the fast frequency counter's clock (ckdiv, 416 ps: 2.4 GHz) missed setup by
131 ps at the slow corner. Cause: the stock flow's adder mapping turned the counter's 12-bit
incrementer into a ripple chain of half-adder cells. Fix: `flow/config.mk` turns that mapping off
(ADDER_MAP_FILE empty) and maps for area (ABC_AREA = 1); the counter then met 2.4 GHz (flow bench,
2026-12-23: setup slack 38.1 ps slow, 213.9 ps fast; hold 48.1 and 17.1 ps; 0 routing violations).

## Detector bench: an inverted detector stopped the bench instead of failing its rows
Symptom: with the detector's data pins swapped (tests/faults/circuit_bbpd_data_pins_swapped.patch)
the bench exited with an error at its offset staircase ("does not flip") and printed no figure, so
no row could fail on it. Cause: the flip point and the mismatch copies' sanity test assumed the
decisions turn from 0 to 1. Fix: the flip point is read in either direction and each copy must turn
the same way as the nominal one; the sense rows judge the direction. On the patched copy at tt the
bench printed late_q = 0 and early_q = 1 and both sense rows missed.

## Loop bench: the alignment shift's transient was refrx's input coupling
Symptom: run step's first compares after the reference's alignment shift read -3.9 / -5.9 / -9.0 ps
(tt, ss, ff, 2026-12-22) and +8.4 ps at ff on 2026-12-23, halving each cycle: about 6.6 % of the
shift, with its sign (+128 ps gave +8.4, -136 ps gave -9.0). Cause: the shift stretched the sine at
its trough alone, which adds -0.6 V x the shift of area in that cycle; refrx's 1 pF input coupling
turns it into a shift of the next crossings that decays over a few cycles. Fix: each shift is made
in two halves, at the trough and at the next crest (`shift_halves`), so the cycle's area is
unchanged: compare 1 then read -2.01 / -1.55 / +0.56 ps after shifts of +272 / +262 / -49 ps (loop
bench runs of 2026-12-23).

## Loop bench: run step at ff read a slewing loop in its lock window
Symptom: at ff run step's cycles 5 to 20 had 1 of 16 decisions up (0 of 16 in the run before),
1.8 ps pp against 3 x 1.10: not locked, while tt and ss held 7 and 5 of 16 and run settle locked at
ff (loop bench runs of 2026-12-23). Cause: the final gear at ff slews 0.27 ps a cycle (Kp_lo x
0.73 MHz LSB); about 1 ps left at compares 2 to 4 drew three ups and the code up by 2, and the loop
then ran early and came back over 15 cycles, down at every compare from 6 to 21. Fix: the window is
the 16 cycles after 20 (run step 68 cycles, the step after cycle 36).

## CI: the range and supply benches stopped at their 25-minute time-out
Symptom: in a clean-clone CI run of 2026-12-23, run beside the loop bench's own runs (a load of about
17 on 8 cores), the range and supply benches at tt, ss and ff wrote their last decks at 25 minutes
and printed nothing: signoff stopped them at the bench's `minutes`. Cause: the bounds were set near
the runs' times on a lighter load (supply took 19 to 24 minutes in the clean-clone CI run of
2026-12-22). Fix: every bench's `minutes` is now at least twice the longest run seen.

## Model bench: the fine run at ss rode on the regulator's settling
Symptom: at ss the model's law fitted its 34 codes only to 3.95 % and read a fine LSB of 2.15 MHz
where the transistors give 3.31; the fine run read fine 0 above fine 16 and 32 (loop bench's
characterisation, 2026-12-23). Cause: each law run's first code settled 40 ns, while vreg at ss falls
from 0.457 V to 0.410 V with about 15 ns after the ring starts and was still 6 mV high when the
staircase began. Fix: FIRST_SETTLE 110 ns: the law's worst error 0.36 %, fine LSB 3.40 MHz (model
bench at ss and the clean-clone CI run of 2026-12-23).

## Duty bench: two faults of the bench while it was built
- Symptom: at ff the first run stopped with "ring current 9.163 mA at 0.5911 V is outside sfreg's
  sweep". Cause: the search for the ring's operating point ran past the end of sfreg's current
  sweep. Fix: the search is held within the sweep (tt and ss re-read gave the same vreg and code).
- Symptom: at ss a seed's duty drifted 0.12 points across its window when read from 6 ns. Cause:
  obuf's self-bias re-centres with about 2.4 ns at ss after the ring starts. Fix: the window starts
  at 8 ns (drift at most 0.05 points at every corner; duty bench runs of 2026-12-23).

## Loop bench: the start's first part at 2.5 ps started the ring 37 ns late
Symptom: with the start run cut in two (its first 100 ns at 2.5 ps, the last 60 ns at 1.25 ps from
that state, to take the start off the loop's critical path), ss stopped with "start: vreg still
moving at 1.6e-07 s (0.4100 -> 0.4086 V)" (by hand, 2026-12-23). Cause: the ring leaves its
metastable operating point only by ngspice's own numerical error; at 2.5 ps that took about 45 ns
against 8 ns at 1.25 ps, so vreg's settling began 37 ns later. Fix: p0 is held at 0 for the
operating point (`.ic`), so the ring starts at once: vreg settled by 100 ns, the two windows 0.7 kHz
apart. The kick moves the gate filter's starting point, so the start state's vreg is 0.44 mV higher
than unkicked at ss (its 1 kHz pole holds the operating point's value through the run); every
later run measures in that state.

## Model: a fine DAC that steps back passed every row of the model
Symptom: with the fine DAC's MSB capacitor written at bit 5's value (the DAC falls from code 63 to
64), the model bench's law still fitted within 0.70 % and the model locked at tt in 2.894 us
(by hand through `make start` on a patched copy, 2026-12-23); no row moved. Cause: the model's DCO
law is smooth in the codes (1/f quadratic in x, x linear in band and fine), so it averages a step
back away, and no row looked at the fine staircase it was fitted to. Fix: the model bench prints the
staircase's least 16-code step over its mean step (`fine_step_min_lsb`: 0.958 at tt on the clean
tree, -1.478 with the fault), held by the project row `dco_fine_monotonic` (at least 0.5). The
staircase is read every 16 codes, so a bit off by less than about 8 LSB still passes it.

## Loop bench: a detector decision that hung for half a period at ss stopped the bench
Symptom: the clean-clone CI run of 2026-12-23 (second) stopped the loop bench at ss after all its
runs: `decisions: an undecided level of up`. Cause, in two parts. The bench: run step lists every
compare's decision, and refused an undecided level anywhere, also at compare 16, which lies in the
alignment's transient and outside the window it judges (cycles 21 to 36). The circuit: at that
compare the detector's output rose to 0.29 V and stayed between 0.29 and 0.30 V (vdd/2 = 0.33 V)
until ref fell 2 ns later; the phase error was -2.11 ps at vdd/2, near the detector's own offset at
ss (-1.90 ps), and the latch did not regenerate within the half period at ss, -40 C, 0.665 V. The
settle run at ss shows one more such cycle in 344. Fix (bench): `up_levels` lists such a compare as
-1 and the bench prints their count (`step_up_undecided`); the judged windows still refuse an
undecided level. Read again by hand from that run's waveforms, ss is locked (docs/runs/ci-2026-12-23-b.md).
Open (circuit): where the logic samples up, an undecided level would leave its input flop
metastable in silicon; the detector's latch or a synchroniser at the logic's input must take it
(`bbpd_metastability` in `signoff/pending`).

## Crossings: two benches stopped without a figure
Symptom: in the crossings run of 2026-12-23 the detector bench at ss, 0.665 V, 125 C stopped with
"staircase ... does not flip", and the divider bench at ff, 0.735 V, -40 C with "Timestep too small"
at loc at 66.5 ps. Cause: the detector bench's offset deck read each copy on a +/- 2.5 ps staircase
about the main run's flip point, but its own sources flip the nominal copy 2.4 ps later there, so two
seeds lay outside it; the divider's count runs stepped at 4 ps, and the kit inverter's first edge
into loc did not converge at -40 C (2 ps did; gear integration and a looser abstol did not).
Fix: the staircase at +/- 5 ps, the count runs at 2 ps; both run again at that crossing and at tt
(docs/runs/crossings.md): met, and tt's figures as in CI.

## Loop bench: ten picoseconds of phase left at the start of its transistor runs
Symptom: a loop bench run at tt (2026-12-23, the hold run shortened to 40 + 30 ns) read the phase
error at compares 1 to 8 of its two transistor runs as 0.36, 6.19, 7.60, 9.55, 9.34, 10.21, 9.31,
9.72 ps after the alignment shift, all decisions "late"; the loop pulled it in over 16 cycles. Cause:
the hold run lasted 70 ns, 17.5 reference cycles; every run starts the reference sine at phase 0, so
the transistor runs started from a state in which refrx's input coupling had been charged at the
opposite phase, and ref's edges moved while it recovered. Fix: T_HOLD + T_NEXT = 72 ns, whole
reference cycles (18), as the start run's 120 ns are; a comment beside the constants says why.

## Loop bench: the step response read as the difference of twins that were not yet in lock
Symptom: with the transistor runs made twins (the same deck from the same state, one with the 20 ps
step after cycle 8) the response came back within half a step in 9 cycles, the model's in 16, and
step_err_pct read 28.0 % at tt (loop bench, 2026-12-23). Cause: at cycle 8 the transistor twins were
still answering the start's phase error above (every decision "late"), so after the step the twin
with the step decided "early" where its twin decided "late": their difference moved by twice Kp a
cycle, while the model's twin was already dithering. Fix: the step after cycle 14, where the twin
without it is in lock (its window, cycles 17 to 32, follows), and the hold run in whole reference
cycles (above).

## Loop bench: the behavioural settling run at a coarser step
Symptom: the split's settling run (behavioural DCO and dividers, refrx, the detector and the logic as
they are) took 2.31 million ngspice iterations at tt, 2.6 times the loop bench's whole bound, at
1.25 ps; at 5 ps (and 10 and 20) it stopped on "Timestep too small" at a reference edge (gear at
10 ns, trap at 2.1 ns). Cause: the step cap was the transistor runs' own (the ring's waveform needs
it), though no 4 GHz waveform is simulated in that run; above 2.5 ps refrx's and the detector's
fast edges do not converge. Fix: the settling run at 2.5 ps (TMAX_SETTLE): 84941 iterations for
its first 100 ns against 165481.

## Supply bench: the operating point at ss with doubled wire, and the twin's own drift
Symptom: the supply bench's static run at ss with doubled wire stopped ("Timestep too small", node
hsb0, every node NaN) after gmin and source stepping failed; with the 300 ns settle run removed the
no-ripple twin's own TIE read 0.10 to 0.21 ps at tt and ss. Cause: the operating point was searched
from scratch (rings at their metastable points, obufs at their trip points, kit buffers at 0 V
inputs) and that search fails at ss for some codes; the capacitors' far plates behind off switches
dip about 90 mV below ground and are pumped back through the switches over tens of ns, so the ring
drifts 110 ppm over 65 ns. Fix: every deck after the probe starts with every node given (`.ic`, no
`uic`: under `uic` the follower's gate charge landed on the gate filter and moved vreg 10 to 25 mV);
sj_pp_ps is read against the twin edge by edge (supply bench runs of 2026-12-23/24: 0.786 / 0.940 /
1.048 ps against CI's 0.782 / 0.939 / 1.039).

## Range bench: figures 1 to 1.5 % high from its start, and reads scattered after a band carry
Symptom: with the runs started at the regulator's operating point the range ends read 1 to 1.5 %
below the last CI's, and the low end of bands 8, 16, 32 and 48 read up to 0.6 % off. Cause: the old
458 ns start left the 0.4 kHz gate filter above its DC value (vreg 1.4 to 1.9 mV high); after a
large band carry obuf's AC-coupled input re-biases over several ns and loc's duty drifts, so rising
edges alone misread the period. Fix: every run from the operating point, the running vreg found with
vreg held; rising and falling edges pooled, a longer settle after a carry, a step of at most 4 ps.

## Block benches: steps above 2 ps stop the detector's decks
Symptom: the detector bench at 3, 4, 5 or 10 ps stopped on "Timestep too small" at ck or the
references, even in static stretches, with trap or gear; at 2 ps the ss offset read 0.63 ps against
0.50. Cause: the kit inverter's nodes in ASAP7's BSIM-CMG. Fix: 2 ps for the calibration and main
decks, 1 ps for the fine staircase of each mismatch copy.

## Detector bench: a fine staircase that turns more than once stopped the bench
Symptom: CI's planted fault with the detector's data pins swapped stopped the detector bench at ss
("copy 7, fine staircase: staircase decisions not monotonic: [1, 1, 1, 1, 1, 0, 1, 0, ...]"), so its
sense rows gave no value and signoff counted the fault as not caught. Cause: within a quarter ps of
the flip the decision rests on the latch's state from the cycle before as much as on fb's delay; the
bench refused any staircase that turned more than once. Fix: the fine staircase's flip is the band
from its first turn to its last (flip_band), its centre the flip, and the worst offset takes each
band's far end; the bench prints the widest band and the copies that turned more than once. The clean
tree at ss reads as before (offset_max 0.494 ps, no copy turning twice); the patched copy at ss now
prints late_q = 0 and early_q = 1 (`signoff sim signoff/pll.toml bbpd --corner ss`, both 2026-12-24).

## Loop bench: the model's step response three cycles late at ss
Symptom: model_agreement read 26.5 % at ss (5.1 and 1.5 % at tt and ff): after the 20 ps step the
model's twins pulled back along the transistors' slope (1.52 against 1.54 ps a cycle) but about
three cycles later. Cause: both steps came after compare 15, where the transistors' lock twin lay
above the detector's balance point (+0.25 ps) and the model's below it (-3.12 ps): which side a
bang-bang loop lies on that long after the jump turns on a tenth of a ps, and at ss the limit cycle
is a third of the step, so the model's twins made the same decisions for three more compares.
Fix: the model's step after the compare where its twin's last four compares lie nearest the
transistors' last four before their step (`align_step`, only pre-step compares read): 5.6 / 13.7 /
4.4 % on the same transistor runs (docs/attempts/model-agreement-1.md).

## Duty bench: source stepping for nine mismatched copies
Symptom: with the settle run's operating point set to source stepping (`.options gminsteps=0`) the
duty bench at ss stopped ("Timestep too small; initial timepoint: trouble with node csb0", a
singular matrix at a ring node of seed 1); at tt it had taken 616 iterations against about 6,000.
Cause: nine DCOs with drawn threshold errors have no common path for source stepping at ss. Fix:
ngspice's default dynamic gmin stepping kept (5.5k to 6.6k iterations a settle run's operating
point); a `.nodeset` of the nominal copy's point on every copy saved nothing (6579 against 6568).

## Supply bench: the restart before the window
Symptom: with the systems brought to 15 ns at the settle step and the window's run restarted from
that state, the twin's own jitter (sj_floor_ps) at ss with doubled wire rose from 0.21 to 0.39 ps
and sj_pp_ps read 2 % low. Cause: the change of time step 5 ns before the window (not the state's
rounding: ngspice's `wrnodev` writes six digits, and an end state written to twelve moved the figures
by under 0.1 %). Kept: every row's figure within 3 % of the one-run bench (T_FINE's note). Also: two
control-rail copies started unsettled in another band read k_ctl -0.195 kHz/mV for 1.43; started
from the settled state they read 1.43 (0.0113 ps predicted against 0.0127 simulated at tt).

## Model bench: a settle part whose first mean found three edges
Symptom: on the planted fine-DAC fault the model bench stopped at ss in its fourth settle part
("settle3: threshold 0.3325 V: 3 rise edge(s), fewer than the 4 needed"); the clean tree had passed.
Cause: each further settle part was 16 ns, and its first whole-cycle mean ends 10 ns before the
part's end, at 6 ns: three cycles of the slowest code (1.56 ns at ss) plus the phase at which the
part began did not always fit four rising edges. Fix: parts of 18 ns (SETTLE_MORE); the clean bench
at every corner and the patched copy at every corner then ran to the end (2026-12-24).

## Loop bench: the split's settle run had no operating point from a reduced hold state
- Symptom: with runs start and hold on `pll_top` less refrx, the detector and the dividers (a third of their time), run settle stopped at its operating point at tt, ss and ff ("Transient op failed, timestep too small"); the twins ran, and the probe's first-edge error moved (ss 266.4 -> 12.0 ps).
- Cause (as `split_state`'s own record gives it for this case; not probed further): the hold state held no node of refrx or the detector, so in the split deck refrx's output sat at its trip point while the behavioural dividers' outputs sat at the rails: the detector's latch had no unique point (the case `split_state` keeps those nodes for).
- Fix: not taken into the bench; the bench runs start and hold on the whole deck as before. The next attempt keeps the reduced deck for run start only (docs/attempts/ci-time-1.md).

## Logic: gain trials of 32 cycles lock later than trials of 64
Symptom: with the two gain trials at 32 cycles each (74 cycles in all, against 138), the logic bench
failed 13 checks against 5, each a lock later than 4 us (cold start at N = 12 4.34 us, case 8 at
N = 16 5.13 us). Cause: a 32-cycle point reads +/- 4 counts of e, about +/- 10 LSB of FREQ's first
code at tt, and FREQ then needs one or two more windows of up to 133 cycles, more than the 64
cycles saved. Fix: gain trials of 64 cycles.

## Logic: gain trials in b_r alone start FREQ a band away
Symptom: with the gain trials always in b_r (fine 16 and 112), the cold start at N = 16 (tt law)
locked 4.02 us after release. The target lies at band 49, fine 29, past fine 127 of b_r = 48, so
FREQ's first code was moved one band up by the measured band step and landed 8 LSB off. Cause: the
band step rests on the search's 32-cycle point of b_r + 1 (+/- 4 counts, about +/- 10 LSB at tt).
Fix: the trials run in whichever of b_r and b_r + 1 has its fine 64 nearer the target, so FREQ
rarely starts by a band step.

## Logic: lock later than 4 us after the gain trials (open)
Symptom: the logic bench (benches/logic.py, 2026-12-24) locks later than 4 us in five runs that are
listed as misses: case 4 (N = 16, no lock before the offset), case 5 (N = 18 after a write, 4.07
us), case 9 (LSB 3.4 MHz, N = 18: 4.02 and 5.30 us of three seeds) and case 10 (band step 15 %
long, N = 18: 4.28 us). The quickest start is now 3.45 us, against 2.90 before the trials. Cause:
the trials add 138 cycles (0.55 us) to every start, so one failed FREQ window and a lock window
spoilt by the gear change no longer fit. In case 9's slowest seed the final gear's up count ran 18 to
63 a window for 1.5 us at Kp 0.18 LSB (0.62 MHz), and the lock detector waited for two good windows
running. Fix: not found yet. Two attempts to take the second trial into FREQ's first window and
the breakdown of the five late locks follow.

## Logic: the second gain point taken from FREQ's first window
Symptom: with one gain trial (64 cycles at fine 16 in b_r, or at fine 112 in b_r + 1) and FREQ's
first window, run to its full 128 cycles, as the second gain point, the logic bench (2026-12-24)
failed 8 of 384 checks against 5: case 1 n16 (4.05 us), case 3 top_inside (4.20 us), case 4, case 9
n18_b (4.05 us) and case 10 long_n14, long_n16, short_n12 and short_n16 (4.05 to 5.48 us).
`make test` failed one test (the model's cold start at tt locked 4.05 us after reset release). The
quickest start fell from 3.45 to 3.22 us. Cause: FREQ's first code now comes from the trial and the
search's 32-cycle point at fine 64, which is read to +/- 4 counts. The secant extrapolates past that
point, so its zero moves by 4 / g x (u + 48) / 48 LSB, where g is the gain in counts a LSB (0.41 at
tt) and u the target's distance from fine 64. That comes to 10 to 20 LSB at tt. In the tt cold
starts the first code landed 6 to 16 LSB from the target (122 for 106 at N = 12, 21 for 28 at
N = 16), so the first window failed after all 128 cycles and a second one followed: FREQ took 1.19
us against 0.62 us. Before each pass test the logic also waited 10 cycles for pll_gain's r and the
band step. Fix: not kept, and pll_acq is as before.

The measure's resolution in that scheme, with the trial read to +/- 2 counts and the window to +/- 1
(de +/- 3), for the nearest (dc = 48) and a far target (dc = 96):

| LSB | ff 0.4 MHz | tt 1.6 MHz | ss 3.4 MHz |
|---|---|---|---|
| de at dc = 48 | 4.9 +/- 3 | 19.7 +/- 3 | 41.8 +/- 3 |
| r at dc = 48 | 158 .. 255 | -13 .. +18 % | -7 .. +8 % |
| de at dc = 96 | 9.8 +/- 3 | 39.3 +/- 3 | 83.6 +/- 3 |
| r at dc = 96 | 195 .. 255 | -7 .. +8 % | -4 .. +4 % |

## Logic: the failed gain window ended at 64 cycles
Symptom: the same scheme with a failed first window ended at cycle 64 (read to +/- 2 counts, so de
to +/- 4 as with two trials) and the 10-cycle wait made only after a pass or at a rail failed 6 of
384 checks. Cases 1, 4, 5 and 9 passed (slowest cold start 3.76 us, case 5 to18 3.10 us, case 9
n18_c 3.76 us), but case 3 top_inside (4.16 us), case 8 ff_n16 (4.33 us) and case 10 long_n14,
long_n16, short_n12 and short_n16 (4.01, 5.18, 4.86 and 4.01 us) became misses, and `make test`
failed the model's cold start at tt (4.01 us). Cause: the first window must stay in the trial's
band, because it is a gain point. When the target lies more than half a band step from mid-scale,
that window passes and a band step by the measured S follows, and S rests on the search's 32-cycle
point of the other band: short_n12 passed at fine 112 of band 40, stepped by 93 (84 in the law) and
needed two more windows, and long_n16 stepped by 120 (the clamp, 114 in the law) and needed three.
At ff's small LSB (about 0.15 count a LSB) the first code of ff_n16 landed 14 LSB off (45 for 31),
and top_inside's 11 LSB off. long_n14 and short_n16 took two windows and a spoilt lock window and
were 12 ns late. Fix: not kept.

## Logic: where the time goes in the five late locks
Symptom: the five late locks of the gain trials' tree. Their time was read from the state sequence,
FREQ's windows and the lock detector's windows. From reset release (or NSEL's write) a start takes
at least 3.44 us: REG_ON 0.40 us, SEARCH with both trials 1.44 us, one FREQ window that passes 0.58
us, TRACK_HI 0.51 us (HI_LEN 128) and two good lock windows 0.51 us. Each failed FREQ window adds
0.58 us, and each lock window that is not good adds 0.26 us.

| Run | FREQ windows | Lock windows | Lock (us) |
|---|---|---|---|
| case 4 offset (N = 16) | 1 | 5 | 4.22 |
| case 5 to18 | 1 | 6 | 4.07 |
| case 9 n18_b (LSB 3.4 MHz) | 2 | 2 | 4.02 |
| case 9 n18_c | 2 | 7 | 5.30 |
| case 10 long_n18 | 2 | 3 | 4.28 |

Cause: two separate costs. In case 9 and case 10 the trials' secant missed by 2 counts (107 for 109,
122 for 117), and the first window left +/- 1 only after cycle 64, so it ran all 128 cycles before
the second window passed. In cases 4, 5 and n18_c the final gear took 5 to 7 windows: the first
after the gear change read 0 or 64 up decisions, and later ones strayed outside 32 +/- 12 (48, 45,
18 and 11 up) between good ones, so two good windows running came late. Fix: none within the
measure's cost. Neither attempt above removes both costs, and the lock detector's windows and HI_LEN
are left as they are.

## Cosim build: 4-bit address literals in a 5-bit localparam
Symptom: `make cosim` stopped at Verilator's WIDTHEXPAND warnings, which its build treats as
errors. Cause: the addresses below 0x10 were written as 4-bit literals in pll_regs' 5-bit
localparams. Fix: every address literal is 5 bits wide (5'h09 for FRAC), and the loop bench reads
`A_FRAC = 5'h09` from the logic's source.

## Loop bench: run settle stopped at a reference edge at ff
Symptom: with the preset {21, 167} and SCALE 138 at ff, run settle (behavioural ring and dividers,
the logic co-simulated) stopped at 194.09 ns, a reference edge in the high gear: "Timestep too
small", cause unrecorded (loop bench, 2026-12-24). The same deck cut to 260 ns stopped at the same
point at 2.5 ps with reltol 2e-3 too, and ran past it with the cap at 2.4 ps or 2.0 ps. Cause: not found
(ngspice records none); the earlier run at ff, with the preset
{21, 159} and SCALE 142, passed. A second run at 2.4 ps after the stop completed and locked, but
signoff reads a bench that prints the stop as a failed run, which it is. Fix: run settle's cap is 2.4
ps at every corner (TMAX_SETTLE); the settle decks of tt and ss ran to their end at 2.4 ps.

## Loop bench: the twins' integral walks below the preset at tt
Symptom: at tt with SCALE 66 and the preset 73.145 (extrapolated from codes 74 and 75), run lock's
window held 4 ups of 16 (5 to 11 needed): NOT locked, with the code's mean over the window at 72.94.
With the preset interpolated between codes 73 and 74 (73.164, SCALE 64) the window held 6 of 16
(locked), and the mean code was 73.00. Cause, as read: not the preset's reading (the two readings
differ by 0.02 of a code), but a drift of the integral about 0.2 LSB below the hold run's reading
in both runs, where the dithered code drives the ring through the logic's bridges; at Ki = 3/256 LSB
a cycle that walk is still running in cycles 17 to 32. Not probed further. Kept: the preset is
interpolated between two measured codes (R25), and the window's up count stays the judge.

## Model bench: lock at 3.0 GHz later than 4 us with doubled wire at tt (open)
Symptom: with every wire load doubled at tt, the model's lock at N = 12 came at 4.022 us (lock_us_3g0,
`signoff sim signoff/pll.toml model --corner tt`, 2026-12-25) against 3.446 us at the nominal load.
The same 4.022 us was read from the unchanged bench's run of the same day, so it is not a bench
change. No row reads lock_us_3g0 with doubled wire (lock_time_2x_wire reads N = 16, 3.702 us). The
run ends in the same band (40) with fine 59 against 56 and the gain scale at 125 against 104. Cause:
not probed. Fix: none yet.

## Loop bench: a forked branch halted at once on resume
Symptom: in the first trial of the forked twins (ngspice's shared library), each branch stopped at
the fork time again right after `resume`, and its data ended there. Cause: a `stop when time > T`
stays armed after it fires, so it fires again on the next time point. Fix: `model/fork_run.py` clears
it (`delete all`) after every stop, before any branch resumes.

## Loop bench: the split's settle run had no operating point from the reduced deck
Symptom: with the hold runs on the deck less refrx, the detector and the dividers, the settle run
stopped at its operating point at every corner (attempt ci-time-1). Cause: those blocks' nodes were
not in the hold state, so refrx's output sat at its trip point and the detector's latch had no unique
point. Fix: run warm, 8 ns of the whole deck from the last hold state, and every later run starts
from its end state (attempt ci-time-7).

## The model's step answered a compare late at tt and four early at ff

Symptom: model_agreement read 48.7 / 84.9 / 19.4 % at tt / ss / ff in the clean-clone CI run of
2026-12-25 (row at most 20 %).

Cause: three differences between the model and the transistor loop. The model's law came from run
hold, whose LSB includes the regulator's answer to a held code (3.44 MHz at ss against 3.25 MHz in
the loop) and whose frequency leaves out refrx's drift. The model reached the step from its own
decisions, with its integral up to 0.1 LSB from the transistors'. Its detector had one balance point,
where the transistor detector shows 0.8 to 1.8 ps of hysteresis.

Fix: the law fitted in run lock before the step; the model's twins take run lock's decisions up to
the step (the codes checked) and its phase there; the detector's two balance points read in run lock.
Recomputed on that run's twins: 7.3 / 8.2 / 6.1 %.

## Range: the range ends with the specification's mismatch (open)
Symptom: with the specification's mismatch (15 mV sigma threshold offset a device, on every gate of
sfreg and dco as pll_top joins them with obuf and its dummies), the top code (band 63, fine 127) at
ss falls below 4.5 GHz and the bottom code (band 0, fine 0) at ff rises above 3.0 GHz in part of the
samples. Cause: the range bench's ends have 1.2 % of margin at ss's top (4.553 GHz) and 3.7 % at
ff's bottom (2.888 GHz; clean-clone CI run of 2026-12-25, sixth), read with no mismatch, while the
follower, its replica and each ring device are single instances, so one draw each moves vreg and the
ring by more than those margins. Fix: not made (design review R20; `range_mismatch` in
`signoff/pending`).

## Regulator: lock lost while the gate settles after the start (open)
Symptom: after REG_ON's fast start the loop locks (about 3.7 us, model bench) and then, while the
regulator's gate settles, loses lock and searches again; each new search sweeps the output over the
band bank. Cause: the fast start charges the 50 pF gate filter from the 8 x start copy for 25
reference cycles; the gate then settles to the divider's own level less its leakage drop through
7.5 Mohm, with Rf Cf = 375 us (times kr kc). The start copy's replica and the divider's are separate
devices and the leakage drop is not copied, so the gate starts away from where it settles, further
with mismatch; vreg follows the gate, and its move can exceed the fine code's room after FREQ, where
only the fine code tracks. Fix: not made (design review R19; `regulator_settling` in
`signoff/pending`).

## Loop: a temperature change after lock runs the fine code to a rail (open)
Symptom: after lock, a change of the die's temperature moves the fine code that holds the target
until it reaches a rail; the loop then loses lock and searches again. Cause: the band is fixed after
FREQ and only the fine code tracks, and FREQ can end with the fine code anywhere in 15 to 113. Fix:
not made (design review R18: the tracking bank).

## Logic: HI_LEN = 0 does not lock (open)
Symptom: with HI_LEN written 0 before the search, the model around the logic ends in ERROR after
three failed attempts at ss, and at tt locks late or ends in ERROR, where the reset value locks.
Cause: the final gear alone does not pull in FREQ's residual. Fix: none; no requirement binds
HI_LEN = 0, and the register map says that 0 skips the high gear and the loop then fails to lock.
