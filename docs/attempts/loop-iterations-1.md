# loop_iterations, attempt 1: the bench as it stood, counted

What was run: the loop bench as committed before the cost was counted (benches/loop.py at commit
fba1ccd: the model bench's characterisation without its noise runs, start run 100 ns at 2.5 ps and
60 ns at 1.25 ps, one hold run of 80 + 60 ns, pushing, probe, then settle, ten and step side by
side), `signoff sim signoff/pll.toml loop --corner tt` in a clone of its own, on this machine beside
four other workers' runs (a load of 5 to 13), 2026-12-23. Each run's `Transient iterations` read from
its log (`rusage all`, model/spice.py). The run was stopped during run step, to free cores.

| run | iterations | time points |
|---|---|---|
| characterisation: probe, law_lo, law_hi, fine, detector (cal, main), chain, regac | 944,320 | 306,404 |
| start (100 ns at 2.5 ps, then 60 ns at 1.25 ps) | 301,753 | 90,202 |
| hold1 (140 ns at 1.25 ps) | 353,827 | 112,020 |
| probe, pushing | 118,810 | 38,643 |
| ten (59 ns) | 167,940 | 53,416 |
| settle (1391 ns, behavioural DCO and dividers, at 1.25 ps) | 2,308,252 | 1,114,344 |
| step (294 ns; stopped; estimated from ten's 2846 a ns) | about 837,000 | |
| in all | about 5.0 million | |

Against the row's 900,000: about 5.6 times over. The settle run alone is 2.6 times the bound; the
characterisation alone takes the bound's worth. Wall times (bench log): characterisation 693 s,
start 871 s beside it, hold 907 s, probe and pushing 235 s, ten 644 s, settle 1157 s.
