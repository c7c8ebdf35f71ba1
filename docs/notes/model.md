# The real-number model (model/*.sv, model/rnm.py)

The specification's shipped model (section 5): real-number SystemVerilog models of the regulator,
DCO, dividers and detector, wrapped around the real logic (rtl/), run in Icarus (`make model` builds
`build/model/pll_rnm.vvp` with `iverilog -g2012` from model/*.sv and rtl/*.sv). Every figure it
gives is a **model** figure. Its parameters are fitted at each corner by the model bench; the set in
`tests/cases/model_params_tt.txt` is typed in from the tt block runs (each value names its source)
and is the tests' and the logic bench's input.

## Files

| file | what |
|---|---|
| `model/dco_rnm.sv` | the DCO law, event-driven edges, white-FM jitter |
| `model/reg_rnm.sv` | vdd with its disturbances, the regulator's start and its transfer H(s) |
| `model/div_rnm.sv` | div2, divn (N/2 = 6 + nsel, the transistor divider's reset state), retime |
| `model/bbpd_rnm.sv` | the detector's decision, offset, noise and decision time |
| `model/pll_rnm_core.sv` | the logic and the four models, the reference source, knobs, log, assertions, summary, the parameter loader |
| `model/pll_rnm.sv` | the plusarg top: `+params=FILE +case=FILE [+log=FILE]` |
| `model/rnm.py` | `build()`, `run(params, case, folder) -> (summary, arrays)`, file readers |
| `tests/test_rnm.py`, `tests/cases/rnm_units_tb.sv` | tests; the unit bench runs each block alone |

Each model's header states its equations; in short:

- DCO: x = (63 - band) + dco_rf (127 - fine) + shift_x; 1/f_c = p0 + p1 x + p2 x^2;
  f = f_c (1 + kv (vreg - vreg0)) + offset_hz; each half period 1/(2f) read at its start; one normal
  draw a period of dco_wfm_jit_s split over its halves. Stopped while en is low, dead, a code unknown,
  or the pushing factor below 0.25 (the linear law is not the start-up's).
- Regulator: vreg = reg_vreg0_v (1 - exp(-(t - t_en)/tau)) + y, tau = reg_tstart_s / ln 100;
  Y = [reg_gdc/(1 + s/wg) + reg_ghf]/(1 + s/wf) (vdd - vdd_v), two exact-exponential first-order
  updates for an input linear over each tick (at most 1 ns, 1/64 of a sine's period, a tick on each
  step or ramp corner). Settled dvreg/dvdd = reg_gdc + reg_ghf. `fast` is not modelled beyond
  reg_tstart_s (measured with fast for 100 ns, as the logic holds it), nor vreg's shift with the
  ring's current.
- Dividers: q toggles on each loc rise; divn counts q's rises, out high for floor(N/4) of N/2;
  div_rstb low holds the state just after out rises; fb = out retimed by loc, div_delay_s later.
  Above div_fmax_hz div2 drops every second edge; above cnt_fmax_hz the logic's copy of ckdiv
  passes one rising edge in four (a count there reads a quarter of the rate: "too slow", the
  direction that would mislead a search).
- Detector: for each ref rise t_ref, up = 1 when fb is low at t_ref + pd_offset_s -/+ pd_hyst_s / 2
  + pd_sigma_s n (- after a decision of 1, + after a 0);
  up changes at t_ref + pd_tdec_s; the source announces each rise half a period early.

## Case files and knobs

`name = value` lines; required `n`, `tstop_s`, `seed`, `noise`; optional `rstb_release_s` (20 ns),
`asserts_expected`, `write = WHEN ADDR DATA` (WHEN `@K`, the K-th ref rise after the release, or a
time), and the knobs with their times (`dco_shift_x`/`_t_s`, `dco_offset_hz`/`_t_s`, `dco_dead`,
`ref_phase_step_s`/`_t_s`, `ref_freq_ppm`/`ref_freq_t_s`, `vdd_step_*`, `vdd_ramp_*`, `vdd_sine_*`).
n other than 16 is written to NSEL at the first edge. A bench that instantiates pll_rnm_core sets
the same knobs by hierarchical reference and calls `load_params(FILE)` at time 0 (the core stops
with $fatal at 1 ps otherwise) and `set_seed(S)`.

## Assertions and summary

Listed in pll_rnm_core's header: legal state changes, reg_en on from SEARCH on and SEARCH no sooner
than reg_tstart_s after reg_en, no unknown output, band moving only in SEARCH/FREQ or by a write,
the divider released by the end of TRACK_HI's first cycle, lock only in TRACK_LO, error only in
ERROR, and at each rise of lock the last 64 phase errors within 20 ps with both decisions among
them. Each failure is an `$error`, counted; the top ends in `$fatal` when any failed unless the case
sets `asserts_expected = 1`; rnm.py raises likewise.

## Figures (model)

- Speed: a 100 us run with noise on (400 k DCO cycles, 25 k reference cycles) took 15.7 s of wall
  time on the shared machine, the logic's first cut inside (run in `/tmp`, not kept); 25 us took
  4.4 s after the regulator's change below, so about 17 s for 100 us; memory flat (8.5 MB).
- With the logic's first cut (no band search; BAND 49 and FINE 46 written at edges 2 and 3, n = 16,
  noise on, seed 1) the loop locked 2.96 us after the release at band 49, fine 28 to 29, the phase
  error within a few ps: a check of the model's loop, not the lock-time row (that needs the
  sequencer, and the row is the model bench's).
- Cold start at tt from reset with the band search: **pending**, waiting for the logic's sequencer;
  `tests/test_rnm.py::test_closed_loop_tt_locks_from_reset` is marked as the waiting test.

The typed-in law at tt (fitted through 8.54 GHz at the top code and 4.028 GHz at band 49 fine 46
with the band step there) gives LSB 1.61 MHz (bench 1.586), band step 153.7 MHz (156.9) and fine
range 204 MHz (201.4) at band 49, but 1.16 GHz at band 0 fine 0 against the bench's 1.42 GHz: it is
for 3.0 to 4.5 GHz. dco_wfm_jit_s (0.31 ps) is the free-running noise at 1 MHz taken as white FM at
every offset, which overstates the noise above a few MHz; flicker FM (the optional `dco_ffm_...`
name) is not modelled, and an unknown name is refused.

## Failures met (symptom, cause, fix)

- **Every parameter name read as unknown or twice.** Symptom: "parameter 'vdd_v' given twice" and
  `%cmp/u operand width mismatch`. Cause: Icarus 13 compares a string against case labels by width.
  Fix: names compared with `==` in a loop.
- **`reg_vreg0_v` read as `eg_vreg0_v`.** Cause: `"\r"` is no escape in Verilog and matched the
  letter r while trimming. Fix: carriage return as 8'd13; strings indexed with `s[i]` (Icarus has no
  `getc`).
- **seq_known failed on known values.** Cause: `$isunknown` of a concatenation misread in Icarus.
  Fix: `(^{...}) === 1'bx`.
- **Memory grew 2.7 kB a regulator tick** (278 MB for 100 us). Cause: a fork/join_any with `disable
  fork` a tick. Fix: the tick loop waits with a plain delay; en's edges are handled by their own
  process.
- **The regulator's bench hung at a vdd step.** Cause: a tick placed on the step time closer than
  1 fs rounded to a zero delay, forever. Fix: a breakpoint within 2 fs counts as reached.
- **The first detector cycle of the unit bench was lost.** Cause: ref started low, so no falling
  edge announced the first rise. Fix (bench): ref starts high.
- **slips_lo counted 160 in lock.** Cause: counting fb rises between ref rises, which gives 0 or 2
  when the fb edge dithers across the ref edge. Fix: a slip is a jump of the nearest fb edge by over
  half a reference period.
