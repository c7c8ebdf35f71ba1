#!/usr/bin/env python3
"""Detector bench: bbpd clocked by ref, fed by the retime flop, at one corner.

Cells: bbpd, retime (signoff: cell = ["bbpd", "retime"]). ref comes from a source with real edges
(20 ps) through a kit inverter (INVx2, the L flavour) to the detector's ck; fb and fbb come from the
retime flop (q -> db, qb -> d, as in the top), whose clock and data come from sources through kit
cells. Edge times: model/measure.py, linear interpolation at half the measured vdd. A ref cycle's
decision is q sampled late in the cycle (the SR latch holds it).

Runs (each its own deck in the run folder), at a time step of at most 2 ps (BENCH_TMAX) but the fine
run's 1 ps (TMAX); each stops where its last cycle's decision is read, or with main at its last
cycle's end:
  cal      three cycles that measure the delay from each source edge to its edge at the detector's
           pins (ck rising, fb rising), so the later runs can place fb against ck to a small fraction
           of a ps. The main run measures the placed delays again and prints them.
  main     the retime-driven detector: one warm-up cycle, then at 250 MHz fb 5 ps late and 5 ps early
           (R1: late -> q = 1, early -> q = 0), so q rises once and falls once, each change giving a
           decision time; the detector's power over those two whole cycles.
  coarse   beside main: the retime-driven detector again, the nominal detector and SEEDS copies with
           per-device threshold errors (BSIM-CMG delvtrand, 15 mV sigma, fixed seeds, drawn here),
           each with its own kit inverter on ck and, but for the retime-driven one, its own fb/fbb
           pair from sources with the retime's measured edge time; in 0.75 ns cycles (ck high for
           0.25 ns) one warm-up cycle, the R1 cases and a coarse staircase of fb delays from -4 to
           +4 ps in 1 ps steps. Each copy must read the R1 cases apart; the staircase brackets each
           flip point within 1 ps.
  fine     every copy on its own staircase of 0.125 ps steps across its coarse bracket (two steps
           beyond each end), after one early warm-up cycle, in the coarse run's cycles: each flip
           point to 0.0625 ps. The retime-driven detector's is the systematic offset with the real
           driver; each mismatch copy's against the nominal copy's is its timing offset. A fine
           staircase whose decisions turn more than once near the flip gives the band from its
           first turn to its last (flip_band): its centre is the flip, and the worst offset takes
           each band's far end.
  resolve  the retime-driven detector once more at 1 GHz, its fb placed about its own fine flip point,
           RESOLVE_PS either side (late, early, late, ... from the widest in), each case after the
           opposite decision so that q has to change: ck's rise to q and qb within 10 % of their
           rails for good, within the half period, and tau_ps, the slope of that time against
           ln(1 / |fb delay - balance|), the balance fitted with it (fit_regeneration). A case that
           keeps its last level tells nothing of the latch's speed and is left out of the fit; one
           placed over SIDE_TOL from the flip that decides against its side, or one still undecided
           at the half period, leaves tau_ps unprinted (resolve_valid = 0), so the row bbpd_tau
           fails with no value while the other figures stand.
A staircase climbs one way only, so each flip is read with an early decision in the cycle before,
as the single long staircase of 0.125 ps steps that this replaced read it; the two-stage staircase
reads the same points in 23 cycles in place of 81 (and 49 for the retime-driven one).

Prints `name = number` lines; exits non-zero if any simulation fails or a figure can't be measured.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402

CELLS = ["bbpd", "retime"]
KIT = ["INVx2_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"]
EDGE = 20e-12               # s, source edges (0-100 %)
T_REF = 4e-9                # s, 250 MHz
T_FAST = 1e-9               # s, cal, main's warm-up and resolve cycles (1 GHz)
LATE = 5e-12                # s, R1 cases
STAIR = np.round(np.arange(-4.0, 4.0001, 1.0), 4) * 1e-12   # coarse staircase: the flips
                            # read -3.0 to -1.4 ps over the corners, the copies within 0.4 ps of theirs
FINE_STEP = 0.125e-12       # s, fine staircase step: each flip point read to half of it
FINE_J = range(-2, 11)      # fine levels: the coarse 1 ps bracket in 0.125 ps steps, two beyond each end
                            # (a flip read at tt lay 0.02 ps inside its coarse bracket's lower end, and the
                            # placement errs by up to 0.12 ps)
READ_AT = 0.45              # a cycle's decision: q at this share of the cycle after ck's rise
READ_END = 0.5              # a run stops at this share of its last cycle (ck's fall): nothing after
                            # the last decision is read
CAL_CYCLES = 3              # the first starts the flops; the delays are the mean of the other two
SEEDS = list(range(1, 9))   # fixed seeds of the mismatch draws
SIGMA_VT = 0.015            # V, threshold sigma per device
T_SETUP = 250e-12           # s, retime data ahead of its clock edge
LOC_HIGH = 100e-12          # s, width of each retime clock pulse
TMAX = 1e-12                # s, max time step of the decks that benches/model.py builds here, and of
                            # the fine run: at ss its offsets read 0.505 / 0.293 ps (worst / rms) at 1 ps
                            # against 0.630 / 0.321 at 2 ps (the single 0.125 ps staircase: 0.503 / 0.293)
BENCH_TMAX = 2e-12          # s, max time step of the cal, main and coarse runs, whose figures hold at it (ss:
                            # decision 35.5 against 35.2 ps, power within 0.5 %; the coarse brackets
                            # are only bounds for the fine run); 3, 4, 5 and 10 ps each stopped with
                            # "Timestep too small" at ck or refs (the kit inverter's nodes), at an
                            # edge or in a static stretch, with trap and with gear
T_FINE = 0.75e-9            # s, the coarse and fine runs' cycle: ck high for HIGH_STAIR, then low for
HIGH_STAIR = 0.25e-9        # 0.5 ns as in a 1 GHz cycle. The latch decides in under 60 ps at ss, so
                            # only the precharge needs the time: with 0.5 ns cycles (0.25 ns low) the
                            # offsets at ss read 0.620 / 0.336 ps against 0.505 / 0.293 and the
                            # source-driven flip moved by 0.13 ps
RESOLVE_PS = (10, 1, 0.3, 0.1, 0.01)   # ps, resolve cases' distance from the balance, each side
RAIL_BAND = 0.1             # a decided level: within this share of vdd of a rail
SIDE_TOL = 0.125e-12        # s, a case farther than this from the fine flip must decide its own side
                            # (the flip is read to half a fine step; the two steps add their own bias)
VDD = 0.7                   # V, the corner's (set in run_all)


def ramp_pwl(events, v0, edge=EDGE):
    """PWL text of a signal starting at level v0 (0 or 1) that flips at each event time (s, the
    ramp's middle), edge long (0-100 %). Levels are written as 0 and {vdd}."""
    pts, level = [(0.0, v0)], v0
    for t in sorted(events):
        pts += [(t - edge / 2, level), (t + edge / 2, 1 - level)]
        level = 1 - level
    return " ".join(f"{t:.7e} {'{vdd}' if v else '0'}" for t, v in pts)


def schedule(cycles, d_ref, d_fb, t0=0.5e-9):
    """Source events for a list of (period, delta) or (period, delta, high) cycles. ck rises at
    c_k = t0 + sum of periods and falls high later (T/2 if not given); fb rises at c_k + delta and
    falls with ck. d_ref, d_fb: delays from the source edge's
    middle to the pin edge (ck, fb). Returns (ref source events, loc source events, d source events,
    list of c_k)."""
    ref, loc, dat, marks = [], [], [], []
    c = t0
    for T, delta, *high in cycles:
        high = high[0] if high else T / 2
        marks.append(c)
        ref += [c - d_ref, c + high - d_ref]              # ck = not(ref source)
        for t in (c + delta, c + high):                   # fb rise, fb fall
            loc += [t - d_fb, t - d_fb + LOC_HIGH]        # loc = not(loc source)
        dat += [c + delta - T_SETUP, c + high - T_SETUP]
        c += T
    return ref, loc, dat, marks, c


def head(folder, title):
    return (f"* {title}\n.include {spice.header(folder)}\n.include {spice.netlist(folder, CELLS)}\n"
            f".include {spice.kit_cells(folder, KIT)}\n"
            "Vdd vdd 0 {vdd}\nVpd vpd 0 {vdd}\nVrt vrt 0 {vdd}\n"
            "* 10 Gohm from every node to ground (70 pA): without it the operating point of the kit\n"
            "* cells' extracted networks fails at the cold corner (gmin and source stepping both fail)\n"
            ".option rshunt=1e10\n")


def tail(stop, data, vectors, tmax=TMAX):
    return (f".tran {tmax:.3e} {stop:.7e} 0 {tmax:.3e}\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata {data} {' '.join(vectors)}\n"
            "let tend = time[length(time)-1]\nprint tend\n.endc\n.end\n")


def driven_deck(folder, name, cycles, d_ref, d_fb, tmax=TMAX, end="tail"):
    """The detector with the retime flop as its driver on `cycles`. It stops 0.2 ns after the last
    cycle (end "tail", the model bench's runs), at the last cycle's end ("cycle") or at its READ_END
    ("read")."""
    ref, loc, dat, marks, stop = schedule(cycles, d_ref, d_fb)
    text = head(folder, f"detector with the retime flop as its driver ({name})")
    text += (f"Vref refs 0 PWL({ramp_pwl(ref, 1)})\n"
             "Xck 0 vdd refs ck INVx2_ASAP7_75t_L\n"
             f"Vloc locs 0 PWL({ramp_pwl(loc, 1)})\n"
             "Xloc 0 vdd locs loc INVx2_ASAP7_75t_L\n"
             f"Vdat dats 0 PWL({ramp_pwl(dat, 0)})\n"
             "Xdat 0 vdd dats dat BUFx2_ASAP7_75t_L\n"
             "Xrt loc dat fb fbb vrt 0 retime\n"
             "Xpd ck fbb fb q qb vpd 0 bbpd\n"
             "* the flops and latches are bistable: a start state helps the operating point (cold corner)\n"
             f".nodeset v(fb)=0 v(fbb)={VDD} v(q)=0 v(qb)={VDD} v(xrt.xa.s)={VDD} v(xrt.xb.s)=0\n")
    stop = {"tail": stop + 0.2e-9, "cycle": stop, "read": marks[-1] + READ_END * cycles[-1][0]}[end]
    text += tail(stop, f"{name}.txt", ["v(vdd)", "v(ck)", "v(fb)", "v(fbb)", "v(q)", "v(qb)", "i(Vpd)"], tmax)
    return text, stop, marks


def mismatch_cells(folder, n_seeds):
    """The bbpd subcircuit again as bbpd_s1 .. bbpd_sN, each device with its own delvtrand."""
    text = Path(spice.netlist(folder, CELLS)).read_text()
    m = re.search(r"(?ims)^\.subckt\s+bbpd\s.*?^\.ends\b[^\n]*", text)
    if not m:
        raise ValueError("no .subckt bbpd in the netlist")
    block = m.group(0)
    out = []
    for s in SEEDS[:n_seeds]:
        rng = np.random.default_rng(s)
        lines = []
        for line in block.split("\n"):
            code = line.split("$")[0].rstrip()
            if re.match(r"(?i)^n\w*\s", code):
                code += f" delvtrand={rng.normal(0.0, SIGMA_VT):.6f}"
                lines.append(code)
            else:
                lines.append(line)
        body = "\n".join(lines)
        body = re.sub(r"(?i)^\.subckt\s+bbpd\b", f".subckt bbpd_s{s}", body)
        body = re.sub(r"(?i)^\.ends\b.*$", f".ends bbpd_s{s}", body, flags=re.M)
        out.append(body)
    path = Path(folder) / "bbpd_mismatch.spice"
    path.write_text("* the detector with drawn threshold errors (delvtrand, fixed seeds; generated)\n" + "\n".join(out) + "\n")
    return path


def at_marks(edges, marks, window=200e-12):
    """For each mark, the edge within +/- window of it (one each), else ValueError."""
    e = np.asarray(edges)
    out = []
    for m in marks:
        hit = e[np.abs(e - m) <= window]
        if hit.size != 1:
            raise ValueError(f"{hit.size} edges within {window * 1e12:g} ps of {m * 1e9:.4f} ns, 1 expected")
        out.append(hit[0])
    return np.array(out)


def decisions(t, q, vth, marks, periods):
    """q's level late in each cycle (1/0)."""
    at = np.array([c + READ_AT * T for c, T in zip(marks, periods)])
    return (np.interp(at, t, q) > vth).astype(int)


def flip_point(dec, deltas):
    """The fb delay at which decisions turn on a rising staircase: from 0 (early) to 1 (late), or, for
    a detector whose sense is inverted, from 1 to 0 (the flip point is its offset all the same; the
    sense rows, late_q and early_q, judge the direction). A staircase that is not monotonic or never
    flips can't give one."""
    dec = np.asarray(dec)
    if dec[0] == dec[-1] or {int(dec[0]), int(dec[-1])} != {0, 1}:
        raise ValueError(f"staircase from {deltas[0] * 1e12:g} to {deltas[-1] * 1e12:g} ps does not flip: {dec.tolist()}")
    k = int(np.argmax(dec == dec[-1]))
    if not (dec[k:] == dec[-1]).all():
        raise ValueError(f"staircase decisions not monotonic: {dec.tolist()}")
    return 0.5 * (deltas[k - 1] + deltas[k])


def flip_band(dec, deltas):
    """The flip of a fine staircase whose decisions may turn more than once near the flip (a copy at
    ss with the detector's pins swapped read [1, 1, 1, 1, 1, 0, 1, 0, ...] at 0.125 ps steps: the
    decision there rests on the last cycle's state as much as on the delay). Returns (centre, half):
    the band from the first turn to the last, each turn read as flip_point reads its one; a
    monotonic staircase gives flip_point's point and half = 0. The two ends must still differ."""
    dec = np.asarray(dec)
    deltas = np.asarray(deltas, dtype=float)
    if dec[0] == dec[-1] or {int(dec[0]), int(dec[-1])} != {0, 1} or not np.isin(dec, (0, 1)).all():
        raise ValueError(f"staircase from {deltas[0] * 1e12:g} to {deltas[-1] * 1e12:g} ps does not flip: {dec.tolist()}")
    turns = np.flatnonzero(dec[1:] != dec[:-1]) + 1
    first = 0.5 * (deltas[turns[0] - 1] + deltas[turns[0]])
    last = 0.5 * (deltas[turns[-1] - 1] + deltas[turns[-1]])
    return 0.5 * (first + last), 0.5 * (last - first)


def flip_index(dec):
    """The index of the first cycle of a staircase's final decision (flip_point's checks apply)."""
    return int(round(flip_point(dec, np.arange(len(dec), dtype=float)) + 0.5))


def settle_time(t, q, qb, vdd, t_edge, t_end):
    """From t_edge to t_end: (time, moved). time is the delay from t_edge until q and qb both sit within
    RAIL_BAND x vdd of opposite rails for good (interpolated); moved is whether either left that band at
    all. A pair still out of the band at t_end is undecided and reads t_end - t_edge. A pair that never
    left reads 0: it kept the last decision, which tells nothing of the latch's speed."""
    t, q, qb = (np.asarray(x, float) for x in (t, q, qb))
    k = (t >= t_edge) & (t <= t_end)
    if k.sum() < 2 or not (np.isfinite(q[k]).all() and np.isfinite(qb[k]).all()):
        raise ValueError(f"no usable samples of q and qb from {t_edge * 1e9:.4f} to {t_end * 1e9:.4f} ns")
    t, q, qb = t[k], q[k], qb[k]
    band = RAIL_BAND * vdd
    # distance outside the band: positive while out, negative inside
    out = np.maximum(np.minimum(q, vdd - q), np.minimum(qb, vdd - qb)) - band
    bad = (out > 0) | ((q > vdd / 2) == (qb > vdd / 2))
    if not bad.any():
        return 0.0, False
    i = int(np.flatnonzero(bad)[-1])
    if i == len(t) - 1:
        return t_end - t_edge, True
    frac = out[i] / (out[i] - out[i + 1]) if out[i] > 0 > out[i + 1] else 1.0
    return float(t[i] + frac * (t[i + 1] - t[i]) - t_edge), True


def fit_regeneration(delays, times, late, moved, window):
    """The regeneration time constant of a set of resolve cases, both sides pooled in one fit:
    time = t0 + tau ln(1 ps / |delay - balance|), with the balance searched between the latest case
    decided early and the earliest decided late. delays: each case's fb delay after ck (s); times:
    its settle_time (s); late: its decision (1 = late); moved: whether q or qb left the rail band
    (a case that kept its last level has no time and is left out of the fit). Refuses a missing or
    non-finite case, an undecided one (a time of window or more), decisions that do not split at one
    delay, and fewer than two timed cases a side. Returns tau, t0, balance, rms (s), n (cases fitted)
    and nearest (the least |delay - balance| fitted)."""
    x, tm = np.asarray(delays, float), np.asarray(times, float)
    late, moved = np.asarray(late), np.asarray(moved, bool)
    if not (x.shape == tm.shape == late.shape == moved.shape) or x.ndim != 1 or x.size < 4:
        raise ValueError("resolve fit: delays, times, decisions and moves must be equal lists of 4 or more")
    if not (np.isfinite(x).all() and np.isfinite(tm).all()):
        raise ValueError("resolve fit: a case's delay or time is not a number")
    if not np.isin(late, (0, 1)).all():
        raise ValueError(f"resolve fit: decisions must be 0 or 1, got {late.tolist()}")
    slow = tm >= window
    if slow.any():
        raise ValueError(f"resolve fit: {int(slow.sum())} case(s) undecided after {window * 1e12:.0f} ps, at "
                         + ", ".join(f"{d * 1e12:+.4f}" for d in x[slow]) + " ps")
    early_x, late_x = x[late == 0], x[late == 1]
    if early_x.size == 0 or late_x.size == 0 or early_x.max() >= late_x.min():
        raise ValueError("resolve fit: the decisions do not split at one fb delay")
    lo, hi = float(early_x.max()), float(late_x.min())
    for side, name in ((0, "early"), (1, "late")):
        if (moved & (late == side)).sum() < 2:
            raise ValueError(f"resolve fit: fewer than two timed cases decided {name}")
    x, tm = x[moved], tm[moved]

    def solve(x0):
        u = np.log(1e-12 / np.abs(x - x0))
        a = np.vstack([np.ones_like(u), u]).T
        coef, *_ = np.linalg.lstsq(a, tm, rcond=None)
        return float(np.sum((a @ coef - tm) ** 2)), coef

    # balance: a grid across the bracket, then the best cell narrowed by thirds
    grid = lo + (hi - lo) * (np.arange(1, 400) / 400)
    sse = [solve(g)[0] for g in grid]
    j = int(np.argmin(sse))
    a, b = grid[max(j - 1, 0)], grid[min(j + 1, len(grid) - 1)]
    for _ in range(60):
        m1, m2 = a + (b - a) / 3, b - (b - a) / 3
        if solve(m1)[0] < solve(m2)[0]:
            b = m2
        else:
            a = m1
    x0 = 0.5 * (a + b)
    err, (t0, tau) = solve(x0)
    return dict(tau=float(tau), t0=float(t0), balance=float(x0), rms=float(np.sqrt(err / x.size)), n=int(x.size),
                nearest=float(np.abs(x - x0).min()))


def side_check(offsets, late, tol=SIDE_TOL):
    """Each resolve case placed more than tol from the fine flip (offsets: set delay less the flip, s)
    must decide its own side (late for a positive offset). A detector whose decision rests on the last
    one moves its balance by more than that and is refused."""
    off, late = np.asarray(offsets, float), np.asarray(late)
    wrong = (np.abs(off) > tol) & ((off > 0) != (late == 1))
    if wrong.any():
        raise ValueError("resolve: decided against its side at " + ", ".join(f"{o * 1e12:+.3f}" for o in off[wrong])
                         + " ps from the fine flip (the balance follows the last decision)")


def resolve_name(side, m):
    """The printed name of a resolve case: resolve_late_0p3_ps for fb 0.3 ps late of the balance."""
    return f"resolve_{'late' if side > 0 else 'early'}_{f'{m:g}'.replace('.', 'p')}_ps"


def copies_deck(folder, name, plans, d_ref, d_fb, edge_fb, tmax):
    """Each copy on its own staircase of fb delays, all on one ref source and the same cycle times:
    plans maps a copy (0 the nominal, s a seed, "r" the retime-driven detector, which may be left
    out) to its list of (period, delta). Source-driven copies get their own fb/fbb pair (the retime's
    edge); copy r is driven_deck's circuit (kit cells and retime on sources placed for its own deltas)."""
    periods = [c[0] for c in plans[0]]
    ref, _, _, marks, _ = schedule(plans[0], d_ref, 0.0)
    mm = mismatch_cells(folder, len(SEEDS))
    text = head(folder, f"detector: each copy on its own fb-delay staircase ({name})")
    text += f".include {mm}\n"
    text += f"Vref refs 0 PWL({ramp_pwl(ref, 1)})\n"
    vecs = ["v(vdd)", "v(ck0)"]
    for s in [0] + SEEDS:
        ev = []
        for (T, delta, *high), c in zip(plans[s], marks):
            ev += [c + delta, c + (high[0] if high else T / 2)]
        text += (f"Xck{s} 0 vdd refs ck{s} INVx2_ASAP7_75t_L\n"
                 f"Vfb{s} fb{s} 0 PWL({ramp_pwl(ev, 0, edge_fb)})\nVfbb{s} fbb{s} 0 PWL({ramp_pwl(ev, 1, edge_fb)})\n"
                 f"Xp{s} ck{s} fbb{s} fb{s} q{s} qb{s} vpd 0 " + ("bbpd" if s == 0 else f"bbpd_s{s}") + "\n")
        vecs += [f"v(fb{s})", f"v(q{s})"]
    nodeset = " ".join(f"v(q{s})=0 v(qb{s})={VDD}" for s in [0] + SEEDS)
    if "r" in plans:
        _, loc, dat, marks_r, _ = schedule(plans["r"], d_ref, d_fb)
        if [c[0] for c in plans["r"]] != periods or not np.allclose(marks_r, marks):
            raise ValueError("the retime-driven copy's cycles differ from the others'")
        text += ("Xckr 0 vdd refs ckr INVx2_ASAP7_75t_L\n"
                 f"Vloc locs 0 PWL({ramp_pwl(loc, 1)})\nXloc 0 vdd locs loc INVx2_ASAP7_75t_L\n"
                 f"Vdat dats 0 PWL({ramp_pwl(dat, 0)})\nXdat 0 vdd dats dat BUFx2_ASAP7_75t_L\n"
                 "Xrt loc dat fbr fbbr vrt 0 retime\nXpr ckr fbbr fbr qr qbr vpd 0 bbpd\n")
        vecs += ["v(ckr)", "v(fbr)", "v(qr)"]
        nodeset += f" v(fbr)=0 v(fbbr)={VDD} v(qr)=0 v(qbr)={VDD} v(xrt.xa.s)={VDD} v(xrt.xb.s)=0"
    text += ".nodeset " + nodeset + "\n"
    stop = marks[-1] + READ_END * periods[-1]
    text += tail(stop, f"{name}.txt", vecs, tmax=tmax)
    return text, stop, marks


def run_all():
    global VDD
    VDD = spice.corner_values()["vdd"]
    folder = spice.run_folder(f"bbpd/{spice.corner_name()}")
    vdd = spice.corner_values()["vdd"]
    out = {}

    # calibration: source edge -> pin edge
    cal_cycles = [(T_FAST, 0.0)] * CAL_CYCLES
    guess_ref, guess_fb = 10e-12, 25e-12
    text, stop, marks = driven_deck(folder, "cal", cal_cycles, guess_ref, guess_fb, tmax=BENCH_TMAX,
                                    end="read")
    spice.run(text, folder, "cal", stop_time=stop)
    w = spice.read_wrdata(folder / "cal.txt")
    t = w["time"]
    vth = measure.half_supply(w["v(vdd)"], t)
    mk = np.array(marks[1:])                                     # the first cycle starts the flops
    ck = at_marks(measure.crossings(t, w["v(ck)"], vth, "rise", min_count=2), mk)
    fb = at_marks(measure.crossings(t, w["v(fb)"], vth, "rise", min_count=2), mk)
    d_ref = guess_ref + float(np.mean(ck - mk))
    d_fb = guess_fb + float(np.mean(fb - mk))
    r10 = at_marks(measure.crossings(t, w["v(fb)"], 0.1 * 2 * vth, "rise", min_count=2), mk)
    r90 = at_marks(measure.crossings(t, w["v(fb)"], 0.9 * 2 * vth, "rise", min_count=2), mk)
    edge_fb = float(np.mean(r90 - r10)) / 0.8                    # 0-100 % of a linear ramp
    out["fb_edge_10_90_ps"] = edge_fb * 0.8e12

    # main: the retime-driven detector, one warm-up cycle, then the R1 cases at 250 MHz; coarse: the
    # retime-driven detector again, the nominal and the mismatch copies (source-driven fb pairs),
    # each on the warm-up cycle, the R1 cases and the coarse staircase, all at 1 GHz. The copies'
    # power and decision time are not read, and 250 MHz cycles would cost them four times as much.
    # The two runs side by side.
    r1 = [(T_REF, LATE), (T_REF, -LATE)]
    cycles = [(T_FAST, -LATE)] + r1
    coarse = [(T_FINE, d, HIGH_STAIR) for d in [-LATE] + [d for _, d in r1] + list(STAIR)]
    decks = {"main": driven_deck(folder, "main", cycles, d_ref, d_fb, tmax=BENCH_TMAX, end="cycle"),
             "coarse": copies_deck(folder, "coarse", {s: coarse for s in [0] + SEEDS + ["r"]}, d_ref, d_fb,
                                   edge_fb, BENCH_TMAX)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda name: spice.run(decks[name][0], folder, name, stop_time=decks[name][1]),
                      ["coarse", "main"]))
    marks = decks["main"][2]
    w = spice.read_wrdata(folder / "main.txt")
    t = w["time"]
    vth = measure.half_supply(w["v(vdd)"], t)
    ck = at_marks(measure.crossings(t, w["v(ck)"], vth, "rise", min_count=len(cycles) - 1), marks)
    fb = np.full(len(cycles), np.nan)                            # the warm-up cycle's fb may be missing
    fb[1:] = at_marks(measure.crossings(t, w["v(fb)"], vth, "rise", min_count=len(cycles) - 1), marks[1:])
    placed = fb - ck
    periods = [c[0] for c in cycles]
    dec = decisions(t, w["v(q)"], vth, marks, periods)
    decb = decisions(t, w["v(qb)"], vth, marks, periods)
    if (dec[1:] == decb[1:]).any():
        raise ValueError(f"q and qb equal after cycle(s) {np.flatnonzero(dec == decb).tolist()}")
    i_r1 = np.arange(1, 1 + len(r1))
    late = i_r1[np.array([c[1] > 0 for c in r1])]
    early = i_r1[np.array([c[1] < 0 for c in r1])]
    out["late_q"] = int(dec[late].min())
    out["early_q"] = int(dec[early].max())
    out["late_placed_ps"] = float(placed[late].mean()) * 1e12
    out["early_placed_ps"] = float(placed[early].mean()) * 1e12
    out["placement_err_ps"] = float(max(np.abs(placed[late] - LATE).max(), np.abs(placed[early] + LATE).max())) * 1e12
    # decision time: ck's rise to the later of q and qb within 10 % of its rail, cycles where q changes
    # (the warm-up's early decision, then late and early: q rises once and falls once)
    worst = 0.0
    for k in i_r1:
        if dec[k] == dec[k - 1]:
            continue
        t_done = []
        for node, final in (("v(q)", dec[k]), ("v(qb)", 1 - dec[k])):
            lvl = (0.9 if final else 0.1) * 2 * vth
            e = measure.crossings(t, w[node], lvl, "rise" if final else "fall", min_count=1)
            e = e[(e > ck[k]) & (e < ck[k] + periods[k])]
            if e.size == 0:
                raise ValueError(f"{node} did not settle in cycle {k}")
            t_done.append(e[0])
        worst = max(worst, max(t_done) - ck[k])
    out["decision_ps"] = worst * 1e12
    # power over the whole 250 MHz cycles of the R1 cases (Vpd feeds the retime-driven detector alone)
    a, b = marks[1], marks[1] + sum(T for T, _ in r1)
    k = (t >= a) & (t <= b)
    out["power_mw"] = -vdd * np.trapezoid(w["i(Vpd)"][k], t[k]) / (t[k][-1] - t[k][0]) * 1e3

    # coarse: every copy must decide the R1 cases apart, the same way round as the nominal copy 0
    # (whose direction the sense rows judge on the retime-driven detector in main); the coarse
    # bracket of each copy's flip (cycles k - 1, k)
    marks = decks["coarse"][2]
    w = spice.read_wrdata(folder / "coarse.txt")
    t = w["time"]
    vth = measure.half_supply(w["v(vdd)"], t)
    periods = [c[0] for c in coarse]
    late, early = [1 + k for k, c in enumerate(r1) if c[1] > 0], [1 + k for k, c in enumerate(r1) if c[1] < 0]
    i_st = np.arange(len(coarse) - len(STAIR), len(coarse))
    placed_at = {}
    bracket, sense = {}, None
    for s, ck_node, fb_node in ([(s, "v(ck0)", f"v(fb{s})") for s in [0] + SEEDS] + [("r", "v(ckr)", "v(fbr)")]):
        dq = decisions(t, w[f"v(q{s})"], vth, marks, periods)
        if s != "r":
            if dq[late[0]] == dq[early[0]] or (sense is not None and (dq[early[0]], dq[late[0]]) != sense):
                raise ValueError(f"copy {s}: fb 5 ps early gave {dq[early[0]]}, 5 ps late gave {dq[late[0]]}"
                                 + (f", copy 0 gave {sense[0]} and {sense[1]}" if sense else ""))
            sense = sense or (int(dq[early[0]]), int(dq[late[0]]))
        try:
            bracket[s] = i_st[flip_index(dq[i_st])]
        except ValueError as exc:
            raise ValueError(f"copy {s}, coarse staircase: {exc}") from None
        if s in (0, "r"):
            ckc = at_marks(measure.crossings(t, w[ck_node], vth, "rise", min_count=len(coarse)), marks)
            fbc = np.full(len(coarse), np.nan)                   # copy r's warm-up fb may be missing
            fbc[1:] = at_marks(measure.crossings(t, w[fb_node], vth, "rise", min_count=len(coarse) - 1), marks[1:])
            placed_at[s] = fbc - ckc
    out["coarse_systematic_ps"] = 0.5 * (placed_at["r"][bracket["r"] - 1] + placed_at["r"][bracket["r"]]) * 1e12
    out["coarse_systematic_src_ps"] = 0.5 * (placed_at[0][bracket[0] - 1] + placed_at[0][bracket[0]]) * 1e12

    # fine: each copy on its own staircase of FINE_STEP steps across its coarse bracket (two steps
    # beyond each end), after one early warm-up cycle; every flip in measured (placed) delays
    plans = {}
    for s, k in bracket.items():
        lo = coarse[k - 1][1]
        plans[s] = [(T_FINE, -LATE, HIGH_STAIR)] + [(T_FINE, lo + j * FINE_STEP, HIGH_STAIR) for j in FINE_J]
    text, stop, marks = copies_deck(folder, "fine", plans, d_ref, d_fb, edge_fb, TMAX)
    spice.run(text, folder, "fine", stop_time=stop)
    w = spice.read_wrdata(folder / "fine.txt")
    t = w["time"]
    vth = measure.half_supply(w["v(vdd)"], t)
    n = len(plans[0])
    i_st = np.arange(1, n)
    periods = [c[0] for c in plans[0]]
    flips, bands = {}, {}
    for s, ck_node, fb_node, q_node in ([(s, "v(ck0)", f"v(fb{s})", f"v(q{s})") for s in [0] + SEEDS]
                                        + [("r", "v(ckr)", "v(fbr)", "v(qr)")]):
        ck = at_marks(measure.crossings(t, w[ck_node], vth, "rise", min_count=n), marks)
        fbe = np.full(n, np.nan)                                 # copy r's warm-up fb may be missing
        fbe[1:] = at_marks(measure.crossings(t, w[fb_node], vth, "rise", min_count=n - 1), marks[1:])
        dq = decisions(t, w[q_node], vth, marks, periods)
        if s == "r":
            placed_r = (fbe - ck)[i_st]
        try:
            flips[s], bands[s] = flip_band(dq[i_st], (fbe - ck)[i_st])
        except ValueError as exc:
            raise ValueError(f"copy {s}, fine staircase: {exc}") from None
    # systematic offset with the real driver: its fine staircase's flip point, in measured delays
    out["systematic_ps"] = flips["r"] * 1e12
    out["stair_step_ps"] = FINE_STEP * 1e12
    off = np.array([flips[s] - flips[0] for s in SEEDS])
    out["offset_rms_ps"] = float(np.sqrt(np.mean(off ** 2))) * 1e12
    # the worst offset takes each band's far end: |centre - centre_0| + both half-bands (0 where the
    # staircases turn once)
    wide = np.array([abs(flips[s] - flips[0]) + bands[s] + bands[0] for s in SEEDS])
    out["offset_max_ps"] = float(wide.max()) * 1e12
    out["turn_band_max_ps"] = 2 * max(bands.values()) * 1e12
    out["turning_copies"] = sum(1 for b in bands.values() if b > 0)
    out["offset_systematic_src_ps"] = flips[0] * 1e12
    out["offset_step_ps"] = FINE_STEP * 1e12
    out["samples"] = len(SEEDS)
    out["vth_sigma_mv"] = SIGMA_VT * 1e3

    # resolve: the retime-driven detector about its own flip, placed in the fine run's set delays (its
    # measured delays less their mean placement error there)
    r_set = np.array([c[1] for c in plans["r"]])[i_st]
    r_placed = np.array(placed_r)
    balance_set = flips["r"] - float(np.mean(r_placed - r_set))
    offsets = [side * m * 1e-12 for m in RESOLVE_PS for side in (1, -1)]
    cycles = [(T_FAST, -LATE)] + [(T_FAST, balance_set + o) for o in offsets]
    text, stop, marks = driven_deck(folder, "resolve", cycles, d_ref, d_fb, tmax=BENCH_TMAX, end="read")
    spice.run(text, folder, "resolve", stop_time=stop)
    w = spice.read_wrdata(folder / "resolve.txt")
    t = w["time"]
    vth = measure.half_supply(w["v(vdd)"], t)
    n = len(cycles)
    ck = at_marks(measure.crossings(t, w["v(ck)"], vth, "rise", min_count=n), marks)
    fbe = np.full(n, np.nan)
    fbe[1:] = at_marks(measure.crossings(t, w["v(fb)"], vth, "rise", min_count=n - 1), marks[1:])
    dec = decisions(t, w["v(q)"], vth, marks, [T for T, _ in cycles])
    window = T_FAST / 2
    times, moved = [], []
    for k in range(1, n):
        tk, mk = settle_time(t, w["v(q)"], w["v(qb)"], 2 * vth, ck[k], min(marks[k] + window, t[-1]))
        times.append(tk)
        moved.append(mk)
    times = np.array(times)
    for o, tk, dk, mk, x in zip(offsets, times, dec[1:], moved, (fbe - ck)[1:]):
        name = resolve_name(o, abs(o) * 1e12)
        out[name] = tk * 1e12
        print(f"# resolve: {name[8:-3]}: fb {x * 1e12:+.4f} ps (set {(balance_set + o) * 1e12:+.4f}), q = {dk}, "
              f"{'settled' if mk else 'kept its level'} {tk * 1e12:.1f} ps after ck", flush=True)
    out["resolve_max_ps"] = float(times.max()) * 1e12
    out["resolve_kept"] = int(len(moved) - sum(moved))
    out["resolve_window_ps"] = window * 1e12
    # A detector that decides against its side, or whose cases can't be fitted, prints no tau_ps, so
    # the row bbpd_tau fails with no value while the other rows keep theirs (the swapped-pins fault
    # must fail bbpd_sense_late, not stop the bench).
    try:
        side_check(offsets, dec[1:])
        fit = fit_regeneration((fbe - ck)[1:], times, dec[1:], moved, window)
    except ValueError as exc:
        out["resolve_valid"] = 0
        print(f"# resolve: no tau_ps: {exc}", flush=True)
        return out
    out["resolve_valid"] = 1
    out["tau_ps"] = fit["tau"] * 1e12
    out["resolve_t0_ps"] = fit["t0"] * 1e12
    out["resolve_balance_ps"] = fit["balance"] * 1e12
    out["resolve_nearest_ps"] = fit["nearest"] * 1e12
    out["resolve_fit_rms_ps"] = fit["rms"] * 1e12
    out["resolve_fitted"] = fit["n"]
    return out


def print_figures(out):
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


def main():
    try:
        out = run_all()
    except (spice.SpiceError, ValueError, KeyError, OSError) as exc:
        print(f"bbpd bench failed: {exc}", file=sys.stderr)
        return 1
    print_figures(out)
    print(spice.iteration_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
