# The loop's whole transistor run (`make loop-whole`): recorded results

The whole settling run on transistors (design review R10) is not part of CI: it is over 30 minutes a
corner. `make loop-whole CORNER=tt` (or ss, ff) runs `benches/loop.py --whole` in
`build/runs/loop-whole/CORNER`; each result is entered here by hand, failures too, with the commit it
ran on. Schematic, the logic co-simulated; figures as the bench prints them. The rows of 2026-12-21
were made before the split existed, with the bench of that day (a 600 ns cold start of the regulator,
the register writes one edge later, 1.25 ps steps); they are copied from that day's README.

| date | commit | corner | how | result |
|---|---|---|---|---|
| 2026-12-21 | before 57e84de | tt | `signoff sim` by hand, machine alone | locked = 1, phase error 3.7 ps pp, no slip, flag agrees, spur -68.6 dBc, power 3.19 mW; whole run 17.7 min of ngspice |
| 2026-12-21 | before 57e84de | ss | `signoff sim` by hand | locked = 1, 8.4 ps pp against 3 x 5.0 ps, spur -73.7 dBc; 35 min |
| 2026-12-21 | before 57e84de | ff | CI (clean clone) and by hand | locked = 0: 59 ps mean, 7.7 ps pp over the judged 64 cycles, still drifting back after 216 final-gear cycles; 29.8 min by hand |
| 2026-12-21 | before 57e84de | tt | CI (clean clone), beside the other benches | locked = 1; 31 min of ngspice for the whole run |
| 2026-12-21 | 57e84de | tt | CI (clean clone), beside the other benches | did not finish: signoff's 90-minute limit for the bench |
| 2026-12-22 | 57e84de | tt | `signoff sim` by hand, beside 3 to 6 other ngspice runs | did not finish in 90 minutes: the start run alone took 2029 s (600 ns from a cold regulator start), then the band search, then the whole run was cut off |
| 2026-12-22 | working tree before 3e4820a (the split's bench) | tt | `make loop-whole CORNER=tt` | stopped by hand during its band search, to free the machine for the split's runs: no result |
