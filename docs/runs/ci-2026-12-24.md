# The clean-clone CI run of 2026-12-24 (not finished within the session that started it)

What was run: a fresh clone of the repository at commit "Pending: model_iterations" (the benches as
they stand now; later commits change docs and pending only) with a copy of the shared plan beside
it, `CI=true bash .ci/run` under `env -i` (PATH, PDK_ROOT and PYTHON_EXE kept) with an empty HOME,
on this machine (8 cores), started at 01:17. Nothing else ran beside it but one worker's idle
session. Wall time at least 3400 s: at 02:14 it was still running (the loop bench at every corner in
its two transistor twins), so no verdict and no wall time are recorded here; the next record will
have them.

What it had printed by 02:14:
- install; `make test`: 287 passed.
- `signoff run signoff/pll.toml -j 8`: lock 2 of 2 passed; the spec check running.
- Finished benches (iterations at the corner; minutes from the run folder's files):

| bench | tt | ss | ff | doubled wire |
|---|---|---|---|---|
| range | 229,393 | 239,510 | 217,796 | 226,714 / 239,203 / 215,655 |
| supply | 339,822 | 335,885 | 338,412 | running |
| duty | 125,627 | 121,594 | 122,477 | 122,815 at tt, the others running |
| model (its runs not yet cut) | 1,429,044 (30 minutes) | 1,379,112 (28 minutes) | running | - |

  The model bench printed lock_us 3.15 us at tt and at ss and rj_ps 0.911 ps at tt (estimate).
- The loop bench at tt and ff had finished its settling runs (739 and 511 s of ngspice) and was in
  its twins; at ss it was starting them. Its start runs took 1083 s at tt here against 450 s in the
  runs of the day before, under a load of 14 to 16 from CI's own jobs (the model bench's six runs,
  each two ngspice runs, the supply bench's three at once).

What this shows against CI's aim: the loop bench alone takes over 60 minutes a corner under CI's own
load, so CI stays well over its 30-minute aim and over the 40 minutes a submission is held to
(`ci_time` in `signoff/pending`).

Changed after this run was started, and not yet run by a whole CI: every bench but the loop runs at a
lower priority (`nice -n 10` in `signoff/pll.toml`), so that the loop bench, CI's longest path, gets
the cores first; it changes no figure (a refrx run at tt through the new command gave the same
figures, `signoff sim signoff/pll.toml refrx --corner tt`, 15 s).
