# dc_supply_step, attempt 1: the gate filter's corner moved to about 0.4 kHz

What was tried. The regulator's gate filter went from Rf = 1.0 kohm, Cf = 36 pF (corner about
3 MHz) to Rf = 7.5 Mohm, Cf = 50 pF (`spice/sfreg.sp`), with a bootstrapped start switch, so that
vdd's slow movement reaches vreg slowly enough for the final gear to track (architecture section 5,
the tracking rule; design review R15).

What it gave (regulator bench, `SIGNOFF_CORNER=c python3 benches/sfreg.py`, run folders
`build/runs/sfreg/{tt,ss,ff}`, schematic; small-signal run with the ring as a DC current sink):

| corner | fg_hz (gate pole) | tf_db_1k | tf_db_100k | line_dc (vdd +/- 10 mV, settled) |
|---|---|---|---|---|
| tt | 432 | -9.9 | -34.3 | 0.806 |
| ss | not run (297 in a small-signal run alone, estimate load) | - | - | - |
| ff | 686 | -6.9 | -31.6 | 0.801 |

Why it falls short of `dc_supply_step`. A filter changes how fast vreg follows vdd, not where it
settles: a settled 10 mV step still moves vreg by the DC line regulation, and the ring by that
times the pushing. With the ring as the load (the ring's own conductance, about 2.75 I / vreg, takes
about a sixth off the current-sink figure above; the regulator bench's ring-loaded line regulation
of the earlier filter, settled, was 0.659 / 0.666 / 0.659 at tt / ss / ff) and the range bench's
pushing and fine LSB at the 4 GHz code (datasheet section 4.1):

| corner | shift, 10 mV settled (estimate) | fine LSB | codes needed | room after FREQ (worst / best) |
|---|---|---|---|---|
| tt | 0.659 x 10 mV x 25.20 MHz/mV = 166 MHz | 1.586 MHz | 105 | 14 / 64 |
| ss | 0.666 x 10 mV x 38.15 MHz/mV = 254 MHz | 3.376 MHz | 75 | 14 / 64 |
| ff | 0.659 x 10 mV x 16.08 MHz/mV = 106 MHz | 0.717 MHz | 148 | 14 / 64 |

Room: the fine range is 127 codes = 1.27 to 1.30 band steps, so a band step is 98 to 100 codes; FREQ
ends on the band whose fine code is nearest mid-scale (63.5), so the end code lies within about
+/- 50 codes of mid-scale: in the worst case 14 codes are left on one side, at best 64. A step of
either sign must fit, so the worst case binds. Short by 61 to 134 codes (a factor 5 to 11).
