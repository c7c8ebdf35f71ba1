# ISF budget: how the ring and the regulator follow from the jitter budget

The technique is the linear time-variant (LTV) phase-noise model built on the impulse sensitivity
function (ISF), as reviewed in the doctoral thesis on wide-band VCOs and LTV phase noise, section
2.3.2 "Review of a Linear Time-Variant Phase Noise Model" (the phase impulse response, the Fourier
expansion of the ISF, the rms ISF and its 1/f^2 phase noise, the effective ISF of a cyclostationary
source, the DC term as the up-converter of 1/f noise) and section 4.1; phase noise L in dBc/Hz is
as defined in the lecture notes "TSEK03 Radio Frequency Integrated Circuits, Lecture 8 & 9:
Oscillators", section 8.7 "Phase noise". The equations are written out in `model/budget.py`.

Every figure below names its run and says whether it is schematic (a transistor simulation) or an
estimate (ISF times device noise, or arithmetic on schematic figures). Run folders are under
`build/runs/` (not committed); each is remade by the command given.

## 1. What runs

| run | command | what it holds |
|---|---|---|
| `isf/tt` | `python3 -m model.isf --vreg 0.4503 --band 49 --fine 45` | one transient: twin DCO, a copy kicked 32 times on p0, one on p1, one with 32 pulses of 20 mV x 3 ps on its own ideal vreg; static runs at vreg +/- 5 mV and control rail +/- 20 mV; `.noise` at 24 frozen phases x 3 nodes; sfreg's `.noise` with the ring's mean current as load |
| `supply/tt`, `supply/ss`, `supply/ff` | `SIGNOFF_CORNER=C python3 benches/supply.py` | the supply bench (below): sfreg + dco (controls through kit BUFx2 cells on the rippled vdd) + obuf, 10 and 20 mV at 100 MHz, no-ripple twin, control-rail-only case, and in the same run the vreg ISF, obuf's delay sensitivity and the control sensitivity |

The supply bench's runs have been cut three times since the runs named here (its docstring lists
them as they are now: probe in two decks, regdc, settle, ramp, ripple read over two periods from 10
ns, isf and statics, each from the settled state); the figures here are those runs'. Its rows at
2026-12-24 (`signoff sim`, every corner): sj_pp 0.785 / 0.951 / 1.047 ps, pred_err 3.67 / 4.46 /
4.25 % at tt / ss / ff (README).

The DCO's controls reach it through BUFx2_ASAP7_75t_L cells on vdd (the kit's schematic view, as
model/spice.py gives it; their DC inputs through 1 kohm, docs/notes/isf.md). The code is the one
nearest 4.0 GHz at the corner: the bench finds it by a probe run (DCO copies at four bands on an ideal vreg, 1/f fitted as a line in the band code) and retunes
once if the regulated vreg moves it more than 1.5 %. At tt, band 32 fine 64 runs at 2.48 GHz
(run `isf/tt`, static deck, schematic), so the budget uses band 49 fine 45 (4.028 GHz, run `isf/tt`; the bench's own tt run picked
49/46, one fine LSB away, `supply/tt`).

## 2. ISFs (run `isf/tt`, band 49 fine 45; values from kicks: schematic; Gamma normalisation: estimate)

| node | Gamma_rms | c0/2 (mean) | c1 | range of Gamma | h_rms = Gamma_rms / q_max |
|---|---|---|---|---|---|
| p0 (32 kicks) | 0.990 | 0.134 | 1.37 | -1.02 to +1.47 | 4.18e12 rad/C |
| p1 (32 kicks) | 0.975 | 0.130 | 1.37 | -1.03 to +1.41 | 4.11e12 rad/C |

| supply node | mean Gamma_v / 2 pi | third harmonic / c0 | range of Gamma_v / 2 pi |
|---|---|---|---|
| vreg (32 pulses) | 25.46 MHz/mV | 0.10 | 20.7 to 33.0 MHz/mV |

Run `isf/tt`: f0 = 4.028 GHz, vreg = 0.4503 V (the bench's regulated value at tt), ring current
2.86 mA from vreg, C_eff = 527 fF a node, q_max = 237 fC (estimate). Gamma is positive around p0's
rising edge (charge into a rising node advances it) and negative around its falling edge.

- Kicks: 32 a node, q = 1.5 % of q_max, 3 ps trapezoid current pulses, 6.6 periods apart at
  golden-ratio phases of the measured period (the kicked copy's edges settle within one cycle of a
  kick). q_max = C_eff vreg with C_eff = I_vreg / (3 vreg f0), the node's switched capacitance
  (an estimate); the noise figures use h = delta_phi / q in rad/C, which needs no q_max.
- Symmetry: p1's ISF, measured, against p0's shifted by p1's measured phase (2 pi x 0.667): 5.6 %
  relative rms difference (estimate: the two ISFs are alike within the scatter of the kicks); p2 is taken as p0 shifted by its phase (2 pi x 0.333).
- vreg ISF: mostly its DC term, with a third harmonic (each of the three stages' edges) of about
  a tenth of it. Its DC term is the pushing; against the static d f / d vreg of the same run:
  25.46 MHz/mV from the ISF against 25.00 MHz/mV static (vreg +/- 5 mV), 1.8 % apart (schematic).

## 3. Device noise (`.noise`, default solver; run `isf/tt`; schematic)

The ASAP7 model card has no noise section, so BSIM-CMG's default noise parameters apply. ngspice's
per-device breakdown shows two sources a device that matter here: channel thermal noise (`_id`,
flat) and flicker (`_1overf`, power falling as 1/f); gate-current noise (`_igd`, `_igs`) is four
orders below. The PMOS flicker is far larger than the NMOS one (at 1 kHz, 1.9e-10 against 2.2e-13
A/sqrt(Hz) for a 672-fin device at |Vgs| = 0.35 V, run `isf/noisetest`, deck n2). Held at the
twin's voltages at 24 phases, a ring node's current noise has a white floor of 5.4e-22 A^2/Hz averaged over the cycle (4e-22 to 1.0e-21 by phase) and a
flicker corner that runs from about 0.3 kHz (one device off) to about 0.9 MHz (both devices
conducting, at the node's edges), run `isf/tt`.

sfreg's output noise with the ring's mean current as a resistive load: 5.6 nV/sqrt(Hz) at 1 kHz, 4.5 at 100 kHz, 4.3 at 1 MHz, 1.1 at 10 MHz (schematic; the divider's
resistors through the replica and the gate filter, whose corner is about 4 MHz).

## 4. Random jitter (estimates; `python3 -m model.budget build/runs/isf/tt/isf.json`)

| figure (run `isf/tt`, 4.028 GHz) | Kp = 0.5 LSB | Kp = 1 LSB |
|---|---|---|
| loop bandwidth (estimate) | 7.1 MHz | 16.0 MHz |
| DCO through the loop, rms (estimate) | 1.21 ps | 0.60 ps |
| of it: ring (thermal and flicker) | 0.43 ps | |
| of it: regulator noise through the vreg ISF | 1.13 ps | |
| random jitter, RSS with the stated lines (estimate) | **2.25 ps** | 1.99 ps |

Against the limit of 4 ps (stretch 3 ps) at typical: met, as an estimate, at both ends of Kp.
Free-running DCO (estimate): L = -82.1 dBc/Hz at 1 MHz, -111.8 dBc/Hz at 10 MHz; 46.9 ps rms over
10 kHz to 100 MHz, mostly the regulator's noise below its filter's corner; the ring alone has a
1/f^3 corner at about 2.6 kHz (its flicker up-converts through c0/2 = 0.13 only).

The loop: bang-bang, final-gear Kp of 0.5 and 1 LSB, 1 MHz a LSB at 4 GHz (one LSB for one reference
cycle moves the phase by 1 ps); bandwidth from the detector's linearised gain sqrt(2/pi) / sigma_t,
sigma_t iterated with the DCO's phase error left by the loop; the DCO's phase noise reaches the
output high-passed (first order). The lines the budget does not compute are the architecture's
allocations, stated as inputs: limit cycle and DAC quantisation 1.5 ps, reference path 1.0 ps,
divider, retime and bbpd 0.5 ps, obuf 0.3 ps. Figure `docs/phase-noise-by-source.png` (made by
`docs/phase_noise_by_source.py` from run `isf/tt`) shows L(f) by source, estimate.

### How the ring's size follows

Scaling every ring fin and every node capacitance by m keeps the frequency (the ring is
current-limited: f = I / (3 C vreg)) while the noise current power grows as m and q_max^2 as m^2,
so L falls as 1/m and the jitter as 1/sqrt(m). The DCO's share is 2.0 ps. With the regulator's 1.13 ps (which does not scale with the ring)
taken out in quadrature, the ring may use the rest: m >= 0.068 (estimate, run `isf/tt`), i.e. 46
fins a device and 36 fF a node would still meet the share at the same frequency.

The ring's fins (672 n + 672 p a stage at 40 nm) and its node capacitance are therefore set by the
range (the band bank's span across corners) and its power, not by noise: the budget allows a ring
about 15 times smaller in noise terms. What holds the DCO share is the regulator: its own noise,
through the vreg ISF's DC term (the pushing), is 1.13 ps of the 1.21 ps DCO line through the loop; the
lever there is the gate filter's corner (Rf Cf), not the ring.

## 5. Supply-induced jitter and the regulator's rejection

### How the regulator's rejection follows

The ring's share is 1.8 ps pp for 10 mV at 100 MHz on vdd. With the vreg ISF's DC term Gamma_v_dc
(rad/(V s)), the ring's TIE pp is 2 (Gamma_v_dc / omega0) A_vreg / omega_r (its harmonics add
under 1 %: at 100 MHz the phase integrates the ripple, and the ISF's harmonics only alias back
through the edge sampling), so A_vreg <= 1.8 ps x omega0 omega_r / (2 Gamma_v_dc), and the ripple
transfer vdd -> vreg must be at most (estimate, from each corner's bench run):

| corner (run) | Gamma_v_dc / 2 pi (estimate) | vdd -> vreg transfer needed for 1.8 ps (estimate) | transfer in the bench (schematic) | ring term, pp (estimate) |
|---|---|---|---|---|
| tt (`supply/tt`) | 25.66 MHz/mV | -41.0 dB | -51.3 dB | 0.55 ps |
| ss (`supply/ss`) | 38.89 MHz/mV | -44.7 dB | -59.6 dB | 0.33 ps |
| ff (`supply/ff`) | 16.17 MHz/mV | -37.1 dB | -43.0 dB | 0.92 ps |

The slow corner needs the most rejection (its pushing is the largest: the ring is nearest threshold
there), -44.7 dB, more than the regulator's -38 dB target in the architecture; sfreg gives -59.6 dB
there. Its margin is least at ff: -43.0 dB against -37.1 dB needed (5.9 dB).

### The supply bench (schematic, with the prediction an estimate from the same run)

| figure | tt | ss | ff |
|---|---|---|---|
| code (band/fine), frequency | 49/46, 4.028 GHz | 62/53, 3.983 GHz | 21/57, 3.991 GHz |
| sj_pp_ps (schematic, limit 6) | 0.465 ps | 0.908 ps | 0.496 ps |
| sj_floor_ps (schematic) | 0.018 ps | 0.017 ps | 0.011 ps |
| sj_pp_20mv_ps (schematic, stretch 6) | 1.215 ps | 2.067 ps | 0.951 ps |
| sj_pred_ps (estimate) | 0.456 ps | 0.869 ps | 0.431 ps |
| pred_err_pct (limit 25) | 1.9 % | 4.3 % | 13.0 % |
| sj_ring_ps (estimate) | 0.549 ps | 0.327 ps | 0.918 ps |
| sj_obuf_ps (estimate) | 0.893 ps | 1.143 ps | 0.744 ps |
| sj_ctrl_ps (estimate) | 0.012 ps | 0.063 ps | 0.001 ps |
| sj_ctrl_sim_ps (schematic) | 0.025 ps | 0.072 ps | 0.011 ps |
| obuf delay sensitivity at 100 MHz (schematic) | 44.6 fs/mV at 130 deg | 57.1 fs/mV at 146 deg | 37.2 fs/mV at 124 deg |
| vreg (schematic) | 0.4503 V | 0.4117 V | 0.4952 V |
| bench wall time | 148 s | 172 s | 171 s |

Runs `supply/tt`, `supply/ss`, `supply/ff`; the 10 mV figures meet the 6 ps limit at every corner with more than 5 ps of margin, and the 20 mV stretch figure is 2.1 ps at worst (ss). The architecture's supply budget (ring 1.8, obuf 0.8, controls 0.1 ps) holds for the ring and the controls at every corner; obuf's term alone is 1.14 ps at ss, over its 0.8 ps share, but it partly cancels the ring's.

- The prediction is the phasor sum at 100 MHz, at out's rising edges, of the ring term (vreg ISF
  from 24 pulses, c0 and five harmonics, times the vreg ripple read in the 10 mV run), the obuf
  term (obuf's delay sensitivity to vdd at 100 MHz, magnitude and phase, times the vdd ripple) and
  the control term (static d f / d v of the control buffers' rail, integrated). The bench also
  checks each term against the 10 mV run edge by edge against the twin: the ring's own phase at p0
  and obuf's delay (p0 to out) each agree with their predicted term within 5 % in amplitude (ring
  at ss; 1 % elsewhere) and 2.3 degrees in phase at every corner (`ring_sim_pp_ps`, `obuf_sim_pp_ps` and the phase
  errors in each run's output).
- The ring and obuf terms lean against each other at every corner (shares -0.73 and 1.71 at tt,
  1.27 and -0.28 at ff), so the total is below the larger term; the sum's error is largest where
  they cancel most (ff).
- The control term is small, as design review R11 wanted: every control is re-buffered on vreg
  inside the dco. Its diagnostic run (ripple on the control buffers' rail alone) reads near the
  numerical floor.
- The floor is the no-ripple twin's TIE pp over the same window; the settle run (300 ns) lets the
  regulator's slow gate-filter mode die out first (docs/notes/isf.md).
