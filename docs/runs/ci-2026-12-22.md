# The clean-clone CI run of 2026-12-22

What was run: a fresh clone of the repository at commit "Sign-off configuration: the loop and model
benches first" with a copy of the shared plan beside it, `CI=true bash .ci/run` under `env -i` with
an empty HOME, on this machine (8 cores). Wall time 6330 s (105.5 minutes): install, `make test`
(151 passed), `signoff run signoff/pll.toml -j 8` (6308 s). Last line: `SIGNOFF FAIL pll (not signed
off): 2 passed; failed: spec` (lock and faults passed: the logic fault was caught).

Errors that made it FAIL, and what was done after (not yet run by a whole CI):

| where | what it printed | mend |
|---|---|---|
| range, every corner | `range: pushing: vreg moved only 0.31 mV` | the pushing figure is left out when vreg moves under 3 mV (the 0.4 kHz gate filter holds vreg against a vdd step); the model bench's ISF twin gives the pushing |
| model, ff and ff with doubled wire | `a phase gap of 0.546 rad is pi / 6 or more: harmonic 6 not resolved` | 28 ISF kicks in place of 20; the model bench at ff then passed alone (`signoff sim ... model --corner ff`, 17 minutes): lock_time 3.534 us, lock_time_2x_wire 2.894 us, rj 0.78 ps |
| loop, tt (run step) and ss (run settle) | `decisions: an undecided level of up` | up read 50 ps before ref's falling edge, where the logic samples it, not a quarter period after the edge |

The loop bench at tt, re-read. The tt run's saved data (settle, ten, step, probe, hold) were re-read
with the committed measurement code, no simulation re-run (a script that replaced the bench's
`loop_run` by a load of each run's saved waveforms, run by hand, not committed). It printed: preset
{80, 3} at 3.998417 GHz, settled (-2.6 kHz a cycle against 18.3); settle locked (3.48 ps pp against
3 x 2.35, flag agrees, 33 of 64 up); ten 16 counts in every cycle, correction -12.3 ps; step 7 of 16
up, 5.48 ps pp: locked; spur -58.2 dBc, power 3.14 mW; the step pulled back at 0.525 ps a cycle
(expected 0.587), within 6.2 % of the linearised expectation; the model's response 69.6 % of the
step from it (the model back within half a step in 3 cycles, the transistors in 17). Kind:
schematic (the model's step: model).

The loop bench at ff (complete in that run): preset {28, 164} settled (band 22, hold run 4.002629
GHz), settle locked, ten passed; run step 0 of 16 up, 5.48 ps pp against 3 x 1.17: not locked
(`loop.locked` = 0); spur -78.0 dBc printed only as spur_unlocked_dbc; step_err_pct 48.7 %.

Minutes a bench and corner are in the README (Bench minutes).

After the run: the model's step run was found not in lock before the step (its regulator still
rising at the jump, then its divider restarting 85 ps from the reference at tt); the jump now comes
at the 40th reference edge, after the model's regulator settles (68.1 % at tt on the same transistor
data), and a first model run reads fb's error at the first compare, the second shifts the model's
reference by it (a second reference shift, `ref_align_s`, tested in tests/test_rnm.py), as the
transistor run aligns its reference: step_err_pct 5.0 % at tt and 16.8 % at ff on the CI run's
transistor data (model against schematic).
