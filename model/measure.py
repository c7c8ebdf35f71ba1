"""Measurements on ngspice waveforms: edge times, frequency, TIE, duty, spur, ISF, jitter.

Every bench reads its figures through these functions (architecture, section 7, "Measurements").
Inputs are numpy-like arrays as model/spice.py's read_wrdata returns them. Units are SI throughout:
seconds, volts, hertz, coulombs, radians. A function that can't give a true answer raises ValueError
with the reason; it never returns a zero, a NaN or a guess in its place.

Conventions shared by all functions:
- Edge times come from `crossings` at half the node's own supply (`half_supply`): vreg/2 on ring
  nodes, measured in the same run; vdd/2 on vdd nodes. Never vdd/2 on a ring node.
- TIE (time-interval error) is edge time minus ideal edge time: positive = the edge is late.
- Phase (excess phase of an oscillator) is positive when edges come early: delta_phi = -2 pi f dt.
- A sinusoid of amplitude A and phase p at f is A cos(2 pi f t + p), t the run's own absolute time.
"""

import math

import numpy as np

EDGES = ("rise", "fall")


# ----------------------------------------------------------------------------------------------
# Input checks

def _series(x, name, min_len=1):
    """x as a finite 1-D float array of at least min_len samples, else ValueError."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not a numeric array ({exc})") from None
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size == 0:
        raise ValueError(f"{name}: empty array")
    if a.size < min_len:
        raise ValueError(f"{name}: {a.size} samples, at least {min_len} needed")
    bad = ~np.isfinite(a)
    if bad.any():
        raise ValueError(f"{name}: {int(bad.sum())} NaN or infinite sample(s), first at index {int(np.argmax(bad))}")
    return a


def _increasing(a, name):
    step = np.diff(a)
    if (step <= 0).any():
        i = int(np.argmax(step <= 0))
        raise ValueError(f"{name}: not strictly increasing at index {i + 1} ({a[i]!r} then {a[i + 1]!r})")
    return a


def _pair(t, v, min_len=2, tname="t", vname="v"):
    t = _series(t, tname, min_len)
    v = _series(v, vname, min_len)
    if t.size != v.size:
        raise ValueError(f"{tname} has {t.size} samples but {vname} has {v.size}")
    return _increasing(t, tname), v


def _number(x, name, positive=False):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(x):
        raise ValueError(f"{name}: not finite ({x!r})")
    if positive and x <= 0:
        raise ValueError(f"{name}: must be > 0, got {x!r}")
    return x


def _edges(edges, min_count=2, name="edges"):
    return _increasing(_series(edges, name, min_count), name)


# ----------------------------------------------------------------------------------------------
# Threshold and edges

def half_supply(v_supply, t=None):
    """Half the mean of a supply waveform, in volts: the edge threshold of nodes on that supply.

    v_supply: the supply node's voltage (V) from the same run as the node to be timed (vreg for ring
    nodes, vdd for vdd nodes). t: its time points (s); when given, the mean is time-weighted
    (trapezoid), which is right for ngspice's uneven time steps; else the plain sample mean.
    Refuses an empty or non-finite waveform, a length mismatch with t, and a mean <= 0 (a supply
    that is not up)."""
    if t is None:
        v = _series(v_supply, "v_supply")
        mean = float(v.mean())
    else:
        t, v = _pair(t, v_supply, tname="t", vname="v_supply")
        mean = float(np.trapezoid(v, t) / (t[-1] - t[0]))
    if mean <= 0:
        raise ValueError(f"v_supply: mean {mean:g} V is not a supply that is up")
    return mean / 2


def crossings(t, v, threshold, edge="rise", min_count=1):
    """Times (s) at which v crosses threshold (V) in the direction edge, by linear interpolation.

    edge="rise": from below the threshold to at or above it; edge="fall": from at or above to below.
    threshold is the caller's and must be half the node's own supply (see half_supply). min_count is
    the fewest edges the caller can use; fewer raise. Refuses: empty or mismatched t and v, NaN,
    t not strictly increasing, an unknown edge, a threshold outside the signal's range (never
    crossed) or crossed fewer than min_count times."""
    t, v = _pair(t, v)
    threshold = _number(threshold, "threshold")
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    if int(min_count) != min_count or min_count < 1:
        raise ValueError(f"min_count must be an integer >= 1, got {min_count!r}")
    lo, hi = float(v.min()), float(v.max())
    if not lo < threshold <= hi:
        raise ValueError(f"threshold {threshold:.6g} V is never crossed: the signal spans {lo:.6g} to {hi:.6g} V")
    above = v >= threshold
    if edge == "rise":
        i = np.flatnonzero(~above[:-1] & above[1:])
    else:
        i = np.flatnonzero(above[:-1] & ~above[1:])
    if i.size < min_count:
        raise ValueError(f"threshold {threshold:.6g} V: {i.size} {edge} edge(s), fewer than the {min_count} needed "
                         f"(signal spans {lo:.6g} to {hi:.6g} V)")
    t0, t1, v0, v1 = t[i], t[i + 1], v[i], v[i + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    """Edge-to-edge periods (s) of a set of same-sense edge times (s). Refuses fewer than 2 edges,
    NaN, and edge times not strictly increasing."""
    return np.diff(_edges(edges))


def frequency(edges):
    """Mean frequency (Hz) over whole cycles, first to last edge: (n - 1) / (t_last - t_first).

    edges: times (s) of edges of one sense (all rising or all falling). Refuses fewer than 2 edges,
    NaN, and edge times not strictly increasing."""
    e = _edges(edges)
    return (e.size - 1) / (e[-1] - e[0])


def _line(edges, period=None):
    """Ideal edge times for edges: a least-squares line t0 + k T, or t0 + k period (t0 fitted)."""
    k = np.arange(edges.size, dtype=float)
    if period is None:
        T, t0 = np.polyfit(k, edges, 1)
    else:
        T = period
        t0 = float(np.mean(edges - k * T))
    return t0 + k * T, T


def tie(edges, period=None):
    """Time-interval error (s) of each edge: edge time minus its ideal time; positive = late.

    The ideal times are a least-squares fitted line t0 + k T over the edge index k, or, with period
    (s) given, t0 + k period with t0 fitted (so the TIE has zero mean). edges: times (s) of edges
    of one sense. Refuses: fewer than 3 edges (2 with a period), NaN, times not strictly increasing,
    a period <= 0, and any edge-to-edge interval more than half a period away from T (a missed or
    extra edge: the index k would be wrong and so would every TIE after it)."""
    if period is None:
        e = _edges(edges, 3)
    else:
        e = _edges(edges, 2)
        period = _number(period, "period", positive=True)
    ideal, T = _line(e, period)
    d = np.diff(e)
    off = np.abs(d - T) > 0.5 * T
    if off.any():
        i = int(np.argmax(off))
        raise ValueError(f"edges: interval {d[i]:.6g} s after edge {i} is far from the period {T:.6g} s "
                         "(a missed or extra edge)")
    return e - ideal


def peak_to_peak(x):
    """max(x) - min(x), in the units of x. Refuses an empty array and NaN."""
    a = _series(x, "x")
    return float(a.max() - a.min())


def duty(t, v, threshold, per_cycle=False):
    """Duty cycle in percent: high time over period, over whole cycles from the first rising edge
    to the last.

    High is v at or above threshold (V); the threshold must be half the node's own supply. Returns
    the mean over whole cycles (total high time / total time of the whole cycles, percent); with
    per_cycle=True, returns (mean, array of each cycle's duty in percent). Meant for a steady
    clock. Refuses what crossings refuses, fewer than one whole cycle, a cycle that does not hold
    exactly one falling edge, and a cycle more than 25 % off the median period (a glitch, a missed
    edge, or a threshold at the crest)."""
    rise = crossings(t, v, threshold, "rise", min_count=2)
    fall = crossings(t, v, threshold, "fall", min_count=1)
    j = np.searchsorted(fall, rise)              # first fall at or after each rise
    count = np.diff(j)                           # falls inside each whole cycle
    if (count != 1).any():
        c = int(np.argmax(count != 1))
        raise ValueError(f"cycle starting at {rise[c]:.6g} s holds {int(count[c])} falling edges, not 1 "
                         f"(glitch, or threshold {threshold:.6g} V near the crest)")
    high = fall[j[:-1]] - rise[:-1]
    span = np.diff(rise)
    typical = float(np.median(span))
    odd = np.abs(span - typical) > 0.25 * typical
    if odd.any():
        c = int(np.argmax(odd))
        raise ValueError(f"cycle starting at {rise[c]:.6g} s lasts {span[c]:.6g} s against a typical {typical:.6g} s "
                         "(a glitch or a missed edge)")
    mean = 100.0 * high.sum() / span.sum()
    if per_cycle:
        return mean, 100.0 * high / span
    return mean


# ----------------------------------------------------------------------------------------------
# Sinusoids: ripple transfer, spur, phasor sum

def sine_fit(t, x, f, trend=False):
    """Amplitude and phase (rad) of the component of x at f (Hz) by least squares over whole periods.

    Model: x(t) = offset + A cos(2 pi f t + phase), t the samples' own absolute time (s), so phases
    of several signals of one run share one time origin. Only the samples within the whole periods
    from t[0] (t[0] .. t[0] + N/f, N = floor of the span times f) enter; each is weighted by its
    share of time (trapezoid), so uneven ngspice steps don't bias the fit. Returns (A, phase): A >= 0
    in the units of x, phase in (-pi, pi]. trend=True fits a straight line (offset + slope t) with
    the sine, for a signal that drifts (a TIE against a line fitted without the sine, whose slope
    the sine has pulled: 0.6 / N^2 of the amplitude over N periods). Refuses: what _pair refuses,
    f <= 0, less than one whole period, and a gap between samples of half a period of f or more
    (the component is not resolved)."""
    t, x = _pair(t, x, min_len=3, vname="x")
    f = _number(f, "f", positive=True)
    n = math.floor((t[-1] - t[0]) * f * (1 + 1e-12))
    if n < 1:
        raise ValueError(f"span {t[-1] - t[0]:.6g} s holds no whole period of {f:.6g} Hz")
    keep = t <= t[0] + n / f * (1 + 1e-12)
    t, x = t[keep], x[keep]
    gap = float(np.diff(t).max())
    if gap >= 0.5 / f:
        raise ValueError(f"a sample gap of {gap:.6g} s is half a period of {f:.6g} Hz or more")
    w = np.empty_like(t)
    dt = np.diff(t)
    w[0], w[-1] = dt[0] / 2, dt[-1] / 2
    w[1:-1] = (dt[:-1] + dt[1:]) / 2
    wt = 2 * math.pi * f * t
    cols = [np.cos(wt), np.sin(wt), np.ones_like(t)]
    if trend:
        cols.append((t - t.mean()) / (t[-1] - t[0]))
    basis = np.column_stack(cols)
    s = np.sqrt(w)
    coef, _, rank, _ = np.linalg.lstsq(basis * s[:, None], x * s, rcond=None)
    if rank < len(cols):
        raise ValueError("sine fit is singular (too few distinct samples)")
    a, b = coef[0], coef[1]                      # x = a cos + b sin + ... = A cos(wt + p) + ...
    return float(math.hypot(a, b)), float(math.atan2(-b, a))


def spur_dbc(edges, tie_s, f_spur):
    """Reference spur (dBc) from the TIE, narrow-band PM.

    edges: edge times (s) of one sense of the carrier over whole reference cycles; tie_s: their TIE
    (s, from tie); f_spur: the spur's offset (Hz), the reference frequency. A sine at f_spur is fitted
    to the TIE over whole periods of f_spur (sine_fit, TIE sampled at the edges), amplitude A_tie (s);
    beta = 2 pi f_carrier A_tie (rad), f_carrier = frequency(edges); spur = 20 log10(beta / 2) dBc,
    one sideband. The sine is fitted jointly with a straight line, so a TIE from tie's fitted line
    (whose slope the spur itself pulls) or from a given period reads the same. Good for beta << 1 (at beta = 0.2 the exact J1(beta)/J0(beta) is 0.1 dB above
    beta/2, still within the limit's reading). Refuses: mismatched lengths, what frequency and
    sine_fit refuse, and a TIE that is identically zero (nothing measured)."""
    e = _edges(edges, 3)
    x = _series(tie_s, "tie", 3)
    if x.size != e.size:
        raise ValueError(f"edges has {e.size} samples but tie has {x.size}")
    if not np.any(x):
        raise ValueError("tie is identically zero: no spur was measured")
    f_carrier = frequency(e)
    a_tie, _ = sine_fit(e, x, f_spur, trend=True)
    beta = 2 * math.pi * f_carrier * a_tie
    if beta == 0:
        raise ValueError("TIE holds no component at f_spur")
    return 20 * math.log10(beta / 2)


def phasor_sum(terms):
    """Predicted peak-to-peak TIE (s) of several paths at one frequency, and each path's share.

    terms: sequence of (amplitude_s, phase_rad): each path's TIE A_i cos(w t + p_i) at the same
    frequency (e.g. the 100 MHz supply ripple), same time origin and same edge (sine_fit's
    convention). The sum S = sum A_i exp(j p_i); returns (pp, shares): pp = 2 |S| (s); shares[i] =
    Re(A_i exp(j p_i) conj(S)) / |S|^2, the part of the total amplitude along S that term i gives
    (shares sum to 1; a term that cancels others has a negative share). Refuses: no terms, NaN, a
    negative amplitude (put the sign in the phase), a malformed term, and terms that cancel to
    rounding (no shares)."""
    try:
        a = np.asarray(terms, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("terms: expected a sequence of (amplitude_s, phase_rad)") from None
    if a.size == 0:
        raise ValueError("terms: empty")
    if a.ndim != 2 or a.shape[1] != 2:
        raise ValueError(f"terms: expected (amplitude_s, phase_rad) pairs, got shape {a.shape}")
    if not np.isfinite(a).all():
        raise ValueError("terms: NaN or infinite value")
    if (a[:, 0] < 0).any():
        raise ValueError("terms: negative amplitude (give amplitudes >= 0 and the sign in the phase)")
    p = a[:, 0] * np.exp(1j * a[:, 1])
    s = p.sum()
    if abs(s) <= 1e-12 * np.abs(p).sum():
        raise ValueError("terms cancel: the sum is zero and the shares are undefined")
    shares = (p * np.conj(s)).real / abs(s) ** 2
    return 2 * abs(s), shares


# ----------------------------------------------------------------------------------------------
# ISF from kicks

def _phase_shifts(edges_kicked, edges_twin, kick_times, t_ref_edge, settle_cycles):
    """(theta_k, delta_phi_k) of each kick, unsorted. See isf_from_kicks."""
    ek = _edges(edges_kicked, 3, "edges_kicked")
    et = _edges(edges_twin, 3, "edges_twin")
    tk = _edges(kick_times, 1, "kick_times")
    t_ref = _number(t_ref_edge, "t_ref_edge")
    if int(settle_cycles) != settle_cycles or settle_cycles < 0:
        raise ValueError(f"settle_cycles must be an integer >= 0, got {settle_cycles!r}")
    T = 1 / frequency(et)
    # Only kicked edges whose partner can lie in the twin's record: at the run's end a kicked copy
    # whose phase has advanced has an edge before the stop whose twin edge comes after it (ff, model
    # bench: d = T at the last edge). A kicked edge beyond the twin's last edge by T/4 or more, or
    # before its first by as much, has no partner and is left out.
    ek = ek[(ek >= et[0] - T / 4) & (ek <= et[-1] + T / 4)]
    if ek.size < 3:
        raise ValueError("edges_kicked: fewer than 3 edges within the twin's record")
    # Each kicked edge against the nearest twin edge; a kick must move an edge well under T/4.
    i = np.clip(np.searchsorted(et, ek), 1, et.size - 1)
    i = np.where(np.abs(ek - et[i - 1]) < np.abs(ek - et[i]), i - 1, i)
    d = ek - et[i]                               # > 0: kicked edge late
    far = np.abs(d) >= T / 4
    if far.any():
        j = int(np.argmax(far))
        raise ValueError(f"kicked edge at {ek[j]:.6g} s is {d[j]:.3g} s from the nearest twin edge "
                         f"(>= T/4 = {T / 4:.3g} s): kicks too large or an edge missing")
    if tk[0] < ek[0] or tk[-1] > ek[-1]:
        raise ValueError("kick_times must lie within the kicked run's edges")

    def settled(lo, hi, what):
        m = (ek >= lo) & (ek < hi)
        if not m.any():
            raise ValueError(f"no settled edge {what} ({lo:.6g} to {hi:.6g} s): kicks closer than "
                             f"settle_cycles + 2 = {settle_cycles + 2} periods, or the run ends too soon")
        return float(d[m].mean())

    ends = np.append(tk[1:] - T / 4, np.inf)     # an edge just before a kick can hold part of it
    before = settled(-np.inf, tk[0] - T / 4, "before the first kick")
    after = np.array([settled(tk[k] + settle_cycles * T, ends[k], f"after kick {k}") for k in range(tk.size)])
    shift = np.diff(np.concatenate([[before], after]))   # s, > 0: this kick delayed the edges
    dphi = -2 * math.pi * shift / T                      # rad, > 0: phase advanced (edges earlier)
    theta = 2 * math.pi * np.mod((tk - t_ref) / T, 1.0)
    return theta, dphi


def _sorted(theta, value):
    order = np.argsort(theta, kind="stable")
    return theta[order], value[order]


def isf_from_kicks(edges_kicked, edges_twin, kick_times, q, q_max, t_ref_edge, settle_cycles=3):
    """ISF of a node from charge kicks in one transient, against an unkicked twin run.

    edges_kicked, edges_twin: same-sense edge times (s) of the same observed node (crossings at half
    its own supply) in the kicked run and its unkicked twin. kick_times (s, increasing): the kicks;
    q (C): each kick's charge into the node (scalar or one a kick, sign kept, none zero); q_max (C):
    C_node * V_swing, the caller's, stated with the result (Gamma scales as 1/V_swing; Gamma / q_max,
    which noise needs, does not). t_ref_edge (s): the reference edge of phase 0, e.g. a rising edge
    of the twin at the kicked node.

    Each kicked edge is matched with the nearest twin edge; their offset d (s, > 0 late) is averaged
    over the settled edges of each kick's interval (from settle_cycles periods after the kick to a
    quarter period before the next kick, as an edge that close may hold part of that kick), and the
    kick's shift is the change of that mean from the previous interval (the first against the edges
    before the first kick), so the kicks of one run add up. Space the kicks by settle_cycles + 2
    periods or more.
    delta_phi_k = -2 pi shift_k / T (rad, > 0 = edges earlier, phase advanced), T from the twin;
    theta_k = 2 pi ((t_k - t_ref_edge) / T mod 1); Gamma(theta_k) = delta_phi_k q_max / q_k. With
    this sign, positive charge into a node at its rising edge advances the phase: Gamma > 0 there;
    an ideal LC tank's node v = V0 + A sin(w t), kicked with q_max = C A, gives Gamma = cos(theta)
    from its rising crossing. The result is first order in q: check it with two charges (the test oscillator of
    tests/test_measure.py is off by about 3 q / q_max at the largest).

    Returns (theta, gamma) sorted by theta: theta in [0, 2 pi) rad, gamma dimensionless. Refuses:
    fewer than 3 edges in either run, NaN, unsorted times, a length mismatch of q, a zero charge,
    q_max <= 0, a kicked edge T/4 or more from any twin edge, kicks outside the run, and a kick
    interval with no settled edge."""
    theta, dphi = _phase_shifts(edges_kicked, edges_twin, kick_times, t_ref_edge, settle_cycles)
    qk = np.broadcast_to(np.asarray(q, dtype=float), theta.shape) if np.ndim(q) == 0 else _series(q, "q")
    if qk.size != theta.size:
        raise ValueError(f"q has {qk.size} values but there are {theta.size} kicks")
    if not np.isfinite(qk).all() or (qk == 0).any():
        raise ValueError("q: every kick's charge must be finite and non-zero")
    q_max = _number(q_max, "q_max", positive=True)
    return _sorted(theta, dphi * q_max / qk)


def isf_from_supply_pulses(edges_kicked, edges_twin, pulse_times, area, t_ref_edge, settle_cycles=3):
    """Supply sensitivity (rad / (V s)) of the phase to short voltage pulses on a supply node.

    As isf_from_kicks, with a short voltage pulse of area a (V s, sign kept, none zero; e.g. the
    pulse's height times its width) added to the supply at each of pulse_times (s, the pulses'
    centres) in place of a charge: S(theta_k) = delta_phi_k / a_k, delta_phi > 0 = edges earlier.
    Pulses must be short against a period and small enough to stay linear (try two areas).
    Returns (theta, sensitivity) sorted by theta, theta in [0, 2 pi) against t_ref_edge. Refuses
    what isf_from_kicks refuses, with area in place of q."""
    theta, dphi = _phase_shifts(edges_kicked, edges_twin, pulse_times, t_ref_edge, settle_cycles)
    ak = np.broadcast_to(np.asarray(area, dtype=float), theta.shape) if np.ndim(area) == 0 else _series(area, "area")
    if ak.size != theta.size:
        raise ValueError(f"area has {ak.size} values but there are {theta.size} pulses")
    if not np.isfinite(ak).all() or (ak == 0).any():
        raise ValueError("area: every pulse's area must be finite and non-zero")
    return _sorted(theta, dphi / ak)


def isf_fourier(theta, gamma, n):
    """Fourier coefficients (c0, c_n, theta_n) of an ISF sampled at phases theta (rad).

    Convention: Gamma(x) = c0 / 2 + sum_{n >= 1} c_n cos(n x + theta_n), c_n >= 0, so that
    c0 = (1 / pi) integral_0^2pi Gamma dx is twice the mean of Gamma, and c_n = hypot(a_n, b_n),
    theta_n = atan2(-b_n, a_n) from a_n, b_n = (1 / pi) integral Gamma cos(n x), sin(n x) dx.
    This is the ISF expansion of the linear time-variant phase noise model of Hajimiri and Lee, as
    reviewed in the doctoral thesis on wide-band VCOs and LTV phase noise, section 2.3.2 "Review of
    a Linear Time-Variant Phase Noise Model" (eqs. 2.6, 2.7, 2.9); note that the thesis's eq. 2.9
    writes the DC term as c0, not c0 / 2, so its c0 is half of this one. Phase noise itself, in dBc
    per hertz at an offset, is as defined in the lecture notes "TSEK03 Radio Frequency Integrated
    Circuits, Lecture 8 & 9: Oscillators", section 8.7 "Phase noise".

    The integrals are periodic trapezoids over the samples sorted by theta (wrapping at 2 pi), exact
    for a band-limited ISF on an even grid. n: harmonic, integer >= 1. Refuses: mismatched or short
    arrays (at least 2 n + 2 samples), NaN, theta outside [0, 2 pi) or repeated, and a gap between
    phases of pi / n or more (harmonic n not resolved)."""
    th = _series(theta, "theta")
    g = _series(gamma, "gamma")
    if th.size != g.size:
        raise ValueError(f"theta has {th.size} samples but gamma has {g.size}")
    order = np.argsort(th, kind="stable")
    th, g = _increasing(th[order], "theta (sorted; a repeated phase)"), g[order]
    if int(n) != n or n < 1:
        raise ValueError(f"n must be an integer >= 1, got {n!r}")
    n = int(n)
    if th.size < 2 * n + 2:
        raise ValueError(f"{th.size} ISF samples can't give harmonic {n} (at least {2 * n + 2} needed)")
    if th[0] < 0 or th[-1] >= 2 * math.pi:
        raise ValueError("theta must lie in [0, 2 pi)")
    x = np.append(th, th[0] + 2 * math.pi)
    y = np.append(g, g[0])
    gap = float(np.diff(x).max())
    if gap >= math.pi / n:
        raise ValueError(f"a phase gap of {gap:.3g} rad is pi / {n} or more: harmonic {n} not resolved")
    c0 = float(np.trapezoid(y, x) / math.pi)
    a = float(np.trapezoid(y * np.cos(n * x), x) / math.pi)
    b = float(np.trapezoid(y * np.sin(n * x), x) / math.pi)
    return c0, math.hypot(a, b), math.atan2(-b, a)


# ----------------------------------------------------------------------------------------------
# Jitter from phase noise

def integrated_jitter(f, L_dbc_hz, f1, f2, f0):
    """Rms jitter (s) from single-sideband phase noise L(f) (dBc/Hz) integrated over f1..f2 (Hz).

    sigma = sqrt(2 integral_f1^f2 10^(L/10) df) / (2 pi f0), f0 the carrier (Hz). The integral is the
    trapezoid of 10^(L/10) on the given grid clipped to [f1, f2]; L at f1 and f2 is interpolated
    linearly in dB against log f. Give a dense grid (ten or more points a decade): the trapezoid of
    a falling L on a coarse grid reads high. Refuses: empty or mismatched arrays, NaN, f not strictly
    increasing or not > 0, f1 >= f2, f1 <= 0, f0 <= 0, and a band not covered by the grid (no
    extrapolation)."""
    f, L = _pair(f, L_dbc_hz, tname="f", vname="L_dbc_hz")
    f1 = _number(f1, "f1", positive=True)
    f2 = _number(f2, "f2", positive=True)
    f0 = _number(f0, "f0", positive=True)
    if f[0] <= 0:
        raise ValueError("f: frequencies must be > 0")
    if f1 >= f2:
        raise ValueError(f"band f1 = {f1:g} Hz to f2 = {f2:g} Hz is empty")
    if f1 < f[0] * (1 - 1e-12) or f2 > f[-1] * (1 + 1e-12):
        raise ValueError(f"band {f1:g} to {f2:g} Hz is not covered by the grid {f[0]:g} to {f[-1]:g} Hz")
    inside = (f > f1) & (f < f2)
    lf = np.log(f)
    ends = np.interp(np.log([f1, f2]), lf, L)
    fb = np.concatenate([[f1], f[inside], [f2]])
    Lb = np.concatenate([[ends[0]], L[inside], [ends[1]]])
    power = float(np.trapezoid(10 ** (Lb / 10), fb))
    return math.sqrt(2 * power) / (2 * math.pi * f0)
