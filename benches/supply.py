"""Supply bench: regulator, DCO and output buffer on a rippled vdd (signoff command bench `supply`).

Cells: sfreg (vreg from vdd, en and fast from kit BUFx2 cells on vdd), dco (band and fine pins from
kit BUFx2 cells on vdd: the ripple reaches the ring through its control levels too, design review
R11), obuf on p0 (its `out` into 100 fF, `loc` into 3 fF) and matched dummy obufs on p1 and p2.
vdd = corner value + a 100 MHz sine; the DCO runs free at a code near 4.0 GHz (the loop has no gain
at 100 MHz). Schematic figures at the corner of model/spice.py's header; the prediction is an
estimate from ISFs extracted in this run.

Cost is counted (architecture section 6): the bench prints `iterations`, ngspice's transient Newton
iterations summed over its runs. Runs (ngspice, one thread each, in this bench's run folder; at most
two at once):
  probe     DCO copies on ideal vreg sources: four bands at the regulator's design tap (the code
            near 4 GHz) and one band at the tap and 5 % either side (the ring's current and
            frequency against vreg), in two decks side by side: probe_slow (the two slow bands,
            long, at a coarser step) and probe (the rest, short, at the fine step).
  regdc     sfreg alone at DC (no transient) with a current load swept through the ring's current:
            where its curve meets the ring's current is the settled vreg, from which the settle
            run starts (.ic) and at which the probe's frequencies are read for the code.
  settle    the system (sfreg, dco, obufs, every kit buffer) without ripple, en = 1, fast = 0,
            with every node given: the regulator at its DC operating point at the ring's current
            (the gate filter at its DC value, vreg at the estimate), the DCO, its buffers and
            obufs from the probe's copy nearest in band, ring running. The operating point then
            needs no search (a search from scratch failed at ss for some codes: see main). The
            decap's remaining settling is fitted and the saved state's vreg set to its end value
            (no regulator start, no long settle).
  ramp      four copies of the system in one transient, each started from that state: twin (no
            ripple: the numerical floor and the reference edge by edge), r10 and r20 (10 and 20 mV
            peak on vdd: sfreg, control buffers, obufs), ctrl (10 mV on the control buffers' rail
            alone, R11), at the settle run's step up to T_FINE, where nothing is read: only its
            end state is kept, with 12 digits.
  ripple    the same four from ramp's last state, at the jitter step, to the window's end. One
            deck a stretch, so the four share their time steps.
  isf       the prediction's sensitivities in one transient, every copy started from the settled
            state's DCO (ring running, every node given): a twin DCO and a copy with short pulses on
            its own ideal vreg (at the settled vreg), each with obuf on p0 on a clean vdd and a
            second obuf on p0 on a vdd with the 10 mV ripple (obuf's delay sensitivity, read on the
            twin; the pulsed copy's keeps its p0's load the twin's).
  statics   two DCOs whose control buffers sit at vdd +/- 20 mV, on an ideal vreg at the settled
            vreg, from the settled state (the control term's d f / d v).
The ripple's amplitude rises over T_ON on a raised-cosine envelope, so the regulator's slow
filters see no step; edges are read over whole ripple periods from T_MEAS on.

At a wire load other than the corner table's (signoff's doubled-wire run, whose one row reads
sj_pp_ps) the ramp and ripple runs hold the twin and r10 alone, and isf and statics are not run:
that run prints sj_pp_ps, sj_floor_ps and the ripple run's readings, without the 20 mV and
control-rail figures or the prediction.

Measurements (model/measure.py; R8): `out` rising edges at half of vdd's mean in the window. The
supply-induced TIE is each rippled copy's edge against the twin's same edge (both from one state,
on one time grid), less a line fitted over the edge index, peak to peak (sj_pp_ps, sj_pp_20mv_ps,
sj_ctrl_sim_ps): what the twin does without ripple cancels. The twin's own TIE against a fitted
line (sj_floor_ps), r10's (sj_pp_raw_ps) and the twin's vreg drift over the window
(vreg_drift_uv) are printed beside them. Ring edges at vreg/2.

Prediction (architecture section 7, R7): the phasor sum at 100 MHz, at out's rising edges, of
  ring    the vreg ISF Gamma_v(theta) (c0 and five harmonics) times the vreg ripple read in r10
          (magnitude and phase by sine fit), integrated in time, sampled at the ring's p0 edges:
          TIE = -phi / omega0, moved by obuf's delay to the out edges;
  obuf    obuf's delay sensitivity to vdd at 100 MHz (complex) times r10's vdd ripple;
  ctrl    d f / d v(control rail) (static) times r10's vdd ripple, integrated: TIE = -int df/f.
Prints `name = number`: sj_pp_ps, sj_floor_ps, sj_pp_20mv_ps, sj_pred_ps, pred_err_pct, sj_ring_ps,
sj_obuf_ps, sj_ctrl_ps, sj_ctrl_sim_ps, the readings behind them, and iterations (its cost). Exits
non-zero if any simulation fails or any figure can't be read.
"""

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import budget, isf, measure, spice  # noqa: E402

F_RIP = 100e6                # ripple frequency
A10, A20 = 10e-3, 20e-3      # ripple amplitudes (peak)
# The ripple runs read N_PER whole ripple periods from T_MEAS: 2 periods are 80 ring cycles at
# 4 GHz, 40 edges a period, so the sine's peaks are sampled within 9 degrees. 20 ns windows of a
# run read over four periods (20 to 60 ns, tt and tt doubled wire) gave sj_pp_ps and sj_pp_20mv_ps
# within 1 % of the four periods' figures. The window starts where the envelope's T_ON ends, at the
# ripple's phase of before (a whole period). The envelope needs no more than T_ON: obuf's self-bias
# (3.9 ns at ss) is the slowest thing the ripple moves at once, and what the envelope stirs in the
# regulator is a few uV (r20's vreg less the twin's, 10 ns means: -4.7 to -7.1 uV from 10 to 20 ns,
# -2.8 to -5.1 uV from 20 to 30 ns, ss, tt and ff), under 0.2 MHz of the ring, under 1 fs of phase
# over the window before its fitted line.
T_ON = 10e-9                 # ripple envelope rise
T_MEAS = 10e-9               # measurement window starts (ripple runs, from the settled state)
N_PER = 2                    # whole ripple periods measured
T_STOP = T_MEAS + N_PER / F_RIP + 0.2e-9
# Nothing is read before T_MEAS: the ramp run takes the systems from the settled state to T_FINE
# at the settle run's step (TMAX_SETTLE, 50 steps a cycle, a quarter of the time points), and the
# ripple run goes on from its last state at the jitter step. T_MEAS - T_FINE (5 ns) lets what the
# change of step moves settle before the window: the ring's frequency moves at once (0.03 % between
# 4.7 and 1.18 ps at ss), obuf's self-bias follows within 1.3 of its time constants (3.9 ns at ss);
# what moves alike in every copy (vreg's small resettling) cancels against the twin. With the
# window at 20 ns, a ramp to 15 ns moved the figures read against the twin by 1.1 and -2.0 % at ss
# and ss doubled wire against a run wholly at the jitter step (sj_pp_ps 0.951 / 0.966 against
# 0.940 / 0.986). A ramp at the jitter step would make the ripple run a fifth longer.
T_FINE = 5e-9
END_KEEP = 0.05e-9           # the ramp stores only its last 50 ps: its end state, nothing else is read
# The control rail's static copies (d f / d v of the control buffers' rail) run in their own short
# deck at the settle run's step (50 steps a cycle, all that a frequency needs; the two read at one
# step, so the step's own shift cancels in their difference), from the settled state as the isf
# run started them before, read over its second half, 7.5 to 15 ns after their rail moved (the isf
# run read them 18 to 37 ns after: at ss doubled wire 8.08 against 8.27 kHz/mV, and the control
# term 0.064 ps against 0.067 simulated by the control-rail copy of the ripple run).
T_STATIC = 15e-9
STEPS_JITTER = 200           # time steps a ring cycle where jitter is read (ripple and isf runs)
# The jitter step is STEPS_JITTER steps a cycle at the settled frequency raised by F_STEP_SPARE
# (the settle run's 4.7 ps step reads the ring 0.03 % below the 1.18 ps step at ss), not at the
# code window's top (4.2 GHz): the same 200 steps a cycle, about 4 % fewer time points. The ripple
# and isf runs check it against the frequency they measure.
F_STEP_SPARE = 0.01
# The settle run reads vreg and the frequency: TMAX_SETTLE is 50 steps a cycle at 4.2 GHz. The
# decap's remaining exponential (tau 4 to 17 ns) is fitted from SETTLE_FIT_FROM (the first fast
# mode is over) to T_SETTLE. The DCO's slowest settling outlasts it: the far plates of the
# capacitors whose switches are off are pumped by the ring's swing through those switches (tens of
# ns at tt, hundreds at ss); what is left of it, and the ring's small jump at the change of time
# step, is the same in the twin and in the rippled copies and cancels in their difference
# (twin_tie), while the twin's own TIE (sj_floor_ps) and vreg drift show how far it was settled.
TMAX_SETTLE = 4.7e-12
T_SETTLE = 40e-9
SETTLE_FIT_FROM = 8e-9
T_RESETTLE = 20e-9           # after a retune, from the first settle's state: vreg moves from t = 0
RESETTLE_FIT_FROM = 2e-9
# The code near 4.0 GHz is found at the corner by a probe run: DCO copies at PROBE_BANDS (fine 64)
# on an ideal vreg at the regulator's design tap; a node's capacitance is linear in the band code,
# so 1/f is fitted as a line in the band and solved for 4.0 GHz; the fraction of a band goes to the
# fine code at FINE_PER_BAND fine LSBs a band step (the dco's effective steps, 17.3 / 0.176 fF).
# PUSH_BAND runs also at the tap -/+ PUSH_DV: the ring's current and frequency against vreg (the
# ring draws nearly the same current in every band: 0.6 % from band 32 to 63 at ss, tt and ff),
# from which the probe's frequencies are moved to the regulated vreg.
F_TARGET = 4.0e9
PROBE_BANDS = (32, 44, 54, 63)
PUSH_BAND, PUSH_DV = 54, 0.05
PROBE_STOP, PROBE_TMAX = 14e-9, 2e-12   # the slowest probe (band 32 at ss, about 1.4 GHz) starts late
# The probe is two decks side by side, so that no copy pays for another's extreme. The slow bands
# (PROBE_SLOW: 1.34 and 1.88 GHz at ss) run PROBE_STOP (16 edges take 12 ns at 1.34 GHz) at
# PROBE_SLOW_TMAX, 50 steps a cycle at 6.7 GHz (band 44 runs at 6.03 GHz at ff). The others (7.6
# to 12.3 GHz at ff; the push band's lower copy 2.31 GHz at ss, 21 edges in 9 ns) run
# PROBE_FAST_STOP at PROBE_TMAX. Their second half then starts at 4.5 ns in place of 7 ns, where
# the ring reads up to 0.03 % faster (the switches' far plates still settling; probe runs at ss
# and ff). That moved the code by one or two fine LSBs at tt doubled wire and at ff, and sj_pp_ps
# by under 0.6 %.
PROBE_SLOW = (32, 44)
PROBE_SLOW_TMAX = 3e-12
PROBE_FAST_STOP = 9e-9
VREG_TAP = 0.643             # the regulator's tap over vdd (spice/sfreg.sp)
FINE_PER_BAND = 98.3
F_WINDOW = (3.8e9, 4.2e9)    # the code must put the DCO near 4 GHz
F_RETUNE = 0.015             # settled frequency further than this from 4 GHz: retune and settle again
# ISF deck: vreg pulses (the copies start with the ring running, so edges are read from
# T_FIRST - isf.T_LEAD on); the last pulse's shift is read over T_TAIL (8 cycles, 5 after its
# settle_cycles). The second obuf's ripple rises over T_ON_OBUF: obuf alone has no filter slower
# than its self-bias (Rfb x Cc, 2.7 ns at tt, 3.9 ns at ss), and it starts at its settled bias.
N_PULSES, SPACING, V_PULSE, W_PULSE = 24, 5, 20e-3, 3e-12
T_FIRST, T_TAIL = 2.5e-9, 2e-9
T_ON_OBUF = 10e-9
HARMONICS = 5
DCTL = 20e-3                 # control rail step of the static copies
WORKERS = 2
SYSTEM_NAMES = {"tw": "twin", "r10": "10 mV", "r20": "20 mV", "ct": "control rail alone"}


class BenchError(RuntimeError):
    pass


def ripple_expr(amp, t_on=T_ON, t_from=0.0):
    """vdd of a ripple run: corner value + amp sin(2 pi F t) under a raised-cosine envelope, t the
    simulator's time plus t_from (a run that goes on from another's last state at t_from)."""
    if amp == 0:
        return "{vdd}"
    t = f"(time+{t_from:.9g})" if t_from else "time"
    env = f"({t} < {t_on:g} ? 0.5*(1-cos(pi*{t}/{t_on:g})) : 1)"
    return f"{{vdd}} + {amp:g}*{env}*sin(2*pi*{F_RIP:g}*{t})"


def jitter_tmax(f):
    """The largest time step (s, rounded down to 0.01 ps) that gives STEPS_JITTER steps a cycle at
    f (Hz) with 0.5 % to spare."""
    return math.floor(1e14 / (STEPS_JITTER * f * 1.005)) * 1e-14


# ------------------------------------------------------------------------------------------------
# Deck pieces. Every node and instance of a system or DCO copy TAG is named TAG_... (instances
# XTAG_..., so that their inner nodes read xTAG_... and xbTAG_...), which lets a saved state of one
# copy start another (clone_state).

def system_lines(tag, vdd, vct, band, fine, kick):
    """One system: en = 1 and fast = 0 from the logic's side (DC through 1 kohm, its output
    resistance, into kit buffers on vdd), sfreg on vdd, the dco with its 13 control buffers on vct,
    obufs on vdd. kick: the start kick into p0 (a ring at its metastable point needs it; every run
    here starts with the ring running)."""
    T = f"{tag}_"
    return regulator_lines(tag, vdd) + [isf.controls(vct, band, fine, f"{T}c"),
                                        isf.dco_copy(T, f"{T}vreg", vct, f"{T}c", [vdd] * 3, start=kick)]


def regulator_lines(tag, vdd):
    """sfreg of system TAG on vdd, with en = 1 and fast = 0 from kit buffers on vdd."""
    T = f"{tag}_"
    return [f"V{T}en {T}dsen 0 {{vdd}}", f"R{T}en {T}dsen {T}sen 1k",
            f"V{T}fa {T}dsfa 0 0", f"R{T}fa {T}dsfa {T}sfa 1k",
            f"XB{T}en 0 {vdd} {T}sen {T}en {isf.KIT_BUF}", f"XB{T}fa 0 {vdd} {T}sfa {T}fast {isf.KIT_BUF}",
            f"X{T}reg {vdd} 0 {T}en {T}fast {T}vreg sfreg"]


def copy_lines(tag, vreg, vct, obuf_vdd, band, fine, ripple_obuf=None):
    """A DCO on an ideal vreg node with its own 13 control buffers on vct and obufs on obuf_vdd;
    ripple_obuf: the vdd node of a second obuf on p0 (outputs TAG_outr, TAG_locr). No start kick:
    copies start from a running state."""
    T = f"{tag}_"
    lines = [isf.controls(vct, band, fine, f"{T}c"),
             isf.dco_copy(T, vreg, vct, f"{T}c", [obuf_vdd] * 3, start=False)]
    if ripple_obuf:
        lines += [f"X{T}r {T}p0 {T}outr {T}locr {ripple_obuf} 0 obuf",
                  f"C{T}rl {T}outr 0 {isf.CLOAD_OUT}", f"C{T}rc {T}locr 0 {isf.CLOAD_LOC}"]
    return lines


def deck(ctx, title, body, tmax, tstop, vectors, name, ic=None, save_state=False, end_state=False):
    """A transient deck: the header, cells and kit buffers, body, the start state `ic` (a file of
    .ic lines: the operating point is solved with those nodes held), vectors written to NAME.dat,
    and with save_state the last time point's node voltages to NAME_state.ic (wrnodev: 6 digits).
    end_state: only the run's last END_KEEP is stored, and every vector of it is written to
    NAME_end.dat with 12 digits (read_end_state): a start state for another run whose copies must
    start apart by no more than the simulation's own error (wrnodev's 6 digits round vreg to 1 uV,
    by a different amount in each copy)."""
    lines = [f"* supply bench: {title}", f".include {ctx['hdr']}", f".include {ctx['cells']}",
             f".include {ctx['kit']}",
             "* KLU: the kit cells' extracted milliohm resistors stall the default solver",
             ".options klu method=trap"] + list(body)
    if ic:
        lines.append(f".include {ic}")
    tstart = tstop - END_KEEP if end_state else 0
    ctl = [f".tran {tmax:.4g} {tstop:.9g} {tstart:.9g} {tmax:.4g}", ".control", "set wr_singlescale",
           "set wr_vecnames", "run", f"wrdata {name}.dat {' '.join(vectors)}"]
    if save_state:
        ctl.append(f"wrnodev {name}_state.ic")
    if end_state:
        ctl += ["set numdgt=12", f"wrdata {name}_end.dat all"]
    ctl += ["let tend = time[length(time)-1]", "print tend", ".endc", ".end", ""]
    return "\n".join(lines + ctl)


# ------------------------------------------------------------------------------------------------
# Saved states

_IC = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.I)


def read_state(path):
    """{node: volts} of an ngspice wrnodev file (`.ic v(NODE) = VALUE` lines, comments `*`).
    Refuses a missing file, any other line, a value that is not a finite number, and no node."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no state file {path}")
    out = {}
    for line in path.read_text().splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        m = _IC.match(s)
        if not m:
            raise BenchError(f"{path.name}: unreadable state line {s!r}")
        try:
            v = float(m.group(2))
        except ValueError:
            raise BenchError(f"{path.name}: unreadable value in {s!r}") from None
        if not math.isfinite(v):
            raise BenchError(f"{path.name}: {m.group(1)} = {v}")
        out[m.group(1).lower()] = v
    if not out:
        raise BenchError(f"{path.name}: no node in the state")
    return out


_REG_NODES = {"vreg", "en", "fast", "sen", "sfa"}      # dsen, dsfa: held by sources, never set
_DCO_NODES = {f"{n}{k}" for n in ("p", "out", "loc") for k in range(3)}


def _part(rest, inner):
    """The part of a system that node TAG_rest (inner '' ), xTAG_rest ('x') or xbTAG_rest ('xb')
    belongs to: 'reg' (sfreg and its en/fast buffers), 'ctl' (the 13 control buffers), 'dco' (dco
    and its three obufs), or None (rails and nodes held by sources)."""
    if inner == "xb":
        if rest.startswith("c"):
            return "ctl"
        return "reg" if rest.split(".")[0] in ("en", "fa") else None
    if inner == "x":
        head = rest.split(".")[0]
        if head == "reg":
            return "reg"
        if head == "dco" or re.fullmatch(r"o[0-2]", head):
            return "dco"
        return None
    if rest in _REG_NODES:
        return "reg"
    if rest in _DCO_NODES:
        return "dco"
    if rest.startswith("c") and not rest.startswith("cd"):
        return "ctl"
    return None


def clone_state(state, src, dst, parts, ripple_obuf=False, vreg=None):
    """.ic values {node: volts} for system or copy `dst` from the saved state of system `src`.

    parts: which of 'reg', 'ctl', 'dco' to carry over (a DCO copy takes 'ctl' and 'dco'); nodes
    held by sources (rails, the controls' DC inputs) are never set. ripple_obuf: also set the
    copy's second obuf on p0 (TAG_r, TAG_outr, TAG_locr) from src's obuf on p0. vreg: the value
    given to dst's vreg (with 'reg'). Refuses a state that holds none of src's nodes."""
    pat = re.compile(rf"^(xb|x)?{re.escape(src)}_(.+)$")
    out, seen = {}, 0
    for node, v in state.items():
        m = pat.match(node)
        if not m:
            continue
        seen += 1
        inner, rest = m.group(1) or "", m.group(2)
        part = _part(rest, inner)
        if part not in parts:
            continue
        out[f"{inner}{dst}_{rest}"] = v
        if ripple_obuf and part == "dco":
            if inner == "x" and rest.startswith("o0."):
                out[f"x{dst}_r.{rest[3:]}"] = v
            elif inner == "" and rest in ("out0", "loc0"):
                out[f"{dst}_{rest[:-1]}r"] = v
    if not seen:
        raise BenchError(f"the state holds no node of {src}")
    if vreg is not None and "reg" in parts:
        out[f"{dst}_vreg"] = float(vreg)
    return out


def write_state(path, values):
    Path(path).write_text("".join(f".ic v({k})={v:.12g}\n" for k, v in values.items()))
    return Path(path)


def read_end_state(path):
    """{node: volts} at the last time point of a deck's NAME_end.dat (deck(end_state=True): every
    vector, names as ngspice gives them, `v(NODE)` or NODE): node voltages only (branch currents
    `NAME#branch`, `i(...)` and the time are left out). Refuses a missing or garbled file, a value
    that is not finite, and no node."""
    try:
        d = spice.read_wrdata(path)
    except (spice.SpiceError, ValueError) as exc:
        raise BenchError(f"end state: {exc}") from None
    out = {}
    for k, v in d.items():
        name = k[2:-1] if k.lower().startswith("v(") and k.endswith(")") else k
        if name == "time" or "#" in name or name.lower().startswith("i("):
            continue
        x = float(v[-1])
        if not math.isfinite(x):
            raise BenchError(f"{Path(path).name}: {name} = {x}")
        out[name.lower()] = x
    if not out:
        raise BenchError(f"{Path(path).name}: no node in the state")
    return out


# ------------------------------------------------------------------------------------------------
# Measurements of the probe, the regulator's DC curve and the settle run

def cycle_means(t, v, edges):
    """Mean of v (trapezoid over the samples) over each whole cycle between consecutive edges, and
    the cycles' mid times: (t_mid, mean). Refuses fewer than 2 edges or edges outside t."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    e = np.asarray(edges, float)
    if e.size < 2:
        raise ValueError("cycle_means: fewer than 2 edges")
    if e[0] < t[0] or e[-1] > t[-1]:
        raise ValueError("cycle_means: edges outside the samples")
    cum = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    ce = np.interp(e, t, cum)
    return 0.5 * (e[1:] + e[:-1]), np.diff(ce) / np.diff(e)


def settle_fit(tc, vc, tau_min=0.5e-9, tau_max=60e-9):
    """Fit vc = v_inf + a exp((tc[-1] - tc) / tau) (least squares; tau on a log grid, refined):
    the decap's settling read from cycle means. Returns {"v_inf", "a" (the end's distance from
    v_inf), "tau", "rms"}. Refuses fewer than 20 points, NaN, and a tau at the end of its range
    while a is larger than 5 x the residual (no single exponential settling to read)."""
    tc, vc = np.asarray(tc, float), np.asarray(vc, float)
    if tc.size < 20 or tc.size != vc.size:
        raise ValueError(f"settle_fit: {tc.size} points (20 needed, as many as values)")
    if not (np.isfinite(tc).all() and np.isfinite(vc).all()):
        raise ValueError("settle_fit: NaN in the input")
    x = tc - tc[0]
    span = float(x[-1])

    def solve(tau):
        # the exponential's column is 1 at the first point: no overflow for a short tau
        basis = np.column_stack([np.ones_like(x), np.exp(-x / tau)])
        coef, *_ = np.linalg.lstsq(basis, vc, rcond=None)
        r = vc - basis @ coef
        return float(np.sqrt(np.mean(r ** 2))), (coef[0], coef[1] * math.exp(-span / tau))

    grid = np.geomspace(tau_min, tau_max, 81)
    errs = [solve(tau)[0] for tau in grid]
    i = int(np.argmin(errs))
    lo, hi = grid[max(i - 1, 0)], grid[min(i + 1, grid.size - 1)]
    for _ in range(60):                                     # golden section in log tau
        a, b = math.log(lo), math.log(hi)
        m1, m2 = b - (b - a) * 0.618, a + (b - a) * 0.618
        if solve(math.exp(m1))[0] < solve(math.exp(m2))[0]:
            hi = math.exp(m2)
        else:
            lo = math.exp(m1)
    tau = math.sqrt(lo * hi)
    rms, (v_inf, amp) = solve(tau)
    if (i == 0 or i == grid.size - 1) and abs(amp) > 5 * rms:
        raise ValueError(f"settle_fit: tau at the end of {tau_min:g} to {tau_max:g} s with "
                         f"a = {amp:.3g} V: not a single exponential settling")
    return {"v_inf": float(v_inf), "a": float(amp), "tau": tau, "rms": rms}


def mean_current(t, i, edges):
    """Mean of -i (A; a source's current, positive into its + node) over whole cycles from the
    first to the last edge: the current the source delivers."""
    tm, m = cycle_means(t, -np.asarray(i, float), edges)
    w = np.diff(np.asarray(edges, float))
    return float(np.sum(m * w) / np.sum(w))


def regulated_vreg(v_push, i_push, i_dc, v_dc):
    """The vreg (V) where the regulator's DC curve v_dc(i_dc) (a current load swept) meets the
    ring's current, ln I quadratic in vreg through the probe's three (v_push, i_push) points.
    Refuses a regulator curve that does not fall as its current rises, no crossing within the
    probe's span widened by half of it either side (where the ring's current lies in the swept
    range), and NaN."""
    vp, ip = np.asarray(v_push, float), np.asarray(i_push, float)
    idc, vdc = np.asarray(i_dc, float), np.asarray(v_dc, float)
    for a in (vp, ip, idc, vdc):
        if not np.isfinite(a).all():
            raise ValueError("regulated_vreg: NaN in the input")
    if vp.size != 3 or ip.size != 3 or (ip <= 0).any():
        raise ValueError("regulated_vreg: three positive ring currents needed")
    if idc.size < 3 or idc.size != vdc.size or (np.diff(idc) <= 0).any() or (np.diff(vdc) >= 0).any():
        raise ValueError("regulated_vreg: the regulator's curve must fall as its load current rises")
    coef = np.polyfit(vp, np.log(ip), 2)

    def h(v):                                   # regulator's vreg at the ring's current, minus v
        return float(np.interp(math.exp(np.polyval(coef, v)), idc, vdc, left=np.nan, right=np.nan)) - v

    span = vp.max() - vp.min()
    grid = np.linspace(vp.min() - span / 2, vp.max() + span / 2, 401)
    hs = np.array([h(v) for v in grid])
    ok = np.isfinite(hs)
    idx = [i for i in range(grid.size - 1) if ok[i] and ok[i + 1] and hs[i] * hs[i + 1] <= 0]
    if not idx:
        raise ValueError(f"regulated_vreg: the ring's current and the regulator's curve do not meet "
                         f"between {grid[0]:.4g} and {grid[-1]:.4g} V")
    a, b = grid[idx[0]], grid[idx[0] + 1]
    ha = hs[idx[0]]
    for _ in range(50):
        m = 0.5 * (a + b)
        hm = h(m)
        if (hm > 0) == (ha > 0):
            a, ha = m, hm
        else:
            b = m
    return 0.5 * (a + b)


def probe_decks(ctx, vreg):
    """The probe's decks {name: (text, stop time)} and the three push vregs. DCO copies q0..q3 at
    PROBE_BANDS, fine 64, each with its 13 control buffers on vdd and its obufs, on an ideal vreg
    (PUSH_BAND's own source), and PUSH_BAND also on vreg x (1 -/+ PUSH_DV) (copies qm, qp): their
    currents are read. `probe_slow` holds the PROBE_SLOW bands, `probe` the others and the push
    copies. From the operating point, with the start kick; each deck's end state is saved (the
    settle run's DCO starts from the copy nearest its band)."""
    if PUSH_BAND in PROBE_SLOW:
        raise BenchError("the push band must be in the fast probe deck")
    v3 = (vreg * (1 - PUSH_DV), vreg, vreg * (1 + PUSH_DV))
    copies = [(f"q{j}", b, "vrqc" if b == PUSH_BAND else "vreg") for j, b in enumerate(PROBE_BANDS)]
    copies += [("qm", PUSH_BAND, "vrqm"), ("qp", PUSH_BAND, "vrqp")]
    out = {}
    for name, slow, tmax, tstop in (("probe_slow", True, PROBE_SLOW_TMAX, PROBE_STOP),
                                    ("probe", False, PROBE_TMAX, PROBE_FAST_STOP)):
        lines = ["Vdd vdd 0 {vdd}", f"Vreg vreg 0 {vreg:.9g}"]
        if not slow:
            lines += [f"Vrq{s} vrq{s} 0 {v:.9g}" for s, v in zip("mcp", v3)]
        vecs = []
        for tag, b, vr in copies:
            if (b in PROBE_SLOW and vr == "vreg") != slow:
                continue
            lines += copy_lines(tag, vr, "vdd", "vdd", b, 64)
            lines.append(f"I{tag}_start 0 {tag}_p0 {isf.START_KICK}")
            vecs.append(f"v({tag}_p0)")
        if not slow:
            vecs += [f"i(Vrq{s})" for s in "mcp"]
        out[name] = (deck(ctx, f"probe for the code near 4 GHz ({'slow' if slow else 'fast'} bands)", lines,
                          tmax, tstop, vecs, name, save_state=True), tstop)
    return out, v3


def regdc_deck(ctx, i_lo, i_hi, n=41):
    """sfreg alone at DC, named as system `s` (en, fast through kit buffers as there), its vreg
    loaded by a current source swept from i_lo to i_hi: the regulator's DC curve and, at every
    current, each of its nodes (the settle run's start). No transient."""
    step = (i_hi - i_lo) / (n - 1)
    body = ["Vdd vdd 0 {vdd}"] + regulator_lines("s", "vdd") + [f"Is_load s_vreg 0 {i_lo:.9g}"]
    return "\n".join([
        "* supply bench: the regulator's DC curve against its load current",
        f".include {ctx['hdr']}", f".include {ctx['cells']}", f".include {ctx['kit']}", ".options klu"]
        + body + [".control", "set wr_singlescale", "set wr_vecnames",
                  f"dc Is_load {i_lo:.9g} {i_hi + step / 2:.9g} {step:.9g}", "wrdata regdc.dat all",
                  "echo regdc done", ".endc", ".end", ""])


def dc_state(dc, i_load):
    """{node: volts} of the regulator's nodes (system `s`, part 'reg') and of the nodes its
    sources hold (vdd, en's and fast's DC inputs) at load current i_load, interpolated in the DC
    sweep `dc` (read_wrdata of regdc_deck's output, scale first): the regulator's part of the
    settle run's start."""
    names = list(dc)
    i_dc = dc[names[0]]
    if not i_dc[0] <= i_load <= i_dc[-1]:
        raise BenchError(f"regdc: {i_load * 1e3:.4g} mA lies outside the swept currents")
    out = {}
    for k in names[1:]:
        node = k[2:-1] if k.startswith("v(") and k.endswith(")") else k
        m = re.match(r"^(xb|x)?s_(.+)$", node.lower())
        if node.lower() in ("vdd", "s_dsen", "s_dsfa") or (m and _part(m.group(2), m.group(1) or "") == "reg"):
            out[node.lower()] = float(np.interp(i_load, i_dc, dc[k]))
    if "s_vreg" not in out:
        raise BenchError("regdc: no vreg in the DC sweep")
    return out


def code_for(b_star):
    band = int(min(63, max(0, round(b_star))))
    fine = int(min(127, max(0, round(64 + (b_star - band) * FINE_PER_BAND))))
    return band, fine


def line_code(freqs):
    """(band, fine) for F_TARGET and the line (slope, intercept) of 1/f against the band code,
    from the frequencies of PROBE_BANDS."""
    slope, icpt = np.polyfit(PROBE_BANDS, [1 / f for f in freqs], 1)
    band, fine = code_for((1 / F_TARGET - icpt) / slope)
    return band, fine, (slope, icpt)


def retune(band, fine, f_meas, line):
    """A new code from a settled frequency: the probe's line scaled so that it passes through the
    measured point (one factor moves every band's frequency alike)."""
    slope, icpt = line
    b_eff = band + (fine - 64) / FINE_PER_BAND
    r = (1 / f_meas) / (icpt + slope * b_eff)
    return code_for((1 / (F_TARGET * r) - icpt) / slope)


def window(d, t0, t1):
    m = (d["time"] >= t0) & (d["time"] <= t1)
    return {k: v[m] for k, v in d.items()}


def out_edges(d, t0, t1):
    """Rising edges of out at half of vdd's mean over [t0, t1]."""
    w = window(d, t0 - 0.5e-9, t1 + 0.5e-9)
    thr = measure.half_supply(w["v(vdd)"], w["time"])
    e = measure.crossings(w["time"], w["v(out0)"], thr, "rise", min_count=20)
    return e[(e >= t0) & (e <= t1)]


def sj_pp(d, t0, t1):
    e = out_edges(d, t0, t1)
    return measure.peak_to_peak(measure.tie(e)), e


def twin_tie(edges, twin_edges, period):
    """The ripple's part of a TIE: each edge (s) against the twin's edge nearest to it (same start
    state, same time steps, no ripple), less a line fitted over the edge index (a mean frequency
    offset is not jitter). Whatever the twin does alone (its numerical floor, what remains of the
    start's settling) cancels. Refuses fewer than 8 edges, an edge more than a quarter period
    from its partner, and pairs that skip (an edge missing on either side)."""
    e, et = np.asarray(edges, float), np.asarray(twin_edges, float)
    if e.size < 8 or et.size < 8:
        raise ValueError("twin_tie: fewer than 8 edges")
    if not (np.isfinite(e).all() and np.isfinite(et).all()) or (np.diff(e) <= 0).any() or (np.diff(et) <= 0).any():
        raise ValueError("twin_tie: edges must be finite and increasing")
    k = np.clip(np.searchsorted(et, e), 1, et.size - 1)
    k = np.where(np.abs(e - et[k - 1]) < np.abs(e - et[k]), k - 1, k)
    d = e - et[k]
    if np.abs(d).max() >= period / 4:
        raise ValueError("twin_tie: an edge lies a quarter period or more from the twin's")
    if (np.diff(k) != 1).any():
        raise ValueError("twin_tie: the edges do not pair one to one with the twin's")
    kk = np.arange(d.size)
    return d - np.polyval(np.polyfit(kk, d, 1), kk)


def system_view(d, tag):
    """One system's waveforms of the ripple run under the names the measurements use."""
    out = {"time": d["time"]}
    for k in ("out0", "p0", "vreg", "vdd", "vct"):
        out[f"v({k})"] = d[f"v({tag}_{k})"]
    return out


def main():
    t_start = time.time()
    corner = spice.corner_name()
    folder = spice.run_folder(f"supply/{corner}")
    ctx = {"hdr": spice.header(folder), "cells": spice.netlist(folder, ["sfreg", "dco", "obuf"]),
           "kit": spice.kit_cells(folder, [isf.KIT_BUF])}
    cv = spice.corner_values()
    vdd = cv["vdd"]
    t0, t1 = T_MEAS, T_MEAS + N_PER / F_RIP
    # a run at another wire load than the corner table's (the doubled-wire run) has one row, on
    # sj_pp_ps: it runs the twin and r10 alone, with no sensitivity runs and no prediction
    jitter_only = cv["cwire"] != spice.corners()[corner]["params"]["cwire"]

    def run(name, text, tstop):
        spice.run(text, folder, name, stop_time=tstop, timeout=3000)
        return isf.load(folder / f"{name}.dat")

    # 0. the ring at the regulator's design tap and 5 % either side
    v_tap = VREG_TAP * vdd
    pdecks, v3 = probe_decks(ctx, v_tap)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futs = {name: pool.submit(run, name, text, tstop) for name, (text, tstop) in pdecks.items()}
        pdata = {name: fu.result() for name, fu in futs.items()}
    probe_state = {}
    for name in pdecks:
        probe_state |= read_state(folder / f"{name}_state.ic")

    def probe_wave(tag):
        return next(dd for dd in pdata.values() if f"v({tag}_p0)" in dd)

    f_tap = []
    for j in range(len(PROBE_BANDS)):
        dd = probe_wave(f"q{j}")
        f_tap.append(isf.settled_frequency(dd["time"], dd[f"v(q{j}_p0)"], v_tap / 2))
    d = pdata["probe"]
    f_push, i_push = [], []
    for s, tag, v in zip("mcp", ("m", str(PROBE_BANDS.index(PUSH_BAND)), "p"), v3):
        e = measure.crossings(d["time"], d[f"v(q{tag}_p0)"], v / 2, "rise", min_count=16)
        e = e[e.size // 2:]                       # the start is over by the run's second half
        f_push.append(measure.frequency(e))
        i_push.append(mean_current(d["time"], d[f"i(Vrq{s})"], e))

    # 1. the regulator's DC curve through the ring's current, and where they meet
    i_mid = i_push[1]
    log = spice.run(regdc_deck(ctx, 0.5 * i_mid, 1.8 * i_mid), folder, "regdc", timeout=600)
    if "regdc done" not in log:
        raise BenchError("regdc: the DC sweep did not finish")
    dc = spice.read_wrdata(folder / "regdc.dat")
    i_dc = dc[next(iter(dc))]
    v_dc = dc["v(s_vreg)"] if "v(s_vreg)" in dc else dc["s_vreg"]
    vreg_est = regulated_vreg(v3, i_push, i_dc, v_dc)
    i_est = math.exp(np.polyval(np.polyfit(v3, np.log(i_push), 2), vreg_est))
    reg_start = dc_state(dc, i_est)
    # the probe's frequencies moved to that vreg (ln f quadratic in vreg through PUSH_BAND's three)
    cf = np.polyfit(v3, np.log(f_push), 2)
    scale = math.exp(np.polyval(cf, vreg_est) - np.polyval(cf, v_tap))
    f_probe = [f * scale for f in f_tap]
    band, fine, line = line_code(f_probe)

    # 2. settle: every node given (.ic), so the operating point holds no search: the regulator at
    # its DC operating point at the ring's current (the gate filter at its DC value, vreg at the
    # estimate), the DCO, its buffers and obufs from the probe copy nearest in band (ring running;
    # its controls switch to the code at once). The decap's remaining exponential is fitted and the
    # saved state's vreg set to its end value. Why every node: an operating point searched from
    # scratch (ring at its metastable point, obufs at their trip points, kit buffers whose input
    # sits at exactly 0 V) failed at ss for some codes in every fallback ngspice has (gmin and
    # source stepping, then its transient operating point, "Timestep too small", every node NaN):
    # band 63 with fine 96 or 100, and 62/80 at doubled wire, while 102, 104, 110 and 127 passed,
    # at either wire load; the same decks passed with the 0 V inputs at 1 mV. And a start with uic
    # (no operating point) left the BSIM-CMG charges at zero: the follower's gate charge landed on
    # the 50 pF filter and vreg settled 10 to 25 mV high.
    near = f"q{int(np.argmin([abs(b - band) for b in PROBE_BANDS]))}"

    def settle(name, tstop, ic, fit_from):
        body = ["Vdd vdd 0 {vdd}"] + system_lines("s", "vdd", "vdd", band, fine, kick=False)
        if ic is None:
            start = reg_start | clone_state(probe_state, near, "s", ("ctl", "dco")) | {"s_vreg": vreg_est}
            ic = write_state(folder / f"{name}_start.ic", start)
        dd = run(name, deck(ctx, name, body, TMAX_SETTLE, tstop, ["v(s_vreg)", "v(s_p0)"], name,
                            ic=ic, save_state=True), tstop)
        state = read_state(folder / f"{name}_state.ic")
        vm = 2 * measure.half_supply(dd["v(s_vreg)"][dd["time"] > tstop / 2], dd["time"][dd["time"] > tstop / 2])
        e = measure.crossings(dd["time"], dd["v(s_p0)"], vm / 2, "rise", min_count=40)
        tc, vc = cycle_means(dd["time"], dd["v(s_vreg)"], e)
        keep = tc >= fit_from
        fit = settle_fit(tc[keep], vc[keep])
        f = measure.frequency(e[e >= tstop - 8e-9])
        return state, fit, f, float(vc[-1])

    state, fit, f_settle, v_end = settle("settle", T_SETTLE, None, SETTLE_FIT_FROM)
    retuned = 0
    if abs(f_settle / F_TARGET - 1) > F_RETUNE:
        band, fine = retune(band, fine, f_settle, line)
        retuned = 1
        patched = write_state(folder / "settle2_start.ic", state | {"s_vreg": fit["v_inf"]})
        state, fit, f_settle, v_end = settle("settle2", T_RESETTLE, patched, RESETTLE_FIT_FROM)
    if not F_WINDOW[0] <= f_settle <= F_WINDOW[1]:
        raise BenchError(f"code {band}/{fine} runs at {f_settle / 1e9:.3f} GHz, not near 4 GHz")
    vreg = fit["v_inf"]
    tmax = jitter_tmax(f_settle * (1 + F_STEP_SPARE))      # the ripple and isf runs read jitter

    # 3. the ripple runs (ramp, then ripple, one after the other) beside the sensitivities (isf,
    # then statics). ramp: the four systems from the settled state to T_FINE at the settle run's
    # step; ripple: the same deck from ramp's last state (12 digits), its sources' time offset by
    # T_FINE, at the jitter step. Each deck is one transient, so the four share their time steps.
    # statics: DCOs sh and sl on an ideal vreg at the settled vreg, each with its 13 control
    # buffers at vdd +/- DCTL (T_STATIC). The isf run is half the circuit without them.
    systems = {"tw": (0, 0), "r10": (A10, A10), "r20": (A20, A20), "ct": (0, A10)}
    if jitter_only:
        systems = {tag: systems[tag] for tag in ("tw", "r10")}

    def system_deck(name, title, tstep, tstop, t_from, ic, save, end_state=False):
        body, vecs = [], []
        for tag, (a_main, a_ctl) in systems.items():
            body += [f"B{tag}vdd {tag}_vdd 0 V = {ripple_expr(a_main, t_from=t_from)}",
                     f"B{tag}vct {tag}_vct 0 V = {ripple_expr(a_ctl, t_from=t_from)}"]
            body += system_lines(tag, f"{tag}_vdd", f"{tag}_vct", band, fine, kick=False)
            vecs += [f"v({tag}_{k})" for k in ("out0", "p0", "vreg", "vdd", "vct")]
        return deck(ctx, title, body, tstep, tstop, vecs, name, ic=ic, save_state=save, end_state=end_state)

    ics = {}
    for tag in systems:
        ics |= clone_state(state, "s", tag, ("reg", "ctl", "dco"), vreg=vreg)
    names = ", ".join(SYSTEM_NAMES[tag] for tag in systems)
    ramp_deck = system_deck("ramp", f"ripple runs to the jitter step: {names}",
                            TMAX_SETTLE, T_FINE, 0.0, write_state(folder / "ramp_start.ic", ics), False,
                            end_state=True)
    def ripple_runs():
        run("ramp", ramp_deck, T_FINE)
        ramp_state = read_end_state(folder / "ramp_end.dat")
        ics = {}
        for tag in systems:                     # each system's own nodes (sources' nodes are not set)
            ics |= clone_state(ramp_state, tag, tag, ("reg", "ctl", "dco"))
        rdeck = system_deck("ripple", f"ripple runs: {names}", tmax,
                            T_STOP - T_FINE, T_FINE, write_state(folder / "ripple_start.ic", ics), False)
        dd = run("ripple", rdeck, T_STOP - T_FINE)
        return dd | {"time": dd["time"] + T_FINE}           # the ripple's own time, from the ramp's start

    def sensitivity_runs():
        di = run("isf", ideck, i_stop)
        ds = run("statics", sdeck, T_STATIC)
        return di, [isf.settled_frequency(ds["time"], ds[f"v({tag}_p0)"], vreg / 2) for tag in ("sh", "sl")]

    if not jitter_only:
        ics = {}
        for tag in ("sh", "sl"):
            ics |= clone_state(state, "s", tag, ("ctl", "dco"))
        body = (["Vdd vdd 0 {vdd}", f"Vrsc vrsc 0 {vreg:.9g}", f"Vch vch 0 {{vdd+{DCTL:g}}}", f"Vcl vcl 0 {{vdd-{DCTL:g}}}"]
                + copy_lines("sh", "vrsc", "vch", "vdd", band, fine) + copy_lines("sl", "vrsc", "vcl", "vdd", band, fine))
        sdeck = deck(ctx, "control rail +/- DCTL", body, TMAX_SETTLE, T_STATIC, ["v(sh_p0)", "v(sl_p0)"], "statics",
                     ic=write_state(folder / "statics_start.ic", ics))
        times = isf.kick_plan(N_PULSES, 1 / f_settle, T_FIRST, SPACING)
        pts = isf.pulse_train(times, W_PULSE, 1e-12, V_PULSE, vreg)
        i_stop = max(float(times[-1]) + T_TAIL, T_ON_OBUF + 2 / F_RIP + 1e-9)
        body = ["Vdd vdd 0 {vdd}", f"Bvdr vdr 0 V = {ripple_expr(A10, T_ON_OBUF)}",
                f"Vregt vregt 0 {vreg:.9g}", f"Vregk vregk 0 {isf.pwl(pts)}"]
        body += copy_lines("it", "vregt", "vdd", "vdd", band, fine, ripple_obuf="vdr")
        body += copy_lines("ik", "vregk", "vdd", "vdd", band, fine, ripple_obuf="vdr")
        ics = {}
        for tag in ("it", "ik"):
            ics |= clone_state(state, "s", tag, ("ctl", "dco"), ripple_obuf=True)
        ivecs = ["v(it_p0)", "v(ik_p0)", "v(it_out0)", "v(it_outr)", "v(vdr)"]
        ideck = deck(ctx, "ISF of vreg, obuf's delay sensitivity", body, tmax, i_stop,
                     ivecs, "isf", ic=write_state(folder / "isf_start.ic", ics))
    runs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futs = {"ripple": pool.submit(ripple_runs)}
        if not jitter_only:
            futs["isf"] = pool.submit(sensitivity_runs)
        errors = []
        for k, fu in futs.items():
            try:
                runs[k] = fu.result()
            except Exception as exc:             # every failure is reported, then the bench fails
                errors.append(f"{k}: {exc}")
        if errors:
            raise BenchError("; ".join(errors))
    sys_runs = {tag: system_view(runs["ripple"], tag) for tag in systems}

    # 4. simulated figures: out's edges in the window against the twin's, edge by edge
    sj_raw, e10 = sj_pp(sys_runs["r10"], t0, t1)
    floor, _ = sj_pp(sys_runs["tw"], t0, t1)
    f0 = measure.frequency(e10)
    if f0 * tmax * STEPS_JITTER > 1 + 1e-9:
        raise BenchError(f"the ring runs at {f0 / 1e9:.4f} GHz: fewer than {STEPS_JITTER} steps of "
                         f"{tmax * 1e12:.3g} ps a cycle")
    etw = out_edges(sys_runs["tw"], t0 - 0.5e-9, t1 + 0.5e-9)
    sj10 = measure.peak_to_peak(twin_tie(e10, etw, 1 / f0))
    # the twin's state over the window: its vreg's drift (a line through its cycle means)
    tw = window(sys_runs["tw"], t0 - 1e-9, t1 + 1e-9)
    etw_p0 = measure.crossings(tw["time"], tw["v(p0)"], measure.half_supply(tw["v(vreg)"], tw["time"]),
                               "rise", min_count=20)
    tcw, vcw = cycle_means(tw["time"], tw["v(vreg)"], etw_p0)
    vreg_drift = float(np.polyfit(tcw, vcw, 1)[0]) * (t1 - t0)

    # diagnostics, edge by edge against the twin (same start state, same time steps): the ring's
    # own phase at p0 (vreg/2) and obuf's delay (p0 to out), each fitted at 100 MHz
    def p0_edges(dd):
        w = window(dd, t0 - 1e-9, t1 + 1e-9)
        thr_p = measure.half_supply(w["v(vreg)"], w["time"])
        return measure.crossings(w["time"], w["v(p0)"], thr_p, "rise", min_count=20)
    p10, ptw = p0_edges(sys_runs["r10"]), p0_edges(sys_runs["tw"])
    n = min(p10.size, ptw.size)
    if np.abs(p10[:n] - ptw[:n]).max() > 0.25 / f0:
        raise BenchError("r10 and twin p0 edges do not pair up")
    a_rs, p_rs = measure.sine_fit(p10[:n], p10[:n] - ptw[:n], F_RIP, trend=True)
    j = np.searchsorted(p10, e10) - 1
    ok = j >= 0
    a_os, p_os = measure.sine_fit(e10[ok], e10[ok] - p10[j[ok]], F_RIP, trend=True)

    # r10's ripple on vdd and vreg over the window
    r = window(sys_runs["r10"], t0 - 1e-9, t1 + 1e-9)
    a_vreg, p_vreg = measure.sine_fit(r["time"], r["v(vreg)"], F_RIP, trend=True)
    a_vdd, p_vdd = measure.sine_fit(r["time"], r["v(vdd)"], F_RIP)
    figs = {"sj_pp_ps": sj10 * 1e12, "sj_floor_ps": floor * 1e12}

    # 5. the 20 mV and control-rail copies, the sensitivities and the prediction (not at doubled wire)
    def prediction():
        sj20 = measure.peak_to_peak(twin_tie(out_edges(sys_runs["r20"], t0, t1), etw, 1 / f0))
        sjc = measure.peak_to_peak(twin_tie(out_edges(sys_runs["ct"], t0, t1), etw, 1 / f0))
        w0 = 2 * math.pi * f0
        wm = 2 * math.pi * F_RIP

        # sensitivities from the isf run
        d, (fh, fl) = runs["isf"]
        thr = vreg / 2
        e_t = measure.crossings(d["time"], d["v(it_p0)"], thr, "rise", min_count=20)
        e_k = measure.crossings(d["time"], d["v(ik_p0)"], thr, "rise", min_count=20)
        e_t, e_k = e_t[e_t > T_FIRST - isf.T_LEAD], e_k[e_k > T_FIRST - isf.T_LEAD]
        t_ref = float(e_t[0])
        theta, gv = measure.isf_from_supply_pulses(e_k, e_t, times, V_PULSE * W_PULSE, t_ref)
        coefs = isf.fourier(theta, gv, HARMONICS)
        f_isf = measure.frequency(e_t)
        # obuf: delay of the rippled obuf minus the clean one, both on the twin's p0, over whole
        # ripple periods once the envelope is up
        wa = T_ON_OBUF + 0.5e-9
        wb = wa + math.floor((d["time"][-1] - T_ON_OBUF - 1e-9) * F_RIP) / F_RIP
        dw = window(d, wa - 0.5e-9, wb + 0.5e-9)
        thr_o = measure.half_supply(np.full_like(dw["time"], vdd))
        oc = measure.crossings(dw["time"], dw["v(it_out0)"], thr_o, "rise", min_count=20)
        thr_r = measure.half_supply(dw["v(vdr)"], dw["time"])
        orr = measure.crossings(dw["time"], dw["v(it_outr)"], thr_r, "rise", min_count=20)
        n = min(oc.size, orr.size)
        oc, orr = oc[:n], orr[:n]
        if np.abs(orr - oc).max() > 0.25 / f_isf:
            raise BenchError("isf: the two obufs' edges do not pair up")
        keep = (oc >= wa) & (oc <= wb)
        a_d, p_d = measure.sine_fit(oc[keep], (orr - oc)[keep], F_RIP, trend=True)
        a_s, p_s = measure.sine_fit(dw["time"], dw["v(vdr)"], F_RIP)
        s_obuf = a_d / a_s * np.exp(1j * (p_d - p_s))           # s/V, complex, at 100 MHz
        td_obuf = float(np.mean(oc[keep] - e_t[np.searchsorted(e_t, oc[keep]) - 1]))
        if f_isf * tmax * STEPS_JITTER > 1 + 1e-9:
            raise BenchError(f"isf: the ring runs at {f_isf / 1e9:.4f} GHz: fewer than {STEPS_JITTER} steps "
                             f"of {tmax * 1e12:.3g} ps a cycle")
        k_ctl = (fh - fl) / (2 * DCTL)                           # Hz/V, from the statics run

        # prediction at out's rising edges of r10
        # ring: phi(t) = int Gamma_v(w0 (tau - t_p0)) v_ripple(tau) dtau, on a fine grid; p0's phase is
        # 0 at its rising edges, which lead out's by obuf's delay
        tg = np.arange(t0 - 2e-9, t1 + 1e-9, 1 / (f0 * 128))
        v_r = a_vreg * np.cos(wm * tg + p_vreg)
        phi = np.concatenate([[0.0], np.cumsum(0.5 * (isf.isf_eval(coefs, w0 * (tg[1:] - (e10[0] - td_obuf)))
                                                         * v_r[1:] + isf.isf_eval(coefs, w0 * (tg[:-1] - (e10[0] - td_obuf))) * v_r[:-1])
                                                        * np.diff(tg))])
        tie_ring = -np.interp(e10 - td_obuf, tg, phi) / w0
        a_ring, p_ring = measure.sine_fit(e10, tie_ring, F_RIP, trend=True)
        a_ring_p0, p_ring_p0 = measure.sine_fit(e10 - td_obuf, tie_ring, F_RIP, trend=True)
        a_obuf, p_obuf = abs(s_obuf) * a_vdd, p_vdd + float(np.angle(s_obuf))
        a_ctrl = abs(k_ctl) / f0 * a_vdd / wm
        p_ctrl = p_vdd + math.pi / 2 + (math.pi if k_ctl < 0 else 0.0)
        pred, shares = measure.phasor_sum([(a_ring, p_ring), (a_obuf, p_obuf), (a_ctrl, p_ctrl)])
        err = 100 * abs(pred - sj10) / sj10

        gv_dc = coefs[0][0] / 2                              # mean of Gamma_v: d omega / d vreg
        return {
            "sj_pp_20mv_ps": sj20 * 1e12,
            "sj_pred_ps": pred * 1e12,
            "pred_err_pct": err,
            "sj_ring_ps": 2 * a_ring * 1e12,
            "sj_obuf_ps": 2 * a_obuf * 1e12,
            "sj_ctrl_ps": 2 * a_ctrl * 1e12,
            "sj_ctrl_sim_ps": sjc * 1e12,
            "share_ring": shares[0], "share_obuf": shares[1], "share_ctrl": shares[2],
            "ring_pred_pp_ps": 2 * a_ring_p0 * 1e12,
            "ring_phase_err_deg": math.degrees(math.remainder(p_ring_p0 - p_rs, 2 * math.pi)),
            "obuf_phase_err_deg": math.degrees(math.remainder(p_obuf - p_os, 2 * math.pi)),
            "gamma_v_dc_mhz_per_mv": gv_dc / (2 * math.pi) / 1e9,
            "gamma_v_c1_over_c0": coefs[1][0] / coefs[0][0],
            "gamma_v_c3_over_c0": coefs[3][0] / coefs[0][0],
            "vreg_rejection_needed_db_estimate": budget.regulator_rejection(gv_dc, f0)["rejection_db"],
            "isf_pulses": len(theta),
            "isf_freq_ghz": f_isf / 1e9,
            "obuf_dtd_dvdd_ps_per_mv": abs(s_obuf) * 1e9,
            "obuf_dtd_dvdd_phase_deg": math.degrees(float(np.angle(s_obuf))),
            "obuf_delay_ps": td_obuf * 1e12,
            "ctrl_dfdv_khz_per_mv": k_ctl / 1e6,
        }

    if not jitter_only:
        figs |= prediction()
    figs |= {
        "sj_pp_raw_ps": sj_raw * 1e12,
        "ring_sim_pp_ps": 2 * a_rs * 1e12,
        "obuf_sim_pp_ps": 2 * a_os * 1e12,
        "freq_ghz": f0 / 1e9,
        "tmax_ps": tmax * 1e12,
        "probe_fmin_ghz": min(f_probe) / 1e9, "probe_fmax_ghz": max(f_probe) / 1e9,
        "band": band, "fine": fine, "retuned": retuned,
        "vreg_v": vreg,
        "vreg_dc_estimate_v": vreg_est,
        "vreg_settle_patch_uv": (vreg - v_end) * 1e6,
        "vreg_settle_tau_ns": fit["tau"] * 1e9,
        "vreg_drift_uv": vreg_drift * 1e6,
        "vreg_ripple_mv": a_vreg * 1e3,
        "vreg_ripple_db": 20 * math.log10(a_vreg / a_vdd),
        "vdd_ripple_mv": a_vdd * 1e3,
        "ring_current_ma": i_push[1] * 1e3,
        "wall_s": time.time() - t_start,
    }
    for k, v in figs.items():
        if not math.isfinite(float(v)):
            raise BenchError(f"{k} is not finite")
        print(f"{k} = {v:.6g}")
    print(spice.iteration_line())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, ValueError) as exc:
        print(f"supply bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
