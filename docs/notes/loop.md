# The loop bench and the top level: design and failure notes

## Design
- `spice/pll_top.sp` joins the eight leaves; every control from the logic reaches its block through
  a kit BUFx2_ASAP7_75t_L on vdd; p1 and p2 carry obuf instances loaded like p0's, as in the range
  bench; every top-level net carries `{cwire*kc}`.
- `benches/loop.py` starts the regulator with the codes at the logic's reset values, searches the
  band (binary over b5..b0, as the sequencer will) and measures the fine gain, then runs the closed
  loop on transistors with the logic co-simulated from the saved state.
- The logic runs with its reset gains; the bench writes only the preset codes, the high gear's length
  and the jump to tracking.

## The split (design review R10)

The whole transistor settling run is over 30 minutes a corner (17.7 minutes at tt alone, 31 in the
first CI run, past 90 in the second), so the bench's default path is the split, and the whole run is
`make loop-whole CORNER=tt` (recorded in `docs/runs/loop-whole.md`).

- **Preset state.** The start run begins at the operating point with the regulator on (its gate filter
  then starts at its DC value) and runs 160 ns at the logic's reset codes; the band search follows;
  its last run holds the chosen code for 100 ns and writes the preset state that every later
  transistor run starts from, so the regulator has settled to the ring's current at the preset band.
  The register writes begin at the first reference edge, so the logic's reset codes drive the DCO
  for one reference cycle only.
- **Probe.** A short transistor run to fb's first edge after the divider's release gives the phase
  error at the start of tracking (e0) and the release-to-first-edge time.
- **(a) settle.** DCO, regulator, output buffer, dividers and the control buffers behavioural
  (`model/split_blocks.sp`: the nets between them carry frequency and phase as numbers), refrx and
  bbpd as transistors from the preset state, the logic co-simulated. The DCO's law is the parabola
  through the transistors' frequencies at fine 32, 64 and 96 at the preset band, moved through the
  frequency measured at the preset code; the divider's reset phase puts fb's first edge where the
  probe's came. It runs the high gear and the final gear as the whole run does and is judged the
  same way (the last 64 cycles within 3 x the limit cycle, no slip in the final gear, the logic's
  flag agreeing).
- **(b) ten.** Transistors, from the preset state, with the reference delayed by e0 in the first cycle
  after the jump (a smooth shift at the sine's trough), so the loop starts in lock, in the high gear:
  the count of DCO cycles in each of ten fb cycles, and the sign of the correction (the phase error's
  change over the cycle that a late decision governs, less that after an early one, halved: about
  -Kp for a loop that corrects).
- **(c) step.** The same start in the final gear, 40 reference cycles, a 20 ps delay of the reference
  after cycle 8: cycles 1 to 8 give the spur and the power, the rest the step response (step.csv in
  the run folder) that the model bench will compare.
- `loop.locked` is 1 when (a) settles with the flag agreeing, (b) counts N in every cycle and corrects
  with the right sign, and (c) holds lock over its first 8 cycles; `loop.whole` is 0.

## Failures met (symptom, cause, fix)

**Behavioural loop slipped after the high gear.** Symptom: the all-behavioural loop at tt (XSPICE
oscillator and dividers, a flip-flop detector, the real logic; run `build/runs/loop/beh`), entering the
high gear after 400 ns of the regulator's start with the divider running free, pulled the frequency in
but its phase error overshot through zero and wrapped: a cycle slip every 200 reference cycles.
Cause: a large phase error at the entry to tracking (1 to 2 ns); the high gear's Ki of Kp/32 gathered
about 31 LSB of integral while 125 cycles of one sign pulled it in, more than the 16 LSB that the
proportional step takes back at the zero crossing. With Ki_hi at Kp/128 the same run did not slip in
2 us, but then the integral was too slow to settle the frequency within the high gear, and the final
gear drifted (2.4 ps a cycle after 48 cycles, run `build/runs/loop/tt` whole, first attempt). Fix:
remove the large phase error instead: the divider is released at the entry to tracking and its reset
state puts fb's first edge one reference period later (next note), so the high gear starts within tens
of ps of phase, and Ki_hi stays Kp/32.

**A dozen static kit buffers stalled ngspice.** Symptom: 4 ns of a deck with 13 BUFx2 cells held at
fixed inputs took over a minute, with steps of femtoseconds, while 2 or 3 cells ran in a fraction of a
second. Cause: the kit's extracted .sp view, whose milliohm resistor meshes make the step control
collapse (the KLU solver avoids it too). Fix: `model/spice.py` builds the kit cells from their
schematic view (the .cdl's transistors) under the .sp's port order; 4 ns then ran in 0.7 s.

**The co-simulation bridge into a kit buffer stopped the run.** Symptom: "timestep too small" at the
node between a dac_bridge and a BUFx2 input, about 20 ps after a code change, with a 5 to 20 ps
largest step. Cause: a 20 ps ramp into a gate node with almost no capacitance, under trapezoidal
integration at a large step. Fix: the loop's runs keep the largest step at 1 to 2 ps, and use Gear
integration (with trap, the bridge that drives the divider's reset stalled at the first register write
at 10.5 ns even at a 1 ps step).

**The whole deck's operating point failed.** Symptom: "Transient op failed, timestep too small" at the
first time point, at a control or divider node. Cause: the TSPC and latch nodes of the divider and the
detector have no DC path in some states. Fix: `rshunt=1e10` (10 Gohm on every node, 1e12 did not
converge); on a 0.1 fF node at 0.35 V it moves the node by 0.04 mV in a 4 GHz half cycle.

**Reference net with no capacitance stalled the run.** Symptom: "timestep too small, trouble with node
refin" at the first falling zero crossing. Cause: the top-level net `refin` had no wire load, unlike
every other net. Fix: `{cwire*kc}` on refin in `spice/pll_top.sp`.

**Divider released at a random phase.** Symptom (reading the design before the first closed run):
after the logic releases divn, fb's first rising edge came two div2 cycles later, so the loop started
about 1.1 ns out of phase at 4 GHz, which the high gear takes over 100 reference cycles to pull in.
Cause: divn reset to all zeros, the state two clocks before out rises. Fix: divn resets to the state
just after out rises (q0 = q1 = 1), so fb's first edge comes one reference period after release, within
the divider's latency of a reference edge; `benches/divider.py` still counts 12, 14, 16 and 18 at tt.

**The bridge's branch stalled the run under Gear too.** Symptom: with Gear and a 1 ps step, "timestep
too small, trouble with node adac#branch_1_4" (the bridge output that drives the divider's reset) at
248 ns, and with a slower 40 ps bridge edge at 240 ns. Cause: the bridge's output is a voltage source
whose branch current, a spike into a buffer's gate, had to meet the default 1 pA absolute tolerance.
Fix: `abstol=1e-9` in the loop's runs (four variants of the first 260 ns were run side by side: trap
without KLU and a slower bridge edge still stalled; abstol 1e-9 with or without chgtol ran through).

**Three loop runs side by side ran the machine out of memory.** Symptom: in the clean-clone CI run the
loop bench at ss died with ngspice's exit -9 after 47 minutes; the kernel's log named the out-of-memory
killer (ngspice at 8.8 GB resident). Cause: the decks saved every node of the whole top level, a
million time points each, while three corners (and a fourth run by hand) ran at once. Fix: each loop
deck saves only the vectors it reads (`.save`); `wrnodev` still writes every node's state. A 28 ns
whole deck was run with it to check that every vector the bench reads is there.
