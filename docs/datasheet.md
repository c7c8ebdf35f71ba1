# acasampleclock: datasheet (as designed so far)

Pre-layout figures on predictive models. Every figure names its run (bench and corner; run folders
under `build/runs/`, not committed) and says its kind: **schematic** (transistors, ngspice),
**estimate** (ISF and `.noise` budget, or arithmetic on schematic figures) or **model** (real-number
models; none exists yet). No figure comes from a layout: none is drawn. Each run used the block
netlists as they stood when it was made; where a block changed after its run, the table says so.
The specification is not signed off: see "Not yet shown".

## 1. What it is

acasampleclock is the sampling clock of a time-interleaved ADC of up to 4.5 GS/s: a bang-bang
digital PLL that makes 3.0, 3.5, 4.0 and 4.5 GHz (N = 12, 14, 16, 18) from a 250 MHz reference, on
ASAP7 LVT FinFETs at 0.7 V (0.665 to 0.735 V), -40 to 125 C. A self-biased receiver (refrx) squares
the reference; a StrongARM bang-bang detector (bbpd) compares it with the divided clock; a
proportional-integral logic block with a first-order delta-sigma modulator (SystemVerilog, clocked
by ref) sets a 6-bit band and 7-bit fine code of a three-stage inverter-ring DCO. The ring runs near
0.45 V from a replica-compensated source-follower regulator (sfreg) whose rejection is sized from an
ISF budget; an output buffer (obuf) drives the ADC's 100 fF clock load and a local clock (loc) into
a TSPC divide-by-2, a Johnson divide-by-N/2 and a retime flop pair. Resistors and capacitors are
ideal (ASAP7 has none), spread 20% over the corners, with 0.15 fF of wire load on every local net.

Ports of the top level (`.subckt pll_top`; the logic sits outside it and drives the `c_*` pins
through the co-simulation bridge):

| port | direction | function |
|---|---|---|
| refin | in | reference input, 250 MHz, driven from 50 ohm (terminated inside refrx by 50 ohm to an AC ground) |
| out | out | sampling clock to the ADC (100 fF load) |
| vdd, vss | supply | the 0.7 V rail and ground |
| c_b0..c_b5 | in | band code from the logic (vdd level), each through a kit BUFx2 on vdd |
| c_f0..c_f6 | in | fine code from the logic |
| c_en, c_fast | in | regulator enable and fast start |
| c_n0, c_n1 | in | divider select, N/2 = 6 + {n1 n0} |
| c_rstb | in | divider reset, active low |
| ref | out | refrx's output: the logic's clock and the detector's clock |
| up | out | bbpd.q to the logic: 1 = fb late, raise the code |
| fb | out (observed) | retime.q, the feedback edge the detector compares with ref |
| loc | out (observed) | obuf's local clock, the divider's input |
| vreg | out (observed) | the ring's regulated supply |

## 2. Operating conditions

The three corners of the specification. ASAP7 has no passive corners: the ideal resistors and
capacitors scale by kr and kc, and the wire load cwire (0.15 fF on every local net) by kc.

| corner | process | vdd | temperature | kr | kc | cwire |
|---|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 C | 1.0 | 1.0 | 0.15 fF |
| ss | ss | 0.665 V | -40 C | 1.2 | 1.2 | 0.15 fF |
| ff | ff | 0.735 V | 125 C | 0.8 | 0.8 | 0.15 fF |

Rows are at 4.0 GHz (N = 16) unless they say otherwise. The crossings run (slow-cold,
fast-hot-low-supply, passives against transistors) has not been run.

## 3. The specification's binding rows

Limits exactly as the locked limits file gives them. "pending" means that no run has made the
figure yet. The loop figures come from the loop bench's split (design review R10) in the clean-clone CI run of 2026-12-22 (`docs/runs/ci-2026-12-22.md`): at tt its saved data re-read with the committed reading of the detector's decision (the run itself stopped at that reading), at ff complete, at ss not shown. The model figures come from the model bench by `signoff sim` at each corner the same day. The whole transistor runs of 2026-12-21 are in `docs/runs/loop-whole.md`.

| row | figure | limit | tt | ss | ff | run and kind |
|---|---|---|---|---|---|---|
| range_low | lowest frequency, band 0 fine 0 | max 3.0 GHz | 1.4165 GHz | 0.6515 GHz | 2.9045 GHz | range bench, tt / ss / ff; schematic |
| range_high | highest frequency, band 63 fine 127 | min 4.5 GHz | 8.5397 GHz | 4.6149 GHz | 13.8613 GHz | range bench, tt / ss / ff; schematic |
| band_overlap | least overlap of adjacent bands, share of a fine range | min 10 % | 22.16 % | 21.08 % | 20.93 % | range bench, tt / ss / ff; schematic |
| random_jitter | integrated random jitter, 10 kHz to 100 MHz, rms (tt only) | max 4.0 ps | 0.90 ps | not bound (1.21) | not bound (0.78) | model bench (`signoff sim`, 2026-12-22): the model's noisy run from a cold start (white FM of the ring from its ISFs, reference, detector and obuf lines from `.noise` at the corner, limit cycle and quantisation) RSS the ring's flicker FM, the regulator's noise and obuf's out branch; estimate through the model |
| supply_jitter | supply-induced jitter, pp, 10 mV peak 100 MHz on vdd | max 6.0 ps | 0.465 ps | 0.908 ps | 0.496 ps | supply bench, tt / ss / ff; schematic |
| supply_prediction | \|predicted - simulated\| / simulated | max 25 % | 1.9 % | 4.3 % | 13.0 % | supply bench, tt / ss / ff; ISF prediction (estimate) against the schematic figure of the same run |
| reference_spur | reference spur, final gear, locked window only (R12) | max -32 dBc | -58.2 dBc | not shown | not locked (-78.0 read from the unlocked window) | loop bench in the clean-clone CI run of 2026-12-22, run step's 16 cycles before the step (tt: its data re-read, `docs/runs/ci-2026-12-22.md`); schematic |
| lock_time | lock after reset release, band search included | max 4.0 us | 3.15 us | 2.89 us | 3.53 us | model bench (`signoff sim ... model --corner C`, 2026-12-22); model, cold start around the real logic |
| lock_typical | closed loop on transistors reaches and holds lock (1), tt only | min 1 | 1: preset {80, 3} settled; settle 3.48 ps pp against 3 x 2.35, flag agrees; ten 16 counts a cycle; step 7 of 16 up, 5.48 ps pp | not bound | not bound | loop bench, CI run of 2026-12-22, tt data re-read with the committed reading of up; schematic, logic co-simulated |
| lock_every_corner | closed loop on transistors locks (1) | min 1 | 1 | not shown (the run stopped at an undecided read of up, since mended) | 0: preset settled, settle and ten pass; run step 0 of 16 up, 5.48 ps pp against 3 x 1.17 | loop bench, CI run of 2026-12-22; schematic |
| duty_low | output duty, least over the mismatch run | min 46 % | pending | pending | pending | duty bench, not built; schematic |
| duty_high | output duty, greatest over the mismatch run | max 54 % | pending | pending | pending | duty bench, not built; schematic |
| duty_samples | mismatch samples in the duty run | min 16 | pending | pending | pending | duty bench, not built |
| duty_sigma | sigma of the threshold offsets the duty run draws | min 15 mV | pending | pending | pending | duty bench, not built |
| power | power in lock at 4.0 GHz from vdd, all blocks as transistors (tt only) | max 20 mW | 3.14 | not bound | not bound (5.33 from an unlocked window) | loop bench, run step's locked window (tt data re-read); schematic |
| model_agreement | model against transistors on the 20 ps step, mean absolute difference of 4-cycle block means | max 20 % | 5.0 % | not shown | 16.8 % | the CI run of 2026-12-22's transistor step data (re-read) against the model run with the committed code (jump after the model's regulator settles, reference aligned onto fb's first edge); before those mends the CI run printed 69.6 and 48.7 %; model against schematic |

Notes on the rows:

- The random-jitter figure is an estimate read through the model (design review R16): every line is
  computed at the corner, none typed in. The plan's budget of 2.25 ps (ISF and `.noise`, with typed-in
  allocations for four lines) is superseded. The supply bench's figures are deterministic (a
  noiseless transient with a sine on vdd) and are not random jitter.
- The duty rows need the duty bench (dco and obuf together over 16 fixed mismatch seeds). The
  output buffer alone, fed a 50% source, reads 48.10 to 50.71% over its own 16 seeds (obuf bench,
  section 4.3); that is a block figure, not the row's.
- Power: the blocks' own power figures are in section 4; their sum is not the row's figure (the
  control buffers, the logic, the dummy buffers' loads and loc's gate load are outside them).

Stretch rows (printed, gate nothing):

| row | limit | tt | ss | ff | run and kind |
|---|---|---|---|---|---|
| random_jitter_stretch | max 3.0 ps | 0.90 ps (estimate) | not bound | not bound | model bench, tt; estimate through the model |
| supply_jitter_20mv (20 mV peak) | max 6.0 ps | 1.215 ps | 2.067 ps | 0.951 ps | supply bench, tt / ss / ff; schematic |
| lock_whole_run | min 1 | 0 (split) | 0 (split) | 0 (split) | loop bench; the whole run is `make loop-whole` (records in `docs/runs/loop-whole.md`); stretch row |
| lock_time_3g0, lock_time_4g5 | max 4.0 us | 3.47, 3.73 us | 4.05 (missed), 3.81 us | 3.53, 3.47 us | model bench; model |
| range_low_2x_wire (cwire 0.30 fF) | max 3.0 GHz | not run | 0.6533 GHz | 2.9040 GHz | range bench at doubled wire, ss / ff; schematic |
| range_high_2x_wire | min 4.5 GHz | not run | 4.5743 GHz | 13.7858 GHz | range bench at doubled wire, ss / ff; schematic |
| band_overlap_2x_wire | min 10 % | not run | 19.21 % | 16.33 % | range bench at doubled wire, ss / ff; schematic |
| supply_jitter_2x_wire | max 6.0 ps | 0.475 ps | not run | not run | supply bench at doubled wire, tt (through `signoff sim`); schematic |
| duty_low_2x_wire, duty_high_2x_wire | min 46 %, max 54 % | pending | pending | pending | duty bench, not built |
| lock_time_2x_wire | max 4.0 us | 3.15 us | 3.47 us | 2.89 us | model bench at doubled wire (ss: CI run of 2026-12-22); model |

## 4. The blocks' own figures

Rows marked "project row" are the project's own budgets from the sign-off configuration, not the
specification's.

### 4.1 DCO (sfreg + dco + obuf; range bench, runs `dco/range_tt`, `range_ss`, `range_ff`; schematic)

Frequency read at loc at half of vdd's mean; p1 and p2 carry matched dummy obufs.

| figure | tt | ss | ff |
|---|---|---|---|
| lowest / highest frequency (GHz) | 1.4165 / 8.5397 | 0.6515 / 4.6149 | 2.9045 / 13.8613 |
| least band overlap (%) | 22.16 | 21.08 | 20.93 |
| band nearest 4 GHz | 49 | 62 | 21 |
| fine LSB there (MHz) | 1.586 | 3.376 | 0.717 |
| fine range / band step there (MHz) | 201.39 / 156.89 | 428.70 / 337.01 | 91.06 / 70.25 |
| fine range / band step | 1.284 | 1.272 | 1.296 |
| fine MSB step, 63 -> 64 (MHz) | 1.537 | 3.843 | 0.583 |
| span, band 63 / band 0 | 5.491 | 6.320 | 4.452 |
| vreg (V) | 0.4504 | 0.4119 | 0.4952 |
| ring and regulator power from vdd at the 4 GHz code (mW) | 2.257 | 1.136 | 4.292 |
| pushing at about 4.16 GHz (MHz/mV of vreg) | 25.200 | 38.154 | 16.081 |
| d ln f / d ln vreg | 2.753 | 3.836 | 1.938 |

From the ISF run at tt (run `isf/tt`, band 49 fine 45, 4.028 GHz, vreg 0.4503 V); tt only:

| figure | tt | kind |
|---|---|---|
| p0 ISF: Gamma_rms, mean c0/2, c1 | 0.990, 0.134, 1.37 | schematic kicks; normalisation by q_max = 237 fC is an estimate |
| vreg ISF, DC term (MHz/mV) | 25.46 | schematic pulses |
| static pushing, vreg +/- 5 mV (MHz/mV) | 25.00 | schematic |
| free-running phase noise at 1 MHz / 10 MHz (dBc/Hz) | -82.1 / -111.8 | estimate |
| 1/f^3 corner of the ring alone | about 2.6 kHz | estimate |
| free-running DCO jitter, 10 kHz to 100 MHz, rms (not the loop's) | 46.9 ps | estimate |

Random-jitter budget (ISF budget on run `isf/tt`; every line an estimate):

| figure | Kp = 0.5 LSB | Kp = 1 LSB |
|---|---|---|
| loop bandwidth | 7.1 MHz | 16.0 MHz |
| DCO through the loop, rms | 1.21 ps | 0.60 ps |
| of it: ring (thermal and flicker) | 0.43 ps | |
| of it: regulator noise through the vreg ISF | 1.13 ps | |
| random jitter, RSS with the stated allocations | 2.25 ps | 1.99 ps |

![DCO tuning at the three corners, range bench, schematic](dco-tuning.png)

![DCO phase noise by source, estimate, run isf/tt](phase-noise-by-source.png)

Short of the architecture's budgets (range bench): the fine LSB (1.0 MHz at tt, 1.5 MHz at any
corner) is missed at tt and ss; fine range / band step (1.6, design review R9) is missed at every
corner; the band span at ff (4.45) is short of 1.65 x the corner spread (4.95, R5). See the design
failures document, DCO.

### 4.2 Regulator (sfreg)

Regulator bench, runs `sfreg/tt`, `sfreg/ss`, `sfreg/ff`; schematic; load: the DCO as it stood at
that run, at band 32 fine 64 (the DCO was resized after these runs).

| figure | tt | ss | ff |
|---|---|---|---|
| vreg (V) | 0.4503 | 0.4117 | 0.4951 |
| ripple transfer vdd -> vreg at 100 MHz, ring running (dB; project row max -38 dB) | -51.15 | -59.17 | -42.81 |
| start: vreg within 1% after en (us; project row max 0.4 us) | 0.2137 | 0.3872 | 0.0919 |
| line regulation d vreg / d vdd | 0.6587 | 0.6662 | 0.6595 |
| load current (mA) | 2.856 | 1.419 | 5.350 |
| power from vdd, regulator and ring (mW) | 2.251 | 1.129 | 4.291 |
| ring frequency at band 32 fine 64 (GHz) | 2.575 | 1.235 | 5.021 |

From the supply bench (runs `supply/tt`, `ss`, `ff`):

| figure | tt | ss | ff | kind |
|---|---|---|---|---|
| vdd -> vreg transfer at 100 MHz, 10 mV run (dB) | -51.34 | -59.55 | -42.95 | schematic |
| transfer needed for the ring's 1.8 ps share (dB) | -41.03 | -44.75 | -37.10 | estimate |

Output noise with the ring's mean current as a resistive load (run `isf/tt`, `.noise`, schematic,
tt only): 5.6 nV/sqrt(Hz) at 1 kHz, 4.5 at 100 kHz, 4.3 at 1 MHz, 1.1 at 10 MHz. Decap: ideal
1 nF x kc.

### 4.3 Output buffer (obuf)

Obuf bench, runs `obuf/tt`, `obuf/ss`, `obuf/ff`; schematic. Source: a 4.0 GHz trapezoid through an
8 + 8 fin inverter on vreg, calibrated to 50.0% duty at vreg/2.

| figure | tt | ss | ff |
|---|---|---|---|
| duty at out, nominal (%) | 49.92 | 49.84 | 50.00 |
| duty at loc (%) | 49.91 | 49.83 | 49.98 |
| duty over 16 seeds, 15 mV sigma, min / max (%; project rows min 46, max 54) | 48.65 / 50.57 | 48.10 / 50.71 | 49.04 / 50.53 |
| delay in -> out, mean of edges (ps) | 29.0 | 35.2 | 25.2 |
| delay in -> loc (ps) | 28.1 | 34.7 | 23.9 |
| delay sensitivity to vdd at 100 MHz, rising / falling edge of out (ps/mV) | -0.035 / -0.043 | -0.050 / -0.074 | -0.025 / -0.024 |
| delay modulation, 10 mV peak at 100 MHz, rising edge (ps pp) | 0.70 | 1.00 | 0.51 |
| power from vdd at 4 GHz (mW) | 0.29 | 0.25 | 0.35 |
| capacitance at the ring node (fF) | 0.78 | 0.71 | 0.89 |

The supply share of 0.8 ps pp is missed at ss (open; design failures document, output buffer).

### 4.4 Reference receiver (refrx)

Refrx bench, runs `refrx/tt`, `refrx/ss`, `refrx/ff`; schematic unless marked. Source: 250 MHz
sine, 0.6 V peak open circuit from 50 ohm, noiseless.

| figure | tt | ss | ff |
|---|---|---|---|
| duty at ref (%) | 49.70 | 49.70 | 49.81 |
| delay, refin falling zero crossing -> ref rising (ps) | 20.1 | 27.1 | 14.9 |
| power from vdd (mW; project row max 0.4 mW) | 0.032 | 0.009 | 0.112 |
| peak at refin (V) | 0.303 | 0.329 | 0.273 |
| slope at n1 (V/ps) | 0.0101 | 0.0138 | 0.0060 |
| added random jitter, `.noise` 10 kHz to 100 GHz over the slope (ps rms; estimate) | 0.18 | 0.12 | 0.34 |
| upper bound, all of n1's noise (ps rms; estimate) | 0.44 | 0.33 | 0.68 |

The 0.3 ps budget is missed at ff (open; design failures document, reference receiver).

### 4.5 Detector (bbpd)

Detector bench (cells bbpd and retime), runs `bbpd/tt`, `bbpd/ss`, `bbpd/ff`; schematic.

| figure | tt | ss | ff |
|---|---|---|---|
| fb 5 ps late: q (project row min 1) | 1 | 1 | 1 |
| fb 5 ps early: q (project row max 0) | 0 | 0 | 0 |
| decision time, worst (ps; project row max 150) | 28.0 | 35.1 | 23.7 |
| offset, 8 seeds of 15 mV, worst (ps; project row max 1.0) | 0.38 | 0.50 | 0.50 |
| offset, 8 seeds, rms (ps) | 0.25 | 0.29 | 0.20 |
| zero-phase point, retime-driven (ps) | -1.26 | -1.77 | +0.28 |
| zero-phase point, source-driven (ps) | -0.07 | -0.58 | +1.09 |
| power at 250 MHz, q toggling every cycle (mW) | 0.00055 | 0.00047 | 0.00082 |
| fb edge 10-90% at the pins (ps) | 10.0 | 11.3 | 9.9 |

### 4.6 Dividers (div2, divn, retime)

Divider bench, runs `div/tt`, `div/ss`, `div/ff`; schematic. These runs predate the last change to
divn (its reset state); the loop bench's notes record that the divider bench still counts 12, 14,
16 and 18 at tt after it.

| figure | tt | ss | ff |
|---|---|---|---|
| count, N = 12 / 14 / 16 / 18 at 4.0 GHz (project rows: exactly N) | 12 / 14 / 16 / 18 | 12 / 14 / 16 / 18 | 12 / 14 / 16 / 18 |
| count, N = 12 at 9.9 GHz, whole chain | 12 | 12 | 12 |
| divn out duty, N = 12 / 14 / 16 / 18 (%) | 50.1 / 43.0 / 50.1 / 44.5 | 50.2 / 43.0 / 50.1 / 44.5 | 50.1 / 42.9 / 50.1 / 44.5 |
| div2 fmax (GHz) | >= 28.0 (top step) | >= 28.0 (top step) | >= 28.0 (top step) |
| divn fmax, N/2 = 9 (GHz) | 14.8 | 10.9 | >= 16.0 (top step) |
| retime clock-to-q, worst edge (ps) | 16.5 | 19.5 | 14.5 |
| fb against fbb, worst skew (ps) | 1.8 | 1.9 | 1.4 |
| loc rise to divn out rise (ps) | 51.5 | 62.9 | 43.9 |
| power at 4 GHz, N = 16, three cells (mW) | 0.0134 | 0.0118 | 0.0170 |

The fastest band at ff runs at 13.9 GHz at loc (range bench, ff); design review R5 asks the
dividers to count right up to 1.1 x that, 15.2 GHz at loc, 7.6 GHz at divn (estimate from that
figure). The staircases above show div2 to at least 28 GHz and divn to at least 16.0 GHz at ff; the
whole chain was counted at 9.9 GHz only.

### 4.7 Supply bench (sfreg + dco + obuf on a rippled vdd)

Supply bench, runs `supply/tt`, `supply/ss`, `supply/ff`; 10 mV peak at 100 MHz unless marked.

| figure | tt | ss | ff | kind |
|---|---|---|---|---|
| code (band / fine), frequency | 49/46, 4.028 GHz | 62/53, 3.983 GHz | 21/57, 3.991 GHz | schematic |
| supply-induced jitter, pp | 0.465 ps | 0.908 ps | 0.496 ps | schematic |
| same, 20 mV peak | 1.215 ps | 2.067 ps | 0.951 ps | schematic |
| numerical floor (no-ripple twin) | 0.018 ps | 0.017 ps | 0.011 ps | schematic |
| prediction (phasor sum) | 0.456 ps | 0.869 ps | 0.431 ps | estimate |
| ring term / obuf term / control term | 0.549 / 0.893 / 0.012 ps | 0.327 / 1.143 / 0.063 ps | 0.918 / 0.744 / 0.001 ps | estimate |
| control term, ripple on the control buffers' rail alone | 0.025 ps | 0.072 ps | 0.011 ps | schematic |
| vreg ISF, DC term | 25.66 MHz/mV | 38.89 MHz/mV | 16.17 MHz/mV | schematic pulses |
| obuf delay sensitivity at 100 MHz | 44.6 fs/mV at 130 deg | 57.1 fs/mV at 146 deg | 37.2 fs/mV at 124 deg | schematic |
| vreg | 0.4503 V | 0.4117 V | 0.4952 V | schematic |

The ring and obuf terms partly cancel at every corner, so the total is below the larger term.

### 4.8 Logic (rtl/, SystemVerilog; logic bench and reset test, model)

The sequencer RESET -> REG_ON -> SEARCH -> FREQ -> TRACK_HI -> TRACK_LO, and ERROR, one module a
file: `pll_ctrl.sv` (sequencer, reset values), `pll_regs.sv` (registers 0x0 to 0x9, read-back 0xA to
0xF), `pll_fcount.sv` (Gray counters on ckdiv and fb, synchronised into ref), `pll_acq.sv` (binary
band search by frequency count with end tests; FREQ by a secant on measured counts), `pll_pi.sv`
(proportional-integral filter, first-order delta-sigma, the gear change from the mean driven code of
the high gear's last 32 cycles), `pll_gain.sv` (the final gear's gains scaled by the DCO's gain the
search measured, x 0.25 to x 4), `pll_lockdet.sv` (lock from the up count, the integral's movement
and an fb slip count).

| figure | value | run; kind |
|---|---|---|
| logic bench: checks executed | 245 | `python3 benches/logic.py` (signoff bench `logic`), 2026-12-22; model (tests/cases/model_params_tt.txt, the ff law of tests/cases/logic_ff_law.txt) |
| logic bench: failed checks | 0 | same |
| reset test: unknown output bits after reset | 0 | `make reset-test` (Icarus, four-state); RTL |
| slowest cold start in the bench (reset release to lock, N = 16, tt set) | 3.728 us | logic bench case 1; model |
| cold starts at N = 12, 14, 16, 18 (tt set) | 2.896, 2.896, 3.728, 3.664 us | logic bench case 1; model |
| ERROR after reset release, target 6 LSB above the top code / below the bottom code | 1.44 / 2.54 us | logic bench case 3; model |
| lock with the target 6 LSB inside the top / bottom code | 3.876 / 3.044 us | logic bench case 3; model |
| search trials whose fast count ran above 2.4 GHz at ff (never used for a decision) | 38 cycles a cold start | logic bench case 8; model |
| final-gear gain scale r (x 1 = 64): tt set at N = 12, 14, 16, 18 | 92, 80, 64, 50 | debug read of the bench's runs; model |

The fast frequency counter counts right up to 2.4 GHz of ckdiv (its design note); the search decides
on it only within 2 counts in 32 cycles of the target (6 %), so no decision rests on a count above
that: case 8 ran the ff law, whose top band reaches 13.9 GHz (ckdiv 6.9 GHz), and the search ended in
the law's bracket. Yosys's generic mapping of the earlier logic held 840 generic cells; the flow
(kit cells, timing, area) is not run.

### 4.9 Real-number model (model/, fitted at each corner by the model bench)

The model bench (`benches/model.py`, signoff bench `model`) measures the blocks at the corner with
short transistor runs, fits the model and runs it around the real logic from reset. At tt
(`signoff sim signoff/pll.toml model --corner tt`, 12 minutes) and ss (`--corner ss,ff`, 16 minutes beside
other runs; ff then failed in the ISF extraction, since mended), 2026-12-22:

| figure | tt | ss | run; kind |
|---|---|---|---|
| DCO law worst error over 34 codes | 0.58 % | 3.95 % | model bench, characterisation; schematic runs, fit |
| fine LSB at the 4 GHz code | 1.494 MHz | 1.412 MHz | same; schematic |
| pushing at 4 GHz | 25.1 MHz/mV | 38.9 MHz/mV | ISF twin, static steps; schematic |
| regulator fit: gate pole, follower pole, high-frequency feedthrough | 433 Hz, 19.4 MHz, 0.018 | 298 Hz, 10.8 MHz, 0.014 | sfreg .ac with the ring's mean current; schematic, fit |
| lock_us (N = 16) / lock_us_3g0 (N = 12) / lock_us_4g5 (N = 18) | 3.15 / 3.47 / 3.73 us | 2.89 / 4.05 / 3.81 us | model, cold start with band search |
| random jitter 10 kHz to 100 MHz (rj_ps) | 0.90 ps | 1.21 ps | model's noisy run RSS the lines it does not carry; estimate |
| final gear's bandwidth (bw_mhz), Kp_eff | 19.8 MHz, 0.375 LSB | 13.8 MHz, 0.25 LSB | model's noisy run, linearised bang-bang gain; estimate |
| settled +/- 10 mV step of vdd | lock lost (both) | lock lost (both) | model supply cases |
| 10 mV sines: 10 kHz, 100 kHz, 1 MHz, 10 MHz, 100 MHz | held 5.4 ps pp, held 5.8, lost, held 51, held 3.5 | held, lost, lost, held, held | model supply cases (pp jitter of fb) |
| 10 mV ramp over 10 us | held, 5.1 ps pp | held | model supply cases |

Every corner's figures of the last CI run are in its report (`build/signoff/pll/report.json`).

## 5. Area

Area is not bound by the specification. No layout exists: ASAP7's analog blocks are not drawn, and
the logic has not been through the flow. The only area figure on disk is an estimate of the
regulator's decap: 1 nF as nmos_lvt MOS capacitance (l = 100 nm, gate at 0.45 V) at 0.20 fF a fin
(AC run at tt, schematic) is about 55 fF/um2 at the kit's 27 nm fin pitch and 134 nm gate pitch, so
about 0.018 mm2 (estimate). The other ideal capacitors (refrx's 100 pF termination capacitor and
1 pF coupling capacitor; sfreg's 36 pF, 20 pF and 5 pF filter capacitors; the DCO's fixed, band and
fine capacitors) have no area figure yet.

## 6. Not yet shown

- Lock on transistors at ss and ff: at ff run step's window before the step slews (0 of 16 up); at ss
  the committed bench has not yet run (`lock_every_corner`, `reference_spur`).
- The model's agreement with the transistors on the 20 ps step at ss (tt 5.0 %, ff 16.8 % on the CI
  run's data with the committed model run).
- The duty bench: dco and obuf together over 16 fixed mismatch seeds at every corner.
- The logic through the kit's stock OpenROAD flow: routed, setup and hold slack with a 5% derate.
- The faults: two circuit faults and one layout fault (the logic fault is built and caught).
- The crossings run: slow-cold, fast-hot-low-supply, and passives against transistors.
- R14 (the split's behavioural regulator and DCO blind to vreg), R15's fine range for a settled
  10 mV step and the 1 MHz supply sine, and the final gear's bandwidth (second reading, case 4).

Open design failures (the DCO's LSB and band ratio, sfreg's vreg spread, obuf's supply share at ss,
refrx's added jitter at ff, the lock detector's blindness to slips, a settled 10 mV supply step) are
in the design failures document.
