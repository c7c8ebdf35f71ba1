# final_gear_bandwidth (R27), attempt 6: Kp_lo 5/32 LSB with the slew gear at Kp x 8, Ki x 8

What was changed (not kept; the logic, bench and test changes are recorded in final-gear-bandwidth-6.patch beside this file, which applies to the tree of 2026-12-25 with the regenerating detector): attempt 5's logic with SLEW_GAIN 0x33 (Kp x 8, Ki x 8),
copy q of attempt 4. The final gear's Kp is 5/32 LSB in Q3.5 (0.248 MHz through SCALE at every
corner), its Ki 1/256 LSB, HI_LEN 96, SLEW_LEN 12.

Logic bench (`signoff sim signoff/pll.toml logic`, 2026-12-25; model): 0 failures of 397 checks
(the clean tree of the same day: 5 of 384, cases 4, 5, 9 and 10 late). Every cold start of case 1
locks at 3.320 us, case 9 at 3.320, 3.896 and 3.896 us, case 10 at 3.320 to 3.896 us, the N changes
of case 5 at 2.918 us. Case 12 counts the slew gear's engaged cycles: 0 of 1024 in a settled lock
without noise, 201 of 1024 with the model's noise, 26 of 256 after a 30 ps phase step and 18 of 256
after a 250 ppm reference step, with lock held through both.

Model bench at each corner (`signoff sim signoff/pll.toml model -j 1 --corner C`, 2026-12-25;
model, the bandwidth and jitter estimates through it), against the clean-clone CI run of 2026-12-25:

| figure | tt | ss | ff | CI run (tt / ss / ff) |
|---|---|---|---|---|
| bw_mhz (row at most 12.5) | 9.37 | 5.39 | 12.04 | 19.41 / 14.49 / 22.26 |
| Kp_lo as scaled (LSB) | 0.152 | 0.074 | 0.340 | 0.375 x SCALE / 64 |
| lock_time at N = 16 (us) | 3.574 | 3.318 | 3.574 | 3.702 / 3.446 / 3.702 |
| lock at 3.0 / 4.5 GHz (us) | 3.318 / 3.318 | 3.318 / 3.466 | 3.574 / 3.318 | 3.446 / 3.958, 3.446 / 3.85, 3.702 / 3.702 |
| lock with doubled wire (us) | 3.318 | 3.318 | 3.830 | 3.702 / 3.446 / 3.446 |
| random jitter (ps rms) | 0.757 | 1.367 | 0.565 | 0.910 / 1.210 / 0.817 |

Supply cases of the same runs (10 mV, noiseless; peak-to-peak phase where held), against the model
bench runs of 2026-12-24 with the shipped gains (in parentheses):

| case | tt | ss | ff |
|---|---|---|---|
| +10 mV / -10 mV step | lost / lost (lost / lost) | lost / held 147.7 ps (lost / lost) | lost / held 73.5 ps (lost / lost) |
| ramp over 10 us | 6.19 (5.09) | 13.52 (7.55) | 2.49 (4.58) |
| sine 10 kHz | 4.17 (5.62) | 15.82 (7.95) | 2.98 (4.90) |
| sine 100 kHz | 10.28 (5.62) | 14.03 (lost) | 9.18 (5.43) |
| sine 1 MHz | lost (lost) | lost (lost) | lost (lost) |
| sine 10 MHz | 54.0 (51.4) | 66.4 (59.4) | 49.7 (39.8) |
| sine 100 MHz | 3.07 (4.15) | 5.08 (5.52) | 2.63 (4.83) |

What it shows: the row is met at every corner, with little margin at ff (12.04 against 12.5), where
the smaller Kp also shrank the limit cycle in the noisy run's phase error. One Kp in MHz can't put
every corner between 8 and 10 MHz, because the phase error's rms differs by corner: ss reads 5.4. No
supply case that held before is lost, and the 100 kHz sine at ss and the -10 mV step at ss and ff now
hold, but the slow cases at ss swing about twice as far as before, and the 100 kHz sine at tt and ff
nearly twice. The slew gear is not idle in the model's noisy lock (about one cycle in five at tt), so
the loop's gain in lock is somewhat above the Kp that bw_mhz is computed from.

Loop bench at ff (`signoff sim signoff/pll.toml loop --corner ff`, 2026-12-25, 25 minutes;
schematic, logic co-simulated): preset {21, 171} in band 22 after 2 hold runs (drift 0.0 and -2.4
kHz a cycle against Ki_lo x LSB 5.7, settled), SCALE 140 (Kp_lo 0.344 LSB, 0.249 MHz). Run lock's
window (cycles 17 to 32): up 10 of 16, both decisions seen, but 6.25 ps peak to peak against 3 x 0.99
ps, so `locked = 0`; the settle run read 8.68 ps peak to peak with the logic's own flag set (the
bench calls that a disagreement). The clean-clone CI run of 2026-12-25 read 4.29 ps against 3 x 2.37
there. So lock_every_corner is missed at ff, reference_spur and power give no figure there (unlocked
window), and step_err_pct reads 61.9 % (CI 19.4 %): the pull-back measured over the 8 cycles after
the 20 ps step was -0.026 ps a cycle against 0.249 expected. The bench's limit-cycle bound scales with
Kp_lo, while the window's spread, from the delta-sigma dither and the detector at a 0.72 MHz LSB, did
not shrink with it and grew.

The same logic with the regenerating detector (R28) and the mended model step, through the loop bench
at tt, ss and ff (`signoff sim signoff/pll.toml loop --corner C`, 2026-12-25; schematic): run lock's
window read 6.77 ps peak to peak against 3 x 1.00 ps at tt (up 4 of 16), 7.75 against 3 x 1.02 at ss
(up 0 of 16: one sign all through), and 4.13 against 3 x 0.99 at ff (up 9 of 16), so `locked = 0` at
every corner; at tt and ss the transistors pulled back 0.2 % of the 20 ps step in the window, and the
bench stopped there. With the final gear at 3/8 LSB the same detector and model locked at every
corner (2.48 / 3.41 / 1.70 ps against 3 x 2.40 / 2.42 / 2.37).

Not kept: the bandwidth row and the logic bench are met in the model, but the transistor loop does
not hold its lock window at any corner with a final gear this small. Not examined for lack of time:
whether the window wanders with the slower integral, with the delta-sigma dither at the smaller Kp or
with the slew gear.
