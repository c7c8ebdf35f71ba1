# The clean-clone CI run of 2026-12-24, second

What was run: a fresh clone of the repository at commit "README and pending: the supply, duty and
model benches' figures and cost after their cuts ..." (fc5e00c; the commits after it change docs,
and one tidies the model bench with no figure change: its run at tt after it, `signoff sim signoff/pll.toml
model --corner tt`, printed this run's figures to the last digit, 349,124 iterations, lock_us 3.15, rj_ps
0.909993, pd_offset -1.09231 ps) with a copy of the shared plan beside it, `CI=true bash .ci/run` under `env -i` (PATH,
PDK_ROOT and PYTHON_EXE kept) with an empty HOME, on this machine (8 cores), started at 06:53.
Nothing else ran beside it.

**Wall time 3717 s (62.0 minutes). Exit status 0.** `make test`: 328 passed. `signoff run
signoff/pll.toml -j 8`: lock PASS (2 of 2); spec OPEN, 47 of 48 items passed in 3562 s, the open one
`loop_iterations` (2.56 to 2.74 million against 900,000, listed in `signoff/pending`); faults PASS,
2 of 2 in 134 s (the detector's swapped pins caught at every corner, the logic's lock-detector
fault caught by the logic bench). Last line: `SIGNOFF OPEN pll (not signed off)`.

Each bench corner (iterations; minutes from the run folder's first file to its command.log):

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 2,574,953; 38.6 | 2,741,269; 42.5 | 2,561,114; 37.7 |
| model | 349,124; 11.1 | 380,036; 12.3 | 347,084; 25.8 |
| supply | 294,259; 14.4 | 287,934; 13.7 | 293,471; 13.9 |
| duty | 86,222; 12.4 | 82,712; 14.0 | 84,901; 14.3 |
| range | 229,393; 4.0 | 239,510; 4.2 | 217,796; 3.7 |
| divider | 66,009; 7.4 | 65,931; 7.3 | 65,686; 7.2 |
| sfreg | 91,343; 4.2 | 91,334; 4.2 | 91,462; 4.4 |
| bbpd | 69,528; 2.8 | 70,082; 2.7 | 69,836; 2.3 |
| obuf | 62,492; 1.0 | 64,929; 1.2 | 60,159; 1.0 |
| refrx | 25,168; under 0.1 | 25,637; under 0.1 | 24,457; under 0.1 |

Doubled wire (stretch rows): range 13.3 / 12.5 / 11.1 minutes, supply 19.8 / 15.7 / 15.2, duty 7.4 /
7.3 / 6.7, model 10.6 / 9.1 / 7.8 at tt / ss / ff. Flow 15.1 minutes, logic 0.2.

Figures of the loop bench (schematic, the split of R10): tt locked, window 8 of 16 up, 3.66 ps pp,
spur -85.8 dBc, power 3.15 mW, step_err_pct 5.57 % (the model's step after its compare 21); ss
locked, 9 of 16, 6.90 ps pp, -64.4 dBc, 13.71 % (compare 19); ff locked, 7 of 16, 2.46 ps pp, -69.3
dBc, 4.41 % (compare 20). The transistor runs' figures are those of the run of the morning to the
last digit (ngspice is deterministic here); only the model's step placement is new.

Where the time went: the benches' ngspice analysis time summed over their corners was about 610
minutes (loop 195, supply 124, duty 113, model 84, range 49, divider 22, sfreg 13, bbpd 8, obuf 3),
against about 1000 in the run of the morning (`docs/runs/ci-2026-12-24.md`). The spec check ended
at 59.4 minutes, with divider and sfreg (started at 50 to 54 minutes, when slots came free) last;
the loop bench's longest corner took 42.5 minutes.

Against CI's aim: 62 minutes is over the 30-minute aim and over the 40 minutes a submission is held
to (`ci_time` in `signoff/pending`).

What the next cuts have to find (read from this run, not yet tried): to reach 40 minutes the sum
must fall by about a third. The loop bench's chain at tt was ends, start (476 s of ngspice, 183,804
iterations), hold (446 s), probe and pushing (130 s), then the twins lock and step side by side (1183
and 1139 s, 428,728 and 428,912 iterations) beside the settling run (336 s, 1,182,029): its twins are
two thirds of its time. The supply bench's ripple window (four whole systems over 40 ns at 200 steps
a cycle) is about half of its time. Load moves the minutes as much as the counts do: the range
bench's doubled-wire runs took 11 to 13 minutes against 4 for its own corners at nearly the same
iterations, started beside the loop's twins.
