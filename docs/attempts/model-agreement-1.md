# model_agreement, attempt 1: the model's step placed on its limit cycle where the transistors' came

The row: loop.step_err_pct at most 20 % at tt, ss and ff, the model's response to the loop bench's
20 ps reference step against the transistors' (the twins' difference, 4-cycle block means).

What it read before (loop bench, clean-clone CI run of 2026-12-24, both steps after compare 15):
5.1 / 26.5 / 1.5 % at tt / ss / ff.

Cause, read from that run's step.csv and step_model.csv at ss: the loop's slew after the step is the
model's (the step twins pull back 1.54 ps a cycle on transistors, 1.52 in the model, from cycle 17
to 30), but the transistors were on an up move of their limit cycle at the step (lock twin at +0.25
ps, above the detector's balance point, so its decisions differed from the step twin's at once)
and the model on a down move (its lock twin at -3.12 ps, the step twin's side, so the twins made the
same decisions for three more compares). Which side of the balance point a bang-bang loop lies on
15 cycles after the jump turns on a tenth of a ps, and at ss the limit cycle is 6.9 ps peak to peak,
a third of the step: the model's response started three cycles late and stayed so.

What was changed (benches/loop.py, `align_step`): the model's twin without the step is run six
compares longer, and the model's step comes after the compare (4 before to 6 after the
transistors') where that twin's last four compares lie nearest the transistors' last four before
their step (least squares; ties to the nearest, then the earlier). Only compares before each step
enter the choice. Tests: tests/test_loop_measure.py (a known shift, the better match either side,
post-step compares not read, short and garbled input refused).

What it gave: the committed bench's model step run on the transistor runs of that CI run (the loop
bench's transistor runs are not changed by it; `model_step` rerun on each corner's step.csv and the
model's parameters it wrote, 2026-12-24): 5.6 / 13.7 / 4.4 % at tt / ss / ff, the model's step after
its compare 21 / 19 / 20, its limit cycle 0.23 / 0.37 / 0.42 ps rms from the transistors' over the
four compares before. Kind: model against schematic. The next whole CI run reads it again from its
own runs.
