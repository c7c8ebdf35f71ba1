# Measurements (model/measure.py)

Every bench reads its figures through these functions. SI units throughout (s, V, Hz, C, rad).
Each raises `ValueError` with the reason when it can't give a true answer; none returns a zero,
a NaN or a guess in its place.

```python
half_supply(v_supply, t=None) -> float                      # V: mean(v_supply) / 2 (time-weighted if t given)
crossings(t, v, threshold, edge="rise", min_count=1) -> ndarray   # s: edge times, linear interpolation
periods(edges) -> ndarray                                   # s: np.diff(edges)
frequency(edges) -> float                                   # Hz: (n - 1) / (edges[-1] - edges[0])
tie(edges, period=None) -> ndarray                          # s: edge - ideal; > 0 = late
peak_to_peak(x) -> float                                    # units of x
duty(t, v, threshold, per_cycle=False) -> float | (float, ndarray)   # percent, high = v >= threshold
sine_fit(t, x, f, trend=False) -> (amplitude, phase_rad)    # x ~ A cos(2 pi f t + phase) + offset
spur_dbc(edges, tie_s, f_spur) -> float                     # dBc, one sideband, 20 log10(beta / 2)
phasor_sum(terms) -> (pp_s, shares)                         # terms: [(amplitude_s, phase_rad), ...]
isf_from_kicks(edges_kicked, edges_twin, kick_times, q, q_max, t_ref_edge, settle_cycles=3)
    -> (theta_rad, gamma)                                   # sorted by theta in [0, 2 pi)
isf_from_supply_pulses(edges_kicked, edges_twin, pulse_times, area, t_ref_edge, settle_cycles=3)
    -> (theta_rad, sensitivity_rad_per_Vs)                  # sorted by theta in [0, 2 pi)
isf_fourier(theta, gamma, n) -> (c0, c_n, theta_n)          # Gamma = c0/2 + sum c_n cos(n x + theta_n)
integrated_jitter(f, L_dbc_hz, f1, f2, f0) -> float         # s rms: sqrt(2 int 10^(L/10) df) / (2 pi f0)
```

## Conventions

- **Threshold (R8).** Edges are timed at half the node's own supply, measured in the same run:
  `half_supply(vreg, t)` on ring nodes, `half_supply(vdd, t)` on vdd nodes. Never vdd/2 on a ring
  node: at ss vreg sits near 0.38 V, and 0.33 V is near the crest (the duty reads about 24 % for a
  50 % sine) or never crossed (`crossings` raises).
- **Edges.** `"rise"`: from below the threshold to at or above it; `"fall"`: the reverse. A
  touch of the threshold counts as above. `frequency`, `periods`, `tie` and the ISF functions take
  edges of one sense only.
- **TIE.** Edge time minus ideal time, positive = late. The ideal line is a least-squares fit over
  the edge index, or `t0 + k period` with `t0` fitted when a period is given. An interval more
  than half a period off raises (a missed or extra edge would shift every index after it).
- **Phase of a sinusoid.** `A cos(2 pi f t + phase)`, `t` the run's absolute time, so phases from
  the same run (supply ripple, TIE of each path) share one origin and add as phasors. A TIE phasor
  fitted at the edge times keeps the TIE's sign (late = positive).
- **Excess phase.** Positive when edges come early: `delta_phi = -2 pi f dt`. So a positive charge
  into a node at its rising crossing gives `Gamma > 0`; an ideal LC tank's node `V0 + A sin(w t)`,
  kicked with `q_max = C A`, gives `Gamma = cos(theta)` from its rising crossing.
- **Kick phase.** `theta_k = 2 pi ((t_k - t_ref_edge) / T mod 1)`, `T` from the twin's edges;
  state the reference edge (node and sense) with every ISF. `q_max = C_node V_swing` is the
  caller's and must be stated too: `Gamma` scales as `1 / V_swing`, `Gamma / q_max` does not.
- **Kicks in one run.** Each kick's shift is the change of the mean kicked-minus-twin edge offset
  from one settled interval to the next. An interval runs from `settle_cycles` periods after a kick
  to a quarter period before the next, so space kicks by `settle_cycles + 2` periods or more. The
  result is first order in the charge: check it with two charges.
- **ISF Fourier series.** `Gamma(x) = c0/2 + sum c_n cos(n x + theta_n)`, `c_n >= 0`; `c0` is twice
  the mean of Gamma. This is the expansion of Hajimiri and Lee's linear time-variant model as
  reviewed in the doctoral thesis on wide-band VCOs and LTV phase noise, section 2.3.2 "Review of
  a Linear Time-Variant Phase Noise Model", eqs. 2.6, 2.7 and 2.9. Its eq. 2.9 writes the DC term
  as `c0`, not `c0/2`, so the thesis's `c0` is half of ours. Phase noise in dBc/Hz at an offset is
  as defined in "TSEK03 Radio Frequency Integrated Circuits, Lecture 8 & 9: Oscillators", section
  8.7 "Phase noise".
- **Spur.** A sine at `f_spur` is fitted to the TIE over whole periods of `f_spur`, jointly with a
  straight line. Then `beta = 2 pi f_carrier A_tie` and the spur is `20 log10(beta / 2)` dBc
  (narrow-band PM, one sideband), with `f_carrier = frequency(edges)`.
- **Phasor sum (R7).** `pp = 2 |sum A_i exp(j p_i)|`; `shares[i]` is term i's projection on the
  sum, normalised so that the shares add to 1. A term that cancels others has a negative share.
  Give amplitudes >= 0, with any sign in the phase.
- **Jitter.** Trapezoid of `10^(L/10)` on the given grid, clipped to [f1, f2]. L at the band ends
  is interpolated in dB against log f. The band must lie inside the grid. Use ten or more points a
  decade. Any figure built from it is an estimate (ngspice has no periodic noise analysis).

## Failures met while writing it

- **Kick at an edge.** *Symptom:* in the kick test, the ISF at the kicks that fell on a crossing
  read 0.12 to 0.14 low. *Cause:* the edge just before the kick was interpolated across the
  sample that already held the kick, so part of the kick counted in the previous interval's
  baseline. *Fix:* each settled interval ends a quarter period before the next kick.
- **Spur read low.** *Symptom:* a known beta = 0.05 read -32.12 dBc against -32.04. *Cause:* the
  TIE's fitted line absorbs part of the spur sine, about 0.6 / N^2 of its amplitude over N
  periods. *Fix:* `spur_dbc` fits the sine jointly with a straight line
  (`sine_fit(..., trend=True)`).
- **Glitch passed as a cycle.** *Symptom:* a short dip inside a high phase left `duty` running.
  *Cause:* the dip adds a rise and a fall, so every "cycle" still holds one falling edge.
  *Fix:* `duty` also refuses a cycle more than 25 % off the median period.
