"""Range bench: regulator, DCO and output buffer at one corner (signoff command bench `range`).

Cells: sfreg (vreg from vdd), dco (the ring, its band bank and fine DAC), obuf (on p0; the frequency
is read at its `loc` output, a vdd node, at vdd/2: architecture section 7, R8). p1 and p2 carry
matched dummy loads: an obuf each, loaded like the one on p0 (100 fF at out, 3 fF at loc). Every
control pin of the dco, and sfreg's en and fast, is driven by a kit BUFx2_ASAP7_75t_L on vdd fed by
a source with 20 ps edges. Schematic figures at the corner of model/spice.py's header.

Every run starts at the operating point with the regulator on (en = 1, fast = 0): its 0.4 kHz gate
filter is at its DC value there, so the regulator is never started. What does take time is vreg:
with the ring stuck at its metastable point the operating point puts vreg 14 to 55 mV above its
running value, and the 1 nF decap then settles through the follower with 4 ns (ff) to 18 ns (ss),
about 100 ns to 0.1 mV at ss (runs of this deck from that point). So the ring's running vreg is
found first with vreg held by an ideal source, which costs ring cycles, not decap time constants,
and the staircase starts from a held run's last state with vreg set to it. Runs (ngspice, one
thread each, in this bench's run folder, at most three at once):

  cal       vreg held at five levels 20 mV apart around 0.64 vdd (the follower's tap at tt), the
            ring at band 63 fine 127 (started by the start kick), then band 48 fine 0 at the middle
            level. Each level's mean hold current over whole cycles of loc gives the running vreg
            (V1, the level where it is zero) and the top code's frequency there; band 48 gives the
            second point of the planning law (1/f linear in the switched capacitance, a band about
            98 fine steps). The level steps' charge over their size gives vreg's capacitance.
  pre_k     for each staircase (band group k, first code band a_k fine 0): vreg held at V1 + 2 mV
            from the operating point (the gate filter's DC value is taken there, 2.3 uV of gate a mV
            of vreg), then at V1. The two mean hold currents give that code's running vreg by a
            secant; the run's last state (ngspice wrnodev, the ring running at that code) starts the
            staircase, its vreg line set to that root plus the ripple that vreg would show at that
            instant (from the hold current's last period and vreg's capacitance).
  run_k     the staircase from that state with the real regulator (no hold): bands a_k to a_(k+1)
            at fine 0 and fine 127 in snake order (each step moves the fine code or the band code
            by one), at 1/54 of its shortest period and at most TMAX_CAP. With GROUP_RATIO as set,
            one staircase covers bands 0 to 63 at every corner (see there). The band nearest 4 GHz
            is also read at fine 63, 64, 63 (the fine MSB step; the two reads of 63 cancel a linear
            drift) and gives the ring's power.

A staircase step settles for SETTLE_MIN + SETTLE_FRAC periods (steps across a carry of the band
bank longer, CARRY_SETTLE) and is then read over every whole cycle in its window, rising and falling
edges of loc pooled, at half of vdd's mean in that window (R8; model/measure.py). A window with fewer
whole cycles than it needs, or whose largest time step exceeds 1/50 of the period it measured, fails
the bench. The staircase's vreg over its first read against the root it was started at is printed
(vreg_start_err_mv, the worst staircase); over VREG_START_TOL it fails the bench, as the figures rest
on a start at the running vreg.

Prints `name = number`: fmin_ghz (band 0, fine 0), fmax_ghz (band 63, fine 127), overlap_pct (least
overlap of adjacent bands over the larger of their fine ranges, percent), bandN_lo_ghz and
bandN_hi_ghz for every band, and at the band nearest 4 GHz: lsb_mhz (fine range / 127),
fine_msb_step_mhz (fine 63 to 64), fine_range_mhz, band_step_mhz; span (the lesser of band 63 over
band 0 at fine 0 and at fine 127), vreg_v (at the 4 GHz code), ring_power_mw (vdd times the
regulator's supply current at the 4 GHz code), and `iterations` (ngspice's transient Newton
iterations over every run: the bench's cost). Supply pushing is not measured here: the gate filter
holds vreg against a vdd step for the length of any run; the model bench's ISF twin gives it from
static steps of vreg. The same lines go to figures.txt in the run folder (benches/plot_range.py
reads them). Exits non-zero if any simulation fails or any figure can't be read.
"""

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import isf, measure, spice  # noqa: E402

PINS = [f"b{k}" for k in range(6)] + [f"f{k}" for k in range(7)]
BANDS, FINE_MAX = 64, 127
EDGE = 20e-12               # control edges
TOP = (BANDS - 1, FINE_MAX)
PER_BAND = FINE_MAX / 1.3   # planning law: a band is about 98 fine steps (fine range 1.3 band steps)
TMAX_CAP = 4e-12            # no run steps over 4 ps. loc's edges take 14 ps (tt) to 16 ps (ss) from 10 to
                            # 90 %, and the period read at loc scatters with coarser steps: band 0 at ss,
                            # period to period after a code step, +-0.05 ps at 3 ps, +-0.25 ps at 5 ps
                            # (alternating for several cycles), +-1.5 ps at 8 ps; tt alike. Above 8 ps trap
                            # rings on the buffers' lightly loaded nodes (at 16 ps ngspice stopped with
                            # "timestep too small" at random times, at 29 ps within 4 ns)
STEPS_PER_CYCLE = 54        # planned; 50 is checked
MIN_EDGES = 6               # window_freq's default (the model bench's windows)
F_TARGET = 4.0e9
CLOAD_OUT, CLOAD_LOC = 100e-15, 3e-15
# Held runs start the ring with the project's start kick (model/isf.py START_KICK, 80 fC into p0 at
# 20 ps). Holding p0 at 0 in the operating point instead starts it at once, but charges obuf's
# coupling capacitor 0.2 V off its running bias: loc's duty then drifts for several ns (tt, top code:
# rising- and falling-edge frequencies 3.7 % apart at 0.2 ns, 0.3 % at 3 ns; with the kick 0.04 %).
START = f"Istart 0 p0 {isf.START_KICK}\n"

# Reads. A step's capacitors switch within about 0.15 ns of its control edge (20 ps edge, a kit
# BUFx2, then the dco's re-buffer, which settles a switch gate within about 0.1 ns). A bit that turns
# off leaves its capacitor's bottom plate floating, and the periods that start within about half a
# period of the step still read it (band 0 at ss: an edge 0.47 ns after the step began a period
# 2.2 ps long, 0.15 %; the next one was settled; at tt an edge 0.09 ns after the step, 0.08 %). So
# the read starts SETTLE_MIN + SETTLE_FRAC periods after the step. It then takes every whole cycle
# of loc in its window, rising edge to rising edge and falling to falling, pooled: f = (whole cycles)
# / (their total time). READ_WINDOW periods hold at least three alternating edges, one whole cycle,
# for a duty of 50 +- 8 % and a plan within 2 %; most windows hold two. One cycle is enough: in a
# settled noiseless run a period repeats to 0.03 to 0.1 ps at a 4 ps step (band 0, tt and ss, about
# 1e-4 of it, under 1 % of a fine range there); what moves a reading is vreg, which a longer read
# only follows further.
SETTLE_MIN, SETTLE_FRAC = 0.15e-9, 0.5
READ_WINDOW = 1.6
# A band step across a carry (band b to b + 1 or back, b + 1 a multiple of 4) switches the bank's
# larger capacitors both ways at once. Each ring node's mean level then moves, obuf's AC-coupled
# input re-biases over a few ns, and loc's duty drifts: at ss, 31 to 32, rising-edge periods read
# +0.9 % and falling-edge ones -0.4 % a ns after the step, +0.2 % and -0.15 % at 2.5 ns, within
# 0.02 % at 6 ns; pooled, within 0.07 % at 2 ns and 0.02 % at 2.7 ns (16 to 17 and 47 to 48: within
# 0.01 % at 1.3 to 2 ns). Such a step settles CARRY_SETTLE x (carry's weight / 32) more and is read
# over CARRY_WINDOW periods, which hold a whole cycle of each edge, so that the drift cancels.
CARRY_MIN_WEIGHT = 8
CARRY_SETTLE = 3.0e-9
CARRY_WINDOW = 2.15
MSB_WINDOW = 6.65           # fine 63 / 64 / 63 (about 12 pooled cycles): the MSB step is about one LSB,
                            # 0.02 to 0.08 % of f
GROUP_RATIO = 3.2           # largest over smallest time step in one staircase: one staircase at every
                            # corner seen (tt 1.8, ff 3.0, ss 1.0), so that it starts at band 0 fine 0
                            # with every capacitor on. A bit that is off floats its capacitor's bottom
                            # plate, whose level settles over several ns from wherever it began: at the
                            # top code, started from the operating point with vreg held, 8.530 GHz at
                            # 0.2 ns, 8.481 at 2 ns, 8.467 at 6 ns (tt). Starting at band 0, every plate
                            # that floats starts grounded, as after the loop's own band steps

# Held runs (cal, pre_k).
VREG_GUESS = 0.64           # x vdd: the follower's tap (0.45 V at tt); levels around it
CAL_LEVELS = (-40e-3, -20e-3, 0.0, 20e-3, 40e-3)
CAL_TMAX = 3e-12            # 24 steps a cycle at the fastest top code seen (13.9 GHz, ff): enough for a
                            # mean current and a planning frequency (the staircases keep 54 and 4 ps)
CAL_FIRST = 1.2e-9          # first level: the ring starts, then at least 2 whole cycles (ss: 217 ps)
CAL_LEVEL = 0.7e-9          # the other levels: 3 periods of the top code at ss
CAL_SECOND = (48, 0)        # second point of the planning law, at the middle level
CAL_SECOND_LEN = 2.5e-9     # band 48 at ss: about 0.56 ns a period
HELD_CYCLES = 1             # whole cycles (rising edges of loc) averaged at each held level, the last
                            # of the level: a held, noiseless ring repeats every cycle
PRE_DELTA = 2e-3            # pre_k's first level above V1: the secant's second point
PRE_START = 2.5             # periods for the kicked ring to start in pre_k (band 0 at ss: 3.3 ns)
SECANT_MAX = 6e-3           # a secant root further than this from V1 is not trusted
VREG_START_TOL = 0.02e-3    # a staircase's vreg over its first read may sit at most this far from its
                            # root (band 0: 0.02 mV moves f by about 0.02 %, 1 % of its fine range)


class BenchError(RuntimeError):
    pass


def bits(code):
    band, fine = code
    return [(band >> k) & 1 for k in range(6)] + [(fine >> k) & 1 for k in range(7)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def control_sources(steps, vdd, first):
    """PWL sources and kit buffers for the 13 control pins. steps: [(t, code)], code from t on;
    the pins start at `first`'s levels."""
    lines = []
    for i, pin in enumerate(PINS):
        level = bits(first)[i]
        pts = [(0.0, level * vdd)]
        for t, code in steps:
            new = bits(code)[i]
            if new != level:
                pts += [(t, level * vdd), (t + EDGE, new * vdd)]
                level = new
        lines.append(f"V{pin} s{pin} 0 {pwl(pts)}")
        lines.append(f"XB{pin} 0 vdd s{pin} {pin} BUFx2_ASAP7_75t_L")
    return "\n".join(lines)


def deck(name, hdr, cells, kit, steps, first, tstop, tmax, vdd_src, en_src, fast_src, ic=None, extra="",
         vectors=()):
    """The DCO deck (sfreg, dco, three obufs, 15 kit buffers). extra: lines added before .save (a hold
    source, a start); vectors: saved and written besides v(loc0) v(vreg) v(vdd) i(Vdr)."""
    vdd = spice.corner_values()["vdd"]
    # A start state as .ic lines: without `uic`, ngspice holds every node at its value for the
    # initial operating point, which also sets the devices' internal nodes (wrnodev does not write
    # them; with `uic` they start at 0 and kick vreg by 16 mV).
    ic_lines = f".include {ic}\n" if ic else ""
    vecs = " ".join(("v(loc0)", "v(vreg)", "v(vdd)", "i(Vdr)") + tuple(vectors))
    return f"""* range bench: {name}
.include {hdr}
.include {cells}
.include {kit}
* abstol 10 pA (default 1 pA): with 1024-fin switches and the 40000-fin follower the 1 pA current
* test kept the step at femtoseconds at ff; the smallest current that matters here, a fine LSB's
* 90 aC in 20 ps, is 4.5 uA. KLU: the kit's extracted cell view stalled the default solver at every
* control edge; kept with the schematic view. The time step is capped by the bench (TMAX_CAP).
.options klu method=trap abstol=1e-11
* vdd of the buffers and obuf, and vdd of the regulator alone (its current is the ring's power)
Vdd vdd 0 {vdd_src}
Vdr vdr 0 {vdd_src}
Ven sen 0 {en_src}
Vfa sfa 0 {fast_src}
XBen 0 vdd sen en BUFx2_ASAP7_75t_L
XBfa 0 vdd sfa fast BUFx2_ASAP7_75t_L
{control_sources(steps, vdd, first)}
Xreg vdr 0 en fast vreg sfreg
Xdco vreg vdd 0 {' '.join(PINS)} p0 p1 p2 dco
Xo0 p0 out0 loc0 vdd 0 obuf
Xo1 p1 out1 loc1 vdd 0 obuf
Xo2 p2 out2 loc2 vdd 0 obuf
Cl0 out0 0 {CLOAD_OUT}
Cl1 out1 0 {CLOAD_OUT}
Cl2 out2 0 {CLOAD_OUT}
Cc0 loc0 0 {CLOAD_LOC}
Cc1 loc1 0 {CLOAD_LOC}
Cc2 loc2 0 {CLOAD_LOC}
{extra}{ic_lines}.save {vecs}
.tran {tmax:.4g} {tstop:.9g} 0 {tmax:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {vecs}
wrnodev {name}_state.ic
let tend = time[length(time)-1]
print tend
.endc
.end
"""


def load(folder, name):
    d = spice.read_wrdata(Path(folder) / f"{name}.dat")
    t = d["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])   # a breakpoint can repeat a time point
    return {k: v[keep] for k, v in d.items()}


def loc_edges(d, a, b, what, min_edges, edge="rise"):
    """Edges of loc in [a, b] at half of vdd's mean there (R8)."""
    t = d["time"]
    m = (t >= a) & (t <= b)
    if m.sum() < 10:
        raise BenchError(f"{what}: no samples in {a:.4g}..{b:.4g} s")
    thr = measure.half_supply(d["v(vdd)"][m], t[m])
    try:
        return measure.crossings(t[m], d["v(loc0)"][m], thr, edge, min_count=min_edges)
    except ValueError as exc:
        raise BenchError(f"{what}: {exc}") from None


def check_step(d, first, last, f, what):
    """The run's largest time step between two edge times is at most 1/50 of the period read."""
    t = d["time"]
    seg = (t >= first) & (t <= last)
    worst = float(np.diff(t[seg]).max())
    if worst > 1 / f / 50 * (1 + 1e-6):
        raise BenchError(f"{what}: time step {worst:.3g} s is over 1/50 of the period {1 / f:.4g} s")


def window_freq(d, a, b, what, min_edges=MIN_EDGES):
    """Frequency (Hz) at loc over whole cycles of rising edges in [a, b]; checks edge count and time step."""
    edges = loc_edges(d, a, b, what, min_edges)
    f = measure.frequency(edges)
    check_step(d, edges[0], edges[-1], f, what)
    return f


def pooled_freq(rise, fall, min_cycles=1, both=False):
    """Frequency (Hz) over the whole cycles of two edge sets of one clock, rising edge to rising edge
    and falling to falling: (cycles of both) / (time of both). A set with fewer than two edges adds
    nothing (both: refused, a whole cycle of each is needed). Refuses fewer than min_cycles whole
    cycles in all, and edge times not increasing. Returns (f, whole cycles, first edge, last edge)."""
    cycles, span, first, last = 0, 0.0, np.inf, -np.inf
    for edges in (rise, fall):
        e = np.asarray(edges, float)
        if e.ndim != 1 or not np.all(np.isfinite(e)):
            raise BenchError("pooled frequency: edge times must be a finite 1-D array")
        if e.size >= 2 and np.any(np.diff(e) <= 0):
            raise BenchError("pooled frequency: edge times do not increase")
        if both and e.size < 2:
            raise BenchError("pooled frequency: a whole cycle of rising and of falling edges is needed")
        if e.size >= 2:
            cycles += e.size - 1
            span += e[-1] - e[0]
            first, last = min(first, e[0]), max(last, e[-1])
    if cycles < max(min_cycles, 1):
        raise BenchError(f"pooled frequency: {cycles} whole cycle(s), {min_cycles} needed")
    return cycles / span, cycles, first, last


def read_freq(d, a, b, what, min_cycles=1, both=False):
    """Frequency (Hz) at loc in [a, b] over every whole cycle there, rising and falling edges pooled
    (pooled_freq; both: a whole cycle of each), at half of vdd's mean (R8); checks the cycle count
    and the time step."""
    t = d["time"]
    m = (t >= a) & (t <= b)
    if m.sum() < 10:
        raise BenchError(f"{what}: no samples in {a:.4g}..{b:.4g} s")
    thr = measure.half_supply(d["v(vdd)"][m], t[m])
    try:
        rise = measure.crossings(t[m], d["v(loc0)"][m], thr, "rise", min_count=1)
        fall = measure.crossings(t[m], d["v(loc0)"][m], thr, "fall", min_count=1)
        f, n, first, last = pooled_freq(rise, fall, min_cycles, both)
    except (ValueError, BenchError) as exc:
        raise BenchError(f"{what}: {exc}") from None
    check_step(d, first, last, f, what)
    return f, n


def mean_over(d, key, a, b):
    t = d["time"]
    m = (t >= a) & (t <= b)
    return float(np.trapezoid(d[key][m], t[m]) / (t[m][-1] - t[m][0]))


def interval_mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1] (trapezoid, the ends interpolated), for a mean over
    whole cycles between two edge times. Refuses an interval that is empty or outside t."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2 or not np.all(np.isfinite(y)):
        raise BenchError("interval mean: t and y must be finite 1-D arrays of one length")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise BenchError(f"interval mean: [{t0:.6g}, {t1:.6g}] s is empty or outside {t[0]:.6g}..{t[-1]:.6g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    return float(np.trapezoid(yy, tt) / (t1 - t0))


def ripple_at_end(t, i_hold, period, c_vreg):
    """What vreg's ripple would be at the last time point of a held run: with vreg held, the hold
    source takes the current that the decap would (i_hold: the follower's current less the ring's),
    so free-running, vreg = its mean + (1/C) x the integral of i_hold less its mean. Over the run's
    last period: R(t) = integral of (i_hold - mean) from its start (R = 0 at both ends); the ripple at
    the end is -(mean of R) / C. Refuses a period or capacitance <= 0 or longer than the record."""
    t, i = np.asarray(t, float), np.asarray(i_hold, float)
    if not (period > 0 and c_vreg > 0) or t.size < 3 or t[-1] - t[0] < period:
        raise BenchError("ripple: a positive period within the record and a positive capacitance are needed")
    t0 = t[-1] - period
    inside = t > t0
    tt = np.concatenate([[t0], t[inside]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[inside]])
    ii = ii - np.trapezoid(ii, tt) / period
    r = np.concatenate([[0.0], np.cumsum((ii[1:] + ii[:-1]) / 2 * np.diff(tt))])
    return float(-np.trapezoid(r, tt) / period / c_vreg)


def step_charge(t, i_hold, t_step, base, before=10e-12, after=100e-12):
    """Charge (C) that a held level's step put into vreg through the hold source: the integral of
    -(i_hold - base) over [t_step - before, t_step + after] (i_hold is the current the source takes
    from vreg; base, its value on either side). Divided by the step, the node's capacitance."""
    t, i = np.asarray(t, float), np.asarray(i_hold, float)
    a, b = t_step - before, t_step + after
    if not (t[0] <= a and b <= t[-1]):
        raise BenchError("step charge: the step's window is outside the record")
    return -(interval_mean(t, i, a, b) - base) * (b - a)


def held_point(d, a, b, what, cycles=HELD_CYCLES, check=True):
    """A held level in [a, b]: (mean hold current, frequency) over its last `cycles` whole cycles of
    loc (rising edges). The hold current is i(Vh), the current that the hold source takes from vreg:
    the follower's current less the ring's. check: the 1/50 time-step test (the cal run, which plans
    only, runs coarser at the fastest corner)."""
    edges = loc_edges(d, a, b, what, cycles + 1)[-(cycles + 1):]
    f = measure.frequency(edges)
    if check:
        check_step(d, edges[0], edges[-1], f, what)
    return interval_mean(d["time"], d["i(Vh)"], edges[0], edges[-1]), f


def ladder_root(levels, currents):
    """The vreg (V) at which the hold current is zero, from held levels (V, increasing) and their
    mean hold currents (A). The current falls as the level rises (the follower gives less, the ring
    takes more). Quadratic through the three levels around the sign change (linear with two).
    Refuses unsorted or non-finite input, a current that does not fall level to level, and a zero
    outside the levels (vreg not bracketed)."""
    v, i = np.asarray(levels, float), np.asarray(currents, float)
    if v.ndim != 1 or v.shape != i.shape or v.size < 2 or not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise BenchError("ladder root: levels and currents must be finite and of one length (2 or more)")
    if np.any(np.diff(v) <= 0):
        raise BenchError("ladder root: levels must increase")
    if np.any(np.diff(i) >= 0):
        raise BenchError(f"ladder root: the hold current does not fall as vreg rises ({i})")
    if not (i[0] > 0 > i[-1]):
        raise BenchError(f"ladder root: no zero of the hold current between {v[0]:.4f} and {v[-1]:.4f} V "
                         f"({i[0]:.4g} to {i[-1]:.4g} A)")
    k = int(np.argmax(i < 0))                    # i[k-1] > 0 > i[k]
    lo, hi = v[k - 1], v[k]
    linear = float(lo - i[k - 1] * (hi - lo) / (i[k] - i[k - 1]))
    if v.size == 2:
        return linear
    j = min(k - 1, v.size - 3)                   # three points around the change
    c = np.polyfit(v[j:j + 3] - lo, i[j:j + 3], 2)
    roots = [r.real + lo for r in np.roots(c) if abs(r.imag) < 1e-12 and 0 <= r.real <= hi - lo]
    return float(roots[0]) if len(roots) == 1 else linear


def secant_root(v_a, i_a, v_b, i_b, limit=SECANT_MAX):
    """Zero of the hold current from two held levels (V, A): the running vreg near them. Refuses
    equal levels, a current that does not fall as the level rises, and a root further than `limit`
    from v_b (the line is then not the curve)."""
    vals = np.array([v_a, i_a, v_b, i_b], float)
    if not np.all(np.isfinite(vals)) or v_a == v_b:
        raise BenchError("secant root: two distinct finite levels are needed")
    slope = (i_a - i_b) / (v_a - v_b)
    if slope >= 0:
        raise BenchError(f"secant root: the hold current rises with vreg ({i_b:.4g} A at {v_b:.5f} V, "
                         f"{i_a:.4g} A at {v_a:.5f} V)")
    root = v_b - i_b / slope
    if abs(root - v_b) > limit:
        raise BenchError(f"secant root {root:.5f} V is more than {limit * 1e3:g} mV from the held {v_b:.5f} V")
    return float(root)


def state_with(text, node, value):
    """A wrnodev state (.ic lines) with one node's value replaced. Refuses a state without exactly
    one line for that node."""
    pat = re.compile(rf"(?im)^(\.ic\s+v\({re.escape(node)}\)\s*=\s*)(\S+)\s*$")
    n = len(pat.findall(text))
    if n != 1:
        raise BenchError(f"state: {n} lines for v({node}), one expected")
    return pat.sub(lambda m: f"{m.group(1)}{value:.9g}", text)


def law_x(code):
    """The planning law's abscissa: switched capacitance below the top code, 0 (top) to 1 (bottom)."""
    band, fine = code
    return ((BANDS - 1 - band) * PER_BAND + (FINE_MAX - fine)) / ((BANDS - 1) * PER_BAND + FINE_MAX)


def period_law(points):
    """Planning period (s) of a code: piecewise linear in law_x through measured (code, period)
    points, extended linearly past the outer two on each side. Refuses fewer than two points at
    distinct abscissas or a period that does not grow with the capacitance."""
    xs = np.array([law_x(c) for c, _ in points], float)
    ts = np.array([p for _, p in points], float)
    order = np.argsort(xs)
    xs, ts = xs[order], ts[order]
    if xs.size < 2 or np.any(np.diff(xs) <= 0) or not np.all(np.isfinite(ts)):
        raise BenchError("period law: two or more measured codes at distinct capacitances are needed")
    if np.any(np.diff(ts) <= 0) or ts[0] <= 0:
        raise BenchError(f"period law: the period does not grow with the switched capacitance ({ts})")

    def period(code):
        x = law_x(code)
        k = int(np.clip(np.searchsorted(xs, x) - 1, 0, xs.size - 2))
        return float(ts[k] + (ts[k + 1] - ts[k]) * (x - xs[k]) / (xs[k + 1] - xs[k]))
    return period


def time_step(period, code):
    """A code's time step: 1/STEPS_PER_CYCLE of its period, at most TMAX_CAP."""
    return min(TMAX_CAP, period(code) / STEPS_PER_CYCLE)


def band_groups(period, ratio=GROUP_RATIO):
    """Contiguous band groups [(a, b)], bands a..b inclusive; each group's last band is the next
    one's first (every adjacent pair of bands in one run), the last ends at band 63. A group grows
    while the time step of (a, fine 0) over that of (b, fine 127) stays within `ratio` (at least
    two bands a group), so that a run at its fastest code's step wastes little on its slowest."""
    if ratio <= 1:
        raise BenchError("band groups: the ratio must exceed 1")
    groups, a = [], 0
    while a < BANDS - 1:
        b = a + 1
        while b < BANDS - 1 and time_step(period, (a, 0)) / time_step(period, (b + 1, FINE_MAX)) <= ratio:
            b += 1
        groups.append((a, b))
        a = b
    return groups


def snake(bands):
    codes = []
    for i, b in enumerate(bands):
        codes += [(b, 0), (b, FINE_MAX)] if i % 2 == 0 else [(b, FINE_MAX), (b, 0)]
    return codes


def group_codes(a, b, b4):
    """The staircase of bands a up to b in snake order from (a, fine 0); where band b4 is this
    group's own (not its shared last band, unless that is 63), fine 63, 64, 63 follow its two codes."""
    codes = snake(range(a, b + 1))
    if a <= b4 < b or (b4 == b == BANDS - 1):
        at = 2 * (b4 - a) + 2
        codes[at:at] = [(b4, 63), (b4, 64), (b4, 63)]
    return codes


def carry_weight(prev, code):
    """Band units that a step between two codes switches across a carry: the lowest set bit of the
    higher band when the band codes are adjacent (0 for a fine step)."""
    lo_b, hi_b = sorted((prev[0], code[0]))
    if lo_b == hi_b:
        return 0
    if hi_b - lo_b != 1:
        raise BenchError(f"a staircase step from band {prev[0]} to {code[0]}: bands must be adjacent")
    return hi_b & -hi_b


def plan(codes, period, windows=None):
    """Step times from t = 0: [(t, code, a, b, both)], end. Each code settles SETTLE_MIN +
    SETTLE_FRAC periods, then is read in [a, b], READ_WINDOW periods long (windows[i] for the i-th
    code). A step across a carry of CARRY_MIN_WEIGHT or more settles CARRY_SETTLE x weight / 32 more
    and is read over CARRY_WINDOW periods with both edges (both = True)."""
    out, t = [], 0.0
    for i, code in enumerate(codes):
        T = period(code)
        w = carry_weight(codes[i - 1], code) if i else 0
        carry = w >= CARRY_MIN_WEIGHT
        a = t + SETTLE_MIN + SETTLE_FRAC * T + (CARRY_SETTLE * w / 32 if carry else 0.0)
        n = (windows or {}).get(i, CARRY_WINDOW if carry else READ_WINDOW)
        b = a + max(n, CARRY_WINDOW if carry else 0.0) * T
        out.append((t, code, a, b, carry))
        t = b
    return out, t


def overlaps(lo, hi):
    """Overlap of each adjacent pair of bands (j, j+1), percent of the larger fine range:
    (hi[j] - lo[j+1]) / max(range j, range j+1). Refuses a band whose fine 127 is not above fine 0."""
    lo, hi = np.asarray(lo, float), np.asarray(hi, float)
    if lo.shape != hi.shape or lo.size < 2:
        raise BenchError("overlaps: two or more bands of lo and hi are needed")
    rng = hi - lo
    if (rng <= 0).any():
        b = int(np.argmax(rng <= 0))
        raise BenchError(f"band {b}: fine 127 is not above fine 0 ({lo[b]:.6g} vs {hi[b]:.6g} Hz)")
    return (hi[:-1] - lo[1:]) / np.maximum(rng[:-1], rng[1:]) * 100


# ------------------------------------------------------------------------------------------------

class Bench:
    """The corner's files, its run folder and the runs' wall seconds."""

    def __init__(self):
        self.corner = spice.corner_name()
        v = spice.corner_values()
        self.vdd = v["vdd"]
        table_cwire = spice.corners()[self.corner]["params"]["cwire"]
        self.folder = spice.run_folder(f"dco/range_{self.corner}"
                                       + ("" if v["cwire"] == table_cwire else f"_cwire{v['cwire'] * 1e15:g}f"))
        self.hdr = spice.header(self.folder)
        self.cells = spice.netlist(self.folder, ["sfreg", "dco", "obuf"])
        self.kit = spice.kit_cells(self.folder, ["BUFx2_ASAP7_75t_L"])
        self.secs = {}

    def run(self, name, codes, tstop, tmax, extra="", ic=None, vectors=()):
        """codes: [(t, code)], the first from t = 0."""
        text = deck(name, self.hdr, self.cells, self.kit, codes[1:], codes[0][1], tstop, tmax, f"{self.vdd}",
                    f"{self.vdd}", "0", ic=ic, extra=extra, vectors=vectors)
        t0 = time.time()
        spice.run(text, self.folder, name, stop_time=tstop, timeout=3000)
        self.secs[name] = time.time() - t0
        return load(self.folder, name)

    def held(self, name, segments, tmax):
        """vreg held by an ideal source: segments [(t, level V, code, end)], each from t on (level steps
        with 20 ps edges); the ring started by the start kick."""
        pts = [(0.0, segments[0][1])]
        for t, v, *_ in segments[1:]:
            pts += [(t, pts[-1][1]), (t + EDGE, v)]
        extra = f"Vh vreg 0 {pwl(pts)}\n{START}"
        return self.run(name, [(s[0], s[2]) for s in segments], segments[-1][3], tmax, extra=extra,
                        vectors=("i(Vh)",))


def calibrate(bench):
    """The cal run: the running vreg near the top code (V1), the top code's frequency there, band 48
    fine 0 at the middle level corrected to V1 by the top code's d ln f / d vreg, and vreg's node
    capacitance (the charge of the level steps over their size)."""
    vdd = bench.vdd
    order = [0, 1, 3, 4, 2]                          # -40, -20, +20, +40, then 0 (band 48 follows there)
    levels = [VREG_GUESS * vdd + CAL_LEVELS[k] for k in order]
    segs, t = [], 0.0
    for n, v in enumerate(levels):
        length = CAL_FIRST if n == 0 else CAL_LEVEL
        segs.append((t, v, TOP, t + length))
        t += length
    segs.append((t, levels[-1], CAL_SECOND, t + CAL_SECOND_LEN))
    d = bench.held("cal", segs, CAL_TMAX)
    pts = [held_point(d, a, b, f"cal level {v:.4f} V", check=False) for a, v, _, b in segs[:-1]]
    caps = []
    for n in range(1, len(segs) - 1):
        base = (pts[n - 1][0] + pts[n][0]) / 2
        caps.append(step_charge(d["time"], d["i(Vh)"], segs[n][0], base) / (segs[n][1] - segs[n - 1][1]))
    c_vreg = float(np.median(caps))
    if not (c_vreg > 0 and max(caps) - min(caps) < 0.1 * c_vreg):
        raise BenchError(f"cal: vreg's capacitance from the level steps disagrees: {caps} F")
    by_v = sorted(zip(levels, pts))
    vs = [v for v, _ in by_v]
    i = [p[0] for _, p in by_v]
    f = [p[1] for _, p in by_v]
    v1 = ladder_root(vs, i)
    lnf = np.interp(v1, vs, np.log(f))
    k = int(np.clip(np.searchsorted(vs, v1), 1, len(vs) - 1))
    dlnf = (np.log(f[k]) - np.log(f[k - 1])) / (vs[k] - vs[k - 1])
    _, f2 = held_point(d, segs[-1][0], segs[-1][3], f"cal band {CAL_SECOND[0]} fine {CAL_SECOND[1]}", check=False)
    f2 = f2 * np.exp(dlnf * (v1 - levels[-1]))
    return {"v1": v1, "f_top": float(np.exp(lnf)), "f_second": float(f2), "c_vreg": c_vreg}


def pre_run(bench, k, code, period, v1, c_vreg):
    """pre_k: held at V1 + PRE_DELTA (the ring starts; the operating point sets the gate filter there),
    then at V1. Returns the code's running vreg (secant of the two mean hold currents), its
    frequency at V1 and the start state: the run's last state with vreg at the root plus the ripple
    that it would have at that instant (ripple_at_end)."""
    T = period(code) * 1.1                           # the cal's two-point law: within 3 % (pilot runs)
    t_a = (PRE_START + 0.5 + HELD_CYCLES + 1.0) * T
    t_b = t_a + (0.5 + HELD_CYCLES + 1.0) * T
    name = f"pre{k}"
    d = bench.held(name, [(0.0, v1 + PRE_DELTA, code, t_a), (t_a, v1, code, t_b)], time_step(period, code) / 1.05)
    i_a, _ = held_point(d, 0.0, t_a, f"{name} at V1 + {PRE_DELTA * 1e3:g} mV")
    i_b, f_b = held_point(d, t_a, t_b, f"{name} at V1")
    root = secant_root(v1 + PRE_DELTA, i_a, v1, i_b)
    ripple = ripple_at_end(d["time"], d["i(Vh)"], 1 / f_b, c_vreg)
    state = bench.folder / f"{name}_state.ic"
    if not state.is_file():
        raise BenchError(f"{name}: ngspice wrote no state file")
    start = bench.folder / f"run{k}_start.ic"
    start.write_text(state_with(state.read_text(), "vreg", root + ripple))
    return {"root": root, "f": f_b, "start": start, "ripple": ripple}


def stair_run(bench, k, codes, period, pre):
    """run_k: the staircase from pre_k's state, the real regulator on vreg. Returns each code's
    frequency, the run's data and plan, and its vreg over the first read against pre_k's root."""
    tmax = min(time_step(period, c) for c in codes)
    windows = {i: MSB_WINDOW for i, c in enumerate(codes) if c[1] in (63, 64)}
    steps, end = plan(codes, period, windows)
    name = f"run{k}"
    d = bench.run(name, [(t, c) for t, c, *_ in steps], end, tmax, ic=pre["start"])
    freq = [read_freq(d, a, b, f"{name} band {c[0]} fine {c[1]}", both=both)[0] for _, c, a, b, both in steps]
    _, _, a0, b0, _ = steps[0]
    err = read_mean(d, "v(vreg)", a0, b0, f"{name} first read") - pre["root"]
    return {"steps": steps, "freq": freq, "d": d, "vreg_err": err, "tmax": tmax}


def read_mean(d, key, a, b, what):
    """Mean of d[key] over the whole cycles of loc's rising edges in [a, b] (its falling edges when
    the rising ones hold no whole cycle)."""
    for edge in ("rise", "fall"):
        try:
            e = loc_edges(d, a, b, what, 2, edge)
        except BenchError:
            continue
        return interval_mean(d["time"], d[key], e[0], e[-1])
    raise BenchError(f"{what}: no whole cycle of loc for a mean of {key}")


def main():
    t_wall = time.time()
    bench = Bench()
    vdd = bench.vdd

    cal = calibrate(bench)
    law0 = period_law([(TOP, 1 / cal["f_top"]), (CAL_SECOND, 1 / cal["f_second"])])
    groups = band_groups(law0)

    with ThreadPoolExecutor(max_workers=3) as pool:
        futs = [pool.submit(pre_run, bench, k, (a, 0), law0, cal["v1"], cal["c_vreg"])
                for k, (a, _) in enumerate(groups)]
        pres = [f.result() for f in futs]
    anchors = {(a, 0): 1 / p["f"] for (a, _), p in zip(groups, pres)}
    anchors.setdefault(CAL_SECOND, 1 / cal["f_second"])
    anchors.setdefault(TOP, 1 / cal["f_top"])
    law = period_law(list(anchors.items()))
    b4 = min(range(BANDS), key=lambda b: abs(1 / law((b, 64)) - F_TARGET))

    with ThreadPoolExecutor(max_workers=3) as pool:
        futs = [pool.submit(stair_run, bench, k, group_codes(a, b, b4), law, pres[k])
                for k, (a, b) in enumerate(groups)]
        runs = [f.result() for f in futs]

    # band ends from the group that owns the band (its last band is the next group's first);
    # each adjacent pair (j, j + 1) from the group that owns j, which holds both
    lo, hi = np.zeros(BANDS), np.zeros(BANDS)
    pair_lo, pair_hi = np.zeros(BANDS - 1), np.zeros(BANDS - 1)
    msb = None
    for (a, b), r in zip(groups, runs):
        got = {}
        for (_, code, *_), f in zip(r["steps"], r["freq"]):
            got.setdefault(code, []).append(f)
        own = range(a, b + 1) if b == BANDS - 1 else range(a, b)
        for j in own:
            lo[j], hi[j] = got[(j, 0)][0], got[(j, FINE_MAX)][0]
            if j < BANDS - 1:
                pair_lo[j], pair_hi[j] = got[(j + 1, 0)][0], got[(j, FINE_MAX)][0]
        if (b4, 64) in got:
            f63 = got[(b4, 63)]
            if len(f63) != 2:
                raise BenchError(f"band {b4}: fine 63 read {len(f63)} times, twice expected")
            msb = got[(b4, 64)][0] - (f63[0] + f63[1]) / 2
            _, _, a64, b64, _ = r["steps"][[s[1] for s in r["steps"]].index((b4, 64))]
            ring_power = -read_mean(r["d"], "i(Vdr)", a64, b64, f"band {b4} fine 64") * vdd
            vreg_4g = read_mean(r["d"], "v(vreg)", a64, b64, f"band {b4} fine 64")
    if msb is None:
        raise BenchError(f"no group read the fine MSB step at band {b4}")
    rng = hi - lo
    overlaps(lo, hi)                                  # refuses a band whose fine 127 is not above fine 0
    ov = (pair_hi - pair_lo) / np.maximum(rng[:-1], rng[1:]) * 100
    bm = int(np.argmin(np.abs((lo + hi) / 2 - F_TARGET)))
    bs = min(bm, BANDS - 2)
    step = ((lo[bs + 1] - lo[bs]) + (hi[bs + 1] - hi[bs])) / 2
    worst_err = max((r["vreg_err"] for r in runs), key=abs)

    out = []
    out.append(f"fmin_ghz = {lo[0] / 1e9:.4f}")
    out.append(f"fmax_ghz = {hi[-1] / 1e9:.4f}")
    out.append(f"overlap_pct = {ov.min():.2f}")
    out.append(f"overlap_worst_band = {int(np.argmin(ov))}")
    for b in range(BANDS):
        out.append(f"band{b}_lo_ghz = {lo[b] / 1e9:.4f}")
        out.append(f"band{b}_hi_ghz = {hi[b] / 1e9:.4f}")
    out.append(f"band_4g = {bm}")
    out.append(f"lsb_mhz = {rng[bm] / FINE_MAX / 1e6:.3f}")
    out.append(f"fine_range_mhz = {rng[bm] / 1e6:.2f}")
    out.append(f"band_step_mhz = {step / 1e6:.2f}")
    out.append(f"fine_to_step = {rng[bm] / step:.3f}")
    out.append(f"fine_msb_step_mhz = {msb / 1e6:.3f}")
    out.append(f"fine_msb_band = {b4}")
    out.append(f"span = {min(lo[-1] / lo[0], hi[-1] / hi[0]):.3f}")
    out.append(f"vreg_v = {vreg_4g:.4f}")
    out.append(f"ring_power_mw = {ring_power * 1e3:.3f}")
    out.append(f"vreg_cal_v = {cal['v1']:.5f}")
    out.append(f"vreg_cap_nf = {cal['c_vreg'] * 1e9:.4f}")
    out.append(f"vreg_start_err_mv = {worst_err * 1e3:.4f}")
    out.append(f"groups = {len(groups)}")
    out.append("# groups (bands, time step ps, running vreg V, ripple at the start mV): " + "; ".join(
        f"{a}-{b} {r['tmax'] * 1e12:.2f} {p['root']:.5f} {p['ripple'] * 1e3:.4f}"
        for (a, b), r, p in zip(groups, runs, pres)))
    for name, s in bench.secs.items():
        out.append(f"run_{name}_s = {s:.0f}")
    out.append(f"wall_s = {time.time() - t_wall:.0f}")
    out.append(spice.iteration_line())

    text = "\n".join(out) + "\n"
    (bench.folder / "figures.txt").write_text(text)
    sys.stdout.write(text)
    if abs(worst_err) > VREG_START_TOL:
        raise BenchError(f"a staircase's vreg over its first read is {worst_err * 1e3:.3f} mV from its root "
                         f"(at most {VREG_START_TOL * 1e3:g} mV): its start was not at the running vreg")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, BenchError, ValueError) as exc:
        print(f"range: {exc}", file=sys.stderr)
        sys.exit(1)
