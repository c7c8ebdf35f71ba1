# obuf: output buffer (design and failure notes)

`spice/obuf.sp`, `.subckt obuf in out loc vdd vss`. Bench: `benches/obuf.py` (one corner a run;
`SIGNOFF_CORNER=ss python3 benches/obuf.py` by hand, run folders `build/runs/obuf/<corner>/`).

## Design

`in` (ring node p0, 0 to vreg) -> Cc 10 fF -> `a` -> s1, a self-biased inverter (Rfb 250 kohm from its
output back to `a`) -> s2 -> s3 -> s4 -> `out` (100 fF). `loc` is a branch from s2's output through two
small inverters (3 + 3, then 6 + 6 fins) into about 3 fF. Four inversions to each output: both in
phase with the ring node.

| device | size | why |
|---|---|---|
| Cc | 10 fF x kc | keeps about 93% of the ring swing against about 0.8 fF at `a`; high-pass corner about 60 MHz |
| Rfb | 250 kohm x kr | holds `a` at s1's trip point; 1.4 uA at most, no load on s1; balances rise and fall supply sensitivity (see below) |
| s1 | 6 + 6 fins | 0.8 fF at the ring node; 4 + 4 gave 0.56 fF but 10% more delay |
| s2, s3, s4 | 20, 60, 180 (+ same p) | taper of fan-out 3.3, 3, 3 and 5 into 100 fF: the least delay found |
| l3, l4 | 3, 6 (+ same p) | loc: edges near 10 ps into 3 fF, kept off out's last stages |

Equal n and p fins: a 1:1 ASAP7 LVT inverter trips at 0.48 x vdd at all three corners (0.337 V of
0.70 V at tt, 0.322 of 0.665 at ss, 0.355 of 0.735 at ff; DC sweep in `build/runs/obuf/char/`), so the
taper adds little duty error and nothing needs trimming. No DC flows through Cc, so mean(`a`) =
mean(s1's output): the loop pulls s1's duty back towards 50% and cancels its own threshold offset.

## Figures (schematic; `benches/obuf.py`, run folders `build/runs/obuf/{tt,ss,ff}/`)

Source: a 15 ps-edge trapezoid at 4.0 GHz through an 8 + 8 fin inverter on vreg (0.45 / 0.43 /
0.47 V) with 2 fF of ring-node load; `in` has 50.0% duty at vreg/2 (the bench calibrates the
source), 20-80% rise 12 / 16 / 9 ps.

| figure | tt | ss | ff |
|---|---|---|---|
| duty at out, nominal (%) | 49.92 | 49.84 | 50.00 |
| duty at loc (%) | 49.91 | 49.83 | 49.98 |
| duty over 16 seeds, 15 mV sigma, min / max (%) | 48.65 / 50.57 | 48.10 / 50.71 | 49.04 / 50.53 |
| delay in -> out, mean of rise and fall (ps) | 29.0 | 35.2 | 25.2 |
| delay in -> loc (ps) | 28.1 | 34.7 | 23.9 |
| d(delay)/d(vdd) at 100 MHz, rising edge of out (ps/mV) | -0.035 | -0.050 | -0.025 |
| phase of that sensitivity (deg; 180 = delay falls as vdd rises) | 160 | 162 | 158 |
| same, falling edge of out (ps/mV) | -0.043 | -0.074 | -0.024 |
| delay modulation for 10 mV peak at 100 MHz, rising edge (ps pp) | 0.70 | 1.00 | 0.51 |
| power from vdd at 4 GHz (mW) | 0.29 | 0.25 | 0.35 |
| capacitance at the ring node (fF) | 0.78 | 0.71 | 0.89 |

The sensitivity is read from a transient with vdd + 10 mV sin(2 pi 100 MHz t): each edge's delay is
fitted with c + A sin + B cos over two ripple periods (fit residue under 0.05 ps). It is the phasor
(A + jB) / 10 mV, so the supply prediction can use it with its phase. The capacitance at the ring
node is the charge that the source puts into `in` over a rising edge over the swing of `in`:
p1 and p2 of the DCO want a matched dummy of about 0.8 fF (0.7 to 0.9 over corners).

Budgets: duty 50 +/- 4% met at every corner with more than 2% to spare; power 0.29 mW against a
budget of about 1.5 mW. The supply share of 0.8 ps pp is met at tt (rising edge) and ff, missed at ss:
see F3.

## Failures

**F1. Duty read 39 to 47% in the first nanoseconds.** Symptom: the first bench run read a duty
far below 50% that crept up over 15 ns. Cause: the source started at a rail, so the operating point
biased `a` for a DC input of 0 V; the self-bias then took its time constant (about 5 ns with
500 kohm) to re-centre. Fix: the bench's source starts at its own mid level, so the operating point
is already near the running bias, and figures are read after 15 ns (about 4 time constants at ss).

**F2. 0.8% duty offset that was not obuf's.** Symptom: 49.2% at `out` at tt. Cause: the bench's
driver inverter at 0.45 V has unequal rise and fall, so `in` itself had 49.2% duty at vreg/2.
Fix: a short calibration run sets the source's high time so that `in` has 50% at vreg/2; the
bench prints `in_duty_pct` beside `duty_pct`, so obuf's own share is visible.

**F3. Supply sensitivity over its share at ss (open).** Symptom: 1.00 ps pp (rising edge) and
1.48 ps pp (falling edge) for 10 mV peak at 100 MHz at ss, against about 0.8 ps. Cause: the
delay's elasticity to vdd is about -0.9 at every corner (-0.035 ps/mV x 700 mV / 29 ps at tt), so
the delay sets the sensitivity, and at ss the delay is 35 ps. Tried (schematic, explore runs under
`build/runs/obuf/explore/`): a larger taper (s4 = 300 + 300 fins) saved 1.5 ps of delay at ss for
15% more power and 25% more input capacitance; three stages in place of four gave no less delay;
Rfb moves the split between edges (100 kohm: rise 1.11, fall 0.64 ps pp at tt; 500 kohm: 0.80 and
0.94) but not their mean, since s1's threshold moves the two input crossings in opposite senses.
Left as measured; the supply prediction should take the sensitivity of the edge that its bench times.

**F4. Bench crashed on numpy 2.** Symptom: `np.trapz` missing. Cause: numpy 2 removed it. Fix:
`np.trapezoid`. A crash exits non-zero, as a failed simulation does.
