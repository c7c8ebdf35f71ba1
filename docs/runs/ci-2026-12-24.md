# The clean-clone CI run of 2026-12-24

What was run: a fresh clone of the repository at commit "Pending: model_iterations" (the benches as
they stand now; later commits change docs and pending only) with a copy of the shared plan beside
it, `CI=true bash .ci/run` under `env -i` (PATH, PDK_ROOT and PYTHON_EXE kept) with an empty HOME,
on this machine (8 cores), started at 01:17. Nothing else ran beside it but one worker's idle
session. Wall time 6255 s (104.3 minutes), exit status 1: read from its log after it ended at
03:01 (below); at 02:14, when the first part of this record was written, it was still running.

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

## How it ended (read from its log and run folders after it finished, 03:01)

Exit status 1, wall time 6255 s (104.3 minutes). `make test`: 287 passed. `signoff run`: lock 2 of 2
passed; spec OPEN, 45 of 48 items passed in 6070 s (the three open: model_agreement 26.5 % at ss,
loop_iterations 2.56 to 2.74 million, model_iterations 1.38 to 1.64 million, each listed in
`signoff/pending`); faults FAIL, 1 of 2 in 169 s: the detector's swapped-pins fault stopped the
detector bench at ss ("copy 7, fine staircase: staircase decisions not monotonic"), so its sense row
gave no value and the fault counted as not caught (mended since: `flip_band`, docs/failures.md).
`SIGNOFF FAIL`. The project's CI, on the same commit's successor, failed alike after 5486 s.

Where the time went (each bench corner's run folder, first file to command.log; `signoff run -j 8`
runs eight bench corners at once, and each bench runs up to three ngspice at once):

| bench | start (min) | end (min) | ngspice analysis time summed over its corners |
|---|---|---|---|
| loop tt / ss / ff | 0 / 5.2 / 5.9 | 71.2 / 84.7 / 77.1 | 353 min (twins lock and step 2349 and 2325 s at tt) |
| model (6 with doubled wire) | 0 to 75.7 | 29.5 to 101.2 | 152 min |
| supply (6) | 0 to 46.8 | 27.2 to 78.0 | 254 min (ripple run 1389 s, isf 875 s at tt) |
| duty (6) | 27.4 to 64.7 | 38.9 to 76.0 | 128 min |
| divider, range, sfreg, bbpd, obuf, refrx | 76.0 to 91.9 (range 0) | up to 97.3 | 117 min together |
| flow, logic (no ngspice) | 34.4, 34.1 | 48.3, 34.4 | flow 13.9 min of wall time |

The last bench ended at 101.2 minutes (model at ff with doubled wire, started at 75.7 when a slot
came free): CI's length is set by all the benches' time over eight slots, not by the loop bench
alone, whose longest corner took 79 minutes.
