# ci_time, attempt 2: the loop bench's run start on the deck less its idle blocks

Row: `ci_time` in `signoff/pending` (CI at most 40 minutes on this 8-core machine; the clean-clone
CI run of 2026-12-24, second, took 62.0 minutes, its loop bench's longest corner 42.5 minutes).

Taken into the bench: run start on `pll_top` less refrx, the detector, div2, divn and retime (the
blocks that its held controls leave idle or that do not load the ring), loc loaded with 3 fF in
their place (`start_top` in `benches/loop.py`); the hold runs on the whole deck start from its state,
as attempt 1's scratch run did at tt.

Run: the bench's ends, start and hold runs at tt, ss and ff (scratch driver, 2026-12-24, three
corners side by side beside the logic's Icarus runs): run start 131 / 124 / 131 s against 550 / 535
/ 569 s on the whole deck (loop bench runs of the same day before it); the hold runs read the same
codes as on the whole deck's start, to 0.03 LSB: N x fref at code 73.143 (tt, whole deck 73.118),
89.804 after two hold runs (ss, 89.804) and 21.621 (ff, 21.631). Then the whole bench at every corner
(`signoff sim signoff/pll.toml loop`, 2026-12-24): run start 114 to 123 s of ngspice, the loop
locked at every corner (`docs/runs/` records the figures of the clean-clone run).

Cost beside it: R25's rule that a preset is interpolated between its two measured codes, never
extrapolated (taken into the bench the same day), adds a second hold run at tt and ff (318 to 342
s each, standalone), which takes back most of what run start saves at those corners. The bench's
wall time at tt standalone was 1836 s (two hold runs) against 2613 s in attempt 1's runs; in CI the
loop bench shares the cores with every other bench. CI's own wall time after this attempt: the
clean-clone run recorded in `docs/runs/`.
