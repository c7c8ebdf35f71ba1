# The loop's logic: first cut (rtl/)

`rtl/pll_ctrl.sv` is the logic, clocked by ref (250 MHz) with an asynchronous active-low reset
rstb; `rtl/pll_ctrl_cosim.sv` wraps it with one input and one output vector for ngspice's d_cosim.
`make cosim` builds `build/cosim/pll_ctrl_cosim.so`; `tests/test_cosim.py` runs
`tests/cases/cosim_smoke.sp` through it (run folder `build/runs/logic/`) and compiles `rtl/*.sv`
with Icarus. Yosys reads it with `read_slang` and `synth -top pll_ctrl` maps it without error
(about 830 generic cells, 133 flops, one of them on ref's falling edge).

## What this cut holds

- Sequence RESET -> REG_ON -> TRACK_HI -> TRACK_LO. REG_ON lasts 100 ref cycles (0.4 us, the
  regulator's start budget) with reg_fast = 1 for the first 25 (100 ns); div_rstb is released when
  REG_ON ends; reg_en = 1 in every state but RESET.
- State codes: 0 RESET, 1 REG_ON, 4 TRACK_HI, 5 TRACK_LO; 2 SEARCH, 3 FREQ and 7 ERROR are reserved
  for the parts that come later, so the state read by the benches keeps its meaning.
- Proportional-integral filter: sign from the detector (up = bbpd q = 1: fb late, raise the code,
  design review R1); `integral += sign * Ki`, `word = integral + sign * Kp`, both clamped to
  0 .. 127 + 255/256 fine LSBs, 8 fractional bits. A first-order error-feedback delta-sigma
  modulator adds the carry of `acc + frac(word)` to the integer part at fref; the fine code is
  clamped to 0 .. 127.
- Timing: `up` is sampled on ref's falling edge, 2 ns after the detector's decision (<= 150 ps
  after ref's rising edge) and 2 ns before its next one, so the sample never races the latch; the
  code register changes on the next rising edge. Latency: one ref cycle from the detector's ref
  edge to the code change (budget: two). The path from the falling-edge flop through the filter's
  adders to the code register is a half-cycle (2 ns) path: the flow's constraints must say so.
- Lock detector, first cut (R3): 64-cycle windows in the final gear. A window is good when the
  count of up is within 32 +/- 12, the integral code's spread over the window (max - min) is
  <= 4 LSB and the integral code never sat at a rail (0 or 127); two good windows running set
  lock. Loss of lock: a window with the count outside 32 +/- 24, or the integral code at a rail.
  Loss of lock restarts the high gear (the place where SEARCH will go).
- A write to NSEL that changes N while tracking restarts the high gear and clears lock (later:
  restarts at SEARCH, R3).

## Register map (write port: wr, addr[3:0], wdata[7:0], sampled on ref's rising edge)

| addr | name | bits | default | reason |
|---|---|---|---|---|
| 0x0 | CTRL | [1:0] | (action) | bit 0 = 1: jump at once to tracking from the preset codes, regulator on and divider released, for the short transistor runs that start from preset codes and voltages; bit 1 picks the high gear for that jump (else the final gear). Not stored. |
| 0x1 | NSEL | [1:0] | 2 | N/2 = 6 + nsel: N = 16, 4.0 GHz from 250 MHz |
| 0x2 | BAND | [5:0] | 32 | middle of the 64-band bank |
| 0x3 | FINE | [6:0] | 64 | middle of the fine DAC; a write also reloads the integral (any state) |
| 0x4 | KP_HI | Q5.3 | 0x40 = 8.0 LSB | >= 2 x FREQ's 4 MHz residual at 1 MHz/LSB, <= half the band overlap (about 24 LSB with fine range 1.6 x an 80 MHz band step) |
| 0x5 | KI_HI | Q0.8 | 0x40 = 0.25 LSB | Kp_hi / 32 |
| 0x6 | KP_LO | Q5.3 | 0x03 = 0.375 LSB | final-gear bandwidth 8.9 MHz at the largest LSB, 1.5 MHz (below) |
| 0x7 | KI_LO | Q0.8 | 0x03 = 3/256 LSB | Kp_lo / 32 (architecture section 5: Ki <= Kp/32) |
| 0x8 | HI_LEN | [7:0] | 128 cycles (0.51 us) | pulls in half a fb period of phase (below); 0 skips the high gear, and the loop then fails to lock (ERROR at ss in the model) |
| 0x9-0xF | | | | reserved: lock-window thresholds, error and state read-back (later) |

Kp is Q5.3 (1/8 LSB steps up to 31.875 LSB), so the final gear's Kp can be a fraction of an LSB;
Ki is Q0.8 (1/256 LSB steps) so that Ki = Kp/32 is exact at Kp = 0.375.

**Final-gear bandwidth.** A capacitive fine DAC moves the frequency by a fixed fraction per LSB, so
one LSB held for one ref cycle moves the phase by dT = T_ref x df/f = 4 ns x 1.5 MHz / 4 GHz =
1.5 ps at the largest LSB (1.0 ps at 1 MHz), at any N. Linearised, the detector's gain is
sqrt(2/pi) / sigma_t, with sigma_t the rms timing error at its input; the loop gain a cycle is
G = sqrt(2/pi) Kp dT / sigma_t and the bandwidth f_bw = G fref / (2 pi). Taking sigma_t = 2 ps (the
budget's DCO share alone; the whole random budget of 2.8 ps would give a lower bandwidth, so this
is the high side): Kp = 0.375 gives G = 0.22 and f_bw = 8.9 MHz at 1.5 MHz/LSB, 6.0 MHz at
1 MHz/LSB, both <= 10 MHz. Kp = 0.5 would give 11.9 MHz at 1.5 MHz/LSB. The integral path's zero
sits at fref Ki / (2 pi Kp) = 1.2 MHz. The bang-bang limit cycle with one cycle of latency is about
2 Kp dT = 1.1 ps pp; the first-order modulator's phase error is bounded by one dT (1.5 ps pp). The
model must confirm the bandwidth from the DCO gain measured at each corner (architecture section 5);
the gains are registers.

**High-gear length.** After FREQ the phase error can be up to half a fb period (2 ns). The high gear
pulls it at Kp_hi dT = 8 ps a cycle plus the integral's ramp (0.25 LSB a cycle, about 0.125 n^2 ps
after n cycles at 1 MHz/LSB): about 100 cycles for 2 ns; 128 leaves a margin. With two lock windows
that is 256 cycles (1.02 us) against the lock-time budget's 0.8 us line: 0.22 us comes out of its
1.2 us margin. The model sets the final value.

## The co-simulation wrapper and d_cosim

Port map (also in the header of `rtl/pll_ctrl_cosim.sv`):

- `din[15:0] = {wdata[7:0], addr[3:0], wr, up, rstb, ref}`: ref = din[0], rstb = din[1],
  up = din[2], wr = din[3], addr = din[7:4], wdata = din[15:8].
- `dout[21:0] = {state[2:0], lock, div_rstb, nsel[1:0], reg_fast, reg_en, fine[6:0], band[5:0]}`:
  band = dout[5:0], fine = dout[12:6], reg_en = dout[13], reg_fast = dout[14], nsel = dout[16:15],
  div_rstb = dout[17], lock = dout[18], state = dout[21:19].

The d_cosim shim of ngspice's Verilator support maps the first node of a vector to its most
significant bit, so both node lists are written MSB first. Lines that ran in ngspice 45
(`tests/cases/cosim_smoke.sp`; the test replaces the relative path by the absolute one):

```
Ain [wd7_a wd6_a wd5_a wd4_a wd3_a wd2_a wd1_a wd0_a a3_a a2_a a1_a a0_a wr_a up_a rstb_a ref_a]
+   [wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 a3 a2 a1 a0 wr up rstb ref] inbr
.model inbr adc_bridge in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p

Actrl [wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 a3 a2 a1 a0 wr up rstb ref]
+     [st2 st1 st0 lock div_rstb n1 n0 reg_fast reg_en f6 f5 f4 f3 f2 f1 f0 b5 b4 b3 b2 b1 b0]
+     pll_ctrl
.model pll_ctrl d_cosim simulation="../../cosim/pll_ctrl_cosim.so" delay=10p

Aout [st2 st1 st0 lock div_rstb n1 n0 reg_fast reg_en f6 f5 f4 f3 f2 f1 f0 b5 b4 b3 b2 b1 b0]
+    [vst2 vst1 vst0 vlock vdivr vn1 vn0 vfast ven vf6 vf5 vf4 vf3 vf2 vf1 vf0 vb5 vb4 vb3 vb2 vb1 vb0]
+    outbr
.model outbr dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
```

`simulation=` is opened with dlopen: a path with a slash is taken from ngspice's working directory,
so decks run elsewhere give the absolute path. Every delay is set (d_cosim `delay`, the bridges'
delays and edges): XSPICE defaults to 1 ns. The smoke deck's dac_bridge to 0/1 V is for reading
codes only; in the loop, each control reaches its block through a kit buffer (architecture
section 2), driven by a dac_bridge at vdd levels. d_cosim's outputs read 0 for the first 20 ps of a
run, until the model first answers.

`make cosim` runs `ngspice vlnggen -- --top-module pll_ctrl_cosim --x-initial-edge --build-jobs 2
pll_ctrl_cosim.v .../rtl/pll_ctrl.sv` in `build/cosim/`, where `pll_ctrl_cosim.v` is a link to
`rtl/pll_ctrl_cosim.sv`. No `-march` flag is given (Verilator compiles with -Os). It runs with an
empty HOME. `--x-initial-edge` makes Verilator take a level held from time 0 as an edge, so rstb
held low from the start resets the registers; a build without it also reset in the smoke run, but
that rests on how this Verilator schedules its first evaluation.

## The smoke run and its checks (tests/test_cosim.py)

One ngspice run of 2.6 us (well under a second): defaults in reset and with no write (band 32,
fine 64, N/2 = 8, reg_en and div_rstb low), the REG_ON timing (reg_fast 100 ns, div_rstb at
400 ns), a write of FINE in REG_ON and again while tracking, up held at 1 (code rises, clamps at
127), up held at 0 (code falls, clamps at 0), the latency (code change <= 2 ref cycles after the
detector's ref edge), the final gear's sign and lock with an alternating up, loss of lock on a
window of 64 ups, then a write of BAND and the CTRL jump straight into the final gear. With the sign swapped in the filter (a copy built outside the tree), five of the
ten tests then in the file failed.

## Not there yet (later, with the sequencer)

- SEARCH: binary band search over b5..b0, 32 ref cycles a step, ends tested with the fine code at
  its rail, band clamped to 0 .. 63 (R4). BAND is the preset register alone for now.
- FREQ and the frequency counter (R2): a Gray counter clocked by div2.q in its own domain,
  synchronised into ref; FREQ ends within +/- 1 count over 128 cycles, then steps the band until
  the fine code lies in the middle half.
- The fb-ref slip count (R3): needs fb (and div2.q for the counter) into the logic, so `din` will
  grow (new bits above din[15]) and the ngspice side with it. Until then the lock detector can't
  see a slip: a loop slipping with a beat of 8 to 48 cycles may be called locked if the integral
  stays within 4 LSB. This is R3's failing case, not yet handled.
- ERROR (R4): no band reaching the target, the fine code at the outward rail of an end band, or a
  third return to SEARCH. Loss of lock and a change of N now restart the high gear, with no count.
- The read port (state, error, lock read-back) and the lock-window thresholds as registers.
- The Icarus reset test that fails on any unknown output, the self-checking bench around the model,
  and the flow script with its constraints (the half-cycle path from the falling-edge sample).

## Failure notes

- **vlnggen made a library named `.so`.** Symptom: `make cosim` found no `pll_ctrl_cosim.so`; the
  build folder held `.so` and `_obj_dir`. Cause: vlnggen names its output after the first argument
  ending in `.v` and takes an empty name when there is none (`.sv` doesn't match). Fix: the wrapper
  goes in through a link `build/cosim/pll_ctrl_cosim.v`; Verilator reads it as SystemVerilog.
- **A comment was read as a Verilator pragma.** Symptom: `%Error-BADVLTPRAGMA` on a header comment.
  Cause: a `//` comment whose first word is `Verilator` is taken as a pragma. Fix: reworded.
- **wrdata refused to write.** Symptom: "Vectors fine and lock have different lengths! No data
  written". Cause: `lock` is also a digital node of the deck; ngspice resolves the name to the
  node's 6 events, and `let lock = ...` does not override it. Fix: vectors named apart from every
  digital node (`lock_flag`, `fine_code`, ...).
- **A combinational loop in the first draft of the lock detector (caught on reading, before any
  tool).** Cause: loss of lock at a window's end fed the restart, which ended the window. Fix: the
  loss test uses the window position alone (`win_last`), not the gated window end.
- **`up` changing on a ref edge in the smoke deck.** Symptom: none seen, but the first deck changed
  up at 620 ns, exactly on a falling edge where the logic samples it. Fix: up changes 1 ns after a
  rising edge, as the detector's latch does.
