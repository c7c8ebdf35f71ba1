# refrx: reference receiver (design and failure notes)

`spice/refrx.sp`, `.subckt refrx refin ref vdd vss`. Bench: `benches/refrx.py` (one corner a run;
run folders `build/runs/refrx/<corner>/`).

## Design

`refin` -> Rt 50 ohm -> Ct 100 pF to vss (termination to an AC ground); `refin` -> Cc 1 pF -> `a` ->
s1 (self-biased by Rfb 1 Mohm) -> s2 -> s3 -> `ref` (3 fF). Three inversions: `ref` rises on the
falling zero crossing of `refin`.

| device | size | why |
|---|---|---|
| Rt, Ct | 50 ohm x kr, 100 pF x kc | termination; 6.4 ohm of Ct at 250 MHz; no DC held, nothing settles |
| Cc | 1 pF x kc | 97% of the swing against about 25 fF at `a`; Rfb's noise reaches n1 as kT (1 + A) / Cc |
| Rfb | 1 Mohm x kr | holds `a` at s1's trip; loop-closed high-pass corner about 5 MHz |
| s1 | 64 + 64 fins | gm: the slope at n1 (10 mV/ps at tt) and a low noise floor; crowbar only near the crossing |
| s2 | 8 + 8 fins | its bandwidth sets how much of n1's wideband noise reaches the decision |
| s3 | 6 + 6 fins | drives 3 fF with edges near 10 ps |

## Figures (schematic unless marked; `benches/refrx.py`, run folders `build/runs/refrx/{tt,ss,ff}/`)

Source: 250 MHz sine, 0.6 V peak open circuit from 50 ohm (noiseless), 0.3 V peak at `refin` when
Rt = 50 ohm (0.33 V at ss where Rt = 60 ohm, 0.27 V at ff where Rt = 40 ohm).

| figure | tt | ss | ff |
|---|---|---|---|
| duty at ref (%) | 49.70 | 49.70 | 49.81 |
| delay, refin falling zero crossing -> ref rising (ps) | 20.1 | 27.1 | 14.9 |
| power from vdd (mW) | 0.032 | 0.009 | 0.112 |
| slope at `a`, s1's input (V/ps) | 4.5e-4 | 4.9e-4 | 4.1e-4 |
| slope at n1 (V/ps) | 0.0101 | 0.0138 | 0.0060 |
| added jitter, estimate (ps rms) | 0.18 | 0.12 | 0.34 |
| upper bound, all of n1's noise to 100 GHz (ps rms, estimate) | 0.44 | 0.33 | 0.68 |

How the jitter is estimated: `.noise` at the operating point, which is the instant the sine crosses
its mean (s1 and s2 sit at their trip points there), integrated from 10 kHz to 100 GHz, every
device and resistor of refrx included. s2 decides when n1 crosses its trip point, so the estimate
is (rms noise at n2 / s2's gain at 1 MHz) / (slope at n1 in the transient): n1's noise as s2 follows
it, plus s2's own, over the slope. The model card gives no flicker (BSIM-CMG defaults): the output
noise density is flat from 10 kHz to about 100 MHz, where it is the self-bias loop's and Rfb's.

Budgets: power <= 0.4 mW met at every corner; duty near 50% at every corner; added jitter
<= 0.3 ps rms met at tt and ss, missed at ff (F2).

## Failures

**F1. First cut's jitter estimate 0.72 ps at tt.** Symptom: s1 8 + 8 fins with 40 fF on n1 as a
band limit and Cc = 100 fF gave 1.6 mV rms at n1 against a slope of only 2.3 mV/ps there. Cause:
the capacitor on n1 cut n1's slope as much as its noise (s1 integrates during the crossing), and
Rfb's noise reached n1 as kT (1 + A) / Cc with A about 27 (1.0 of the 1.6 mV; with Rfb made noiseless
in a diagnostic run, 1.3 mV). Fix: no capacitor on n1 (s2 is the band limit), s1 64 + 64 fins,
Cc 1 pF, s2 8 + 8: 0.18 ps at tt.

**F2. Added jitter 0.34 ps at ff (open).** Symptom: over the 0.3 ps budget at ff only. Cause: hot,
s1's gain falls (s2's gain 16 against 27 at tt), the slope at n1 halves (6 mV/ps) and Rt = 40 ohm
at kr = 0.8 leaves 0.27 V peak at `refin`. The random-jitter row binds at typical only, where the
estimate is 0.18 ps; a wider s1 is the next step if the budget must hold at ff.

**F3. ngspice would not echo an AC phasor's parts.** Symptom: `$&vr(node)` in an echo line gave
"no such variable" and the run was (rightly) failed. Fix: `let a2r = real(v(x1.n2))` first.
