# lock_every_corner, attempt 2: the preset with its fraction, measured in the loop's own deck (R12, R13)

What was changed (loop bench, `benches/loop.py`): the band search on transistors gave way to the
model's calibration at the corner (the model bench's characterisation, R17); the start run holds the
model's code at the loop runs' own 1.25 ps step; the model's law, moved onto the frequency measured
there, picks the code, which a hold run holds for 80 ns and measures in two 20 ns windows (R13: they
must agree within Ki_lo x LSB a cycle); the integral's fraction (FRAC, 0x9) is set from it; run step
starts in the final gear with 16 cycles before the 20 ps step, judged by R12's lock window (both
decisions, up 8 +/- 3 of 16, no slip, pp within 3 x the limit cycle).

What it gave (the clean-clone CI run of 2026-12-22, `signoff run signoff/pll.toml -j 8`; schematic):

- tt: the loop bench stopped at run step's analysis (up read a quarter period after a reference edge
  was within vdd/4 of vdd/2 once). The run's saved data re-read with the committed measurement (up
  read 50 ps before ref's falling edge, where the logic samples it; `docs/runs/ci-2026-12-22.md`):
  preset {80, 3} at 3.998417 GHz, settled (-2.6 kHz a cycle against 18.3); run settle locked (3.5 ps
  pp against 3 x 2.35, flag agrees); run ten 16 counts a cycle, correction -12.3 ps; run step 7 of 16
  up, 5.5 ps pp: locked. `loop.locked` = 1, spur -58.2 dBc, power 3.14 mW.
- ss: the bench stopped in run settle's lock window on the same undecided read. The hold run read
  4.067 GHz at band 62 fine 114 (the model's law is 4 % off at ss, and the preset is extrapolated
  30 codes from there).
- ff: see the run record.

What stays open: lock at ss and ff is not shown by a run of the committed bench. Next: a second hold
run at the extrapolated code when the first lands more than a few codes away (ss).
