#!/usr/bin/env python3
"""Detector bench: bbpd clocked by ref, fed by the retime flop, at one corner.

Cells: bbpd, retime (signoff: cell = ["bbpd", "retime"]). ref comes from a source with real edges
(20 ps) through a kit inverter (INVx2, the L flavour) to the detector's ck; fb and fbb come from the
retime flop (q -> db, qb -> d, as in the top), whose clock and data come from sources through kit
cells. Edge times: model/measure.py, linear interpolation at half the measured vdd. A ref cycle's
decision is q sampled late in the cycle (the SR latch holds it).

Runs (each its own deck in the run folder):
  cal      a few cycles that measure the delay from each source edge to its edge at the detector's
           pins (ck rising, fb rising), so the main run can place fb against ck to a small fraction
           of a ps. The main run measures the placed delays again and prints them.
  main     at 250 MHz: fb 5 ps late and 5 ps early in turn (R1: late -> q = 1, early -> q = 0), so
           q changes every cycle and each cycle gives a decision time; the detector's power over
           those whole cycles; then, at 1 GHz, a staircase of fb delays from -3 to +3 ps (0.25 ps
           steps) whose flip point is the detector's systematic offset with the real driver.
  offset   the nominal detector and SEEDS copies with per-device threshold errors (BSIM-CMG
           delvtrand, 15 mV sigma, fixed seeds, drawn here), all on one ck and one fb/fbb pair
           from sources with the retime's measured edge time, on the same staircase: each copy's
           flip point against the nominal one's is its timing offset.

Prints `name = number` lines; exits non-zero if any simulation fails or a figure can't be measured.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402

CELLS = ["bbpd", "retime"]
KIT = ["INVx2_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"]
EDGE = 20e-12               # s, source edges (0-100 %)
T_REF = 4e-9                # s, 250 MHz
T_FAST = 1e-9               # s, staircase cycles (1 GHz: the detector resets in well under 0.5 ns)
LATE = 5e-12                # s, R1 cases
STAIR = np.round(np.arange(-12.0, 12.0001, 0.5), 4) * 1e-12
SEEDS = list(range(1, 9))   # fixed seeds of the mismatch draws
SIGMA_VT = 0.015            # V, threshold sigma per device
T_SETUP = 250e-12           # s, retime data ahead of its clock edge
LOC_HIGH = 100e-12          # s, width of each retime clock pulse
TMAX = 1e-12                # s, max time step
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
    """Source events for a list of (period, delta) cycles. ck rises at c_k = t0 + sum of periods;
    fb rises at c_k + delta and falls at c_k + T/2. d_ref, d_fb: delays from the source edge's
    middle to the pin edge (ck, fb). Returns (ref source events, loc source events, d source events,
    list of c_k)."""
    ref, loc, dat, marks = [], [], [], []
    c = t0
    for T, delta in cycles:
        marks.append(c)
        ref += [c - d_ref, c + T / 2 - d_ref]             # ck = not(ref source)
        for t in (c + delta, c + T / 2):                  # fb rise, fb fall
            loc += [t - d_fb, t - d_fb + LOC_HIGH]        # loc = not(loc source)
        dat += [c + delta - T_SETUP, c + T / 2 - T_SETUP]
        c += T
    return ref, loc, dat, marks, c


def head(folder, title):
    return (f"* {title}\n.include {spice.header(folder)}\n.include {spice.netlist(folder, CELLS)}\n"
            f".include {spice.kit_cells(folder, KIT)}\n"
            "Vdd vdd 0 {vdd}\nVpd vpd 0 {vdd}\nVrt vrt 0 {vdd}\n"
            "* 10 Gohm from every node to ground (70 pA): without it the operating point of the kit\n"
            "* cells' extracted networks fails at the cold corner (gmin and source stepping both fail)\n"
            ".option rshunt=1e10\n")


def tail(stop, data, vectors):
    return (f".tran {TMAX:.3e} {stop:.7e} 0 {TMAX:.3e}\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata {data} {' '.join(vectors)}\n"
            "let tend = time[length(time)-1]\nprint tend\n.endc\n.end\n")


def driven_deck(folder, name, cycles, d_ref, d_fb):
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
    text += tail(stop + 0.2e-9, f"{name}.txt", ["v(vdd)", "v(ck)", "v(fb)", "v(fbb)", "v(q)", "v(qb)", "i(Vpd)"])
    return text, stop + 0.2e-9, marks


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


def offset_deck(folder, cycles, d_ref, edge_fb):
    """All copies on one ck (kit inverter) and one fb/fbb pair from sources with the retime's edge."""
    ref, _, _, marks, stop = schedule(cycles, d_ref, 0.0)
    fb_ev = []
    for (T, delta), c in zip(cycles, marks):
        fb_ev += [c + delta, c + T / 2]
    mm = mismatch_cells(folder, len(SEEDS))
    text = head(folder, "detector offset: nominal and mismatch copies on one fb/fbb pair")
    text += f".include {mm}\n"
    text += f"Vref refs 0 PWL({ramp_pwl(ref, 1)})\n"
    for s in [0] + SEEDS:     # each copy its own ck inverter, so each sees the main run's ck edge
        text += f"Xck{s} 0 vdd refs ck{s} INVx2_ASAP7_75t_L\n"
    text += f"Vfb fb 0 PWL({ramp_pwl(fb_ev, 0, edge_fb)})\nVfbb fbb 0 PWL({ramp_pwl(fb_ev, 1, edge_fb)})\n"
    text += "Xp0 ck0 fbb fb q0 qb0 vpd 0 bbpd\n"
    text += ".nodeset " + " ".join(f"v(q{s})=0 v(qb{s})={VDD}" for s in [0] + SEEDS) + "\n"
    for s in SEEDS:
        text += f"Xp{s} ck{s} fbb fb q{s} qb{s} vpd 0 bbpd_s{s}\n"
    vecs = ["v(vdd)", "v(ck0)", "v(fb)"] + [f"v(q{s})" for s in [0] + SEEDS]
    text += tail(stop + 0.2e-9, "offset.txt", vecs)
    return text, stop + 0.2e-9, marks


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
    at = np.array([c + 0.45 * T for c, T in zip(marks, periods)])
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


def run_all():
    global VDD
    VDD = spice.corner_values()["vdd"]
    folder = spice.run_folder(f"bbpd/{spice.corner_name()}")
    vdd = spice.corner_values()["vdd"]
    out = {}

    # calibration: source edge -> pin edge
    cal_cycles = [(T_FAST, 0.0)] * 5
    guess_ref, guess_fb = 10e-12, 25e-12
    text, stop, marks = driven_deck(folder, "cal", cal_cycles, guess_ref, guess_fb)
    spice.run(text, folder, "cal", stop_time=stop)
    w = spice.read_wrdata(folder / "cal.txt")
    t = w["time"]
    vth = measure.half_supply(w["v(vdd)"], t)
    mk = np.array(marks[1:])                                     # the first cycle starts the flops
    ck = at_marks(measure.crossings(t, w["v(ck)"], vth, "rise", min_count=3), mk)
    fb = at_marks(measure.crossings(t, w["v(fb)"], vth, "rise", min_count=3), mk)
    d_ref = guess_ref + float(np.mean(ck - mk))
    d_fb = guess_fb + float(np.mean(fb - mk))
    r10 = at_marks(measure.crossings(t, w["v(fb)"], 0.1 * 2 * vth, "rise", min_count=3), mk)
    r90 = at_marks(measure.crossings(t, w["v(fb)"], 0.9 * 2 * vth, "rise", min_count=3), mk)
    edge_fb = float(np.mean(r90 - r10)) / 0.8                    # 0-100 % of a linear ramp
    out["fb_edge_10_90_ps"] = edge_fb * 0.8e12

    # main: R1 cases at 250 MHz, then the staircase at 1 GHz
    r1 = [(T_REF, LATE), (T_REF, -LATE)] * 3
    cycles = [(T_REF, -LATE)] + r1 + [(T_FAST, -LATE)] + [(T_FAST, d) for d in STAIR]
    text, stop, marks = driven_deck(folder, "main", cycles, d_ref, d_fb)
    spice.run(text, folder, "main", stop_time=stop)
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
    # power over the whole 250 MHz cycles of the R1 cases
    a, b = marks[1], marks[1 + len(r1)]
    k = (t >= a) & (t <= b)
    out["power_mw"] = -vdd * np.trapezoid(w["i(Vpd)"][k], t[k]) / (t[k][-1] - t[k][0]) * 1e3
    # systematic offset with the real driver: staircase flip point, in measured delays
    i_st = np.arange(len(cycles) - len(STAIR), len(cycles))
    out["systematic_ps"] = flip_point(dec[i_st], placed[i_st]) * 1e12
    out["stair_step_ps"] = float(STAIR[1] - STAIR[0]) * 1e12

    # offset with mismatch
    # a finer staircase about the main run's flip point, so each copy's offset is read to FINE / 2;
    # +/- 5 ps: this deck's sources flip the nominal copy up to 2.4 ps from the main run's real driver
    # (ss, 0.665 V, 125 C), so +/- 2.5 ps left copies outside it
    fine = out["systematic_ps"] * 1e-12 + np.round(np.arange(-5.0, 5.0001, 0.125), 4) * 1e-12
    cycles = [(T_FAST, -LATE), (T_FAST, LATE)] + [(T_FAST, d) for d in fine]
    text, stop, marks = offset_deck(folder, cycles, d_ref, edge_fb)
    spice.run(text, folder, "offset", stop_time=stop)
    w = spice.read_wrdata(folder / "offset.txt")
    t = w["time"]
    vth = measure.half_supply(w["v(vdd)"], t)
    ck = at_marks(measure.crossings(t, w["v(ck0)"], vth, "rise", min_count=len(cycles)), marks)
    fb = at_marks(measure.crossings(t, w["v(fb)"], vth, "rise", min_count=len(cycles)), marks)
    placed = fb - ck
    periods = [c[0] for c in cycles]
    i_st = np.arange(2, len(cycles))
    flips = {}
    sense = None
    for s in [0] + SEEDS:
        dec = decisions(t, w[f"v(q{s})"], vth, marks, periods)
        # each copy must decide -5 ps and +5 ps apart, the same way round as the nominal copy 0 (whose
        # direction the sense rows judge on the main run); else its offset is beyond the staircase
        if dec[0] == dec[1] or (sense is not None and (dec[0], dec[1]) != sense):
            raise ValueError(f"copy {s}: -5 ps gave {dec[0]}, +5 ps gave {dec[1]}"
                             + (f", copy 0 gave {sense[0]} and {sense[1]}" if sense else ""))
        sense = sense or (int(dec[0]), int(dec[1]))
        flips[s] = flip_point(dec[i_st], placed[i_st])
    off = np.array([flips[s] - flips[0] for s in SEEDS])
    out["offset_rms_ps"] = float(np.sqrt(np.mean(off ** 2))) * 1e12
    out["offset_max_ps"] = float(np.abs(off).max()) * 1e12
    out["offset_systematic_src_ps"] = flips[0] * 1e12
    out["offset_step_ps"] = 0.125
    out["samples"] = len(SEEDS)
    out["vth_sigma_mv"] = SIGMA_VT * 1e3
    return out


def main():
    try:
        out = run_all()
    except (spice.SpiceError, ValueError, KeyError, OSError) as exc:
        print(f"bbpd bench failed: {exc}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
