#!/usr/bin/env python3
"""Divider bench: div2 -> divn -> retime, clocked from loc, at one corner.

Cells: div2, divn, retime (signoff: cell = ["div2", "divn", "retime"]). The loc clock comes from a
source with real edges through a kit inverter (INVx4, the L flavour); n0, n1 and rstb reach divn
through kit BUFx2 cells on vdd, as in the top. Each cell has its own vdd source, so its power is
read alone. Edge times: model/measure.py, linear interpolation at half the measured vdd.

Runs (each its own deck in the run folder; at most two ngspice runs at once):
  count      the four chains, N = 12, 14, 16, 18, in one deck on two clock sources that give the
             same 4.0 GHz edges from a reset: loc rising edges between retime.q rising edges over
             COUNT_PERIODS fb periods after SETTLE_PERIODS (must equal N); the N = 16 chain also
             gives retime's clock-to-q, divn's output delay and the power of each cell. The N = 12
             chain's source then goes on at 9.9 GHz (1.1 x 9 GHz, the first target for the fast
             corner's top band): count_n12_top is its count there (div2, divn and retime's setup
             together).
  stair_divn divn clocked straight from a kit inverter, N/2 = 9, on a staircase from 6.9 to 16.0
             GHz: the highest step below the first wrong count.
  stair_div2 div2 (loaded by divn's clock gates) on a staircase of loc frequencies from 14.0 to 28.0
             GHz: the highest step below the first step at which two loc edges no longer make one q
             period.
*_at_top = 1 says the staircase's top step still counted right (the true fmax is higher).

Prints `name = number` lines; exits non-zero if any simulation fails or a figure can't be measured.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402

CELLS = ["div2", "divn", "retime"]
KIT = ["INVx4_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"]
F_LOC = 4.0e9          # Hz, the chain's count runs and power
EDGE_FRAC = 0.08       # source edge (0-100 %) as a share of the period: 20 ps at 4 GHz, before the kit inverter
EDGE_MIN = 3e-12       # s, shortest source edge on the staircases
F_TOP = 9.9e9          # Hz, 1.1 x 9 GHz: the first target for the fast corner's top band
T_RESET = 0.5e-9       # s, rstb low from the start
SETTLE_PERIODS = 1     # fb periods after reset before counting (the first one after reset is N + 1)
COUNT_PERIODS = 2      # fb periods counted: the counter is periodic after the settling period, and
                       # two periods still show a count that alternates (3 read the same counts)
TOP_PERIODS = 2        # fb periods counted at F_TOP (after one to settle)
BURST_LEAD = 2         # loc cycles at F_LOC after the N = 12 chain's last counted fb edge's cycle,
                       # so that the burst starts 3 to 4 cycles into a divider period, as before
# The staircases (this bench's own): each starts below what design review R5 asks at ff (15.2 GHz at
# loc for div2, 7.6 GHz for divn) and climbs by 8 % a step; the first step is never judged
# (the upper parts of the earlier staircases from 6 and 4 GHz, so fmax reads on the same grid)
STAIR_DIV2 = (6e9 * 1.08 ** 11, 30e9, 1.08)   # 14.0 to 28.0 GHz
STAIR_DIV2_CYCLES = 4  # loc cycles a step: two q periods
STAIR_DIVN = (4e9 * 1.08 ** 7, 16e9, 1.08)    # 6.9 to 16.0 GHz
STAIR_DIVN_CYCLES = 10 # clock cycles a step: an output period (9) and one more; a period that spans
                       # two steps is charged to the faster (stair_fmax)


def clock_pwl(freqs_cycles, t0=0.0, vname="{vdd}"):
    """PWL points of a square wave: list of (frequency Hz, cycles). Rising edge first at t0 + T/4.
    The edge time scales with the period (EDGE_FRAC), no shorter than EDGE_MIN. Returns (text,
    list of (t_start, t_end, f) of each step)."""
    pts = [(0.0, 0.0)]
    t = t0
    steps = []
    for f, n in freqs_cycles:
        T = 1.0 / f
        tr = max(EDGE_FRAC * T, EDGE_MIN)
        start = t
        for _ in range(n):
            a = t + T / 4 - tr / 2
            b = t + 3 * T / 4 - tr / 2
            pts += [(a, 0.0), (a + tr, 1.0), (b, 1.0), (b + tr, 0.0)]
            t += T
        steps.append((start, t, f))
    body = " ".join(f"{p[0]:.6e} {'{vdd}' if p[1] else '0'}" for p in pts)
    return body, steps


def deck_head(folder, title):
    return (f"* {title}\n.include {spice.header(folder)}\n.include {spice.netlist(folder, CELLS)}\n"
            f".include {spice.kit_cells(folder, KIT)}\n"
            "Vdd vdd 0 {vdd}\nVd2 vd2 0 {vdd}\nVdn vdn 0 {vdd}\nVrt vrt 0 {vdd}\n"
            "* 10 Gohm from every node to ground (70 pA): without it the operating point of the kit\n"
            "* cells' extracted networks fails at the cold corner (gmin and source stepping both fail)\n"
            ".option rshunt=1e10\n")


def deck_tail(stop, tmax, data, vectors):
    # a round step: with a step such as 2.02 ps the run crawled on tiny steps for many minutes
    # (ngspice, the PWL's breakpoints); 2.00 ps ran the same deck in 30 s
    tmax = max(0.25e-12, math.floor(tmax / 0.25e-12 + 1e-9) * 0.25e-12)
    return (f".tran {tmax:.3e} {stop:.6e} 0 {tmax:.3e}\n.control\nset wr_singlescale\nset wr_vecnames\n"
            "run\n"
            f"wrdata {data} {' '.join(vectors)}\n"
            "let tend = time[length(time)-1]\nprint tend\n.endc\n.end\n")


def selects(n):
    k = n // 2 - 6
    if n % 2 or not 0 <= k <= 3:
        raise ValueError(f"N = {n} is not one of 12, 14, 16, 18")
    return k & 1, (k >> 1) & 1


COUNT_NS = (12, 14, 16, 18)


def chain_lines(tag, n, clock):
    """One div2 -> divn -> retime chain for N = n on clock source node `clock`: its own kit inverter on
    loc, its own kit buffers on n0, n1 and rstb (from the shared reset source), its own supply for
    each cell (so a chain's power is read cell by cell), and the detector's input pair as its load."""
    n0, n1 = selects(n)
    return (f"* chain {tag}: N = {n}\n"
            f"Vd2_{tag} vd2_{tag} 0 {{vdd}}\nVdn_{tag} vdn_{tag} 0 {{vdd}}\nVrt_{tag} vrt_{tag} 0 {{vdd}}\n"
            f"Xinv{tag} 0 vdd {clock} loc{tag} INVx4_ASAP7_75t_L\n"
            f"Xb0_{tag} 0 vdd {'hi' if n0 else 0} n0_{tag} BUFx2_ASAP7_75t_L\n"
            f"Xb1_{tag} 0 vdd {'hi' if n1 else 0} n1_{tag} BUFx2_ASAP7_75t_L\n"
            f"Xbr{tag} 0 vdd rsts rstb{tag} BUFx2_ASAP7_75t_L\n"
            f"Xd2_{tag} loc{tag} locb{tag} d2q{tag} d2qb{tag} vd2_{tag} 0 div2\n"
            f"Xdn{tag} d2q{tag} rstb{tag} n0_{tag} n1_{tag} out{tag} vdn_{tag} 0 divn\n"
            f"Xrt{tag} loc{tag} out{tag} fb{tag} fbb{tag} vrt_{tag} 0 retime\n"
            "* the detector's input pair as the retime's load: 8 fins of gate a side, as inverters\n"
            f"Nlfbn{tag} xfb{tag} fb{tag} 0 0 nmos_lvt l=20n nfin=4\n"
            f"Nlfbp{tag} xfb{tag} fb{tag} vdd vdd pmos_lvt l=20n nfin=4\nClfb{tag} xfb{tag} 0 0.5f\n"
            f"Nlfbbn{tag} xfbb{tag} fbb{tag} 0 0 nmos_lvt l=20n nfin=4\n"
            f"Nlfbbp{tag} xfbb{tag} fbb{tag} vdd vdd pmos_lvt l=20n nfin=4\nClfbb{tag} xfbb{tag} 0 0.5f\n")


def base_cycles(n):
    """F_LOC cycles from the start that hold the reset and SETTLE_PERIODS + COUNT_PERIODS fb periods of
    the N = n chain, and one cycle more. fb's k-th rising edge after the reset comes about 40 ps before
    the end of cycle T_RESET x F_LOC + k x n (the retime's first edge before the reset is its 0th)."""
    return int(round(T_RESET * F_LOC)) + (SETTLE_PERIODS + COUNT_PERIODS) * n + 1


def count_deck(folder):
    """The four chains in one deck on two clock sources (they share only ideal sources, and ngspice
    counts one iteration a time point of the whole circuit):
      clock a  the chains N = 14, 16, 18 at F_LOC from a reset, for as long as the N = 18 chain needs;
      clock b  the chain N = 12 at F_LOC (the same edges as clock a) for as long as it needs and
               BURST_LEAD cycles more, then at F_TOP for (TOP_PERIODS + 2) x 12 cycles.
    2 ps steps (125 a 4 GHz cycle): 5 ps, on the same grid as the PWL's corners, stopped at ff with
    "timestep too small" at loc on one of them, and 4 ps did at ff, 0.735 V, -40 C (count_n16, at the
    first edge: the crossings run of 2026-12-23). Returns the text, the stop time and each clock's
    steps [(t_start, t_end, f)]."""
    pwl_a, st_a = clock_pwl([(F_LOC, base_cycles(max(COUNT_NS)))])
    pwl_b, st_b = clock_pwl([(F_LOC, base_cycles(12) + BURST_LEAD), (F_TOP, (TOP_PERIODS + 2) * 12)])
    stop = max(st_a[-1][1], st_b[-1][1])
    text = deck_head(folder, "divider chains N = 14, 16, 18 at 4 GHz; N = 12 at 4 GHz, then at "
                             f"{F_TOP / 1e9:g} GHz")
    text += (f"Vsrca srca 0 PWL({pwl_a})\nVsrcb srcb 0 PWL({pwl_b})\n"
             f"Vrs rsts 0 PWL(0 0 {T_RESET:.3e} 0 {T_RESET + 20e-12:.3e} {{vdd}})\n"
             "Vhi hi 0 {vdd}\n")
    vecs = ["v(vdd)"]
    for n in COUNT_NS:
        text += chain_lines(str(n), n, "srcb" if n == 12 else "srca")
        vecs += [f"v(loc{n})", f"v(out{n})", f"v(fb{n})"]
    vecs += ["v(fbb16)", "i(Vd2_16)", "i(Vdn_16)", "i(Vrt_16)"]
    text += deck_tail(stop, 2e-12, "count.txt", vecs)
    return text, stop, {"a": st_a, "b": st_b}


def divn_stair_deck(folder):
    """divn alone, clocked straight from a kit inverter, N/2 = 9, on the staircase of STAIR_DIVN with
    STAIR_DIVN_CYCLES cycles a step, from its own reset at 0.2 ns; 2 ps steps as in the count deck
    (31 at the staircase's top)."""
    pwl, steps = clock_pwl([(f, STAIR_DIVN_CYCLES) for f in stair(*STAIR_DIVN)])
    stop = steps[-1][1]
    text = deck_head(folder, "divn alone on a staircase of clock frequencies")
    text += (f"Vsrcs srcs 0 PWL({pwl})\nVhi hi 0 {{vdd}}\n"
             "Vdn9 vdn9 0 {vdd}\nXinvs 0 vdd srcs ckn INVx4_ASAP7_75t_L\n"
             "Vrss rstss 0 PWL(0 0 0.2n 0 0.22n {vdd})\n"
             "Xbrs 0 vdd rstss rstbs BUFx2_ASAP7_75t_L\n"
             "Xb1s 0 vdd hi nhi BUFx2_ASAP7_75t_L\n"
             "Xdn9 ckn rstbs nhi nhi out9 vdn9 0 divn\n"
             "* retime's data input as divn's load (two 1-fin inverters and two 1-fin gates), as an inverter\n"
             "Nlon xo out9 0 0 nmos_lvt l=20n nfin=2\nNlop xo out9 vdd vdd pmos_lvt l=20n nfin=2\nClo xo 0 0.3f\n")
    text += deck_tail(stop, 2e-12, "stair_divn.txt", ["v(vdd)", "v(ckn)", "v(out9)"])
    return text, stop, steps


def stair(f_lo, f_hi, ratio):
    f, out = f_lo, []
    while f <= f_hi * (1 + 1e-9):
        out.append(f)
        f *= ratio
    return out


def div2_stair_deck(folder, freqs, cycles):
    pwl, steps = clock_pwl([(f, cycles) for f in freqs])
    stop = steps[-1][1]
    text = deck_head(folder, "div2 on a staircase of loc frequencies")
    text += (f"Vsrc src 0 PWL({pwl})\nXinv 0 vdd src loc INVx4_ASAP7_75t_L\n"
             "Xd2 loc locb d2q d2qb vd2 0 div2\n"
             "* divn's clock load: 15 + 15 fins of gate (five flops, 6 fins of clock gates each), as an inverter\n"
             "Nlqn xq d2q 0 0 nmos_lvt l=20n nfin=15\nNlqp xq d2q vdd vdd pmos_lvt l=20n nfin=15\nClq xq 0 1f\n")
    text += deck_tail(stop, 0.02 / freqs[-1], "stair_div2.txt", ["v(vdd)", "v(loc)", "v(d2q)", "v(d2qb)"])
    return text, stop, steps


def counts_between(ck_rise, out_rise):
    """Clock rising edges in [out_rise[k], out_rise[k+1]) for each k."""
    idx = np.searchsorted(ck_rise, out_rise)
    return np.diff(idx)


def stair_fmax(ck_rise, out_rise, steps, want):
    """Highest staircase frequency below the first step holding a wrong count. Each output period
    is charged to the fastest step it overlaps. Returns (fmax Hz, all_pass)."""
    n = counts_between(ck_rise, out_rise)
    starts = np.array([s[0] for s in steps])
    fs = np.array([s[2] for s in steps])
    worst_f = []
    for k in range(len(n)):
        a = np.searchsorted(starts, out_rise[k], side="right") - 1
        b = np.searchsorted(starts, out_rise[k + 1], side="right") - 1
        worst_f.append(fs[max(a, 0):b + 1].max())
    worst_f = np.array(worst_f)
    # the first periods after power-up (or reset) may be short: skip the first step
    use = out_rise[:-1] >= steps[1][0]
    bad = use & (n != want)
    if not bad.any():
        return fs[-1], True
    f_bad = worst_f[bad].min()
    below = fs[fs < f_bad]
    if below.size == 0 or below.max() < fs[1]:
        raise ValueError(f"wrong count already at the staircase's first steps ({f_bad / 1e9:.3g} GHz)")
    return below.max(), False


def chain_count(loc, fb, n, base_end):
    """The count figure of a chain: loc rising edges between fb rising edges over COUNT_PERIODS fb
    periods after SETTLE_PERIODS (fb[0] is the retime's edge before the reset); the first count that
    is not n, else n. Raises when the counted periods do not end by base_end (the end of the chain's
    F_LOC cycles)."""
    need = SETTLE_PERIODS + COUNT_PERIODS + 1
    if fb.size < need or fb[need - 1] > base_end:
        raise ValueError(f"N = {n}: {int((fb <= base_end).sum())} fb edges before {base_end * 1e9:.4g} ns, "
                         f"{need} needed")
    c = counts_between(loc, fb[SETTLE_PERIODS:need])
    bad = c[c != n]
    return int(bad[0]) if bad.size else int(c[0])


def burst_count(loc, fb, n, burst_start, f_burst):
    """The count at the burst: over TOP_PERIODS fb periods wholly at f_burst, the first period after
    burst_start skipped; the first count that is not n, else n."""
    top = fb[fb > burst_start + n / f_burst]
    if top.size < TOP_PERIODS + 1:
        raise ValueError(f"{top.size} fb edges in the {f_burst / 1e9:g} GHz burst, {TOP_PERIODS + 1} needed")
    c = counts_between(loc, top[:TOP_PERIODS + 1])
    bad = c[c != n]
    return int(bad[0]) if bad.size else int(c[0])


def run_all():
    folder = spice.run_folder(f"div/{spice.corner_name()}")
    vdd = spice.corner_values()["vdd"]
    jobs = {"count": count_deck(folder), "stair_divn": divn_stair_deck(folder),
            "stair_div2": div2_stair_deck(folder, stair(*STAIR_DIV2), STAIR_DIV2_CYCLES)}

    def go(name):
        text, stop, _ = jobs[name]
        spice.run(text, folder, name, stop_time=stop, timeout=1800)
        return name

    # the count deck first: it is the longest
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(go, ["count", "stair_divn", "stair_div2"]))
    out = {}

    w = spice.read_wrdata(folder / "count.txt")
    t = w["time"]
    vth = measure.half_supply(w["v(vdd)"], t)
    clocks = jobs["count"][2]
    for n in COUNT_NS:
        base_end = clocks["b" if n == 12 else "a"][0][1]
        loc = measure.crossings(t, w[f"v(loc{n})"], vth, "rise", min_count=10)
        fb = measure.crossings(t, w[f"v(fb{n})"], vth, "rise", min_count=SETTLE_PERIODS + COUNT_PERIODS + 1)
        out[f"count_n{n}"] = chain_count(loc, fb, n, base_end)
        win = (t >= fb[SETTLE_PERIODS]) & (t <= base_end)
        out[f"duty_n{n}_pct"] = measure.duty(t[win], w[f"v(out{n})"][win], vth)
        if n == 12:
            # the N = 12 chain after its F_LOC cycles: the top burst
            out["count_n12_top"] = burst_count(loc, fb, 12, base_end, F_TOP)
            out["f_top_ghz"] = F_TOP / 1e9
        if n == 16:
            fb = fb[fb <= base_end]
            fbf = measure.crossings(t, w["v(fb16)"], vth, "fall", min_count=SETTLE_PERIODS + 1)
            fbb_r = measure.crossings(t, w["v(fbb16)"], vth, "rise", min_count=SETTLE_PERIODS + 1)
            fbb_f = measure.crossings(t, w["v(fbb16)"], vth, "fall", min_count=SETTLE_PERIODS + 1)
            fbf, fbb_r, fbb_f = fbf[fbf <= base_end], fbb_r[fbb_r <= base_end], fbb_f[fbb_f <= base_end]

            def after(edges):   # delay from the last loc rise before each edge
                k = np.searchsorted(loc, edges) - 1
                return edges[k >= 0] - loc[k[k >= 0]]
            out["clk_to_q_rise_ps"] = float(after(fb[SETTLE_PERIODS:]).mean()) * 1e12
            out["clk_to_q_fall_ps"] = float(after(fbf[SETTLE_PERIODS:]).mean()) * 1e12
            out["clk_to_q_ps"] = max(out["clk_to_q_rise_ps"], out["clk_to_q_fall_ps"])
            # fb against fbb: the detector times their crossing, so each edge of fb against fbb's opposite edge
            def nearest(a, b):   # |a - the nearest of b| for each of a
                j = np.clip(np.searchsorted(b, a), 1, b.size - 1)
                return np.minimum(np.abs(a - b[j - 1]), np.abs(a - b[j]))
            sk = np.concatenate([nearest(fb[SETTLE_PERIODS:], fbb_f), nearest(fbf[SETTLE_PERIODS:], fbb_r)])
            out["fb_skew_ps"] = float(sk.max()) * 1e12
            # divn's output edge after the loc edge that launched it: retime's setup margin is T - this - setup
            o_r = measure.crossings(t, w["v(out16)"], vth, "rise", min_count=SETTLE_PERIODS + 1)
            o_r = o_r[o_r <= base_end]
            out["out_delay_ps"] = float(after(o_r[SETTLE_PERIODS:]).mean()) * 1e12
            # power over whole fb periods after settling
            a, b = fb[SETTLE_PERIODS], fb[SETTLE_PERIODS + COUNT_PERIODS]
            k = (t >= a) & (t <= b)
            for cell, src in (("div2", "i(Vd2_16)"), ("divn", "i(Vdn_16)"), ("retime", "i(Vrt_16)")):
                p = -vdd * np.trapezoid(w[src][k], t[k]) / (t[k][-1] - t[k][0])
                out[f"power_{cell}_mw"] = p * 1e3
            out["power_mw"] = out["power_div2_mw"] + out["power_divn_mw"] + out["power_retime_mw"]

    w = spice.read_wrdata(folder / "stair_divn.txt")
    t = w["time"]
    vth = measure.half_supply(w["v(vdd)"], t)
    ck = measure.crossings(t, w["v(ckn)"], vth, "rise", min_count=10)
    o = measure.crossings(t, w["v(out9)"], vth, "rise", min_count=4)
    f, allpass = stair_fmax(ck, o, jobs["stair_divn"][2], 9)
    out["fmax_divn_ghz"] = f / 1e9
    out["fmax_divn_at_top"] = int(allpass)

    w = spice.read_wrdata(folder / "stair_div2.txt")
    t = w["time"]
    vth = measure.half_supply(w["v(vdd)"], t)
    ck = measure.crossings(t, w["v(loc)"], vth, "rise", min_count=10)
    q = measure.crossings(t, w["v(d2q)"], vth, "rise", min_count=10)
    f, allpass = stair_fmax(ck, q, jobs["stair_div2"][2], 2)
    out["fmax_div2_ghz"] = f / 1e9
    out["fmax_div2_at_top"] = int(allpass)

    return out


def main():
    try:
        out = run_all()
    except (spice.SpiceError, ValueError, KeyError, OSError) as exc:
        print(f"divider bench failed: {exc}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(spice.iteration_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
