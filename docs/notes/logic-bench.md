# The logic's self-checking bench (tb/, benches/logic.py)

`tb/pll_ctrl_tb.sv` instantiates the model's core (`model/pll_rnm_core.sv`: the real logic,
`rtl/pll_ctrl.sv`, closed around the real-number regulator, DCO, dividers and detector), loads a
parameter set with the core's `load_params`, drives the reset and the register port, and sets the
core's knobs by hierarchical reference. It judges the logic against the model's own law
(`model/dco_rnm.sv`'s header), read from the loaded parameters. `benches/logic.py` (the command
bench `logic`, no corner: `make logic-bench`, run folder `build/runs/logic_bench`) builds it with
Icarus, runs one case a vvp run (two at a time), runs `make reset-test`, and prints one line a case,
every check, the listed misses, `checks`, `failures`, `reset_x` and `cold_lock_us_max` (the slowest
cold start of case 1; model). Any build or run failure, a `$fatal`, an unreadable line or an END
line that disagrees with the checks makes the bench exit 1: it prints no figure that could pass.

Parameters: `tests/cases/model_params_tt.txt`. Cases 3 (bottom part) and 8 take that set with the
DCO law replaced by `tests/cases/logic_ff_law.txt` (the range bench's ends at ff, a straight line
in x), merged by the bench into its run folder. Noise is on (the set's jitter figures) with a fixed
seed each run.

## Cases

| case | what it does | main checks |
|---|---|---|
| 1 cold_start | N = 12, 14, 16, 18 written in REG_ON | lock within 4 us of release; 64 fb cycles of N DCO cycles; band and mean fine right; sequence exactly 0-1-2-3-4-5; search result; FREQ one way; lock held 2 us |
| 2 start_errors | N = 12, law moved so the reset band 32 is in band, one band off (31), three off (35) (R2) | as case 1, and the moved law's best band is the one meant |
| 3 range_ends | target 6 LSB inside / outside band 63 (tt law, N = 16) and band 0 (ff law, N = 12) (R4) | inside: lock and codes; outside: ERROR within 4 us, error = 1, state and codes held 2 us, lock never set |
| 4 held_offset | locked, then 300 MHz on the DCO whenever the logic tracks (never in SEARCH or FREQ) (R3) | flag falls within 192 cycles; slips seen; the flag never set again in 20 us; no lock while slipping |
| 5 n_change | 16 -> 18 while locked, then 12, 14, 16, 18; four writes before lock (in FREQ, TRACK_HI, TRACK_LO, SEARCH) | flag falls, SEARCH within 8 cycles, relock within 4 us of the write at the right count and codes; error never set |
| 6 cal_fail | ring dead; a law whose top lies between 3.0 and 4.5 GHz at N = 18, then N = 12 | ERROR within 4 us and held; a write of NSEL leaves ERROR (and the dead ring returns to it); N = 12 then locks |
| 7 slip_recovery | locked, then a 0.4-period reference phase step; and a 1 % reference frequency jump | flag falls, SEARCH, relock within 4 us of the fall at the right codes (the new target for the jump) |
| 8 counter_trust | ff law (top band 13.9 GHz), cnt_fmax_hz of the parameter set (2.4 GHz), N = 16 and 12 | SEARCH cycles with ckdiv above cnt_fmax_hz happen (counted), the search ends beside the law's band, lock on the right codes |

Every run also checks that no model assertion failed (`assert_failures` of the core: legal state
changes, reg_en, band changes, divider release, lock only in TRACK_LO, error only in ERROR, and the
lock window's phase errors) and that the flag was never set while the loop slipped.

## What "right" means (and why each tolerance)

- **Right band**: one that reaches the target (0 <= fine_c <= 127) with |fine_c - 64| within 3 LSB
  of the best band's. FREQ measures to +/- 1 count over 128 cycles (4 MHz, about 2.5 LSB at tt), so
  two bands about equally near mid-scale are both right.
- **Right fine**: the mean fine code over 256 locked cycles within 1 LSB of fine_c. In lock the mean
  frequency is the target, so the dithered code's mean sits on fine_c; a one-code error in the
  integral, or a factor of 2 in the law, is caught.
- **Search result**: the band at FREQ's entry is b_lo or b_lo + 1, b_lo the highest band whose fine
  64 runs at or below the target; bands beyond the law's domain (a period that is not positive or
  does not grow with x) count as faster than any target. A search that trusted a count taken above
  cnt_fmax_hz (which the model's counter reads at a quarter of the rate) ends far from it.
- **Slip**: a reference cycle, falling edge to falling edge (centred on ref's rising edge), with
  other than one fb rising edge while the divider runs in tracking. In lock the phase error is a few
  ps, so fb jitter around ref's edge does not move an edge across the window.
- **No lock while slipping (R3)**: the flag never rises within 128 cycles after a slip, and a set
  flag falls within 72 cycles of one (one 64-cycle lock window and the synchroniser).
- Lock time: 4 us from reset release (specification, lock_time), from the write for a change of N,
  and from the flag's fall for the disturbances; ERROR: 4 us, the same budget.

## Law domain

The tt law of the parameter set is a quadratic fitted for 3.0 to 4.5 GHz; moved up by more than
about 10 bands its period at band 63 fine 127 turns negative (the DCO model stops with a fatal
error). So case 2 runs at N = 12 (band 32 in band needs a shift of -8.4 bands, the top code then
18.7 GHz, within div_fmax_hz) and case 3's bottom end uses the ff law, whose bottom end (band 0,
fine 0) is 2.90 GHz. Every moved law is checked to be inside its domain at band 63 fine 127 (a
counted check).

## The logic fault

`tests/faults/logic_lockdet_no_slip.patch` (a deliberate test bug; its header says so) leaves the
slip count out of the lock detector's good-window test in `rtl/pll_lockdet.sv`, as before design
review R3. Applied to a copy, the bench must print `failures` above 0: case 4 (a loop slipping
with a beat of about 13 cycles, half its decisions up) and the `no_lock_while_slipping` checks are
the ones aimed at it. Run by hand on a copy of the tree (2026-12-22, the logic of this commit):
without the patch `failures = 0` of 245 checks; with it `failures = 3`, all in case 4 (lock set 6
times in 20 us with 148 slips, `no_lock_while_slipping` and the model's assertions). The
`[[fault]]` of `signoff/pll.toml` repeats this on every sign-off run (`fails = "spec:logic_bench"`).

## Failure notes

- **Icarus printed an empty string from a ternary on strings.** Symptom: CHECK lines with no
  PASS/FAIL word and no words. Cause: Icarus 13 evaluates `c ? "a" : "b"` (and with `$sformatf`
  branches) in a `$display` argument or a string input to an empty string. Fix: `if`/`else` around
  the two `$display`s, and a small function `pick` for string choices.
- **A sub-case's assertion count took one failure of the run before.** Symptom: one model assertion
  failed in a run that locked cleanly, right after a run that failed. Cause: the count was read
  before the reset, in the same time step as the core's check of the previous run. Fix: read it
  after the reset release.
- **The search bracket read band 63 for a law moved far up.** Cause: the tt quadratic outside its
  domain gives a negative period, taken as a frequency below the target. Fix: bands outside the
  domain count as faster than any target; the cases keep the law inside it (above).
