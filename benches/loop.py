"""Loop bench: the closed loop at one corner (signoff command bench `loop`).

Cells: all eight leaves, joined by spice/pll_top.sp, with the logic (rtl/, built by `make cosim`)
co-simulated in ngspice through d_cosim. Every control from the logic reaches its block through a kit
BUFx2_ASAP7_75t_L on vdd inside pll_top, driven by the bridge (10 ps delays, 20 ps edges). The
reference is a 250 MHz sine of 0.6 V peak (open circuit) from 50 ohm into refrx. The logic runs with
its reset gains and high-gear length (as they ship); the bench writes only the preset codes, the
high gear's length (its reset value again) and the jump to tracking, through the logic's register port.

Path (R10). The whole transistor settling run took 17.7 minutes at tt on an idle machine, 31 minutes
beside the other benches in CI, and did not finish in 90 minutes in a later CI run (the records are
in docs/runs/loop-whole.md): over the 30-minute line, so this bench runs the split by default, and
the whole run is `make loop-whole` (this script with --whole), recorded by hand.

Runs, each in this bench's run folder, one ngspice thread each (at most three at once); each figure
names its run. Cost is counted (R23): the bench prints `iterations`, ngspice's transient iterations
summed over every run below, which a row bounds. The band search and calibration are the model
bench's (R17); this bench measures only what its preset and the model's step run need:
  ends    the model bench's DCO deck (sfreg, dco, three obufs), band 0 fine 0 and band 63 fine 127 from
          the regulator's operating point, as the model bench's probe reads them, with the ring's
          current: the period model (1/f linear in the switched capacitance) plans the code nearest
          N x fref by the logic's rule (fine code nearest mid-scale), and the model's law starts there.
  start   transistors, controls held: from the operating point with the regulator on and the ring
          kicked, the planned code less or plus 16 held for 100 ns while vreg settles, then the planned
          code for 20 ns, at 2.5 ps; the two plan the hold run's code (the local LSB over 16 codes).
  hold    transistors, on run start's reduced deck: from the previous run's state, a code held for
          40 ns, then the code above it for 32 ns, at the loop's step (1.25 ps); each code's last two
          10 ns windows give its frequency (R13: settled when they agree within Ki_lo x LSB a cycle)
          and the two give the local LSB; another hold run follows when N x fref lies outside the
          pair (R25: interpolated, never extrapolated) or the windows disagree (at most three). The
          integral's fraction is set from the last one.
  warm    the whole deck from the last hold run's state, its upper code held for two reference cycles,
          so that refrx, the detector and the dividers run; every later transistor run starts from its
          end state.
  pushing the ring alone at the code (model/isf.py's static deck): R14's pushing; beside the probe.
  probe   transistors, a branch of run twins forked just before the alignment (model/fork_run.py):
          the twins' preset writes and jump (final gear), to fb's first rising edge after the
          divider's release. Its time, against the reference edge it meets, is the phase error at the
          start of tracking; the split's transistor runs cancel it by delaying the reference in the first
          cycle after the jump (a smooth shift at the sine's trough, far from its zero crossings), so
          they start in lock. The settling run's divider model is fitted to it.
  split path (default): settle beside the twins lock and step, each from the preset state:
  settle  (a) the settling run: DCO, regulator, output buffer and dividers behavioural
          (model/split_blocks.sp), fitted at the corner from runs hold, pushing and probe; refrx, bbpd,
          the control buffers as transistors; the logic co-simulated. From the preset codes and the
          probe's phase error: the high gear for HI_LEN cycles, the final gear for LO_CYCLES.
  lock    (b) transistors, started in lock in the final gear, 32 reference cycles: its last 16 are the
          lock window (R12), the spur and the power, and their first ten show the count of DCO cycles
          in each fb cycle and, over the window, the sign of the correction (R10's ten cycles).
  step    (c) run lock's twin, with a 20 ps reference phase step after cycle 14: the response is the
          twins' difference over the 16 cycles after it (written to step.csv with both runs' errors).
          The twins are one ngspice run (twins) forked 2 ns before the step (model/fork_run.py), so
          they share every time point before it, the logic's state included.
  whole path (--whole): one transistor run from the preset codes: the high gear for HI_LEN cycles, the
          final gear for LO_CYCLES, then the 20 ps step and STEP_AFTER cycles. Timed (loop_wall_s).
  model   the real-number model (model/rnm.py around the logic) from the same preset, its twins alike
          with and without the step; its law from run ends moved onto run lock's frequency and LSB,
          its regulator from an .ac of sfreg at the corner, its divider delay and detector (balance
          point and decision time) read in run lock; noiseless, vdd held (step_err_pct). Its law is the
          one run lock's loop runs before the step (lock_law), and its twins start from run lock's state
          at the step: its logic takes run lock's decisions up to the step (replay_decisions, the codes
          checked) and its phase is run lock's over the four compares before it.

Figures (printed as `name = number`):
  locked        split: 1 when run settle's measured fb-to-ref edge times settle (the phase error's
                peak-to-peak over its last 64 reference cycles within 3 x the bang-bang limit cycle, no
                slip in the final gear) and the logic's lock flag agrees, run lock's ten cycles count N in
                every fb cycle and its window corrects with the right sign, run lock holds lock over its
                last 16 cycles (R12: both decisions, up 8 +/- 3 of 16, no slip, peak-to-peak within 3 x the
                limit cycle), and the preset state settled (R13); else 0.
                whole: the same test on the whole run's last 64 cycles before the step.
  whole         0 for the split, 1 for the whole run.
  spur_dbc      reference spur at `out`, from the TIE of out's rising edges over the reference cycles of
                a locked window (narrow-band PM): run lock's cycles 17 to 32, or the whole run's last 8
                before the step; from an unlocked window it is printed as spur_unlocked_dbc only.
  power_mw      power from vdd (every block and the control buffers) over the same cycles.
  step_*        the 20 ps phase-step response (runs step and lock), and step_err_pct: the model's response
                (its twins) from the same preset through the same step, against the transistors': the summed
                absolute difference of 4-cycle block means over the cycles after the step, in % of the
                transistors' own correction over the same blocks (model_agreement, R26).
  preset_settled  1 when the last hold run's two frequency windows at each code agree within Ki_lo x LSB
                a cycle (R13); locked needs it.
  iterations    ngspice's transient iterations over every run of the bench (row loop_iterations).
  and diagnostics: preset codes, the fine law, the probe's phase error, settling, wall times.
Exit non-zero when any simulation fails or any figure can't be read.
"""

import argparse
import importlib.util
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure, spice  # noqa: E402

CELLS = ["refrx", "bbpd", "dco", "sfreg", "div2", "divn", "retime", "obuf"]
# the split's settling run: the blocks made behavioural, and the ports each drives
BEHAVIOURAL = {"sfreg": ["vreg"], "dco": ["p0", "p1", "p2"], "obuf": ["out", "loc"], "div2": ["ckb", "q", "qb"],
               "divn": ["out"], "retime": ["q", "qb"]}
FREF = 250e6
T = 1 / FREF
N = 16                       # rows at 4.0 GHz
NSEL = (N // 2) - 6          # N/2 = 6 + nsel
EDGE = 20e-12                # control edges of the bench's own sources
TMAX_START = 1.25e-12       # ngspice's largest step, the same in every transistor run read (200 a 4 GHz
TMAX_LOOP = 1.25e-12         # cycle): 5 and 4 ps stalled at refin on ASAP7, and 2.5 ps read the ring
                             # 2.5 MHz (1.5 LSB at tt) below a 1.25 ps run of the same deck, so a code
                             # measured at one step is off by more than Kp_lo in a run at another
                             # (docs/failures.md); 1.25 ps ran at 6.3 ms of ngspice a point at tt
T_FIRST = 2e-9               # ref's first rising edge, at the sine's first falling zero crossing: the
                             # sine starts at 0, its mean, so the operating point charges refrx's
                             # input capacitor to its running value (started at 0.42 V, refrx's
                             # output stuck high for hundreds of ns while the 1 Mohm bias recovered)
SHIFT_TAU = 0.1e-9           # time constant of the reference's phase shifts (alignment, step), at
                             # the sine's trough: within +/- 0.3 ns of it the sine stays below -0.5 V
T_PRE = 100e-9               # run start: the first code from the operating point (the ring kicked, the
                             # regulator on), where vreg settles after the ring starts: at ss vreg rose
                             # from 0.4017 to 0.40898 V by 100 ns and held it to 160 ns (loop bench,
                             # 2026-12-23); whole reference cycles (25)
T_PRE2 = 20e-9               # then the planned code: 10 ns for the code step, 10 ns read
TMAX_PRE = 2.5e-12           # run start's step: nothing of it is used at the loop's step but its state
                             # and vreg; its two codes plan the hold run's code (2.5 ps reads the ring
                             # about 2.5 MHz low, which the hold run, at TMAX_START, measures again).
                             # 20 ns of the held deck: 8529 points and 30201 iterations at 2.5 ps (cap
                             # bound), so the first 100 ns cost 150k iterations (tt, 2026-12-23)
START_DL = 16                # run start's first code lies 16 codes from the planned one: the local LSB
                             # over 16 codes, at the step, plans the hold run's code
BAND_CODES = 99              # planning only: a band step in fine codes (fine range 1.28 band steps of
                             # 127 codes); run hold measures where N x fref lies
VREG_SETTLED = 0.5e-3        # vreg may move at most this much over run start's first code's last 40 ns
PRESET_WIN = 10e-9           # R13: the hold run's two frequency windows at the end of each code: 40 ring
                             # cycles each, read to about 20 kHz (edges interpolated to about 0.05 ps),
                             # against Ki_lo x LSB a cycle over the 2.5 cycles between their centres
                             # (46 kHz at tt, 21 kHz at ff)
T_HOLD = 40e-9               # the hold run's code: 20 ns for the move from run start's planned code (a
                             # few codes, and TMAX_PRE to TMAX_START), then the two windows
T_NEXT = 32e-9               # then one code up: after a code step the ring's frequency settles with the
                             # regulator's time constant (8 ns at ff: a 3.4-code jump still read 2.4 ps
                             # a cycle off 4 ns after it), so 12 ns for one code before the two windows.
                             # T_HOLD + T_NEXT is whole reference cycles (18), so the reference's phase
                             # at the hold's end state is its phase at time 0 in the runs that start
                             # there: with 70 ns (17.5 cycles) refrx's input coupling, charged at the
                             # opposite phase, moved ref's edges by up to 10 ps over the first 16
                             # compares (loop bench at tt, 2026-12-23)
HOLD_RUNS = 3                # at most this many hold runs move the measured code onto the preset's, or
                             # hold it until its two windows agree (R13)
T_WARM = 8e-9                # run warm: two reference cycles of the whole deck after the hold runs
HOLD_REACH = (0.0, 1.0)      # a preset x is taken from codes c and c + 1 measured when c <= x < c + 1:
                             # interpolated between them, never extrapolated (R25). At tt x read 73.143
                             # from codes 74 and 75 and 73.165 from 73 and 74 (loop bench, 2026-12-24)
HI_LEN = 128                 # the high gear's length as the logic ships it (rtl D_HI_LEN, checked
                             # below), written so that every run makes the same writes; with 64
                             # written, a start 255 ps off at ff left the integral mid-swing at the
                             # gear change and the final gear walked to -160 ps (split settle at ff)
LOCK_CYCLES = 64             # the window that judges the settled phase error
STEP_PS = 20.0               # the reference phase step
STEP_AFTER = 40              # whole path: reference cycles after the step
LO_CYCLES = 216              # final-gear cycles before the step: the lock detector's first window
                             # holds the gear change's transient, so its flag rises after the third
                             # 64-cycle window (cycle 192 of the final gear at tt), then 24 of margin
# The split's two transistor runs are twins (R10's run (c), in two runs side by side): the same deck
# from the same preset state, started in lock in the final gear, for TWIN_CYCLES compares; `step`
# delays the reference by STEP_PS after cycle STEP_PRE and `lock` does not. Run lock's last LOCK_WIN
# cycles are the lock window (R12), the spur, the power and run (b)'s ten cycles (R10: ten reference
# cycles on transistors, started in lock, with the right count and a correction of the right sign);
# the step response is the twins' difference over the compares after the step, and the model's twins
# are read alike. Side by side they take one run's wall time (CI's longest path) where one run of
# window, step and response took 68 cycles (294 ns).
TWIN_CYCLES = 32             # compares in each twin: R10's 40-cycle run less the 8 of its spur window
LOCK_WIN = 16                # run lock's window: its last 16 cycles (17 to 32), so that its up count
                             # (8 +/- 3 of 16) is not decided by chance (with 8, 4 +/- 1.5, a locked
                             # loop's 6 of 8 read as unlocked at tt), 16 cycles after the jump
STEP_PRE = 14                # run step: the step after cycle 14, where its twin is in lock (run lock's
                             # window follows two cycles on), 16 cycles of response after it (four
                             # blocks of step_err_pct's 4-cycle means). With the step
                             # after cycle 8 the twins were still answering the start's transient (one
                             # decision only at tt), so the twins' difference moved twice as fast as
                             # the model's, which was dithering: 28 % apart (loop bench, 2026-12-23)
STEP_SKIP = TWIN_CYCLES - LOCK_WIN   # compares before run lock's window
STEP_CYCLES = TWIN_CYCLES
TEN_CYCLES = 10              # run (b)'s ten cycles: the first ten of run lock's window
SPUR_CYCLES = 8
LATENCY_CYCLES = 1           # ref edge to code change: the logic samples up on ref's falling edge and
                             # moves the code on the next rising edge (rtl/pll_ctrl.sv, header)
BRIDGE = "10p"
TMAX_SETTLE = 2.4e-12        # run settle's step: its ring and dividers are behavioural (a frequency, a
                             # phase; fb's edges from a tanh about 15 ps wide, 6 steps across), so no
                             # 4 GHz waveform sets it; about 830 steps a reference cycle for refrx and the
                             # detector. 1.25 ps took 2.31 million iterations for its 1391 ns at tt,
                             # 2.5 ps half that (100 ns: 84941 against 165481); 5 ps stopped on
                             # "Timestep too small" at a reference edge (gear, 10 ns; trap, 2.1 ns), and
                             # so did 2.5 ps at ff at 194.09 ns, a reference edge, with the preset
                             # {21, 167} (loop bench, 2026-12-24); that deck ran past it at 2.4 and 2.0 ps


class BenchError(RuntimeError):
    pass


def rtl_reset_value(name, path=None):
    """An integer localparam of the logic (e.g. D_KP_LO = 8'h03 -> 3), read from its source: the file
    `path`, or every rtl/*.sv (the logic is split into modules; every definition found must agree)."""
    paths = [Path(path)] if path is not None else sorted((ROOT / "rtl").glob("*.sv"))
    found = set()
    for f in paths:
        for m in re.finditer(rf"localparam\s+logic\s*\[[^\]]*\]\s*{re.escape(name)}\s*=\s*\d+'([hdb])([0-9a-fA-F_]+)\s*;",
                             Path(f).read_text()):
            found.add(int(m.group(2).replace("_", ""), {"h": 16, "d": 10, "b": 2}[m.group(1)]))
    if len(found) != 1:
        raise BenchError(f"localparam {name}: {len(found)} values in {[str(f) for f in paths]}, not one")
    return found.pop()


KP_LO = rtl_reset_value("D_KP_LO") / 8      # the logic's reset final-gear Kp, fine LSBs (Q5.3)
if rtl_reset_value("D_HI_LEN") != HI_LEN:
    raise BenchError(f"HI_LEN {HI_LEN} is not the logic's reset value {rtl_reset_value('D_HI_LEN')}")

if not any(re.search(r"A_FRAC\s*=\s*5'h0?9", f.read_text()) for f in (ROOT / "rtl").glob("*.sv")):
    raise BenchError("the logic has no FRAC register at 0x09 (R13): the preset's fraction could not be written")
if not any(re.search(r"A_SCALE\s*=\s*5'h10", f.read_text()) for f in (ROOT / "rtl").glob("*.sv")):
    raise BenchError("the logic has no SCALE register at 0x10 (R22): the gain scale could not be written")
KI_LO = rtl_reset_value("D_KI_LO") / 256    # the final-gear Ki, fine LSBs a cycle (Q0.8)

# R22: the gain scale r (SCALE, Q2.6) that the logic's search would measure at this LSB: the gains are
# as written at LSB_NOM, and scale by LSB_NOM / LSB elsewhere
LSB_NOM = 26 / 64 * FREF / 64                # 1.587 MHz
SCALE_MIN, SCALE_MAX = 16, 255


def gain_scale(lsb):
    """SCALE for a DCO of this LSB (Hz a code): round(64 x LSB_NOM / lsb), clamped to 16..255.
    ValueError for a non-positive or non-finite LSB."""
    if not np.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"gain scale: LSB {lsb!r} must be positive and finite")
    return int(min(SCALE_MAX, max(SCALE_MIN, round(64 * LSB_NOM / lsb))))


def scaled_gain(k, scale):
    """A gain (fine LSBs) as the logic applies it at scale r (rtl/pll_gain.sv): k x r / 64 in 1/256 LSB,
    rounded half up, at least 1/256 unless k is 0."""
    units = int(np.floor(k * 256 * scale / 64 + 0.5))
    return (max(units, 1) if k > 0 else 0) / 256

MAX_TRACK_CYCLES = HI_LEN + LO_CYCLES
UP_BAND = 12 / 64            # the lock detector's window: up counted 32 +/- 12 of 64, scaled


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def code_source(name, net, bit, codes, starts, reset_code, vdd):
    """A PWL source on one control net: bit `bit` of each code in turn, from its start time on."""
    lvl = (reset_code >> bit) & 1
    pts = [(0, lvl)]
    for t0, code in zip(starts, codes):
        new = (code >> bit) & 1
        if new != lvl:
            pts += [(t0 + 0.1e-9, lvl), (t0 + 0.1e-9 + EDGE, new)]
            lvl = new
    if len(pts) == 1:
        return f"{name} {net} 0 {pts[0][1] * vdd}"
    return f"{name} {net} 0 " + pwl([(t, v * vdd) for t, v in pts])


def top(vdd_src, ref_src, top_name="pll_top"):
    return f"""Vdd vdd 0 {vdd_src}
{ref_src}
Rrin rin refin 50
Xtop refin out vdd 0 c_b0 c_b1 c_b2 c_b3 c_b4 c_b5 c_f0 c_f1 c_f2 c_f3 c_f4 c_f5 c_f6
+ c_en c_fast c_n0 c_n1 c_rstb ref up fb loc vreg ckdiv {top_name}
Cout out 0 {{100f*kc}}
"""


def split_top(folder):
    """The split's top level: spice/pll_top.sp with the behavioural blocks' instances renamed to
    their _beh models (model/split_blocks.sp), written in the run folder as pll_top_split."""
    text = (ROOT / "spice/pll_top.sp").read_text()
    out = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in BEHAVIOURAL:
            line = " ".join(words[:-1] + [words[-1] + "_beh"])
        elif words and words[0].lower().startswith("x") and words[-1] == "BUFx2_ASAP7_75t_L":
            line = " ".join(words[:-1] + ["buf_beh"])
        elif words[:2] == [".subckt", "pll_top"]:
            line = line.replace("pll_top", "pll_top_split", 1)
        elif words[:2] == [".ends", "pll_top"]:
            line = ".ends pll_top_split"
        out.append(line)
    renamed = sum(1 for line in out if line.split() and line.split()[-1].endswith("_beh"))
    # the dummies on p1 and p2 are obuf instances too: six blocks, two dummies, 18 control buffers
    if renamed != len(BEHAVIOURAL) + 2 + 18:
        raise BenchError(f"split top: renamed {renamed} instances, expected {len(BEHAVIOURAL) + 2 + 18}")
    path = Path(folder) / "pll_top_split.sp"
    path.write_text("* generated by benches/loop.py from spice/pll_top.sp (behavioural blocks renamed)\n" + "\n".join(out))
    return path


# run start's deck: the blocks that its held controls leave idle or that do not load the ring are left
# out, and loc carries the dummies' 3 fF in place of div2 and retime
START_IDLE = ("refrx", "bbpd", "div2", "divn", "retime")


def start_top(folder):
    """Run start's top level: spice/pll_top.sp less the START_IDLE blocks, loc loaded with 3 fF, written
    in the run folder as pll_top_start, for runs start and hold. The node names are the whole deck's,
    so run warm (whole deck) starts from their state; the left-out blocks' nodes start there from their
    operating point."""
    out, dropped = [], 0
    for line in (ROOT / "spice/pll_top.sp").read_text().split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in START_IDLE:
            dropped += 1
            continue
        if words[:2] == [".subckt", "pll_top"]:
            line = line.replace("pll_top", "pll_top_start", 1)
        elif words[:2] == [".ends", "pll_top"]:
            line = "cstart_loc loc vss {3f*kc}\n.ends pll_top_start"
        out.append(line)
    if dropped != len(START_IDLE):
        raise BenchError(f"start top: left out {dropped} instances, expected {len(START_IDLE)}")
    path = Path(folder) / "pll_top_start.sp"
    path.write_text("* generated by benches/loop.py from spice/pll_top.sp (run start's idle blocks left out)\n"
                    + "\n".join(out))
    return path


def split_state(folder, state):
    """The start state for the split's transistor parts: the start run's .ic lines less every node
    inside a behavioural block and every net that one drives (their values there are numbers, not
    the transistors' voltages). The operating point needs it: with refrx's output at its trip point
    (its DC state) and the detector's inputs at the rails, the detector's latch has no unique point."""
    ports = {}
    for cell in BEHAVIOURAL:
        m = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", (ROOT / f"spice/{cell}.sp").read_text())
        if not m:
            raise BenchError(f"split state: no .subckt {cell} in spice/{cell}.sp")
        ports[cell] = m.group(1).split()
    inst, driven = set(), set()
    for line in (ROOT / "spice/pll_top.sp").read_text().split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in BEHAVIOURAL:
            cell, nets = words[-1], words[1:-1]
            inst.add(words[0].lower())
            driven |= {nets[ports[cell].index(p)] for p in BEHAVIOURAL[cell]}
    drop = driven | {f"xtop.{n}" for n in driven}
    kept = []
    for node, value in re.findall(r"(?im)^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)", Path(state).read_text()):
        name = node.lower()
        if name in drop or any(name.startswith(f"xtop.{i}.") for i in inst):
            continue
        kept.append(f"v({node}) = {value}")
    if not kept:
        raise BenchError(f"split state: no node of {state} is left")
    path = Path(folder) / "split_state.ic"
    path.write_text("* generated by benches/loop.py from the start run's state (behavioural nets removed)\n"
                    + "".join(f".ic {w}\n" for w in kept))
    return path


def head(title, files, params=None):
    inc = "\n".join(f".include {f}" for f in files)
    par = "".join(f".param {k}={v:.12g}\n" for k, v in (params or {}).items())
    # rshunt: the dynamic (TSPC) and latch nodes of the digital blocks leave the operating point
    # singular without a path to ground (1e12 did not converge); 10 Gohm on a 0.1 fF node at 0.35 V
    # moves it by 0.04 mV in a 4 GHz half cycle
    # gear and abstol: the bridge that drives the divider's reset stalled ngspice ("timestep too
    # small" at its branch current) with trap at the first register write, and with gear and the
    # default 1 pA abstol at 248 ns; 1 nA is far below every current the loop's figures read
    return f"* loop bench: {title}\n{par}{inc}\n.options klu method=gear rshunt=1e10 abstol=1e-9\n"


def tail(name, tstop, tmax, vectors, state=True):
    # .save keeps only the vectors read: with every node saved, a whole run at ss held 8.8 GB and
    # three corners side by side ran the machine out of memory (wrnodev still writes every node)
    return f""".save {' '.join(vectors)}
.tran {tmax:.4g} {tstop:.12g} 0 {tmax:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {' '.join(vectors)}
{'wrnodev ' + name + '_state.ic' if state else ''}
let tend = time[length(time)-1]
print tend
.endc
.end
"""


def shift_halves(shifts):
    """Each reference shift (centre at the sine's trough, delay d) made in two halves: d/2 at the trough
    and d/2 at the crest that follows, half a period (and the first half) later. Stretching the sine
    at its trough alone adds -0.6 V x d of area in that cycle, and refrx's 1 pF input coupling turned
    it into an error of about 6.6 % of d at the next compare, halving each cycle (+8.4 ps after a
    +128 ps shift, -9.0 after -136, run step at ff, loop bench runs of 2026-12-22 and -23); the crest's
    half puts the area back, so the cycle's mean is unchanged. Returns [(centre, delay)]."""
    out = []
    for tc, d in shifts:
        out += [(tc, d / 2), (tc + T / 2 + d / 2, d / 2)]
    return out


def ref_source(shifts=(), switched=()):
    """The reference: a 250 MHz sine of 0.6 V peak from 0 at time 0, so that its first falling zero
    crossing (refrx's output rises there: three inversions) comes at T_FIRST. Each shift (centre,
    delay) delays its phase by `delay` seconds from `centre` on, in the two halves of shift_halves,
    each through a tanh of SHIFT_TAU, so the source stays smooth; centres lie at the sine's trough, a
    quarter period after a rising ref edge, and the second half at the next crest, a quarter period
    before the next rising ref edge. A `switched` shift (centre, delay, node) is scaled by the node's
    voltage, which the twins' run sets while it is paused."""
    delay = "".join(f" + {d:.6g}*(0.5+0.5*tanh((time-{tc:.12g})/{SHIFT_TAU:g}))" for tc, d in shift_halves(shifts))
    for tc0, d0, node in switched:
        delay += "".join(f" + v({node})*{d:.6g}*(0.5+0.5*tanh((time-{tc:.12g})/{SHIFT_TAU:g}))"
                         for tc, d in shift_halves([(tc0, d0)]))
    return f"Brin rin 0 v = 0.6*sin(6.283185307179586*{FREF:g}*(time - (0{delay})))"


def load(folder, name):
    return spice.read_wrdata(Path(folder) / f"{name}.dat")


def window(d, a, b):
    t = d["time"]
    m = (t >= a) & (t <= b)
    if m.sum() < 10:
        raise BenchError(f"no samples in {a:.4g}..{b:.4g} s")
    return m


def freq_at_loc(d, a, b, what):
    """Frequency (Hz) at loc (a vdd node: vdd/2 threshold) over whole cycles in [a, b]."""
    m = window(d, a, b)
    t = d["time"][m]
    thr = measure.half_supply(d["v(vdd)"][m], t)
    try:
        edges = measure.crossings(t, d["v(loc)"][m], thr, "rise", min_count=6)
    except ValueError as exc:
        raise BenchError(f"{what}: {exc}") from None
    return measure.frequency(edges)


# --- measurements of the loop's runs (tests/test_loop_measure.py) ------------------------------

def phase_errors(ref_edges, fb_edges):
    """For each ref rising edge, fb's nearest rising edge minus it (s): positive = fb late."""
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise ValueError("phase error: no ref or no fb edges")
    j = np.searchsorted(fb_edges, ref_edges)
    lo = np.clip(j - 1, 0, len(fb_edges) - 1)
    hi = np.clip(j, 0, len(fb_edges) - 1)
    near = np.where(np.abs(fb_edges[lo] - ref_edges) <= np.abs(fb_edges[hi] - ref_edges), fb_edges[lo], fb_edges[hi])
    return near - ref_edges


def slips(ref_edges, fb_edges):
    """Reference cycles holding other than exactly one fb rising edge, each cycle centred on its ref
    edge (from half a period before it to half a period after), so an fb edge that moves across the
    ref edge in lock counts once."""
    if len(ref_edges) < 2:
        raise ValueError("slips: fewer than two ref edges")
    half = np.diff(ref_edges) / 2
    bins = np.concatenate([[ref_edges[0] - half[0]], ref_edges[:-1] + half, [ref_edges[-1] + half[-1]]])
    counts = np.histogram(fb_edges, bins=bins)[0]
    return int(np.sum(counts != 1))


def counts_per_cycle(fb_edges, clk_edges):
    """The DCO's rising edges in each fb cycle [fb_k, fb_k+1): the divider's count, one per fb cycle."""
    fb_edges, clk_edges = np.asarray(fb_edges, float), np.asarray(clk_edges, float)
    if len(fb_edges) < 2:
        raise ValueError("count: fewer than two fb edges")
    if len(clk_edges) == 0 or clk_edges[0] > fb_edges[0] or clk_edges[-1] < fb_edges[-1]:
        raise ValueError("count: the DCO's edges do not span the fb cycles")
    if np.any(np.diff(fb_edges) <= 0) or np.any(np.diff(clk_edges) <= 0):
        raise ValueError("count: edge times not increasing")
    return np.histogram(clk_edges, bins=fb_edges)[0]


def correction(e, latency=LATENCY_CYCLES, ups=None):
    """The loop's correction, from the phase errors e_k at consecutive reference edges (s): the mean
    change of the phase error over the fb cycle that the decision at edge k governs (e[k+lat+1] -
    e[k+lat], the code set at edge k+lat), after a late decision minus after an early one, halved.
    The decisions are the detector's own (ups: 1 = late, 0 = early, one for each e_k) where given, else
    the sign of e_k; near lock the detector balances at its offset, not at e = 0 (at ss every error of
    a locked window read below 0 with 9 of 16 decisions late, loop bench, 2026-12-24). A loop that
    corrects reads negative (about -Kp in seconds a cycle, with no frequency error: the drift cancels
    in the difference). ValueError when either kind of decision is absent: a run that never decided
    both ways does not show the sign."""
    e = np.asarray(e, float)
    if e.ndim != 1 or not np.all(np.isfinite(e)):
        raise ValueError("correction: phase errors must be a finite series")
    if len(e) < latency + 3:
        raise ValueError(f"correction: {len(e)} phase errors are too few")
    k = np.arange(len(e) - latency - 1)
    de = e[k + latency + 1] - e[k + latency]
    if ups is None:
        late, early = e[k] > 0, e[k] < 0
    else:
        ups = np.asarray(ups)
        if ups.shape != e.shape or not np.all((ups == 0) | (ups == 1)):
            raise ValueError("correction: the decisions must be 0 or 1, one for each phase error")
        late, early = ups[k] == 1, ups[k] == 0
    if not late.any() or not early.any():
        raise ValueError("correction: the run decided only one way; the sign is undecided")
    return float((np.mean(de[late]) - np.mean(de[early])) / 2)


def step_response(e, k_step, size, pre_from=0):
    """The response to a reference phase step of `size` (s; positive = the reference delayed, so fb
    reads early: the error falls by `size`) entering at e[k_step]. Returns the error against its mean
    before the step (over e[pre_from:k_step]), in units of the step (starts near -1 and returns
    towards 0), the cycles until it first comes within half a step of 0, and its mean over the last
    quarter of the run."""
    e = np.asarray(e, float)
    if size == 0 or not np.isfinite(size):
        raise ValueError("step response: the step size must be finite and not zero")
    if k_step - pre_from < 2 or pre_from < 0 or len(e) < k_step + 4 or not np.all(np.isfinite(e)):
        raise ValueError("step response: too few phase errors before or after the step")
    rel = (e - np.mean(e[pre_from:k_step])) / size
    after = rel[k_step:]
    if after[0] > -0.5:
        raise ValueError(f"step response: the error moved by {after[0]:.2f} steps at the step, not about -1")
    back = np.nonzero(after > -0.5)[0]
    half_cycles = int(back[0]) if len(back) else -1
    tail_mean = float(np.mean(after[-max(1, len(after) // 4):]))
    return rel, half_cycles, tail_mean


VALID_LOW, VALID_HIGH = 0.3, 0.7   # a logic input's valid levels, in shares of vdd


def up_decisions(t, v_up, ref_edges, vdd):
    """The detector's decision at each reference edge: v(up) read 50 ps before ref's falling edge, half
    a period after the rising one, where the logic samples it: 1 = fb late. ValueError for a level
    between 0.3 and 0.7 vdd there (undecided: not a valid logic level, though the co-simulation
    bridge would read it against vdd/2) or an edge outside the saved time. (At ss a settle run's up
    stayed at 0.29 to 0.30 V for a whole half period near zero phase error.)"""
    ups = up_levels(t, v_up, ref_edges, vdd)
    if np.any(ups < 0):
        raise ValueError("decisions: an undecided level of up")
    return ups


def up_levels(t, v_up, ref_edges, vdd):
    """up_decisions for a listing of every compare: 1, 0, or -1 where the level was undecided (between
    0.3 and 0.7 vdd where the logic samples it, or not a number). Judged windows use up_decisions,
    which refuses an undecided level; a compare outside them is listed, not judged. ValueError for an
    edge outside the saved time."""
    t, v_up, ref_edges = (np.asarray(x, float) for x in (t, v_up, ref_edges))
    at = ref_edges + T / 2 - 50e-12
    if len(at) == 0 or at[0] < t[0] or at[-1] > t[-1]:
        raise ValueError("decisions: reference edges outside the run")
    v = np.interp(at, t, v_up)
    undecided = ((v > VALID_LOW * vdd) & (v < VALID_HIGH * vdd)) | ~np.isfinite(v)
    return np.where(undecided, -1, (v >= VALID_HIGH * vdd).astype(int))


def lock_window(e, ups, n_slip, limit_pp):
    """R12: a window of phase errors e (s) and decisions ups (1 = fb late) is locked only when both
    decisions occur, the count of up is within W/2 +/- (12/64) W (the lock detector's 32 +/- 12 of 64,
    scaled to the window's W decisions), nothing slips, and the phase error's peak to peak is within
    3 x the limit cycle. Returns the figures and the verdict."""
    ups = np.asarray(ups, int)
    w = len(ups)
    if w < 4 or len(e) < 2:
        raise ValueError("lock window: fewer than 4 decisions")
    n_up = int(ups.sum())
    lo, hi = w / 2 - UP_BAND * w, w / 2 + UP_BAND * w
    both = 0 < n_up < w
    pp = measure.peak_to_peak(e)
    ok = both and lo <= n_up <= hi and n_slip == 0 and pp <= 3 * limit_pp
    return dict(n_up=n_up, w=w, up_lo=lo, up_hi=hi, both=both, pp=pp, ok=bool(ok))


def linear_step(size, t_lsb, kp, ki, n_pre, n_post, latency=LATENCY_CYCLES):
    """The linearised expectation of run step: a noiseless bang-bang loop at zero frequency error (the
    preset's fraction right), its phase error e_k (s) at n_pre + 1 + n_post edges; the decision at
    edge k (1 if e_k > 0) sets the code at edge k + latency (integral += ki s, code = integral + kp s,
    s = +/-1), which moves the cycle ending at edge k + latency + 1 by -t_lsb x code; the reference's
    delay `size` enters at edge n_pre + 1. t_lsb: one LSB held a cycle, in seconds of fb."""
    n = n_pre + 1 + n_post
    e = np.zeros(n)
    e[0] = 0.25 * kp * t_lsb
    s, integ, code = [], 0.0, np.zeros(n)
    for k in range(n - 1):
        s.append(1.0 if e[k] > 0 else -1.0)
        j = k - latency
        if j >= 0:
            integ += ki * s[j]
            code[k] = integ + kp * s[j]
        e[k + 1] = e[k] - t_lsb * code[k] - (size if k + 1 == n_pre + 1 else 0.0)
    return e


def step_err_pct(r_tr, r_model, block=4):
    """loop.step_err_pct (R26): the model's correction against the transistors', in percent of the
    transistors' own correction. Both responses are in units of the step, from the first cycle after
    it (-1 at the step, 0 when pulled back); the correction is 1 + r, the share of the step pulled back.
    Both are averaged over blocks of `block` cycles (the limit cycle's period at one cycle of latency,
    so the blocks read the response, not the dither), and the figure is the sum of the blocks'
    absolute differences over the sum of the transistors' block corrections. A model with no loop, or
    with half or twice the correction, reads 100, 50 and 100 %. ValueError for series that are not
    finite, not of one length or shorter than a block, and for transistors that pulled back less
    than a tenth of the step on average."""
    a, b = np.asarray(r_tr, float), np.asarray(r_model, float)
    if a.ndim != 1 or b.ndim != 1 or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("step error: responses must be finite series")
    if len(a) != len(b):
        raise ValueError(f"step error: {len(a)} transistor cycles against {len(b)} of the model")
    n = (len(a) // block) * block
    if n < block:
        raise ValueError(f"step error: fewer than {block} cycles after the step")
    ma = a[:n].reshape(-1, block).mean(axis=1)
    mb = b[:n].reshape(-1, block).mean(axis=1)
    own = np.sum(1 + ma)
    if own < 0.1 * len(ma):
        raise ValueError(f"step error: the transistors pulled back {own / len(ma):.3f} of the step on average, "
                         "too little to compare a correction with")
    return float(100 * np.sum(np.abs(ma - mb)) / own)


# --- runs --------------------------------------------------------------------------------------

def start_run(folder, files, vdd, band, fine, fine_first):
    """The preset state: from the operating point with the regulator on (en = 1, fast = 0) and the ring
    kicked out of its metastable point, the code (band, fine_first) held for T_PRE while vreg settles,
    then the planned code (band, fine) for T_PRE2, at TMAX_PRE, on the deck less the blocks that idle
    there (start_top: a third of the whole deck's time, its codes' frequencies within 0.02 LSB of the
    whole deck's at tt, docs/attempts/ci-time-1.md). The regulator's
    start-up itself is the sfreg bench's and the model's (R17). Its end state is the hold run's start.
    Returns the state, vreg at its end, the frequency at loc over the last 10 ns of each code, and its
    vreg trace (time, v). Raises when vreg still moves by more than VREG_SETTLED over the first code's
    last 40 ns."""
    vectors = ["v(loc)", "v(vreg)", "v(vdd)"]
    t_end = T_PRE + T_PRE2
    files = list(files) + [start_top(folder)]
    body = top(f"{vdd}", ref_source(), "pll_top_start") + held_controls([(band, fine)], [T_PRE], vdd, first=(band, fine_first))
    # the ring kicked out of its metastable operating point (p0 held at 0 for it): at TMAX_PRE it left
    # that point by itself only after about 45 ns at ss, and vreg's settling with it
    kick = ".ic v(xtop.p0)=0\n"
    spice.run(head("start", files) + body + kick + tail("start", t_end, TMAX_PRE, vectors), folder, "start",
              stop_time=t_end, timeout=3000)
    state = Path(folder) / "start_state.ic"
    if not state.is_file():
        raise BenchError("start: ngspice wrote no state file")
    d = load(folder, "start")
    t = d["time"]
    late_w, early_w = (t >= T_PRE - 10e-9) & (t <= T_PRE), (t >= T_PRE - 50e-9) & (t <= T_PRE - 40e-9)
    if late_w.sum() < 10 or early_w.sum() < 10:
        raise BenchError("start: too few samples to judge vreg's settling")
    late = float(np.mean(d["v(vreg)"][late_w]))
    early = float(np.mean(d["v(vreg)"][early_w]))
    if abs(late - early) > VREG_SETTLED:
        raise BenchError(f"start: vreg still moving at {T_PRE:g} s ({early:.4f} -> {late:.4f} V)")
    f_first = freq_at_loc(d, T_PRE - 10e-9, T_PRE, f"start, band {band} fine {fine_first}")
    f_code = freq_at_loc(d, t_end - 10e-9, t_end, f"start, band {band} fine {fine}")
    vreg = float(np.mean(d["v(vreg)"][window(d, t_end - 10e-9, t_end)]))
    return state, vreg, f_first, f_code, (t, d["v(vreg)"])


def period_plan(period, f_target, bands=64, fines=128):
    """Planning only: the band and fractional fine code at which `period` (a function of (band, fine),
    model.period_model's: 1/f linear in the switched capacitance between two measured codes) gives
    f_target, by the logic's rule: of the bands whose fine range holds it, the one whose code is
    nearest mid-scale. ValueError when no band's range holds it or the period does not fall with the
    code (higher code, higher frequency)."""
    best = None
    ks = np.arange(fines)
    for b in range(bands):
        f = np.array([1.0 / period((b, int(k))) for k in ks])
        if not np.all(np.isfinite(f)) or not np.all(np.diff(f) > 0):
            raise ValueError(f"period plan: the frequency does not rise with the fine code in band {b}")
        if f[0] <= f_target <= f[-1]:
            x = float(np.interp(f_target, f, ks))
            if best is None or abs(x - (fines // 2)) < abs(best[1] - (fines // 2)):
                best = (b, x)
    if best is None:
        raise ValueError(f"period plan: no band's fine range holds {f_target / 1e9:.4f} GHz")
    return best


def plan_hold_code(band, fine, f_code, lsb, f_target, band_codes=BAND_CODES, bands=64, fines=128):
    """The hold run's first code from run start: x = fine + (f_target - f_code) / lsb in `band`; where x
    lies more than half a band step from mid-scale, the next band (the logic's rule: the code nearest
    mid-scale) with x moved by band_codes, planning only. Returns (band, code) with code in 0..126 (its
    code above exists). ValueError for a non-positive LSB or non-finite input."""
    if not (np.isfinite(f_code) and np.isfinite(lsb) and np.isfinite(f_target)) or lsb <= 0:
        raise ValueError(f"hold plan: LSB {lsb!r} must be positive and frequencies finite")
    x = fine + (f_target - f_code) / lsb
    mid = fines // 2
    while x - mid > band_codes / 2 and band < bands - 1:
        band, x = band + 1, x - band_codes
    while mid - x > band_codes / 2 and band > 0:
        band, x = band - 1, x + band_codes
    return band, int(min(fines - 2, max(0, np.floor(x))))


def end_windows(d, t_end, what):
    """The frequency at loc in the two PRESET_WIN windows that end a run at t_end (R13)."""
    return (freq_at_loc(d, t_end - 2 * PRESET_WIN, t_end - PRESET_WIN, f"{what}, window 1"),
            freq_at_loc(d, t_end - PRESET_WIN, t_end, f"{what}, window 2"))


def hold_run(folder, files, vdd, state, first, code, name="hold"):
    """From the previous run's state, the code moved from `first` to `code` (band, fine) and held for
    T_HOLD, then moved one fine code up and held for T_NEXT (R13: the local LSB measured on transistors,
    not read from the model's law, whose binary DAC has no carries). Returns the state, vreg over its
    last 10 ns, and for each of the two codes the frequency in its last two PRESET_WIN windows. The
    fine code must leave room for the code above it."""
    band, fine = code
    if not 0 <= fine <= 126:
        raise BenchError(f"{name}: fine code {fine} leaves no code above it")
    t_end = T_HOLD + T_NEXT
    files = list(files) + [start_top(folder)]
    deck = head(name, files) + top(f"{vdd}", ref_source(), "pll_top_start") + held_controls(
        [code, (band, fine + 1)], [0.0, T_HOLD], vdd, first=first)
    deck += f".include {state}\n" + tail(name, t_end, TMAX_START, ["v(loc)", "v(vreg)", "v(vdd)"])
    spice.run(deck, folder, name, stop_time=t_end, timeout=3000)
    d = load(folder, name)
    new = Path(folder) / f"{name}_state.ic"
    if not new.is_file():
        raise BenchError(f"{name}: ngspice wrote no state file")
    vreg = float(np.mean(d["v(vreg)"][window(d, t_end - 10e-9, t_end)]))
    lower = end_windows(d, T_HOLD, f"{name}, code {code}")
    upper = end_windows(d, t_end, f"{name}, code {(band, fine + 1)}")
    vref = float(np.mean(d["v(vreg)"][window(d, T_HOLD - PRESET_WIN, T_HOLD)]))
    return new, vreg, lower, upper, (d["time"], d["v(vreg)"]), vref


def warm_run(folder, files, vdd, state, code):
    """The whole deck from the last hold run's state (reduced deck), the code held for T_WARM, so that
    refrx, the detector and the dividers run before the probe, the settle run and the twins start from
    its end state. Returns the state and its vreg trace (time, v)."""
    deck = head("warm", files) + top(f"{vdd}", ref_source()) + held_controls([code], [0.0], vdd, first=code)
    deck += f".include {state}\n" + tail("warm", T_WARM, TMAX_START, ["v(loc)", "v(vreg)", "v(vdd)"])
    spice.run(deck, folder, "warm", stop_time=T_WARM, timeout=3000)
    new = Path(folder) / "warm_state.ic"
    if not new.is_file():
        raise BenchError("warm: ngspice wrote no state file")
    d = load(folder, "warm")
    return new, (d["time"], d["v(vreg)"])


def next_hold(fine, f_c, f_c1, f_target, reach=HOLD_REACH):
    """From the frequencies measured at fine codes c and c + 1 of one band: the local LSB (Hz a code),
    the code x that gives f_target by it, and the fine code the next hold run should measure (None when
    x lies within `reach` of c and the preset may be taken from these two). The next code is x's whole
    part, kept within 0..126 so that its code above exists. ValueError for a non-positive LSB (the two
    codes swapped or the DAC not monotonic there) or non-finite input."""
    if not (np.isfinite(f_c) and np.isfinite(f_c1) and np.isfinite(f_target)):
        raise ValueError("next hold: frequencies must be finite")
    lsb = f_c1 - f_c
    if lsb <= 0:
        raise ValueError(f"next hold: code {fine + 1} reads {lsb / 1e6:.3f} MHz from code {fine}: not above it")
    x = fine + (f_target - f_c) / lsb
    if fine + reach[0] <= x < fine + reach[1]:
        return lsb, x, None
    return lsb, x, int(min(126, max(0, np.floor(x))))


def preset_settled(f_a, f_b, lsb, window=None, scale=64):
    """R13: the two frequency windows at the end of the start or hold run agree when their difference, per reference cycle
    between their centres, is within Ki_lo x LSB at the gain scale r (what the final gear's integral follows a cycle).
    Returns (drift in Hz a cycle, verdict). ValueError for a non-positive LSB or non-finite input."""
    window = PRESET_WIN if window is None else window
    if not (np.isfinite(f_a) and np.isfinite(f_b) and np.isfinite(lsb)) or lsb <= 0:
        raise ValueError("preset settled: frequencies and a positive LSB needed")
    drift = (f_b - f_a) / (window / T)
    return drift, bool(abs(drift) <= scaled_gain(KI_LO, scale) * lsb)


CREEP_FROM = 40e-9            # the start run's vreg counts in the creep's fit from here (the ring runs)
CREEP_BIN = 5e-9             # vreg averaged over 5 ns bins: 20 ring cycles, its ripple averaged out
CREEP_TAUS = np.geomspace(2e-9, 400e-9, 240)   # the time constants tried: the start and hold runs of
                             # the clean-clone CI run of 2026-12-22 fit 8, 16 and 4 ns at tt, ss and ff
                             # (re-read by hand), nothing left at the split's start


def fit_creep(t, v, t_end):
    """R14: vreg's creep as one pole, v(t) = v_inf + a exp(-t / tau), fitted to a trace (bin means of
    CREEP_BIN, least squares in v_inf and a for each tau of CREEP_TAUS). Returns v_inf, tau and the
    residual the fit leaves at t_end, v_inf - v(t_end) (what a run started there still has to
    creep). ValueError for too short or non-finite input, and when the best tau is the longest tried
    while its residual is not negligible (0.05 mV): a drift the window cannot resolve."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("creep: the trace must be two finite series of one length")
    edges_ = np.arange(t[0], t[-1] + 1e-15, CREEP_BIN)
    idx = np.digitize(t, edges_)
    tb = np.array([t[idx == k].mean() for k in np.unique(idx) if (idx == k).sum() >= 4])
    vb = np.array([v[idx == k].mean() for k in np.unique(idx) if (idx == k).sum() >= 4])
    if tb.size < 8:
        raise ValueError(f"creep: {tb.size} bins of {CREEP_BIN * 1e9:g} ns, at least 8 needed")
    best = None
    for tau in CREEP_TAUS:
        a = np.column_stack([np.ones_like(tb), np.exp(-(tb - tb[0]) / tau)])
        coef, *_ = np.linalg.lstsq(a, vb, rcond=None)
        sse = float(np.sum((a @ coef - vb) ** 2))
        if best is None or sse < best[0]:
            best = (sse, tau, coef)
    _, tau, (v_inf, amp) = best
    residual = -amp * np.exp(-(t_end - tb[0]) / tau)
    if tau >= CREEP_TAUS[-1] and abs(residual) > 0.05e-3:
        raise ValueError(f"creep: the best time constant is the longest tried ({tau * 1e9:.0f} ns) with "
                         f"{residual * 1e3:.3f} mV left: not resolved")
    return float(v_inf), float(tau), float(residual)


def creep_trace(traces):
    """The start and hold runs' vreg traces joined end to end on one time axis (each run starts where
    the one before ended), from CREEP_FROM on. Returns (t, v, t_end)."""
    ts, vs, off = [], [], 0.0
    for t, v in traces:
        t = np.asarray(t, float)
        ts.append(t + off)
        vs.append(np.asarray(v, float))
        off += float(t[-1])
    t, v = np.concatenate(ts), np.concatenate(vs)
    keep = t >= CREEP_FROM
    return t[keep], v[keep], off


def pushing_run(mb, folder, vreg, band, fine):
    """R14: the DCO's static pushing at the preset code and the corner: four copies of the ring at
    vreg +/- 5 mV and their control rail +/- 20 mV (model/isf.py's static deck, 20 ns), at 2.5 ps: the
    figure is the ratio of twins at one step, 100 steps a ring cycle (1 ps, the deck's default, cost
    60675 iterations at tt, 2026-12-23). Returns d ln f / d vreg (1/V)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(mb.isf.static_deck(folder, vreg, band, fine, tmax=2.5e-12), folder, "static", 20e-9, 3600)
    st = mb.isf.analyse_static(mb.isf.load(folder / "static.dat"), vreg, 5e-3, 20e-3)
    f_mid = 0.5 * (st["f_vreg_plus"] + st["f_vreg_minus"])
    kv = st["dfdv_vreg_hz_per_v"] / f_mid
    if not (np.isfinite(kv) and kv > 0):
        raise BenchError(f"pushing: d ln f / d vreg {kv!r} at band {band} fine {fine}, not positive")
    return float(kv), f_mid


def held_controls(codes, starts, vdd, first=(32, 64)):
    """The control nets held by the bench (no logic): band and fine from each code's start on (`first`,
    by default the logic's reset codes, before and at the operating point), nsel, the regulator on
    (en 1, fast 0), the divider in reset."""
    lines = [code_source(f"Vcb{i}", f"c_b{i}", i, [b for b, _ in codes], starts, first[0], vdd) for i in range(6)]
    lines += [code_source(f"Vcf{i}", f"c_f{i}", i, [f for _, f in codes], starts, first[1], vdd) for i in range(7)]
    lines += [f"Vcn0 c_n0 0 {vdd if NSEL & 1 else 0}", f"Vcn1 c_n1 0 {vdd if NSEL & 2 else 0}",
              f"Ven c_en 0 {vdd}", "Vfa c_fast 0 0", "Vrs c_rstb 0 0"]
    return "\n".join(lines) + "\n"


OUTS = ["err", "st2", "st1", "st0", "lock", "div_rstb", "n1", "n0", "reg_fast", "reg_en",
        "f6", "f5", "f4", "f3", "f2", "f1", "f0", "b5", "b4", "b3", "b2", "b1", "b0"]
# logic output -> pll_top control net
TO_TOP = {"reg_en": "c_en", "reg_fast": "c_fast", "n0": "c_n0", "n1": "c_n1", "div_rstb": "c_rstb",
          **{f"f{i}": f"c_f{i}" for i in range(7)}, **{f"b{i}": f"c_b{i}" for i in range(6)}}


def register_writes(writes, t_first_edge, vdd):
    """PWL sources for wr, addr[4:0], wdata[7:0]: write k is held across reference edge k (edge 0 at
    t_first_edge; the logic samples the port on ref's rising edge), changing mid-cycle; the first is
    there from time 0, so the logic's reset codes drive the DCO for one edge only."""
    names = ["wr"] + [f"a{i}" for i in range(5)] + [f"wd{i}" for i in range(8)]
    series = {n: [(0.0, 0)] for n in names}
    for k, (addr, data) in enumerate(writes):
        t0 = t_first_edge + (k - 0.5) * T
        vals = {"wr": 1, **{f"a{i}": (addr >> i) & 1 for i in range(5)}, **{f"wd{i}": (data >> i) & 1 for i in range(8)}}
        for n in names:
            last = series[n][-1][1]
            if vals[n] != last:
                series[n] = [(0.0, vals[n])] if t0 <= 0 else series[n] + [(t0, last), (t0 + EDGE, vals[n])]
    t_end = t_first_edge + (len(writes) - 0.5) * T
    for n in names:
        last = series[n][-1][1]
        if last:
            series[n] += [(t_end, 1), (t_end + EDGE, 0)]
    return "\n".join(f"V{n} s_{n} 0 " + pwl([(t, v * vdd) for t, v in series[n]]) for n in names)


# control nets that the bench holds at their tracking values until T_HAND, then hands to the logic
HANDED = [f"c_b{i}" for i in range(6)] + [f"c_f{i}" for i in range(7)] + ["c_en", "c_fast"]


def handover(writes, vdd):
    """Sources on the handed control nets: the preset band and fine codes (from the writes), en = 1 and
    fast = 0 until T_HAND, then the logic's outputs (bridged onto l_* nets), which are equal there.
    A run starts from the preset voltages; the logic's reset and REG_ON values before the jump (en 0
    until the first edge, fast 1 until the jump, the reset codes until the writes) took vreg down
    2.6 mV, 65 MHz at the ring, for tens of ns (run loop/tt ten, first try)."""
    vals = dict(writes)
    if 0x2 not in vals or 0x3 not in vals:
        raise BenchError("handover: the writes hold no BAND or FINE")
    level = {**{f"c_b{i}": (vals[0x2] >> i) & 1 for i in range(6)}, **{f"c_f{i}": (vals[0x3] >> i) & 1 for i in range(7)},
             "c_en": 1, "c_fast": 0}
    w = f"0.5*(1-tanh((time-{T_HAND:.12g})/20p))"
    return "\n".join(f"Bh_{n} {n} 0 v = {w}*{level[n] * vdd:g} + (1-{w})*v(l_{n[2:]})" for n in HANDED)


def cosim_block(lib, vdd, ckdiv="ckdiv"):
    """The logic through d_cosim (din 19 bits, dout 23, MSB first). ckdiv: the net that clocks the
    logic's fast counter; the split's settling run ties it low (s_ckdiv0): there div2's q carries the
    frequency as a number, not a clock, and the jump skips the search, so nothing reads the fast count."""
    ins = ["ckdiv", "fb", "wd7", "wd6", "wd5", "wd4", "wd3", "wd2", "wd1", "wd0", "a4", "a3", "a2", "a1", "a0", "wr", "up",
           "rstb", "ref"]
    analog_in = {"up": "up", "ref": "ref", "rstb": "s_rstb", "fb": "fb", "ckdiv": ckdiv}
    adc_in = " ".join(analog_in.get(n, f"s_{n}") for n in ins)
    nets = [TO_TOP.get(o, f"o_{o}") for o in OUTS]
    top_nets = " ".join(f"l_{n[2:]}" if n in HANDED else n for n in nets)
    tie = "Vck0 s_ckdiv0 0 0\n" if ckdiv == "s_ckdiv0" else ""
    return tie + f"""* the logic, co-simulated (rtl/pll_ctrl_cosim.sv); bridges with explicit delays
.model adcb adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE} fall_delay={BRIDGE})
.model dacb dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p)
.model pll_ctrl d_cosim simulation="{lib}" delay={BRIDGE}
Aadc [{adc_in}] [{' '.join('d_' + n for n in ins)}] adcb
Actrl [{' '.join('d_' + n for n in ins)}] [{' '.join('d_' + o for o in OUTS)}] pll_ctrl
Adac [{' '.join('d_' + o for o in OUTS)}] [{top_nets}] dacb
"""


def preset_writes(band, fine, high_gear, scale, frac=0, extra=()):
    """SCALE (the gain scale r the part would measure here, R22), BAND, FRAC (the integral's fraction,
    Q0.8: R13), FINE (which loads the integral with {FINE, FRAC}), the `extra` writes (address, value),
    then CTRL: the jump to tracking (bit 0), in the high gear (bit 1) or the final one. The jump keeps
    the written r. The high gear's length is the logic's reset value (checked above) and is not
    written. Every run writes N_WRITES, so the jump comes at the same reference edge."""
    if not (0 <= frac <= 255 and 0 <= fine <= 127 and 0 <= band <= 63 and SCALE_MIN <= scale <= SCALE_MAX):
        raise BenchError(f"preset writes: band {band}, fine {fine}, frac {frac}, scale {scale} out of range")
    out = [(0x10, scale), (0x2, band), (0x9, frac), (0x3, fine), *extra, (0x0, 0b11 if high_gear else 0b01)]
    if len(out) != N_WRITES:
        raise BenchError(f"preset writes: {len(out)} writes, the bench's timing is for {N_WRITES}")
    return out


def preset_fraction(fine, f_code, lsb, f_target):
    """The integral's preset {fine, frac} (frac Q0.8) whose dithered code gives f_target, from the
    frequency f_code measured at code `fine` and the LSB (Hz a code): x = fine + (f_target - f_code) / lsb,
    split into its whole part and 256ths. ValueError for a non-positive LSB or a code out of 0..127."""
    if not (np.isfinite(f_code) and np.isfinite(lsb) and np.isfinite(f_target)) or lsb <= 0:
        raise ValueError(f"preset fraction: LSB {lsb!r} must be positive and finite")
    x = fine + (f_target - f_code) / lsb
    whole = int(np.floor(x))
    frac = int(round((x - whole) * 256))
    if frac == 256:
        whole, frac = whole + 1, 0
    if not 0 <= whole <= 127 or (whole == 127 and frac > 0):
        raise ValueError(f"preset fraction: code {x:.3f} is outside the fine range")
    return whole, frac


N_WRITES = 5                 # register writes before the jump (preset_writes)
T_JUMP = T_FIRST + (N_WRITES - 1) * T   # the reference edge that samples the last write: the jump
T_HAND = T_JUMP + T / 2      # the bench hands the control nets to the logic (handover)


def loop_run(folder, files, vdd, lib, name, writes, shifts, tstop, vectors, state=None, top_name="pll_top",
             params=None, timeout=4 * 3600, tmax=TMAX_LOOP):
    """A closed-loop run: the logic from reset, the register writes from the first reference edge,
    the reference with its phase shifts. Returns the data and the wall time."""
    lines = [f"Vrs s_rstb 0 {pwl([(0, 0), (0.1e-9, 0), (0.1e-9 + EDGE, vdd)])}",
             register_writes(writes, T_FIRST, vdd),
             cosim_block(lib, vdd, "s_ckdiv0" if top_name == "pll_top_split" else "ckdiv"), handover(writes, vdd)]
    if state is not None:
        lines.append(f".include {state}")
    deck = head(name, files, params) + top(f"{vdd}", ref_source(shifts), top_name) + "\n".join(lines) + "\n"
    deck += tail(name, tstop, tmax, vectors, state=False)
    t0 = time.time()
    spice.run(deck, folder, name, stop_time=tstop, timeout=timeout)
    wall = time.time() - t0
    print(f"# run {name}: {wall:.0f} s of ngspice, {tstop * 1e9:.1f} ns", flush=True)
    return load(folder, name), wall


def twin_runs(folder, files, vdd, lib, writes, step, tstop, vectors, state, on_probe):
    """Runs probe, lock and step as one ngspice run from the same state (model/fork_run.py). A probe
    branch forked just before the alignment's shift runs to fb's first edge; on_probe(probe) then
    gives the alignment (s) that the shared run takes before it goes on; the twins fork just before
    the step, which branch step alone switches on. The twins share every time point up to that fork,
    the logic's state included. Returns {"lock": (data, wall), "step": (data, wall)}."""
    lines = [f"Vrs s_rstb 0 {pwl([(0, 0), (0.1e-9, 0), (0.1e-9 + EDGE, vdd)])}",
             register_writes(writes, T_FIRST, vdd), cosim_block(lib, vdd, "ckdiv"), handover(writes, vdd),
             "Valign kalign 0 dc 0", "Vkstep kstep 0 dc 0", f".include {state}"]
    t_align = T_JUMP + T / 4
    shifts = [(t_align, 1e-12, "kalign")] + [(tc, d, "kstep") for tc, d in step]
    deck = head("twins", files) + top(f"{vdd}", ref_source(switched=shifts)) + "\n".join(lines) + "\n"
    probe_vectors = ["v(ref)", "v(fb)", "v(vdd)", "v(xtop.rstb)"]
    saved = list(dict.fromkeys(vectors + probe_vectors))
    deck += f".save {' '.join(saved)}\n.tran {TMAX_LOOP:.4g} {tstop:.12g} 0 {TMAX_LOOP:.4g}\n.end\n"

    def answer(fold):
        probe = read_probe(load(fold, "probe"), vdd)
        return [f"alter valign dc = {on_probe(probe) * 1e12:.6f}"]

    # fork where a shift's first half is still below 1e-17 of itself
    t_probe = t_align - 20 * SHIFT_TAU
    t_fork = min(tc for tc, _ in shift_halves(step)) - 20 * SHIFT_TAU
    t0 = time.time()
    spice.run_forked(deck, folder, "twins", t_fork, vectors,
                     {"lock": "alter vkstep dc = 0", "step": "alter vkstep dc = 1"}, stop_time=tstop,
                     timeout=4 * 3600, probe={"fork": t_probe, "until": T_JUMP + 1.6 * T, "vectors": probe_vectors,
                                              "answer": answer})
    wall = time.time() - t0
    print(f"# run twins: {wall:.0f} s of ngspice, {tstop * 1e9:.1f} ns, the probe forked at {t_probe * 1e9:.2f} ns "
          f"and the twins at {t_fork * 1e9:.2f} ns", flush=True)
    return {"lock": (load(folder, "lock"), wall), "step": (load(folder, "step"), wall)}


def edges(d, key, vdd, min_count=3):
    """Rising edges of a vdd-level node at vdd/2."""
    return measure.crossings(d["time"], d[key], vdd / 2, "rise", min_count=min_count)


def ref_edges_of(d):
    t = d["time"]
    thr = measure.half_supply(d["v(vdd)"], t)
    return measure.crossings(t, d["v(ref)"], thr, "rise", min_count=3)


def compare_edges(ref_e, first, count):
    """The reference edges of compares 1..count after the jump (compare k at T_JUMP + k T)."""
    want = T_JUMP + T * np.arange(first, first + count)
    j = np.searchsorted(ref_e, want - T / 2)
    if np.any(j >= len(ref_e)) or np.any(np.abs(ref_e[np.minimum(j, len(ref_e) - 1)] - want) > T / 4):
        raise BenchError(f"reference edges of compares {first}..{first + count - 1} not found")
    return ref_e[j]


def compare_errors(d, vdd, first, count):
    """The reference edges of compares first..first+count-1, fb's rising edges, and the phase error at
    each of those compares (fb's nearest edge minus the reference edge)."""
    ref_c = compare_edges(ref_edges_of(d), first, count)
    fb_e = edges(d, "v(fb)", vdd)
    return ref_c, fb_e, phase_errors(ref_c, fb_e)


def read_probe(d, vdd):
    """fb's first rising edge after the divider's release, against the reference edge it meets."""
    t = d["time"]
    rel = measure.crossings(t, d["v(xtop.rstb)"], vdd / 2, "rise", min_count=1)
    rel = rel[rel > T_JUMP - T / 2]
    if len(rel) != 1:
        raise BenchError(f"probe: {len(rel)} releases of the divider after the jump, not one")
    fb = edges(d, "v(fb)", vdd, min_count=1)
    fb = fb[fb > rel[0]]
    if len(fb) == 0:
        raise BenchError("probe: no fb edge after the divider's release")
    (r1,) = compare_edges(ref_edges_of(d), 1, 1)
    return dict(t_rel=float(rel[0]), t_fb1=float(fb[0]), e0=float(fb[0] - r1))


def law_params(law, fine, f_meas, vreg, probe, creep=None, kv=0.0):
    """The split's behavioural regulator, DCO and divider, fitted: the parabola through fine 32, 64,
    96, moved to pass through the frequency measured at the preset code, at the vreg it was measured
    at (`vreg`); the pushing kv (d ln f / d vreg); the regulator's creep (v_inf, tau, residual: the
    run starts at v_inf - residual and relaxes to v_inf with tau; none: held at vreg); the divider's
    reset phase so that fb's first edge comes as long after the release as the probe's did."""
    f32, f64, f96 = law
    k1 = (f96 - f32) / 64
    k2 = (f96 - 2 * f64 + f32) / (2 * 32 ** 2)
    x = fine - 64
    f64_fit = f64 + (f_meas - (f64 + k1 * x + k2 * x * x))
    phr = 1 - (probe["t_fb1"] - probe["t_rel"]) * f_meas / N
    if not -1 < phr < 0.25:
        raise BenchError(f"split: the divider's reset phase {phr:.3f} is outside (-1, 0.25): fb's first edge "
                         f"came {(probe['t_fb1'] - probe['t_rel']) * 1e9:.3f} ns after the release")
    v_inf, tau, res = creep if creep is not None else (vreg, 1e-9, 0.0)
    return {"beh_vreg": vreg, "beh_f64": f64_fit, "beh_k1": k1, "beh_k2": k2, "beh_phr": phr,
            "beh_kv": kv, "beh_vinf": v_inf, "beh_vres": res, "beh_tau": tau}


def judge_settle(d, t_jump, t_end, lsb, vdd, scale):
    """Lock at the end of a settling run: the last LOCK_CYCLES compares before t_end."""
    t = d["time"]
    ref_e = ref_edges_of(d)
    fb_e = edges(d, "v(fb)", vdd)
    a, b = t_end - LOCK_CYCLES * T - T / 4, t_end - T / 4
    sel = (ref_e >= a) & (ref_e <= b)
    if sel.sum() < LOCK_CYCLES - 1:
        raise BenchError(f"only {sel.sum()} ref edges in the lock window")
    e = phase_errors(ref_e[sel], fb_e)
    limit_pp = limit_cycle_pp(lsb, scale)
    e_pp = measure.peak_to_peak(e)
    # slips: over the final gear, from the jump plus HI_LEN
    track = (ref_e >= t_jump + (HI_LEN + 2) * T) & (ref_e <= b)
    if track.sum() <= 2:
        raise BenchError("too few reference edges in the final gear to count slips")
    n_slip = slips(ref_e[track], fb_e)
    lock_flag = float(np.mean(d["v(o_lock)"][(t >= b - T) & (t <= b)])) > vdd / 2
    win = lock_window(e, up_decisions(t, d["v(up)"], ref_e[sel], vdd), n_slip, limit_pp)   # R12
    measured = win["ok"]
    # cycles to settle: from the jump to the first ref edge after which the phase error stays within
    # 1.5 limit cycles of its mean over the judged window
    all_e = phase_errors(ref_e, fb_e)
    center = float(np.mean(e))
    inside = np.abs(all_e - center) <= 1.5 * limit_pp
    last = int(np.searchsorted(ref_e, b))
    settle_t = None
    for i in range(int(np.searchsorted(ref_e, t_jump)), last):
        if inside[i:last].all():
            settle_t = ref_e[i] - t_jump
            break
    # every compare from the jump on, for the listing: an invalid level of up anywhere in the run
    every = ref_e[(ref_e >= t_jump) & (ref_e + T / 2 <= t[-1])]
    bad = every[up_levels(t, d["v(up)"], every, vdd) < 0] if every.size else every
    if bad.size:
        print(f"# settle: up undecided where the logic samples it at {bad.size} of {every.size} compares, at "
              + ", ".join(f"{x * 1e9:.2f}" for x in bad[:12]) + " ns", flush=True)
    return dict(e_pp=e_pp, e_mean=center, limit_pp=limit_pp, n_slip=n_slip, lock_flag=lock_flag,
                measured=measured, settle_t=settle_t, n_up=win["n_up"], n_undecided=int(bad.size))


def limit_cycle_pp(lsb, scale=64):
    """The final gear's bang-bang limit cycle, peak to peak (s): Kp_lo at the gain scale r held for
    latency + 1 cycles each way, one LSB held a reference cycle moving fb by lsb / (N fref) / fref."""
    t_lsb = lsb / (N * FREF * FREF)
    return 2 * (LATENCY_CYCLES + 1) * scaled_gain(KP_LO, scale) * t_lsb


def spur_and_power(d, a, b, vdd):
    """Reference spur at out and power from vdd over [a, b]."""
    t = d["time"]
    m = window(d, a - T, b + T)
    out_e = measure.crossings(t[m], d["v(out)"][m], vdd / 2, "rise", min_count=10)
    out_e = out_e[(out_e >= a) & (out_e <= b)]
    tie = measure.tie(out_e)
    spur = measure.spur_dbc(out_e, tie, FREF)
    mm = window(d, a, b)
    p = -float(np.trapezoid(d["i(Vdd)"][mm], t[mm]) / (t[mm][-1] - t[mm][0])) * vdd
    return spur, p


# --- the two paths -------------------------------------------------------------------------------

CONTROL_NETS = ["v(up)", "v(vreg)"] + [f"v(c_f{i})" for i in range(7)]   # saved in every transistor run (R12)


def codes_at(d, at, vdd):
    """The fine code on the control nets at the times `at`."""
    return sum((np.interp(at, d["time"], d[f"v(c_f{i})"]) > vdd / 2).astype(int) << i for i in range(7))


def split_path(folder, files, vdd, lib, state, vreg, band, fine, lsb, scale, law, f_meas, pushing, frac=0,
               fine_m=None, creep=None, extra_writes=()):
    """R10's split: the twins lock and step (b and c), whose run measures the probe first, then settle
    (a) beside them once the probe and `pushing` (a future of (kv, f)) are known, each from the preset
    state. Returns the figures, run lock's data (the model's detector and divider read it), the probe
    and the pushing."""
    fig = {"whole": 0}
    beh_files = [files[0], files[1], files[2], ROOT / "model/split_blocks.sp", split_top(folder)]
    t_end = T_JUMP + MAX_TRACK_CYCLES * T + T / 4
    # the twins stop at the last compare's ref edge (refrx's delay and the step after it) plus the T/2 at
    # which up and the code are read; run step's step after cycle STEP_PRE enters at compare STEP_PRE + 2
    t_twin = T_JUMP + (TWIN_CYCLES + 2) * T
    step = [(T_JUMP + (STEP_PRE + 1) * T + T / 4, STEP_PS * 1e-12)]
    writes = preset_writes(band, fine, False, scale, frac, extra_writes)
    sst = split_state(folder, state)
    vec = ["v(ref)", "v(fb)", "v(loc)", "v(vdd)"] + CONTROL_NETS
    found, ready = {}, threading.Event()

    # Delay the reference onto fb's first edge
    def on_probe(probe):
        found.update(probe)
        ready.set()
        return probe["e0"]

    with ThreadPoolExecutor(max_workers=2) as two:
        f_twins = two.submit(twin_runs, folder, files, vdd, lib, writes, step, t_twin, vec + ["v(out)", "i(Vdd)"],
                             state, on_probe)
        while not ready.wait(2.0):
            if f_twins.done():
                f_twins.result()
                raise BenchError("twins: the run ended without its probe")
        print(f"# run probe (branch of run twins): fb's first edge {found['e0'] * 1e12:.1f} ps after its reference "
              "edge", flush=True)
        kv, f_push = pushing.result()
        # (a) settle: behavioural regulator, DCO and dividers; the law passes through f_meas at the measured
        # code fine_m and at vreg (where f_meas was read); R14: the regulator creeps and the DCO pushes
        params = law_params(law, fine if fine_m is None else fine_m, f_meas, vreg, found, creep, kv)
        f_settle = two.submit(loop_run, folder, beh_files, vdd, lib, "settle",
                              preset_writes(band, fine, True, scale, frac, extra_writes), [], t_end,
                              ["v(ref)", "v(fb)", "v(vdd)", "v(o_lock)"] + CONTROL_NETS, state=sst,
                              top_name="pll_top_split", params=params, tmax=TMAX_SETTLE)
        runs = {"settle": f_settle.result(), **f_twins.result()}
    fig = judge_split(folder, runs, vdd, fine, frac, lsb, scale, params, t_end, fig)
    return fig, runs["lock"][0], dict(found), (kv, f_push)


def twin_response(e_step, e_twin, k_step, size):
    """The response to a reference phase step of `size` (s; positive = the reference delayed, so fb
    reads early) from twin runs alike but for the step entering at compare index k_step: (e_step -
    e_twin) / size from k_step on (near -1 at the step, towards 0 as the loop pulls back), the cycles
    until it first comes within half a step of 0 (-1: never), and its mean over the last quarter.
    ValueError when the twins differ before the step by more than a tenth of it (not twins), the step
    did not move the error by about -1, or for too short or non-finite input."""
    a, b = np.asarray(e_step, float), np.asarray(e_twin, float)
    if size == 0 or not np.isfinite(size):
        raise ValueError("twin response: the step size must be finite and not zero")
    if a.shape != b.shape or a.ndim != 1 or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("twin response: two finite series of one length are needed")
    if k_step < 1 or len(a) < k_step + 4:
        raise ValueError("twin response: too few compares before or after the step")
    if np.max(np.abs(a[:k_step] - b[:k_step])) > 0.1 * abs(size):
        raise ValueError(f"twin response: the runs differ by {np.max(np.abs(a[:k_step] - b[:k_step])) * 1e12:.3f} ps "
                         "before the step: not twins")
    rel = (a[k_step:] - b[k_step:]) / size
    if rel[0] > -0.5:
        raise ValueError(f"twin response: the error moved by {rel[0]:.2f} steps at the step, not about -1")
    back = np.nonzero(rel > -0.5)[0]
    return rel, int(back[0]) if back.size else -1, float(np.mean(rel[-max(1, len(rel) // 4):]))


def decision_delay(t, v_up, ref_edges, vdd):
    """The detector's decision time in a run: from each reference rising edge to up's vdd/2 crossing in
    the quarter period after it, where up changed; the worst. ValueError when up never changed."""
    t, v_up, ref_edges = (np.asarray(x, float) for x in (t, v_up, ref_edges))
    worst = None
    for kind in ("rise", "fall"):
        try:
            cr = measure.crossings(t, v_up, vdd / 2, kind, min_count=1)
        except ValueError:
            continue
        for r in ref_edges:
            hit = cr[(cr > r) & (cr < r + T / 4)]
            if hit.size:
                worst = max(worst or 0.0, float(hit[0] - r))
    if worst is None:
        raise ValueError("decision delay: up never changed within a quarter period of a reference edge")
    return worst


def divider_delay(loc_edges, fb_edges):
    """loc's rise to fb's rise (the retime flop's clock to q): the mean over fb's edges of fb less the
    loc edge before it. ValueError for no fb edge with a loc edge before it."""
    loc_edges, fb_edges = np.asarray(loc_edges, float), np.asarray(fb_edges, float)
    k = np.searchsorted(loc_edges, fb_edges) - 1
    ok = k >= 0
    if not ok.any():
        raise ValueError("divider delay: no fb edge with a loc edge before it")
    d = fb_edges[ok] - loc_edges[k[ok]]
    if np.any(d <= 0) or np.any(d > T / N):
        raise ValueError("divider delay: an fb edge further than one DCO period from the loc edge before it")
    return float(np.mean(d))


def judge_split(folder, runs, vdd, fine, frac, lsb, scale, params, t_end, fig=None):
    """The split's figures from its three runs: runs = {"settle", "lock", "step": (data, wall s)}, as
    split_path ran them (or as loaded again from a run folder's .dat files, to read a run once more);
    params: the settle run's behavioural parameters (listed among the figures). Writes step.csv."""
    fig = {"whole": 0} if fig is None else fig
    d, wall_a = runs["settle"]
    j = judge_settle(d, T_JUMP, t_end, lsb, vdd, scale)
    e_start = compare_errors(d, vdd, 1, 1)[2][0]
    if j["measured"] != j["lock_flag"]:
        print(f"# settle: measured lock {int(j['measured'])} but the logic's flag {int(j['lock_flag'])}: they disagree", flush=True)
    fig.update({"settle_locked": int(j["measured"] and j["lock_flag"]), "settle_phase_err_pp_ps": j["e_pp"] * 1e12,
                "settle_phase_err_mean_ps": j["e_mean"] * 1e12, "settle_limit_cycle_pp_ps": j["limit_pp"] * 1e12,
                "settle_slips": j["n_slip"], "settle_up_count": j["n_up"], "settle_lock_flag": int(j["lock_flag"]),
                "settle_up_undecided": j["n_undecided"],
                "settle_start_err_ps": e_start * 1e12,
                "settle_ns": j["settle_t"] * 1e9 if j["settle_t"] is not None else -1, "settle_wall_s": wall_a})
    fig.update({k: v for k, v in params.items() if k != "beh_vreg"})

    # (b, c) the twins: transistors, started in lock, final gear
    d, wall_l = runs["lock"]
    ref_c, fb_e, e = compare_errors(d, vdd, 1, TWIN_CYCLES)
    ups = up_levels(d["time"], d["v(up)"], ref_c, vdd)       # every compare, for the listing (-1: undecided)
    n_undecided = int(np.sum(ups[:STEP_SKIP] < 0))
    if n_undecided:
        print(f"# lock: up undecided where the logic samples it at compare(s) "
              f"{', '.join(str(k + 1) for k in np.nonzero(ups < 0)[0])} (listed as -1 in step.csv; the judged "
              f"window is cycles {STEP_SKIP + 1} to {TWIN_CYCLES})", flush=True)
    codes = codes_at(d, ref_c + T / 2, vdd)
    vreg_c = np.interp(ref_c + T / 2, d["time"], d["v(vreg)"])
    limit_pp = limit_cycle_pp(lsb, scale)
    win_e = e[STEP_SKIP:TWIN_CYCLES]
    # R12: run lock's last LOCK_WIN cycles judged as the lock detector would; slips counted from compare 1
    win_ups = up_decisions(d["time"], d["v(up)"], ref_c[STEP_SKIP:TWIN_CYCLES], vdd)
    win = lock_window(win_e, win_ups, slips(ref_c, fb_e), limit_pp)
    hold = win["ok"]
    print(f"# lock: compares 1 to {STEP_SKIP}: {', '.join(f'{x * 1e12:.2f}' for x in e[:STEP_SKIP])} ps (the start's "
          f"transient, outside the window)", flush=True)
    print(f"# lock: cycles {STEP_SKIP + 1} to {TWIN_CYCLES}: up {win['n_up']} of {win['w']} (locked within "
          f"{win['up_lo']:.1f}..{win['up_hi']:.1f}, both decisions {int(win['both'])}), {win['pp'] * 1e12:.2f} ps pp "
          f"against 3 x {limit_pp * 1e12:.2f}: {'locked' if hold else 'NOT locked'}", flush=True)
    spur, power = spur_and_power(d, ref_c[STEP_SKIP], ref_c[TWIN_CYCLES - 1], vdd)
    # (b) ten cycles: the first TEN_CYCLES of the window, each fb cycle's count of DCO edges, and the
    # correction's sign over the window (it needs both decisions)
    fb_c = ref_c + e
    cnt = counts_per_cycle(fb_c[STEP_SKIP:STEP_SKIP + TEN_CYCLES + 1], edges(d, "v(loc)", vdd, min_count=N))
    try:
        corr = correction(win_e, ups=win_ups)
    except ValueError as exc:            # undecided: not a pass
        print(f"# ten: {exc}", flush=True)
        corr = None
    ten_ok = bool(np.all(cnt == N)) and corr is not None and corr < 0
    fig.update({"ten_count_min": int(cnt.min()), "ten_count_max": int(cnt.max()), "ten_ok": int(ten_ok),
                "lock_wall_s": wall_l})
    if corr is not None:
        fig["ten_correction_ps"] = corr * 1e12
    # (c) the step: run step against its twin
    d_s, wall_c = runs["step"]
    ref_s, _, e_s = compare_errors(d_s, vdd, 1, TWIN_CYCLES)
    k0 = STEP_PRE + 1
    rel, half, tail_mean = twin_response(e_s, e, k0, STEP_PS * 1e-12)
    rows = ["compare,ref_edge_s,phase_error_s,twin_phase_error_s,response_steps,up,fine,vreg_v"] + [
        f"{k + 1},{ref_s[k]:.12e},{e_s[k]:.6e},{e[k]:.6e},{(rel[k - k0] if k >= k0 else 0.0):.5f},{ups[k]},{codes[k]},"
        f"{vreg_c[k]:.6f}" for k in range(TWIN_CYCLES)]
    (Path(folder) / "step.csv").write_text("\n".join(rows) + "\n")
    # the expected slew after the step at this corner: Kp_lo x LSB a cycle, plus the integral's ramp of
    # Ki_lo x LSB a cycle per cycle, both at the gain scale r, in ps of fb (one LSB held a cycle moves fb
    # by t_lsb)
    t_lsb = lsb / (N * FREF * FREF)
    kp, ki = scaled_gain(KP_LO, scale), scaled_gain(KI_LO, scale)
    slew = -float(np.polyfit(np.arange(8), (e_s - e)[k0:k0 + 8], 1)[0])    # measured: the pull-back a cycle
    fig.update({"step_hold_pp_ps": win["pp"] * 1e12, "step_up_count": win["n_up"], "step_up_undecided": n_undecided,
                "step_start_err_ps": e[0] * 1e12, "step_half_cycles": half, "step_tail": tail_mean,
                "step_wall_s": wall_c, "step_slew_ps": slew * 1e12, "step_expect_slew_ps": kp * t_lsb * 1e12,
                "step_expect_ramp_ps": ki * t_lsb * 1e12,
                "step_code_mean_window": float(np.mean(codes[STEP_SKIP:TWIN_CYCLES])),
                "window_phase_err_mean_ps": float(np.mean(win_e)) * 1e12})
    print(f"# step: expected slew {kp * t_lsb * 1e12:.3f} ps a cycle (Kp_lo x LSB at r = {scale}) plus "
          f"{ki * t_lsb * 1e12:.4f} ps a cycle per cycle; measured {slew * 1e12:.3f} ps a cycle over the 8 cycles "
          f"after the step (twins' difference); back within half a step after {half} cycles; code mean in the "
          f"window {np.mean(codes[STEP_SKIP:TWIN_CYCLES]):.3f} against the preset {fine + frac / 256:.3f}", flush=True)
    if hold:
        fig.update({"spur_dbc": spur, "power_mw": power * 1e3})
    else:   # R12: never a row's figure from an unlocked window
        print(f"# spur {spur:.1f} dBc and power {power * 1e3:.2f} mW are from an UNLOCKED window: "
              "printed as spur_unlocked_dbc and power_unlocked_mw, not as the rows' figures", flush=True)
        fig.update({"spur_unlocked_dbc": spur, "power_unlocked_mw": power * 1e3})
    fig["locked"] = int(fig["settle_locked"] == 1 and ten_ok and hold)
    return fig


def model_bench():
    """benches/model.py as a module (its characterisation, calibration, law and step response)."""
    spec = importlib.util.spec_from_file_location("bench_model", ROOT / "benches/model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def scaled_law(params, k):
    """The model's parameters with the DCO's law scaled by k in frequency (1/f's coefficients over k)."""
    if not (np.isfinite(k) and k > 0):
        raise ValueError(f"law scale {k!r} must be positive")
    out = dict(params)
    for name in ("dco_p0_s", "dco_p1_s", "dco_p2_s"):
        out[name] = params[name] / k
    return out


def local_law(mb, params, band, fine, f_c, lsb, iters=8):
    """The model's law moved onto two transistor figures at one code: f_c at (band, fine) and the
    local LSB, f(fine + 1) - f(fine). The fine step in band steps (dco_rf) is scaled by the LSB's
    ratio and the law by f_c's, in turn, until both hold within 1e-4 (ValueError if they don't, or for
    a non-positive input)."""
    if not (np.isfinite(f_c) and np.isfinite(lsb)) or f_c <= 0 or lsb <= 0 or not 0 <= fine <= 126:
        raise ValueError(f"local law: f {f_c!r}, LSB {lsb!r} at fine {fine} cannot be fitted")
    out = dict(params)
    for _ in range(iters):
        out = scaled_law(out, f_c / float(mb.law_freq(out, band, fine)))
        lsb_law = float(mb.law_freq(out, band, fine + 1) - mb.law_freq(out, band, fine))
        if lsb_law <= 0:
            raise ValueError("local law: the model's law does not rise with the fine code")
        if abs(lsb_law / lsb - 1) < 1e-4 and abs(float(mb.law_freq(out, band, fine)) / f_c - 1) < 1e-6:
            return out
        out["dco_rf"] = out["dco_rf"] * lsb / lsb_law
    raise ValueError(f"local law: not fitted to f {f_c:.6g} and LSB {lsb:.6g} in {iters} steps")


LAW_FROM = 5                 # run lock's compares from this one to the step give the model's law: the
                             # first four carry refrx's start (ref's period 0.4 to 1.1 ps short at
                             # compare 1, within 0.05 ps by compare 5; CI run of 2026-12-25)


def lock_law(e, codes, fine, lsb_hold, first=LAW_FROM, last=STEP_PRE + 1):
    """The DCO's frequency at `fine` and its LSB as the locked loop runs them, from run lock's phase
    errors e (s) and fine codes (the code each compare's edge set) at compares `first` to `last`
    (1-based, all before the step): each cycle's change of the error against the code it ran on, de_k
    = -t_lsb (code_k - x), least squares; then LSB = t_lsb N fref^2 and f(fine) = N fref + LSB (fine -
    x). Read against ref's own edges, so ref's drift is folded into f. Returns (f, LSB, x, rms of the
    fit, s). ValueError for fewer than two codes in the cycles, input that is not finite, and an LSB
    outside half to twice lsb_hold (run hold's)."""
    e, codes = np.asarray(e, float), np.asarray(codes, float)
    if e.ndim != 1 or e.shape != codes.shape or not (np.all(np.isfinite(e)) and np.all(np.isfinite(codes))):
        raise ValueError("lock law: phase errors and codes must be finite series of one length")
    if first < 1 or last > len(e) or last - first < 3:
        raise ValueError(f"lock law: compares {first} to {last} of {len(e)} can't be read")
    de = np.diff(e[first - 1:last])
    c = codes[first - 1:last - 1]
    if np.unique(c).size < 2:
        raise ValueError(f"lock law: one code only ({int(c[0])}) in compares {first} to {last}")
    slope, icpt = np.polyfit(c, de, 1)
    t_lsb = -slope
    lsb = t_lsb * N * FREF * FREF
    if not 0.5 * lsb_hold <= lsb <= 2 * lsb_hold:
        raise ValueError(f"lock law: an LSB of {lsb / 1e6:.3f} MHz against {lsb_hold / 1e6:.3f} MHz held")
    x = icpt / t_lsb
    rms = float(np.sqrt(np.mean((de - (icpt + slope * c)) ** 2)))
    return N * FREF + lsb * (fine - x), float(lsb), float(x), rms


def detector_balance(e, ups, first=2):
    """The detector's balance points in a locked run, from its phase errors e (s) and decisions ups (1 =
    fb late) at compares `first` on, each read after the decision before it: after a 0, the point
    half way between the latest error still read early and the earliest read late, and after a 1
    alike. Returns (offset, hysteresis): their mean, and the first less the second, at least 0.
    ValueError for a decision other than 0 or 1 (an undecided compare included), errors that are not
    finite, and a run in which either kind of decision never followed both itself and the other."""
    e, ups = np.asarray(e, float), np.asarray(ups)
    if e.ndim != 1 or e.shape != ups.shape or not np.all(np.isfinite(e)) or first < 1 or len(e) - first < 4:
        raise ValueError("detector balance: finite errors, one decision each, and a few compares are needed")
    if not np.all((ups == 0) | (ups == 1)):
        raise ValueError("detector balance: a decision is not 0 or 1")
    k = np.arange(first, len(e))
    points = []
    for before in (0, 1):
        kb = k[ups[k - 1] == before]
        early, late = e[kb][ups[kb] == 0], e[kb][ups[kb] == 1]
        if early.size == 0 or late.size == 0:
            raise ValueError(f"detector balance: after a decision of {before}, the run never decided "
                             f"{'late' if late.size == 0 else 'early'}")
        points.append((early.max() + late.min()) / 2)
    return float(np.mean(points)), float(max(0.0, points[0] - points[1]))


def pi_codes(fine, frac, scale, ups, first_up=0):
    """The fine codes the logic's final gear drives from the preset {fine, frac} at the gain scale r
    (rtl/pll_pi.sv): at each edge integral += s Ki, word = integral + s Kp, clamped, and the word's
    fraction into a first-order delta-sigma modulator (its carry added to the code), s = +1 for a
    decision of 1 (fb late). Code k is the one compare k's edge sets, from the decision before it:
    first_up at the jump's edge, then ups[0], ups[1], ... (len(ups) + 1 codes)."""
    kp = round(scaled_gain(KP_LO, scale) * 256)
    ki = round(scaled_gain(KI_LO, scale) * 256)
    top = (1 << 15) - 1
    integ, acc, codes = fine * 256 + frac, 0, []
    for u in [first_up, *ups]:
        sign = 1 if u == 1 else -1
        integ = min(top, max(0, integ + sign * ki))
        word = min(top, max(0, integ + sign * kp))
        total = acc + (word & 255)
        codes.append(min(127, (word >> 8) + (total >> 8)))
        acc = total & 255
    return codes


def replay_decisions(ups, codes, fine, frac, scale, most=4):
    """The decisions the logic took at compares 1 to len(ups), from the detector's levels as read (1,
    0, or -1 where undecided) and the fine codes it then drove (codes[k] at compare k + 1, one more than
    ups): every undecided one is taken as the 0 or 1 with which pi_codes gives those codes. ValueError
    when no choice, or more than one, gives them (a decided run whose codes the replay misses included),
    or for more than `most` undecided."""
    ups, codes = [int(u) for u in ups], [int(c) for c in codes]
    if len(codes) != len(ups) + 1 or any(u not in (-1, 0, 1) for u in ups):
        raise ValueError("replay: decisions (1, 0 or -1) and one code more are needed")
    open_ = [k for k, u in enumerate(ups) if u < 0]
    if len(open_) > most:
        raise ValueError(f"replay: {len(open_)} undecided compares, at most {most} are resolved")
    found = []
    for bits in range(1 << len(open_)):
        trial = list(ups)
        for j, k in enumerate(open_):
            trial[k] = (bits >> j) & 1
        if pi_codes(fine, frac, scale, trial) == codes:
            found.append(trial)
    if len(found) != 1:
        raise ValueError(f"replay: {len(found)} choices of the undecided compares {[k + 1 for k in open_]} "
                         "give the codes the logic drove")
    return found[0]


def model_step(mb, params, band, fine, frac, scale, folder):
    """loop.step_err_pct: the model's response to run step's 20 ps reference step, read as the
    transistors' is, the difference of twins alike but for the step, against the transistors' (step.csv
    in the folder); `params` are the model's, with the law the locked loop runs (`lock_law`).

    The model's twins start from the transistors' state at the step: their logic takes the decisions
    run lock's detector took at every compare before the step (replay_decisions, from up and the
    codes), so the integral, its fraction and the modulator are the transistors' there (the fine codes
    are checked), and the reference is shifted so that the model's phase over the last four compares
    before the step is run lock's. From the step on the model decides for itself. Placed on its own
    limit cycle instead, the model's integral sat up to 0.1 LSB from the transistors' at ff, and the
    pull-back after the step turns on it (loop bench, CI run of 2026-12-25)."""
    rows = (Path(folder) / "step.csv").read_text().splitlines()
    if not rows or not rows[0].startswith("compare,ref_edge_s,phase_error_s,twin_phase_error_s,response_steps,up,fine"):
        raise BenchError("model step: step.csv from runs step and lock is missing or garbled")
    try:
        cols = np.array([[float(x) for x in r.split(",")[:7]] for r in rows[1:]])
    except ValueError:
        raise BenchError("model step: step.csv holds a value that is not a number") from None
    if cols.ndim != 2 or cols.shape[0] != TWIN_CYCLES or cols.shape[1] != 7:
        raise BenchError(f"model step: step.csv holds {cols.shape[0] if cols.ndim == 2 else 0} compares, not {TWIN_CYCLES}")
    e_tr, e_tw, ups, codes = cols[:, 2], cols[:, 3], cols[:, 5].astype(int), cols[:, 6].astype(int)
    k0 = STEP_PRE + 1
    post = len(e_tr) - k0
    rel_tr = twin_response(e_tr, e_tw, k0, STEP_PS * 1e-12)[0]
    try:
        decide = replay_decisions(ups[:k0], codes[:k0 + 1], fine, frac, scale)
    except ValueError as exc:
        raise BenchError(f"model step: {exc}") from None
    runs = {}
    for name, size in (("model_twin", 0.0), ("model_step", STEP_PS * 1e-12)):
        runs[name] = np.asarray(mb.replayed_step(params, band, fine, frac, size, decide, codes[:k0], e_tw[:k0], post,
                                                 folder=Path(folder) / name, n=N, scale=scale), float)
    e_m, e_mt = runs["model_step"], runs["model_twin"]
    if not (np.all(np.isfinite(e_m[k0 - 1:])) and np.all(np.isfinite(e_mt[k0 - 1:]))):
        raise BenchError("model step: a compare from the step on has no fb edge near it in the model")
    # the first compares after the jump can lie before the reference's shift is undone (both twins alike)
    e_m2 = np.where(np.isfinite(e_m), e_m, 0.0)
    e_mt2 = np.where(np.isfinite(e_mt), e_mt, 0.0)
    rel_m, half_m, _ = twin_response(e_m2, e_mt2, k0, STEP_PS * 1e-12)
    err = step_err_pct(rel_tr, rel_m)
    mis = float(np.sqrt(np.mean((e_mt[LAW_FROM - 1:k0] - e_tw[LAW_FROM - 1:k0]) ** 2)))
    rows = ["compare,model_phase_error_s,model_twin_phase_error_s,model_response_steps"] + [
        f"{k + 1},{e_m[k]:.6e},{e_mt[k]:.6e},{(rel_m[k - k0] if k >= k0 else 0.0):.5f}" for k in range(len(e_m))]
    (Path(folder) / "step_model.csv").write_text("\n".join(rows) + "\n")
    print(f"# model step: the model's twins (model, fitted at the corner) against runs step and lock (schematic): "
          f"{err:.1f} % of the transistors' own correction (4-cycle block means over the {post} cycles after the "
          f"step); both from run lock's state at the step (its {k0} decisions replayed, codes checked), the model's "
          f"phase {mis * 1e12:.2f} ps rms from run lock's over compares {LAW_FROM} to {k0}; model back within half a "
          f"step after {half_m} cycles", flush=True)
    return {"step_err_pct": err, "step_model_half_cycles": half_m, "step_model_phase_rms_ps": mis * 1e12}


def ends_run(mb, folder, files):
    """The corner's two frequency ends on the model bench's DCO deck (the range bench's: sfreg, dco and
    three obufs, the regulator on from its operating point, the ring kicked), band 0 fine 0 then band 63
    fine 127, as the model bench's probe reads them, and the ring's current from the regulator's own
    supply at each. Planning (period_plan) and the model's law and regulator load (model_params).
    Returns {code: (f, i)}."""
    c = mb.Corner(folder, files[:2])
    codes = [(0, 0), (63, 127)]
    steps = [(0.0, codes[0], 25e-9, 33e-9), (33.0137e-9, codes[1], 36e-9, 40e-9)]
    # 1.4 ps: 50 steps a cycle up to 14.3 GHz (the top code at ff reads 13.9 GHz); the code changes
    # off the time step's grid (at 33 ns exactly the step collapsed at a control source)
    text = c.dco_deck("ends", [(0.0, codes[0]), (33.0137e-9, codes[1])], codes[0], 40e-9, 1.4e-12)
    spice.run(text, c.folder, "ends", stop_time=40e-9, timeout=1800)
    d = c.range.load(c.folder, "ends")
    return c, {code: (c.range.window_freq(d, a, b, f"ends {code}"), -c.range.mean_over(d, "i(Vdr)", a, b))
               for _, code, a, b in steps}


def period_law(f_lo, f_hi):
    """The model's DCO law 1/f = p0 + p1 x, x = (63 - band) + rf (127 - fine), on the period model's
    straight line through run ends' two codes (band 0 fine 0 at f_lo, band 63 fine 127 at f_hi), a band
    1.3 fine ranges wide."""
    rf = 1.3 / 127
    return {"dco_p0_s": 1 / f_hi, "dco_p1_s": (1 / f_lo - 1 / f_hi) / (63 + 127 * rf), "dco_p2_s": 0.0, "dco_rf": rf}


def model_params(mb, c, ends, band, fine, f_c, lsb, vreg, div_delay, pd_offset, pd_tdec, pd_hyst=0.0):
    """The model's parameters for its step run at this corner, from this bench's own runs: the DCO law
    1/f = p0 + p1 x, x = (63 - band) + rf (127 - fine) through run ends' two codes (the period model's
    straight line, rf of a band 1.3 fine ranges wide), then moved onto f_c and lsb at the preset code
    (local_law: run lock's, from lock_law), with no pushing (dco_kv_per_v = 0: vdd is held in the step runs); the
    regulator's vdd -> vreg transfer from its .ac at the ring's current (interpolated in frequency between
    run ends' two codes to f_c) and its settled vreg from run hold (vdd is held: the transfer multiplies a
    zero input); the divider's delay, the detector's balance points and decision time read in run lock;
    no noise (the step runs are noiseless). Returns (params, regulator fit's worst dB)."""
    (f_lo, i_lo), (f_hi, i_hi) = ends[(0, 0)], ends[(63, 127)]
    i_load = i_lo + (i_hi - i_lo) * (f_c - f_lo) / (f_hi - f_lo)
    reg, reg_err, *_ = mb.run_reg_ac(c, i_load, vreg)
    params = {"fref_hz": FREF, "vdd_v": c.vdd, **period_law(f_lo, f_hi), "dco_kv_per_v": 0.0, "dco_vreg0_v": vreg, "dco_wfm_jit_s": 0.0,
              "reg_vreg0_v": vreg, **reg,
              # the logic's own wait in REG_ON, a stated stand-in (the regulator's start is the sfreg
              # bench's and the model bench's): the jump comes after the model's regulator has settled
              "reg_tstart_s": mb._rtl_int("REG_FAST_CYC") / FREF,
              # the divider counts right to 1.1 x the fastest code (the divider bench's rows); the step
              # runs stay within a few MHz of N x fref
              "div_delay_s": div_delay, "div_fmax_hz": 1.1 * f_hi, "cnt_fmax_hz": mb.cnt_fmax(),
              "pd_offset_s": pd_offset, "pd_tdec_s": pd_tdec, "pd_sigma_s": 0.0, "pd_hyst_s": pd_hyst,
              "ref_jit_s": 0.0}
    return local_law(mb, params, band, fine, f_c, lsb), reg_err


def whole_path(folder, files, vdd, lib, state, band, fine, lsb, scale, frac=0):
    t_step = T_JUMP + MAX_TRACK_CYCLES * T + T / 4
    tstop = T_JUMP + (MAX_TRACK_CYCLES + STEP_AFTER + 0.25) * T
    d, wall = loop_run(folder, files, vdd, lib, "whole", preset_writes(band, fine, True, scale, frac), [(t_step, STEP_PS * 1e-12)],
                       tstop, ["v(ref)", "v(fb)", "v(out)", "v(loc)", "v(vdd)", "i(Vdd)", "v(o_lock)"] + CONTROL_NETS,
                       state=state)
    j = judge_settle(d, T_JUMP, t_step, lsb, vdd, scale)
    ref_c = compare_edges(ref_edges_of(d), MAX_TRACK_CYCLES - SPUR_CYCLES, SPUR_CYCLES + 1)
    spur, power = spur_and_power(d, ref_c[0], ref_c[-1], vdd)
    if j["measured"] != j["lock_flag"]:
        print(f"# whole: measured lock {int(j['measured'])} but the logic's flag {int(j['lock_flag'])}: they disagree", flush=True)
    return {"locked": int(j["measured"] and j["lock_flag"]), "whole": 1, "spur_dbc": spur, "power_mw": power * 1e3,
            "phase_err_pp_ps": j["e_pp"] * 1e12, "phase_err_mean_ps": j["e_mean"] * 1e12,
            "limit_cycle_pp_ps": j["limit_pp"] * 1e12, "slips": j["n_slip"], "lock_flag": int(j["lock_flag"]),
            "settle_ns": j["settle_t"] * 1e9 if j["settle_t"] is not None else -1, "up_undecided": j["n_undecided"],
            "loop_wall_s": wall}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--whole", action="store_true", help="the whole transistor run instead of the split")
    args = ap.parse_args(argv)
    t_all = time.time()
    corner = spice.corner_name()
    folder = spice.run_folder(f"loop{'-whole' if args.whole else ''}/{corner}")
    lib = ROOT / "build/cosim/pll_ctrl_cosim.so"
    if not lib.is_file():
        raise BenchError(f"no logic library {lib}: run `make cosim` first")
    vdd = spice.corner_values()["vdd"]
    files = [spice.header(folder), spice.netlist(folder, CELLS), spice.kit_cells(folder, ["BUFx2_ASAP7_75t_L"]),
             ROOT / "spice/pll_top.sp"]
    f_out = N * FREF

    # R17: the band search and calibration are the model's bench's; this bench measures only what its
    # preset and the model's step run need (R23: cost counted): run ends plans the code, run start
    # settles the ring at it from the operating point, run hold measures it on this deck at its step
    mb = model_bench()
    t0 = time.time()
    c, ends = ends_run(mb, Path(folder) / "ends", files)
    (f_lo, _), (f_hi, _) = ends[(0, 0)], ends[(63, 127)]
    band0, x0 = period_plan(mb.period_model(f_lo, f_hi), f_out)
    fine0 = int(min(126, max(0, np.floor(x0))))
    fine_first = fine0 + START_DL if fine0 + START_DL <= 127 else fine0 - START_DL
    print(f"# run ends: band 0 fine 0 {f_lo / 1e9:.4f} GHz, band 63 fine 127 {f_hi / 1e9:.4f} GHz "
          f"({time.time() - t0:.0f} s); planned code band {band0} fine {x0:.1f} (period model)", flush=True)
    t0 = time.time()
    state, vreg, f_first, f_0, trace = start_run(folder, files, vdd, band0, fine0, fine_first)
    traces = [trace]
    lsb0 = (f_first - f_0) / (fine_first - fine0)
    band, fine = plan_hold_code(band0, fine0, f_0, lsb0, f_out)
    print(f"# run start: {time.time() - t0:.0f} s, band {band0}: fine {fine_first} {f_first / 1e9:.6f} GHz, fine {fine0} "
          f"{f_0 / 1e9:.6f} GHz at {TMAX_PRE * 1e12:g} ps, vreg {vreg:.4f} V; LSB {lsb0 / 1e6:.3f} MHz over "
          f"{START_DL} codes; first hold code band {band} fine {fine}", flush=True)
    prev = (band0, fine0)
    settled = False
    for i in range(HOLD_RUNS):
        t0 = time.time()
        name = f"hold{i + 1}"
        state, vreg, (f_a, f_b), (f_a1, f_b1), trace, vref = hold_run(folder, files, vdd, state, prev, (band, fine),
                                                                       name=name)
        traces.append(trace)
        lsb, x, nxt = next_hold(fine, f_b, f_b1, f_out)
        # R22: the gain scale the part would run at this code, from its local LSB (run start's LSB lies
        # on its planning band: at ss 2.80 MHz on band 61 against 3.26 on band 62, where the loop runs)
        scale = gain_scale(lsb)
        drift, settled_lo = preset_settled(f_a, f_b, lsb, scale=scale)
        drift1, settled_hi = preset_settled(f_a1, f_b1, lsb, scale=scale)
        settled = settled_lo and settled_hi
        print(f"# run {name}: {time.time() - t0:.0f} s, band {band}: fine {fine} {f_a / 1e9:.6f} then {f_b / 1e9:.6f} GHz, "
              f"fine {fine + 1} {f_a1 / 1e9:.6f} then {f_b1 / 1e9:.6f} GHz, vreg {vreg:.4f} V; LSB {lsb / 1e6:.3f} MHz; "
              f"N x fref at code {x:.3f}; drift {drift / 1e3:.1f} and {drift1 / 1e3:.1f} kHz a cycle against "
              f"Ki_lo x LSB {scaled_gain(KI_LO, scale) * lsb / 1e3:.1f} at r = {scale} ({'settled' if settled else 'NOT settled'})",
              flush=True)
        if nxt is None and settled:
            break
        if i == HOLD_RUNS - 1:
            print(f"# preset: after {HOLD_RUNS} hold runs N x fref lies at code {x:.3f} (reach {HOLD_REACH} of the "
                  f"measured code {fine}), {'settled' if settled else 'NOT settled'}", flush=True)
            break
        prev = (band, fine + 1)
        if nxt is None:                # in reach, not settled: the same codes held again
            continue
        if not 0 <= x <= 127:          # past this band's ends: the next band, planning only
            band, fine = plan_hold_code(band, fine, f_b, lsb, f_out)
        else:
            fine = nxt
    f_meas = f_b

    # Bring up refrx, the detector and the dividers on the whole deck
    t0 = time.time()
    state, trace = warm_run(folder, files, vdd, state, (band, fine + 1))
    traces.append(trace)
    print(f"# run warm: {time.time() - t0:.0f} s, band {band} fine {fine + 1} held {T_WARM * 1e9:g} ns on the whole deck",
          flush=True)

    # R13: the integral's fraction, so that the dithered code gives N x fref (written before FINE)
    fine_w, frac = preset_fraction(fine, f_meas, lsb, f_out)
    print(f"# preset: code {fine} at {f_meas / 1e9:.6f} GHz, LSB {lsb / 1e6:.3f} MHz (measured, codes {fine} and {fine + 1}): "
          f"integral {{FINE, FRAC}} = {{{fine_w}, {frac}}} ({fine_w + frac / 256:.3f}); SCALE r = {scale} (Kp_lo "
          f"{scaled_gain(KP_LO, scale):.4f} LSB, {scaled_gain(KP_LO, scale) * lsb / 1e6:.3f} MHz)", flush=True)
    figures = {"preset_band": band, "preset_fine": fine_w, "preset_frac": frac, "preset_err_lsb": (f_meas - f_out) / lsb,
               "preset_drift_khz": max(abs(drift), abs(drift1)) / 1e3, "preset_settled": int(settled), "lsb_mhz": lsb / 1e6,
               "vreg_v": vreg, "preset_x": x, "hold_runs": i + 1, "gain_scale": scale, "start_lsb_mhz": lsb0 / 1e6,
               "ends_f_lo_ghz": f_lo / 1e9, "ends_f_hi_ghz": f_hi / 1e9}
    # the model's law, from run ends' line moved onto run hold's code and LSB: the split's behavioural
    # DCO and the model's step run both use it (the regulator, divider and detector are set after the
    # twins, which read them)
    law_k = local_law(mb, period_law(f_lo, f_hi), band, fine, f_b, lsb)
    law = [float(mb.law_freq(law_k, band, k)) for k in (32, 64, 96)]
    if args.whole:
        figures.update(whole_path(folder, files, vdd, lib, state, band, fine_w, lsb, scale, frac))
    else:
        # R14: the split's regulator creeps as the start and hold runs' vreg did, and its DCO pushes as
        # the transistor ring does at this code and corner
        t_c, v_c, t_end = creep_trace(traces)
        creep = fit_creep(t_c, v_c, t_end)
        # the static pushing run beside the twins' run, whose probe branch comes first
        with ThreadPoolExecutor(max_workers=1) as one:
            f_pushing = one.submit(pushing_run, mb, Path(folder) / "pushing", vref, band, fine)
            fig_split, d_lock, probe, (kv, f_push) = split_path(folder, files, vdd, lib, state, vref, band, fine_w,
                                                                lsb, scale, law, f_meas, f_pushing, frac, fine_m=fine,
                                                                creep=creep)
        print(f"# run pushing: {kv * f_push / 1e9:.2f} MHz/mV at band {band} fine {fine}, vreg "
              f"{vref:.4f} V (the ring alone at {f_push / 1e9:.4f} GHz); creep over the start and hold runs: one pole "
              f"of {creep[1] * 1e9:.1f} ns to {creep[0]:.5f} V, {creep[2] * 1e3:+.4f} mV left at the split's start",
              flush=True)
        figures.update({"pushing_mhz_per_mv": kv * f_push / 1e9, "creep_tau_ns": creep[1] * 1e9,
                        "creep_left_mv": creep[2] * 1e3})
        figures["probe_err_ps"] = probe["e0"] * 1e12
        figures.update(fig_split)
        # the model's divider and detector read in run lock (transistors): loc's rise to fb's rise, the
        # detector's balance points, up's worst decision time after a reference edge
        ref_l = compare_edges(ref_edges_of(d_lock), 1, TWIN_CYCLES)
        div_delay = divider_delay(edges(d_lock, "v(loc)", vdd, min_count=N), edges(d_lock, "v(fb)", vdd))
        pd_tdec = decision_delay(d_lock["time"], d_lock["v(up)"], ref_l, vdd)
        # The detector decides with hysteresis: after a 0 it turns late only at 1.1 ps and after a 1 early
        # only at -0.8 ps at ff (run lock, CI run of 2026-12-25), so it is read at both points; a run that
        # never gives both falls back to the window's mean error and no hysteresis
        ref_k, _, e_k = compare_errors(d_lock, vdd, 1, TWIN_CYCLES)
        try:
            pd_offset, pd_hyst = detector_balance(e_k, up_levels(d_lock["time"], d_lock["v(up)"], ref_l, vdd))
        except ValueError as exc:
            pd_offset, pd_hyst = figures["window_phase_err_mean_ps"] * 1e-12, 0.0
            print(f"# model detector: {exc}; its balance point is the window's mean error, no hysteresis", flush=True)
        # model_agreement: the model at this corner, its law moved onto the frequency and LSB that run
        # lock's loop runs before the step, from the transistors' state at the step, through the same step.
        # Run hold's static LSB includes the regulator's answer to each code's load, which a code held
        # for one reference cycle does not see: 3.44 MHz held against 3.25 in the loop at ss
        f_k, lsb_k, x_k, rms_k = lock_law(e_k, codes_at(d_lock, ref_k + T / 2, vdd), fine, lsb)
        print(f"# model law (run lock, compares {LAW_FROM} to {STEP_PRE + 1}): {f_k / 1e9:.6f} GHz at fine {fine}, LSB "
              f"{lsb_k / 1e6:.4f} MHz, N x fref at code {x_k:.3f} (run hold: {f_b / 1e9:.6f} GHz, {lsb / 1e6:.4f} MHz), "
              f"fit {rms_k * 1e12:.3f} ps rms", flush=True)
        figures.update({"model_f_ghz": f_k / 1e9, "model_lsb_mhz": lsb_k / 1e6, "model_x": x_k})
        params_k, reg_err = model_params(mb, c, ends, band, fine, f_k, lsb_k, vref, div_delay, pd_offset, pd_tdec,
                                         pd_hyst)
        print(f"# model: divider delay {div_delay * 1e12:.2f} ps, detector balance {pd_offset * 1e12:.2f} ps with "
              f"{pd_hyst * 1e12:.2f} ps of hysteresis and decision {pd_tdec * 1e12:.1f} ps (run lock); regulator .ac fit "
              f"worst {reg_err:.2f} dB", flush=True)
        figures.update({"model_div_delay_ps": div_delay * 1e12, "model_pd_offset_ps": pd_offset * 1e12,
                        "model_pd_hyst_ps": pd_hyst * 1e12, "model_pd_tdec_ps": pd_tdec * 1e12})
        figures.update(model_step(mb, params_k, band, fine_w, frac, scale, folder))
        figures["locked"] = int(figures["locked"] == 1 and settled)
    figures["bench_wall_s"] = time.time() - t_all
    if args.whole:
        print("# figures' runs: locked, spur_dbc, power_mw and the rest from run whole; presets from the model's calibration and run start",
              flush=True)
    else:
        print("# figures' runs: locked from runs settle (behavioural DCO and dividers) and lock (transistors); "
              f"spur_dbc, power_mw and ten_* from run lock, cycles {STEP_SKIP + 1} to {TWIN_CYCLES}; step_* from runs step "
              "and lock; settle_* from run settle; probe_err_ps from run probe; presets from runs ends, start and hold; "
              "step_err_pct from runs step and lock and the model's twins",
              flush=True)
    lines = [f"{k} = {v:.6g}" for k, v in figures.items()] + [spice.iteration_line()]
    (Path(folder) / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, ValueError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
