# acasampleclock: datasheet (as designed so far)

Pre-layout figures on predictive models. Every figure names its run (bench and corner; run folders
under `build/runs/`, not committed) and says its kind: **schematic** (transistors, ngspice),
**estimate** (ISF and `.noise` budget, or arithmetic on schematic figures) or **model** (the
real-number models of `model/`, fitted at the corner by the model bench). No figure comes from a layout: none is drawn. Each run used the block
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

Rows are at 4.0 GHz (N = 16) unless they say otherwise. The crossings (ss at 125 C, ff at 0.665 V,
ff at -40 C, and passives against transistors: kr = kc = 0.8 at ss, 1.2 at ff) were run on the block
benches on 2026-12-23 (`docs/runs/crossings.md`, schematic): every block row met at each; the least
margins there were duty_high 53.14 % (ss, passives 0.8) and bbpd_offset 0.750 ps (ss, 125 C).

## 3. The specification's binding rows

Limits exactly as the locked limits file gives them. Every figure here comes from one run, the
clean-clone CI run of 2026-12-23, second (`docs/runs/ci-2026-12-23-b.md`, commit 55c0842), unless it says otherwise. In that run the
loop bench at ss stopped after all its runs on an undecided detector level outside the window it
judges (`docs/failures.md`); its figures at ss were read again by hand from that run's saved
waveforms with the fixed bench, and are marked so. Every row at tt, ss and ff, with 1x and 2x wire
load and its margin, is in `docs/margins.md` (generated from the same run).

| row | figure | limit | tt | ss | ff | run and kind |
|---|---|---|---|---|---|---|
| range_low | lowest frequency, band 0 fine 0 | max 3.0 GHz | 1.401 GHz | 0.643 GHz | 2.888 GHz | range bench in the clean-clone CI run of 2026-12-25; schematic; no mismatch; with the specification's 15 mV per device the range is not covered at ss's top and ff's bottom (design review R20) |
| range_high | highest frequency, band 63 fine 127 | min 4.5 GHz | 8.457 GHz | 4.553 GHz | 13.795 GHz | range bench in the clean-clone CI run of 2026-12-25; schematic; no mismatch; with the specification's 15 mV per device the range is not covered at ss's top and ff's bottom (design review R20) |
| band_overlap | least overlap of adjacent bands, share of a fine range | min 10 % | 21.71 % | 20.24 % | 22.33 % | range bench (same run); schematic |
| random_jitter | integrated random jitter, 10 kHz to 100 MHz, rms (tt only) | max 4.0 ps | 0.91 ps | not bound (1.21) | not bound (0.82) | model bench (2026-12-24, after R24's gain scaling): the model's noisy run from a cold start (white FM of the ring from its ISFs, reference, detector and obuf lines from `.noise` at the corner, limit cycle and quantisation) RSS the ring's flicker FM, the regulator's noise and obuf's out branch; estimate through the model |
| supply_jitter | supply-induced jitter, pp, 10 mV peak 100 MHz on vdd | max 6.0 ps | 0.792 ps | 0.932 ps | 1.040 ps | supply bench (same run); schematic |
| supply_prediction | \|predicted - simulated\| / simulated | max 25 % | 2.8 % | 2.7 % | 2.3 % | supply bench (same run); ISF prediction (estimate) against the schematic figure of the same run |
| reference_spur | reference spur, final gear, locked window only (R12): run lock's cycles 17 to 32 | max -32 dBc | -62.0 dBc | -68.3 dBc | -61.7 dBc | loop bench in the clean-clone CI run of 2026-12-25, SCALE 65 / 30 / 140; schematic, logic co-simulated |
| lock_time | lock after reset release, band search included | max 4.0 us | 3.702 us | 3.446 us | 3.702 us | model bench (`signoff sim`, 2026-12-24, R24's gain trials included); model, cold start around the real logic |
| lock_typical | closed loop on transistors reaches and holds lock (1), tt only | min 1 | 1: preset {73, 41} after 2 hold runs, SCALE 65; settle locked, flag agrees; ten 16 counts a cycle; window 5 of 16 up, 3.80 ps pp | not bound | not bound | loop bench (same run); schematic, logic co-simulated |
| lock_every_corner | closed loop on transistors locks (1) | min 1 | 1 | 1: preset {89, 205}, SCALE 30; window 6 of 16 up, 3.47 ps pp against 3 x 2.42 | 1: preset {21, 171} in band 22, SCALE 140; window 7 of 16 up, 4.29 ps pp against 3 x 2.37 | loop bench (same run); schematic, logic co-simulated |
| duty_low | output duty, least over the mismatch run (16 seeds, 15 mV) | min 46 % | 48.70 % | 47.96 % | 49.14 % | duty bench (CI run of 2026-12-25); schematic |
| duty_high | output duty, greatest over the mismatch run | max 54 % | 52.49 % | 53.12 % | 52.25 % | duty bench (same run); schematic |
| duty_samples | mismatch samples in the duty run | min 16 | 16 | 16 | 16 | same |
| duty_sigma | sigma of the threshold offsets the duty run draws | min 15 mV | 15 | 15 | 15 | same (as set in the bench) |
| power | power in lock at 4.0 GHz from vdd, all blocks as transistors (tt only) | max 20 mW | 3.15 mW | not bound (2.00) | not bound (5.33) | loop bench (same run), run lock's judged window; schematic, logic co-simulated |
| model_agreement | model's correction against the transistors' own on the 20 ps step: summed absolute difference of 4-cycle block means over the transistors' summed block corrections | max 20 % | 6.1 % | 22.8 % (missed) | 7.1 % | loop bench in the clean-clone CI run of 2026-12-25, sixth (`docs/runs/ci-2026-12-25-f.md`), with the regenerating detector; the model fitted at the corner, its law and detector read in run lock, its twins from run lock's state at the step; model against schematic (48.7 / 84.9 / 19.4 % with the model before its mend) |
| logic_bench, logic_checks, logic_reset | failed checks, checks, unknown bits after reset | max 0, min 20, max 0 | 5 (*missed*, late locks listed in `signoff/pending`), 384, 0 | - | - | logic bench and the Icarus reset test; model and RTL |
| flow_setup, flow_hold | worst setup and hold slack of the routed logic, slow and fast corners, 5 % derate | min 0 ns | 0.0355 / 0.0185 ns | - | - | flow bench (CI run of 2026-12-25); routed layout |
| flow_routing | detailed-routing violations | max 0 | 0 | - | - | same |

Notes on the rows:

- The random-jitter figure is an estimate read through the model (design review R16): every line is
  computed at the corner, none typed in. The plan's budget of 2.25 ps (ISF and `.noise`, with typed-in
  allocations for four lines) is superseded. The supply bench's figures are deterministic (a
  noiseless transient with a sine on vdd) and are not random jitter.
- The duty bench runs dco and obuf together over 16 fixed seeds of 15 mV threshold mismatch on every
  device, the ring's too; at ss the seeds' duty has a sigma of 1.5 points about 50.2 %, so a wider
  sample would reach past 46 to 54 (the 16 fixed seeds all pass; duty bench, ss).
- Power: the blocks' own power figures are in section 4; their sum is not the row's figure (the
  control buffers, the logic, the dummy buffers' loads and loc's gate load are outside them).
- The detector's decision near zero phase error: before the regeneration tails, its output hung
  between 0.19 and 0.30 V for a whole half period of ref in the loop's runs at ss. The loop bench
  now reads any level between 0.3 and 0.7 vdd where the logic samples it as undecided, in every run.
  With the regeneration tails no compare was undecided in the loop bench's runs at tt, ss and ff
  (2026-12-25; settle run and run lock alike).

Stretch rows (printed, gate nothing), same run:

| row | limit | tt | ss | ff | run and kind |
|---|---|---|---|---|---|
| random_jitter_stretch | max 3.0 ps | 0.91 ps (estimate) | not bound | not bound | model bench; estimate through the model |
| supply_jitter_20mv (20 mV peak) | max 6.0 ps | 1.579 ps | 1.886 ps | 2.083 ps | supply bench in the clean-clone CI run of 2026-12-25; schematic |
| lock_whole_run | min 1 | no value (the split) | no value | no value | loop bench; the whole run is `make loop-whole` (records in `docs/runs/loop-whole.md`) |
| lock_time_3g0, lock_time_4g5 | max 4.0 us | 3.446, 3.958 us | 3.446, 3.85 us | 3.702, 3.702 us | model bench (CI run of 2026-12-25); model |
| range_low_2x_wire (cwire 0.30 fF) | max 3.0 GHz | 1.401 GHz | 0.643 GHz | 2.888 GHz | range bench at doubled wire (CI run of 2026-12-25); schematic |
| range_high_2x_wire | min 4.5 GHz | 8.397 GHz | 4.516 GHz | 13.720 GHz | same |
| band_overlap_2x_wire | min 10 % | 17.79 % | 17.04 % | 19.64 % | same |
| supply_jitter_2x_wire | max 6.0 ps | 0.810 ps | 0.969 ps | 1.054 ps | supply bench at doubled wire (same run; its twin and 10 mV copies only); schematic |
| duty_low_2x_wire, duty_high_2x_wire | min 46 %, max 54 % | 48.67 / 52.48 % | 47.97 / 53.09 % | 49.12 / 52.25 % | duty bench at doubled wire (same run); schematic |
| lock_time_2x_wire | max 4.0 us | 3.702 us | 3.446 us | 3.446 us | model bench at doubled wire (same run); model |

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

A StrongARM latch clocked by ref, with two inverters in front of each input, regeneration tails on ck
delayed by two inverters, and an inverter pair between each latch output and the NAND SR latch that
drives `up`. Detector bench (cells bbpd and retime), runs `build/bbpd_tt`, `bbpd_ss`, `bbpd_ff`
(2026-12-25); schematic.

| figure | tt | ss | ff |
|---|---|---|---|
| fb 5 ps late: q (project row min 1) | 1 | 1 | 1 |
| fb 5 ps early: q (project row max 0) | 0 | 0 | 0 |
| decision time, worst (ps; project row max 150) | 37.7 | 47.8 | 31.2 |
| regeneration time constant tau (ps; project row max 40) | 1.37 | 2.34 | 1.09 |
| slowest resolve case, 10 to 0.01 ps from the balance (ps) | 42.5 | 58.2 | 37.9 |
| offset, 8 seeds of 15 mV, worst (ps; project row max 1.0) | 0.25 | 0.25 | 0.25 |
| offset, 8 seeds, rms (ps) | 0.18 | 0.19 | 0.16 |
| zero-phase point, retime-driven (ps) | -2.37 | -2.96 | -2.33 |
| zero-phase point, source-driven (ps) | -1.54 | -1.95 | -1.44 |
| power at 250 MHz, q toggling every cycle (mW) | 0.00086 | 0.00075 | 0.00120 |
| fb edge 10-90% at the pins (ps) | 10.3 | 11.5 | 10.1 |

The resolve case places fb from 10 ps down to 0.01 ps either side of the detector's balance, each
case after the opposite decision, and fits the settle time against ln(1 / |fb - balance|). A case
that keeps the last level gives no time and is left out. At tt the 0.1 and 0.01 ps cases all fell
on the early side of the resolve run's own balance, so the nearest fitted case there lies 0.115 ps
from it (ss 0.030, ff 0.010).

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

Supply bench in the clean-clone CI run of 2026-12-25, seventh (`docs/runs/ci-2026-12-25-g.md`); 10 mV
peak at 100 MHz unless marked. Its jitter and prediction-error figures equal those of the day's
first CI run, which section 3 cites.

| figure | tt | ss | ff | kind |
|---|---|---|---|---|
| code (band / fine), frequency | 49/72, 4.026 GHz | 62/76, 4.005 GHz | 21/68, 3.977 GHz | schematic |
| supply-induced jitter, pp, read against the no-ripple twin edge by edge | 0.792 ps | 0.932 ps | 1.040 ps | schematic |
| same, 20 mV peak | 1.579 ps | 1.886 ps | 2.083 ps | schematic |
| no-ripple twin's own TIE, pp (the DCO's slow settling over the window) | 0.141 ps | 0.165 ps | 0.019 ps | schematic |
| prediction (phasor sum) | 0.815 ps | 0.908 ps | 1.015 ps | estimate |
| prediction's error, \|predicted - simulated\| / simulated | 2.8 % | 2.7 % | 2.3 % | estimate against schematic |
| ring term / obuf term / control term | 0.627 / 0.893 / 0.011 ps | 0.419 / 1.140 / 0.063 ps | 0.916 / 0.743 / 0.001 ps | estimate |
| control term, ripple on the control buffers' rail alone | 0.013 ps | 0.069 ps | 0.001 ps | schematic |
| vreg ISF, DC term | 25.99 MHz/mV | 40.01 MHz/mV | 16.26 MHz/mV | schematic pulses |
| obuf delay sensitivity at 100 MHz | 44.7 fs/mV at 129 deg | 57.0 fs/mV at 146 deg | 37.1 fs/mV at 124 deg | schematic |
| vreg | 0.4486 V | 0.4102 V | 0.4938 V | schematic |

At tt and ss the ring and obuf terms partly cancel, so the total is below the larger term; at ff it
lies between the larger term and the two terms' sum.

### 4.8 Logic (rtl/, SystemVerilog; logic bench and reset test, model)

The sequencer RESET -> REG_ON -> SEARCH -> FREQ -> TRACK_HI -> TRACK_LO, and ERROR, one module a
file: `pll_ctrl.sv` (sequencer, reset values), `pll_regs.sv` (registers 0x0 to 0x9 and 0x10, read-back 0xA to
0xF), `pll_fcount.sv` (Gray counters on ckdiv and fb, synchronised into ref), `pll_acq.sv` (binary
band search by frequency count with end tests, two gain trials in one band; FREQ by steps on the
measured gain, band steps by the measured band step), `pll_pi.sv`
(proportional-integral filter, first-order delta-sigma, the gear change from the mean driven code of
the high gear's last 32 cycles), `pll_gain.sv` (both gears' gains scaled by SCALE, which the search's
measure of the DCO gain sets, x 0.25 to x 4), `pll_lockdet.sv` (lock from the up count, the integral's movement
and an fb slip count).

The final gear's Kp is Kp_lo x 1.58691 MHz at every corner, band and N (0.595 MHz at the reset
value), to the gain measure's resolution: -13 to +18 % at tt and under 8 % at ss (the header of
`pll_acq.sv` gives it by corner). Below an LSB of 0.398 MHz SCALE stays at 255, and the least
final-gear Kp the logic gives is 0.36 MHz (ff's least LSB of 0.37 MHz with the measure's worst
quantisation).

| figure | value | run; kind |
|---|---|---|
| logic bench: checks executed | 384 | `python3 benches/logic.py` (signoff bench `logic`), 2026-12-24, with R24's gain trials; model (tests/cases/model_params_tt.txt and the cases' own laws in tests/cases/logic_*.txt) |
| logic bench: failed checks | 5, each a lock later than 4 us: case 4 held_offset, case 5 to N = 18 (4.07 us), case 9 at an LSB of 3.4 MHz and N = 18 (4.02 and 5.30 us), case 10 band step 15 % long at N = 18 (4.28 us) | same |
| reset test: unknown output bits after reset | 0 | `make reset-test` (Icarus, four-state); RTL |
| slowest cold start in the bench (reset release to lock, N = 18, tt set) | 3.960 us | logic bench case 1; model |
| cold starts at N = 12, 14, 16, 18 (tt set) | 3.448, 3.448, 3.704, 3.960 us | logic bench case 1; model |
| ERROR after reset release, target 6 LSB above the top code / below the bottom code | 1.444 / 3.088 us | logic bench case 3; model |
| lock with the target 6 LSB inside the top / bottom code | 3.852 / 3.596 us | logic bench case 3; model |
| search trials whose fast count ran above 2.4 GHz at ff (never used for a decision) | 38 cycles a cold start | logic bench case 8; model |
| final-gear gain scale r (x 1 = 64): tt set at N = 12, 14, 16, 18 | 92, 80, 64, 50 | debug read of the bench's runs; model |

The fast frequency counter counts right up to 2.4 GHz of ckdiv (its design note); the search decides
on it only within 2 counts in 32 cycles of the target (6 %), so no decision rests on a count above
that: case 8 ran the ff law, whose top band reaches 13.9 GHz (ckdiv 6.9 GHz), and the search ended in
the law's bracket.

### 4.10 The logic's layout (flow/, the kit's stock OpenROAD flow)

`flow/run.sh` takes `rtl/` (top `pll_ctrl`) through Yosys (read_slang) and OpenROAD-flow-scripts on
ASAP7 with the LVT cells: synthesis at the slow corner, placement, clock tree and routing repaired at
the slow and fast corners together, a 5 % derate early and late. The constraints
(`flow/pll_ctrl.sdc`, ps) name the logic's three clocks, unrelated to each other: ref_clk at 4000 ps
(250 MHz), ckdiv (the fast frequency counter's clock) at 416 ps (2.4 GHz, the rate the logic states
for its fast counter) and fb at 780 ps (1.1 x the ff top band's 13.9 GHz over N = 12); each counter's
Gray crossing into ref is bounded by its own clock's period. `benches/flow.py` (signoff bench `flow`)
reads the flow's own reports.

| figure | slow corner | fast corner | run; kind |
|---|---|---|---|
| worst setup slack | 35.5 ps | 211.8 ps | `signoff sim signoff/pll.toml flow`, 2026-12-24 (18 minutes, with the gain trials and SCALE); routed layout |
| worst hold slack | 47.5 ps | 18.5 ps | same |
| detailed-routing violations | 0 | | same |
| standard-cell area (fill excluded) | 1374 um2, 48 % of the core (996 um2 before the gain trials and SCALE) | | same |

The stock adder mapping made the fast counter's incrementer a half-adder chain that missed ckdiv by
131 ps at the slow corner; the flow maps for area without it (`flow/config.mk`, docs/failures.md).
The flow's LVS (`make lvs`) is not run: it fails as installed.

![routed logic](flow-layout.png)

`docs/flow-layout.png` is drawn by `flow/plot_layout.py` (run with `$PYTHON_EXE`, which has KLayout)
from the flow's routed block.

### 4.9 Real-number model (model/, fitted at each corner by the model bench)

The model bench (`benches/model.py`, signoff bench `model`) measures the blocks at the corner with
short transistor runs, fits the model and runs it around the real logic from reset. Figures of the
clean-clone CI run of 2026-12-23, second (`docs/runs/ci-2026-12-23-b.md`; 27 / 23 / 25 minutes a corner beside the rest of CI):

| figure | tt | ss | ff | kind |
|---|---|---|---|---|
| DCO law worst error over 34 codes | 0.58 % | 0.36 % | 1.04 % | schematic runs, fit |
| fine LSB at the 4 GHz band (band) | 1.557 MHz (49) | 3.296 MHz (62) | 0.705 MHz (21) | schematic |
| fine DAC's least 16-code step over its mean (row dco_fine_monotonic, at least 0.5) | 0.958 | 0.907 | 0.978 | schematic |
| pushing at 4 GHz | 25.1 MHz/mV | 38.3 MHz/mV | 16.0 MHz/mV | ISF twin, static steps; schematic |
| regulator fit: DC gain, gate pole, follower pole, high-frequency feedthrough | 0.743, 433 Hz, 19.4 MHz, 0.018 | 0.771, 298 Hz, 10.9 MHz, 0.014 | 0.722, 688 Hz, 33.5 MHz, 0.024 | sfreg .ac with the ring's mean current; schematic, fit |
| lock_us (N = 16) / lock_us_3g0 (N = 12) / lock_us_4g5 (N = 18) | 3.702 / 3.446 / 3.958 us | 3.446 / 3.446 / 3.85 us | 3.702 / 3.702 / 3.702 us | model bench (2026-12-24), cold start with band search and gain trials |
| random jitter 10 kHz to 100 MHz (rj_ps) | 0.909 ps | 1.210 ps | 0.819 ps | model bench (2026-12-24): the model's noisy run RSS the lines it does not carry; estimate |
| final gear's bandwidth (bw_mhz), both gears scaled by the measured SCALE (Kp_lo about 0.6 MHz at each corner) | 19.5 MHz | 14.5 MHz | 22.3 MHz | model bench (2026-12-24): the model's noisy run, linearised bang-bang gain; estimate |

Supply behaviour across frequency (R15; model, noiseless, 10 mV, pp jitter of fb where lock held):

| disturbance on vdd | tt | ss | ff |
|---|---|---|---|
| settled +10 mV / -10 mV step | lock lost / lost | lost / lost | lost / lost |
| 10 mV ramp over 10 us | held, 5.09 ps | held, 7.55 ps | held, 4.58 ps |
| sine 10 kHz | held, 5.62 ps | held, 7.95 ps | held, 4.90 ps |
| sine 100 kHz | held, 5.62 ps | lost | held, 5.43 ps |
| sine 1 MHz | lost | lost | lost |
| sine 10 MHz | held, 51.4 ps | held, 59.4 ps | held, 39.8 ps |
| sine 100 MHz | held, 4.15 ps | held, 5.52 ps | held, 4.83 ps |
| sine 100 MHz, transistors (supply bench, DCO and obuf open loop) | 0.782 ps | 0.939 ps | 1.039 ps |

![jitter against supply ripple, model and schematic](supply-jitter-vs-ripple.png)

`docs/supply-jitter-vs-ripple.png` is drawn by `benches/plot_supply.py` from the same run's bench
logs. The settled steps and the 1 MHz sine lose lock because the fine range has too little room and
the follower's high-frequency feedthrough times the pushing moves the ring faster than the final
gear's integral slews (`dc_supply_step`, `supply_tracking` in `signoff/pending`). A temperature
change after lock also runs the fine code to a rail, and the loop then loses lock and searches again
(design review R18). The 10 MHz sine
sits near the final gear's bandwidth, where the loop follows the ring's pushed frequency with a
lag: 40 to 59 ps pp of fb.

### 4.11 Register map and start-up (for the ADC's designer)

The logic (`rtl/pll_ctrl.sv`) is clocked by `ref` (refrx's output, 250 MHz) and reset by `rstb`
(asynchronous, active low). Writes (`wr`, `addr[4:0]`, `wdata[7:0]`) are sampled on ref's rising
edge; `rdata` is the register at `addr`, combinational. The reset values are the shipped ones: with
no write, the loop starts itself after reset release and makes 4.0 GHz from 250 MHz. The table is
the register block's own header (`rtl/pll_regs.sv`), which the logic bench exercises.

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x0 | CTRL | [1:0] | - | an action (reads 0): bit 0 jumps to tracking from the preset codes (regulator on, divider released); bit 1: the jump enters the high gear |
| 0x1 | NSEL | [1:0] | 2 | N/2 = 6 + NSEL (N = 12, 14, 16, 18: 3.0, 3.5, 4.0, 4.5 GHz); a write after REG_ON restarts at SEARCH and leaves ERROR |
| 0x2 | BAND | [5:0] | 32 | preset band (used by the jump) |
| 0x3 | FINE | [6:0] | 64 | preset fine code; a write loads the integral with {FINE, FRAC} |
| 0x4 | KP_HI | [7:0] | 0x40 (8.0 LSB) | high-gear Kp, fine LSBs at SCALE = 64, Q5.3 |
| 0x5 | KI_HI | [7:0] | 0x40 (0.25 LSB) | high-gear Ki at SCALE = 64, Q0.8 |
| 0x6 | KP_LO | [7:0] | 0x03 (0.375 LSB) | final-gear Kp at SCALE = 64, Q5.3 |
| 0x7 | KI_LO | [7:0] | 0x03 (3/256 LSB) | final-gear Ki at SCALE = 64, Q0.8 |
| 0x8 | HI_LEN | [7:0] | 128 | high-gear length in ref cycles; 0 skips the high gear, and the loop then fails to lock (ERROR at ss in the model) |
| 0x9 | FRAC | [7:0] | 0 | the integral's fraction loaded with FINE, Q0.8 |
| 0xA | STATUS | ro | - | [2:0] state (0 RESET, 1 REG_ON, 2 SEARCH, 3 FREQ, 4 TRACK_HI, 5 TRACK_LO, 7 ERROR), [3] lock, [4] error |
| 0xB | BAND_NOW | ro | - | [5:0] the band driven now |
| 0xC | FINE_NOW | ro | - | [6:0] the fine code driven now |
| 0xD | FAILS | ro | - | [1:0] consecutive failed attempts (the third is ERROR) |
| 0xE | CAUSE | ro | - | [2:0] why ERROR: 1 below range, 2 above range, 3 fine code at the outward rail of an end band, 4 three failed attempts |
| 0xF | FREQ_CODE | ro | - | [6:0] the fine code FREQ ended on; [7] 1 once FREQ has ended |
| 0x10 | SCALE | [7:0] | 64 (x 1) | r, Q2.6: the four gains above are used times r / 64, in 1/256 LSB. A write is clamped to 16 .. 255. FREQ's end loads the measured r, 64 at an LSB of 1.58691 MHz (26 fref / 4096); a jump keeps r, so a run that jumps writes round(64 x 1.58691 MHz / LSB) first |

Start-up after reset release, in reference cycles of 4 ns (the RTL's constants; the figures of
whole cold starts are the model's, section 4.9 and the lock rows):

| phase | length | what happens |
|---|---|---|
| RESET | 1 cycle | codes at their presets, regulator off, divider in reset |
| REG_ON | 100 cycles (0.4 us), the first 25 with the regulator's fast switch on | sfreg charges its gate filter; the ring starts on vreg |
| SEARCH | 6 trials of 4 + 32 cycles and 2 gain trials of 4 + 64 (1.44 us) | binary band search at fine 64 by frequency count; end tests at bands 0 and 63; the DCO gain and the band step measured in the band nearer the target |
| FREQ | 1 to 8 windows of up to 128 cycles | steps on the measured gain to the fine code nearest mid-scale; a band step (the measured one) and a recheck where the code lies more than half a band step from mid-scale; never steps back |
| TRACK_HI | HI_LEN = 128 cycles (0.51 us) after the divider's restart | high gear: pulls in the phase |
| TRACK_LO | from then on | final gear; lock after two good 64-cycle windows (up count 32 +/- 12, the integral within 4 LSB, no slip), at the earliest 0.51 us in |

The shortest cold start is therefore about 2.3 us plus the FREQ windows; the model's cold starts at
N = 16 read 2.89 to 3.15 us over tt, ss and ff (clean-clone CI run of 2026-12-23; model). Lock is
lost on a slip, on an up count outside 32 +/- 24 in a window, or on the integral at a rail; the loop
then restarts at SEARCH. A write to NSEL restarts at SEARCH. ERROR (STATUS[4], CAUSE) is left only by
a write to NSEL or by reset.

The regulator's gate filter settles from the start copy's level for about a millisecond after REG_ON
(375 us time constant). vreg's move in that time can exceed the fine code's room, so the lock flag
can drop and the loop search again (design review R19, not fixed).

![cold start from reset release at N = 16, tt, model](lock-from-reset-tt.png)

`docs/lock-from-reset-tt.png`: the model's cold start at tt from `make start` (benches/start.py,
2026-12-23): the model bench's short transistor runs at tt without their noise runs (law worst
0.58 %, band 49 nearest 4 GHz, fine LSB 1.557 MHz there), the model fitted to them and run from
reset release at N = 16 with no noise: REG_ON, the six search trials (band 32 -> 48 -> 56 -> 52 ->
50 -> 49), FREQ at band 49, the high gear, and the lock flag at 3.15 us, final code {49, 64}. Model,
noiseless: the sequence and its timing; the lock_time row's figures carry the ring's noise and its
pushing.

## 5. Area

Area is not bound by the specification. The logic is drawn: 996 um2 of standard cells (49 % of
its core), routed by the kit's stock OpenROAD flow (section 4.10; routed layout). ASAP7's analog
blocks are not drawn: their areas below are estimates from their devices and capacitors, the table
generated by `docs/area_estimate.py` from the block netlists (`python3 docs/area_estimate.py`). A
device takes its fins at the 27 nm fin pitch times two gate pitches (l + 34 nm: 54 nm at l = 20 nm);
a block takes twice its devices' area (wells, taps, local wiring) plus its capacitors drawn as
nmos_lvt MOS capacitance at about 55 fF/um2 (0.20 fF a fin at l = 100 nm, gate at 0.45 V: AC run at
tt, schematic). The wire load (cwire) is left out; resistors are listed with no area (ASAP7 has no
resistor: the gate filter's 7.5 Mohm and refrx's 1 Mohm bias resistor would be long devices or
pseudo-resistors, not estimated). All figures estimate.

| block | devices | fins | devices (um2) | capacitors (pF) | capacitors as MOS (um2) | block, estimate (um2) | resistors (no area: ASAP7 has none) |
|---|---|---|---|---|---|---|---|
| refrx | 6 | 156 | 0.45 | 101.000 | 1836.4 | 1837.3 | 50 ohm, 1 Mohm |
| bbpd | 41 | 68 | 0.20 | 0.000 | 0.0 | 0.4 | - |
| dco | 71 | 10587 | 35.23 | 4.207 | 76.5 | 146.9 | - |
| sfreg | 26 | 38438 | 131.20 | 1075.300 | 19550.9 | 19813.3 | 831 ohm, 1.23 kohm, 800 ohm, 7.5 Mohm, 104 ohm, 154 ohm, 100 ohm |
| div2 | 28 | 50 | 0.15 | 0.000 | 0.0 | 0.3 | - |
| divn | 176 | 211 | 0.62 | 0.000 | 0.0 | 1.2 | - |
| retime | 40 | 58 | 0.17 | 0.000 | 0.0 | 0.3 | - |
| obuf | 12 | 550 | 1.60 | 0.010 | 0.2 | 3.4 | 250 kohm |
| all eight | | | | | | 21803 (0.0218 mm2) | |

The area is capacitors: sfreg's 1 nF decap (about 0.018 mm2) and 50, 20 and 5 pF filter capacitors,
and refrx's 100 pF termination capacitor; the devices of all eight blocks take about 170 um2 of fins
and gates.

## 6. Not yet shown

- A whole clean-clone CI with the loop bench's fix: at ss its figures were read again by hand from
  the CI run's saved waveforms (`docs/runs/ci-2026-12-23-b.md`).
- The fine DAC's fault (`fault_circuit_a`) and the layout fault (`fault_layout`) are built and were
  caught on patched copies by hand; neither runs in CI (its time limit).
- R15's fine range for a settled 10 mV step and the 1 MHz supply sine; the final gear's bandwidth
  (second reading, case 4: 19.5 / 11.3 / 23.6 MHz in the model against 10; three attempts
  recorded); the fine DAC's LSB budget (one attempt recorded).

Open design failures (the DCO's LSB and band ratio, sfreg's vreg spread, obuf's supply share at ss,
refrx's added jitter at ff, the lock detector's blindness to slips, a settled 10 mV supply step) are
in the design failures document. A temperature change after lock also runs the fine code to a rail,
and the loop then loses lock and searches again (design review R18).
