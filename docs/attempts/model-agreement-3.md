# model_agreement, attempt 3: the model's twins started from the transistors' state at the step

Before (fourth clean-clone CI run of 2026-12-25): 48.7 / 84.9 / 19.4 % at tt / ss / ff; attempt 2 alone: 53.9 / 44.1 / 35.2 %.

Cause: the logic is the same RTL in both, so its state at the step (integral, fraction, modulator)
is fixed by the preset and the decisions before the step. Replaying run lock's 15 decisions through
the filter reproduces all 32 codes the co-simulated logic drove at every corner. The model, deciding
for itself from the same preset, reached the step with its integral 0.02 LSB off at tt and ss and 0.1
LSB off at ff, and at another place on its limit cycle. Note also that the model's old first compare
was the second edge after the jump, one later than the transistors' compare 1.

What was changed:

- model/bbpd_rnm.sv and model/pll_rnm.sv: a case may force the detector's decision at a given edge
  (`decide = @K UP`); model/rnm.py passes the lines.
- benches/model.py: `replayed_step` runs the model from the preset with the decisions at compares 1 to
  15 forced, checks that the logic drives the transistors' codes there, and shifts the reference so
  that the model's phase over the last four compares before the step is run lock's.
- benches/loop.py: `replay_decisions` takes run lock's decisions (an undecided level is resolved from
  the codes, or the bench fails), `model_step` runs both model twins through `replayed_step` with the
  step at the transistors' compare, and align_step is gone. From the step on the model decides alone.

Tests: the logic's codes from the tt run as a known answer, hand-worked codes, undecided compares
resolved and unresolvable ones refused; the forced decisions reaching the logic and garbled lines
refused (Icarus); the replayed run's codes, phase and step.

What it gave (committed model_step on the CI run's step.csv and figures, with attempt 2's law;
model against schematic, recomputed 2026-12-25): 19.9 / 28.2 / 20.9 %. The step twins now agree within
0.3 ps over the 17 cycles. What is left is in the twins without the step: the transistors' detector
decides with hysteresis (read in attempt 4), the model's at one balance point. Kept.
