"""Model bench: the blocks measured at one corner, the real-number model fitted to them and run
(signoff command bench `model`; the loop bench imports characterise, calibration and step_response).

Every fit comes from ngspice runs that this script makes at the corner through the corner's header
and the cells' netlist (model/spice.py: $SIGNOFF_HEADER and $SIGNOFF_NETLIST under signoff), in its
own run folder (build/runs/model/CORNER by hand). Nothing is cached or shared with other benches.
At most two ngspice runs at once, one thread each.

Characterisation (transistors, schematic; the decks are the block benches' decks, imported):
  probe    sfreg + dco + obuf (the range bench's deck, regulator on from its operating point, a start
           kick into p0): band 0 fine 0 and band 63 fine 127, to plan the time steps of the law runs.
  law_lo,  the same deck, a staircase of codes: both fine ends of bands 0, 9, 18, 27 (law_lo) and
  law_hi   36, 45, 54, 63 (law_hi), each read at loc over whole cycles after it settles.
  fine     the same deck at the band nearest N fref (from a first fit of the band ends): fine 0 to
           127 in steps of 16 and the two neighbouring bands at fine 64, then the code held while
           vdd carries a 10 mV sine at 100 MHz (the regulator's transfer there, ring running).
           The DCO law x = (63 - band) + dco_rf (127 - fine), 1/f = p0 + p1 x + p2 x^2 is fitted to
           all 34 codes (relative error, worst printed). fine_step_min_lsb: the fine staircase's least
           16-code step over its mean step (1 for an even DAC, below 0 for one that steps back).
  start    the same deck from en = 0: en rises with fast high for the logic's REG_FAST_CYC reference
           cycles: reg_tstart_s, the time from en until vreg stays within 1 % of its final value.
  regac    sfreg alone, .ac of vdd -> vreg from 1 Hz to 1 GHz with the ring's mean current (fine run)
           as a resistive load: H(s) = [reg_gdc / (1 + s/wg) + reg_ghf] / (1 + s/wf) fitted (worst
           error in dB printed) and checked against the fine run's 100 MHz transient transfer.
  isf      model/isf.py's extraction at the fitted code and vreg (kicks, static twins at vreg +/- 5 mV
           for the pushing dco_kv_per_v, frozen-phase .noise, sfreg's .noise); model/budget.py turns it
           into the DCO's white FM (dco_wfm_jit_s), its flicker FM and the regulator's noise.
  det      the detector bench's calibration and main decks (benches/bbpd.py): pd_offset_s (the flip
           point of the fb-delay staircase with the retime flop as driver, fb delay at which the
           decision turns to "late") and pd_tdec_s (ck's rise to q and qb settled, worst).
  chain    div2 -> divn -> retime (the divider bench's deck) at 4 GHz, then at 1.1 x the fastest code
           the law runs measured: the count must stay N; div_delay_s is loc's rise to fb's rise and
           div_fmax_hz the frequency of that top burst (a bound: the chain counted right there).
  noise    .noise of the blocks at the corner for the random-jitter lines: refrx (the refrx bench's
           deck and its estimate, ref_jit_s), the detector's input buffers (held at their trip point,
           input-referred noise up to their bandwidth over fb's slope at the pins) and obuf (held at its
           self-biased point, out's and loc's noise over their slopes, from the isf twin's waveforms
           through obuf's small-signal gain). pd_sigma_s = the detector's line with obuf's loc branch
           (which clocks retime); obuf's out branch lies outside the loop (added to rj_ps).

The model (model/rnm.py, the logic's reset values): lock_us (N = 16 from reset release, band search
included), lock_us_3g0 (N = 12), lock_us_4g5 (N = 18); rj_ps; bw_mhz; R15's supply cases.

Prints `name = number`; exits non-zero when a simulation or the model fails or a figure can't be read.
"""

import importlib.util
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
# run as a script, this file's folder comes first on the path and its own name would hide the model
# package: drop it
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != HERE]
sys.path.insert(0, str(ROOT))
from model import budget, isf, measure, spice  # noqa: E402


def _bench(name):
    """A block bench of benches/ as a module (its deck builders), under a name of its own."""
    spec = importlib.util.spec_from_file_location(f"bench_{name}", HERE / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


FREF = 250e6
N_MAIN = 16
BANDS, FINE_MAX = 64, 127
LAW_BANDS_LO = (0, 9, 18, 27)
LAW_BANDS_HI = (36, 45, 54, 63)
FINE_STEPS = tuple(range(0, 128, 16)) + (127,)
STEPS_PER_CYCLE = 54          # planned; measure.frequency windows check 50 (the range bench's rule)
PROBE_TMAX = 1.4e-12          # the probe's step (run_probe)
TMAX_CAP = 5e-12              # the range bench's cap (trap rang on lightly loaded nodes above it)
FIRST_SETTLE = 110e-9         # a run's first code: the ring leaves its metastable operating point and
                              # vreg settles through the follower: at ss from 0.457 V to 0.410 V with
                              # about 15 ns, within 0.1 mV from 100 ns on; with 40 ns the fine run's
                              # staircase at ss rode on 6 mV of that settling and read fine 0 above
                              # fine 16 and 32 (loop bench's characterisation, 2026-12-23)
SETTLE_MIN, SETTLE_CYCLES = 1.0e-9, 4
MEAS_MIN, MEAS_CYCLES = 1.6e-9, 16
RIPPLE_HZ, RIPPLE_V = 100e6, 10e-3
RIPPLE_SETTLE, RIPPLE_CYCLES = 20e-9, 8
START_KICK = isf.START_KICK
TSTART_BAND = 0.01            # vreg within 1 % of its final value
START_RUN = 250e-9            # the start run's length: fast off at 101 ns, and 1 % settling came at 31, 48
                              # and 76 ns at tt, ff and ss (model bench, clean-clone CI run of 2026-12-22,
                              # 500 ns runs); a waveform still outside 1 % at the end fails (settle_time)
REG_AC = (1.0, 1e9, 20)       # .ac from 1 Hz to 1 GHz, 20 points a decade
FLICKER_LO = 1e4              # band of the random-jitter row
BAND = (1e4, 1e8)
CNT_FMAX_DEFAULT = 2.4e9      # the fast counter's closed rate when the logic states none (see cnt_fmax)


class BenchError(RuntimeError):
    """A figure that can't be read or a fit that can't be trusted: never a result."""


# ------------------------------------------------------------------------------------------------
# Fits (tests/test_model_bench.py)

def law_x(band, fine, rf):
    """The law's abscissa: x = (63 - band) + rf (127 - fine), in band steps below the top code."""
    return (BANDS - 1 - np.asarray(band, float)) + rf * (FINE_MAX - np.asarray(fine, float))


def law_freq(params, band, fine):
    """f (Hz) of the DCO law at a code: 1 / (p0 + p1 x + p2 x^2)."""
    x = law_x(band, fine, params["dco_rf"])
    return 1.0 / (params["dco_p0_s"] + params["dco_p1_s"] * x + params["dco_p2_s"] * x * x)


def _law_ls(b, f_, y, rf):
    x = law_x(b, f_, rf)
    a = np.column_stack([np.ones_like(x), x, x * x]) / y[:, None]       # relative residuals
    p, *_ = np.linalg.lstsq(a, np.ones_like(y), rcond=None)
    fit = a @ p * y
    return p, float(np.max(np.abs(fit / y - 1)))


def fit_law(points):
    """Fit the DCO law to measured codes. points: [(band, fine, f_hz)], at least 5 codes with two fine
    codes in one band and at least three bands. Returns (params dict: dco_rf, dco_p0_s, dco_p1_s,
    dco_p2_s; worst relative error of f over the points). rf by a golden-section search on the worst
    relative error of 1/f (the p's by least squares at each rf). Refuses too few or non-positive
    points, and a law whose f does not rise with the code."""
    pts = np.asarray(points, dtype=float)
    if pts.ndim != 2 or pts.shape[1] != 3 or len(pts) < 5:
        raise BenchError(f"law fit: {len(pts)} points, at least 5 (band, fine, f) needed")
    if not np.all(np.isfinite(pts)) or np.any(pts[:, 2] <= 0):
        raise BenchError("law fit: a frequency that is not a positive number")
    b, fi, f = pts[:, 0], pts[:, 1], pts[:, 2]
    if len(set(b)) < 3:
        raise BenchError("law fit: codes from fewer than three bands")
    if not any(len(set(fi[b == bb])) >= 2 for bb in set(b)):
        raise BenchError("law fit: no band with two fine codes: the fine step can't be fitted")
    y = 1 / f
    lo, hi = 1e-4, 0.1
    g = (math.sqrt(5) - 1) / 2
    c, d = hi - g * (hi - lo), lo + g * (hi - lo)
    fc, fd = _law_ls(b, fi, y, c)[1], _law_ls(b, fi, y, d)[1]
    for _ in range(80):
        if fc < fd:
            hi, d, fd = d, c, fc
            c = hi - g * (hi - lo)
            fc = _law_ls(b, fi, y, c)[1]
        else:
            lo, c, fc = c, d, fd
            d = lo + g * (hi - lo)
            fd = _law_ls(b, fi, y, d)[1]
    rf = (lo + hi) / 2
    p, _ = _law_ls(b, fi, y, rf)
    params = {"dco_rf": rf, "dco_p0_s": p[0], "dco_p1_s": p[1], "dco_p2_s": p[2]}
    fit = law_freq(params, b, fi)
    # f must rise with the code over the whole range of x: 1/f falls along x's range
    xs = np.linspace(0, BANDS - 1 + rf * FINE_MAX, 400)
    inv = p[0] + p[1] * xs + p[2] * xs * xs
    if np.any(inv <= 0) or np.any(np.diff(inv) <= 0):
        raise BenchError("law fit: the fitted law is not monotonic over the codes")
    return params, float(np.max(np.abs(fit / f - 1)))


def fine_step_min(curve):
    """The fine DAC's least step over a staircase {fine code: f}, in units of its mean step
    (f(127) - f(0)) / 127: 1 for an even DAC, about 0.5 for a step of half its size, below 0 where
    the frequency falls as the code rises (a DAC that is not monotonic). The staircase is read every
    16 codes, so a bit whose weight is off by more than about 8 LSB shows at the step that turns it
    on (the MSB's at 48 -> 64). Refuses fewer than three codes, a staircase without both ends, a
    frequency that is not a positive number and ends that do not rise."""
    try:
        pts = sorted((int(k), float(v)) for k, v in curve.items())
    except (AttributeError, TypeError, ValueError):
        raise BenchError("fine step: the staircase is not a {code: frequency} table")
    if len(pts) < 3:
        raise BenchError(f"fine step: {len(pts)} codes, at least 3 needed")
    codes = [c for c, _ in pts]
    if codes[0] != 0 or codes[-1] != FINE_MAX or len(set(codes)) != len(codes):
        raise BenchError(f"fine step: the staircase must run from 0 to {FINE_MAX} once each, not {codes}")
    f = np.array([v for _, v in pts])
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise BenchError("fine step: a frequency that is not a positive number")
    mean = (f[-1] - f[0]) / FINE_MAX
    if mean <= 0:
        raise BenchError("fine step: f(127) is not above f(0)")
    steps = np.diff(f) / np.diff(np.array(codes, float))
    return float(np.min(steps) / mean)


def reg_h(params, f):
    """The regulator's vdd -> vreg transfer at frequencies f (Hz), complex."""
    s = 2j * math.pi * np.asarray(f, float)
    wg, wf = 2 * math.pi * params["reg_fg_hz"], 2 * math.pi * params["reg_ff_hz"]
    return (params["reg_gdc"] / (1 + s / wg) + params["reg_ghf"]) / (1 + s / wf)


def _nelder_mead(fun, x0, steps, iters=600):
    n = len(x0)
    simplex = [np.asarray(x0, float)] + [np.asarray(x0, float) + np.eye(n)[i] * steps[i] for i in range(n)]
    vals = [fun(x) for x in simplex]
    for _ in range(iters):
        order = np.argsort(vals)
        simplex = [simplex[i] for i in order]
        vals = [vals[i] for i in order]
        cen = np.mean(simplex[:-1], axis=0)
        xr = cen + (cen - simplex[-1])
        fr = fun(xr)
        if fr < vals[0]:
            xe = cen + 2 * (cen - simplex[-1])
            fe = fun(xe)
            simplex[-1], vals[-1] = (xe, fe) if fe < fr else (xr, fr)
        elif fr < vals[-2]:
            simplex[-1], vals[-1] = xr, fr
        else:
            xc = cen + 0.5 * (simplex[-1] - cen)
            fcv = fun(xc)
            if fcv < vals[-1]:
                simplex[-1], vals[-1] = xc, fcv
            else:
                simplex = [simplex[0] + 0.5 * (x - simplex[0]) for x in simplex]
                vals = [fun(x) for x in simplex]
    i = int(np.argmin(vals))
    return simplex[i], vals[i]


def fit_reg(f, h):
    """Fit H(s) = [gdc / (1 + s/wg) + ghf] / (1 + s/wf) to a measured transfer h (complex) at f (Hz).
    The grid must reach a decade below the gate pole and a decade above the follower pole. Returns
    (params: reg_gdc, reg_fg_hz, reg_ghf, reg_ff_hz; worst error in dB of |H| over the grid).
    Fitted on log|H| and the phase, starting from the low-frequency gain, the -3 dB point of the first
    roll-off, the plateau's gain and the second -3 dB point. Refuses a garbled or short grid."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    if f.ndim != 1 or f.size < 12 or f.size != h.size or not np.all(np.isfinite(f)) or not np.all(np.isfinite(h)):
        raise BenchError("regulator fit: the transfer must be at least 12 finite points on a grid")
    if np.any(np.diff(f) <= 0) or np.any(np.abs(h) == 0):
        raise BenchError("regulator fit: the grid must rise and the transfer must not vanish")
    mag = np.abs(h)
    gdc0 = float(mag[0])
    # the first roll-off's -3 dB point, the plateau's gain (the flattest stretch of |H| after it), the
    # second -3 dB point below that plateau
    below = np.flatnonzero(mag < gdc0 / math.sqrt(2))
    if below.size == 0:
        raise BenchError("regulator fit: |H| never falls 3 dB below its low-frequency gain on the grid")
    fg0 = float(f[below[0]])
    slope = np.abs(np.gradient(np.log(mag), np.log(f)))
    after = np.flatnonzero(f > 10 * fg0)
    if after.size < 3:
        raise BenchError("regulator fit: the grid stops within a decade of the gate pole")
    k = after[int(np.argmin(slope[after]))]
    ghf0 = float(mag[k])
    below2 = np.flatnonzero((f > f[k]) & (mag < ghf0 / math.sqrt(2)))
    ff0 = float(f[below2[0]]) if below2.size else float(f[-1]) * 10
    w = np.log(f)

    def unpack(x):
        return {"reg_gdc": math.exp(x[0]), "reg_fg_hz": math.exp(x[1]), "reg_ghf": math.exp(x[2]),
                "reg_ff_hz": math.exp(x[3])}

    def cost(x):
        m = reg_h(unpack(x), f)
        e = np.log(m / h)                       # log-magnitude and phase errors together
        return float(np.sum(np.abs(e) ** 2))

    x0 = [math.log(gdc0), math.log(fg0), math.log(max(ghf0, 1e-6)), math.log(ff0)]
    best, _ = _nelder_mead(cost, x0, [0.1, 0.5, 0.5, 0.5])
    best, _ = _nelder_mead(cost, best, [0.02, 0.1, 0.1, 0.1])
    p = unpack(best)
    err_db = 20 * np.abs(np.log10(np.abs(reg_h(p, f)) / mag))
    del w
    return p, float(err_db.max())


def settle_time(t, v, t0, band=TSTART_BAND, final=None):
    """Time (s) from t0 until v stays within `band` (relative) of its final value (the mean of its
    last 5 % when final is None). Refuses a waveform that never enters the band or ends outside it."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 10 or t.size != v.size or not np.all(np.isfinite(v)):
        raise BenchError("settle time: a garbled waveform")
    if final is None:
        tail = t >= t[-1] - 0.05 * (t[-1] - t0)
        final = float(np.mean(v[tail]))
    if final <= 0:
        raise BenchError(f"settle time: final value {final:g} is not up")
    out = np.abs(v / final - 1) > band
    m = t >= t0
    idx = np.flatnonzero(out & m)
    if idx.size == 0:
        return 0.0
    if idx[-1] >= t.size - 1:
        raise BenchError("settle time: the waveform ends outside the band")
    return float(t[idx[-1] + 1] - t0)


def white_fm_cycle_jitter(f, s_phi, f0, fmin=1e6, fmax=1e8):
    """Rms period jitter (s) of a white-FM (1/f^2) phase noise: S_phi(f) = 2 f0^3 sigma^2 / f^2
    (one-sided, rad^2/Hz; L = f0^3 sigma^2 / f^2), read as the median of sigma over [fmin, fmax].
    Refuses a spectrum whose f^2 S_phi is not flat there within a factor of 2 (not white FM)."""
    f = np.asarray(f, float)
    s = np.asarray(s_phi, float)
    m = (f >= fmin) & (f <= fmax)
    if m.sum() < 3 or not np.all(np.isfinite(s[m])) or np.any(s[m] <= 0):
        raise BenchError("white FM: no usable spectrum in the band")
    sig = np.sqrt(s[m] * f[m] ** 2 / (2 * f0 ** 3))
    if sig.max() > 2 * sig.min():
        raise BenchError(f"white FM: f^2 S_phi varies by {sig.max() / sig.min():.2f}x over the band: not 1/f^2")
    return float(np.median(sig))


def phase_noise_of_series(t_edges, f0, f1=BAND[0], f2=BAND[1], segments=1):
    """Rms jitter (s) over f1..f2 of a clock whose edges (one a reference cycle, from the model's log)
    are t_edges: TIE against a fitted line, its one-sided PSD by a Hann-windowed periodogram
    (averaged over `segments`), L(f) = S_phi / 2 with S_phi = (2 pi f0)^2 S_tie, integrated by
    model/measure.py's integrated_jitter. f0: the clock's frequency. Refuses too short a record for f1."""
    e = np.asarray(t_edges, float)
    x = measure.tie(e)
    T = float(np.mean(np.diff(e)))
    n = x.size // segments
    if n * T < 1 / f1:
        raise BenchError(f"phase noise: a segment of {n * T * 1e6:.1f} us is too short for {f1:g} Hz")
    fs = 1 / T
    if f2 > fs / 2:
        raise BenchError(f"phase noise: {f2:g} Hz is above the Nyquist rate {fs / 2:g} Hz of the record")
    win = np.hanning(n)
    acc = None
    for k in range(segments):
        seg = x[k * n:(k + 1) * n]
        seg = seg - np.polyval(np.polyfit(np.arange(n), seg, 1), np.arange(n))
        spec = np.abs(np.fft.rfft(seg * win)) ** 2 / (fs * np.sum(win ** 2))
        spec[1:-1] *= 2                                   # one-sided
        acc = spec if acc is None else acc + spec
    s_tie = acc / segments
    fr = np.fft.rfftfreq(n, T)
    keep = fr > 0
    s_phi = (2 * math.pi * f0) ** 2 * s_tie[keep]
    L = 10 * np.log10(np.maximum(s_phi, 1e-300) / 2)
    return measure.integrated_jitter(fr[keep], L, f1, f2, f0)


# ------------------------------------------------------------------------------------------------
# Characterisation runs

def _run_par(jobs, workers=2):
    """Run callables two at a time; return their results in order (the first failure raises)."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = [pool.submit(j) for j in jobs]
        return [f.result() for f in futs]


def _rtl_int(name, path=ROOT / "rtl/pll_ctrl.sv"):
    """An integer localparam of the logic (e.g. REG_FAST_CYC = 25, D_KP_LO = 8'h03)."""
    text = Path(path).read_text()
    m = re.search(rf"localparam\s+(?:logic\s*\[[^\]]*\]|int\s+unsigned|int)\s*{re.escape(name)}\s*=\s*"
                  r"(?:\d+'([hdb]))?([0-9a-fA-F_]+)\s*;", text)
    if not m:
        raise BenchError(f"no localparam {name} in {path}")
    base = {"h": 16, "d": 10, "b": 2, None: 10}[m.group(1)]
    return int(m.group(2).replace("_", ""), base)


class Corner:
    """The corner's files and values, and the DCO deck of the range bench (sfreg + dco + three
    obufs, controls through kit BUFx2 cells), driven from the regulator's operating point."""

    def __init__(self, folder, files=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.v = spice.corner_values()
        self.vdd = self.v["vdd"]
        if files:
            self.hdr, self.cells = Path(files[0]), Path(files[1])
        else:
            self.hdr = spice.header(self.folder)
            self.cells = spice.netlist(self.folder, ["refrx", "bbpd", "dco", "sfreg", "div2", "divn", "retime",
                                                     "obuf"])
        self.kit = spice.kit_cells(self.folder, ["BUFx2_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"])
        self.range = _bench("range")

    def dco_deck(self, name, codes, first, tstop, tmax, vdd_src=None, en_src=None, fast_src="0"):
        """The range bench's deck: codes [(t, (band, fine))] from their times on, `first` before."""
        vdd = self.vdd
        text = self.range.deck(name, self.hdr, self.cells, self.kit, codes, first, tstop, tmax,
                               vdd_src or f"{vdd}", en_src or f"{vdd}", fast_src)
        # every DCO copy of the project gets the same start kick (model/isf.py): the operating point
        # leaves the ring at its metastable point
        return text.replace(".save", f"Istart 0 p0 {START_KICK}\n.save", 1)


def plan_codes(codes, period, t0=0.0, first_settle=FIRST_SETTLE):
    """[(t_start, code, a, b)] and the end: each code settles (the first for first_settle), then is
    read over whole cycles in [a, b]."""
    out, t = [], t0
    for i, code in enumerate(codes):
        T = period(code)
        settle = first_settle if i == 0 else max(SETTLE_MIN, SETTLE_CYCLES * T)
        meas = max(MEAS_MIN, MEAS_CYCLES * T) + 1.5 * T
        out.append((t, code, t + settle, t + settle + meas))
        t += settle + meas
    return out, t


def snake(bands):
    codes = []
    for i, b in enumerate(bands):
        codes += [(b, 0), (b, FINE_MAX)] if i % 2 == 0 else [(b, FINE_MAX), (b, 0)]
    return codes


def run_probe(c):
    """Band 0 fine 0 and band 63 fine 127 from the operating point: the corner's frequency ends."""
    codes = [(0, 0), (63, FINE_MAX)]
    steps = [(0.0, codes[0], 25e-9, 33e-9), (33.0137e-9, codes[1], 36e-9, 40e-9)]
    # the code changes off the time step's grid: at 33 ns exactly the step collapsed at a control source
    # 1.4 ps: 50 steps a cycle up to 14.3 GHz (the top code at ff reads 13.9 GHz; at 2 ps the frequency
    # read refused it: fewer than 50 steps a cycle)
    text = c.dco_deck("probe", [(0.0, codes[0]), (33.0137e-9, codes[1])], codes[0], 40e-9, PROBE_TMAX)
    spice.run(text, c.folder, "probe", stop_time=40e-9, timeout=1800)
    d = c.range.load(c.folder, "probe")
    return {code: c.range.window_freq(d, a, b, f"probe {code}") for _, code, a, b in steps}


def period_model(f_lo, f_hi):
    """Planning only: 1/f linear in the switched capacitance, a band about 98 fine steps."""
    per_band = FINE_MAX / 1.3
    tb, tt = 1 / f_lo, 1 / f_hi

    def period(code):
        x = ((BANDS - 1 - code[0]) * per_band + (FINE_MAX - code[1])) / ((BANDS - 1) * per_band + FINE_MAX)
        return tt + (tb - tt) * x
    return period


def run_law(c, name, codes, period, extra=None):
    """A staircase of codes; returns {code: f}, {code: mean vreg}, the run's data and plan."""
    steps, end = plan_codes(codes, period)
    f_top = max(1 / period(code) for code in codes) * 1.05
    tmax = min(TMAX_CAP, 1 / f_top / STEPS_PER_CYCLE)
    tstop, vdd_src = end, None
    if extra:
        tstop, vdd_src = extra(end)
    text = c.dco_deck(name, [(a, code) for a, code, _, _ in steps], codes[0], tstop, tmax, vdd_src=vdd_src)
    t0 = time.time()
    spice.run(text, c.folder, name, stop_time=tstop, timeout=3000)
    wall = time.time() - t0
    d = c.range.load(c.folder, name)
    freq, vreg = {}, {}
    for _, code, a, b in steps:
        freq[code] = c.range.window_freq(d, a, b, f"{name} band {code[0]} fine {code[1]}")
        vreg[code] = c.range.mean_over(d, "v(vreg)", a, b)
    return freq, vreg, d, steps, end, wall


def nearest_band(params, f_target, fine=64):
    """The band whose frequency at `fine` is nearest f_target under the law."""
    f = law_freq(params, np.arange(BANDS), np.full(BANDS, fine))
    return int(np.argmin(np.abs(f - f_target)))


def run_start(c, period):
    """en rises at 1 ns with fast for the logic's REG_FAST_CYC reference cycles, codes at the logic's
    reset values: the time from en until vreg stays within 1 % of its value at the run's end."""
    fast_cyc = _rtl_int("REG_FAST_CYC")
    code = (_rtl_int("D_BAND"), _rtl_int("D_FINE"))
    vdd = c.vdd
    t_en = 1e-9
    t_off = t_en + fast_cyc / FREF
    en = c.range.pwl([(0, 0), (t_en, 0), (t_en + 20e-12, vdd)])
    fast = c.range.pwl([(0, 0), (t_en, 0), (t_en + 20e-12, vdd), (t_off, vdd), (t_off + 20e-12, 0)])
    tmax = min(TMAX_CAP, period(code) / STEPS_PER_CYCLE)
    text = c.dco_deck("start", [], code, START_RUN, tmax, en_src=en, fast_src=fast)
    t0 = time.time()
    spice.run(text, c.folder, "start", stop_time=START_RUN, timeout=3000)
    wall = time.time() - t0
    d = c.range.load(c.folder, "start")
    t = d["time"]
    # vreg smoothed over 1 ns (several ring cycles) before the 1 % test, as the regulator bench does
    k = max(1, int(round(1e-9 / max(np.median(np.diff(t)), 1e-15))))
    tg = np.arange(t[0], t[-1], 1e-9 / k)
    vg = np.interp(tg, t, d["v(vreg)"])
    vs = np.convolve(vg, np.ones(k) / k, mode="same")
    keep = (tg > tg[0] + 1e-9) & (tg < tg[-1] - 1e-9)
    ts = settle_time(tg[keep], vs[keep], t_en)
    return {"reg_tstart_s": ts, "start_fast_s": fast_cyc / FREF, "start_wall_s": wall,
            "start_vreg_end_v": float(np.mean(vs[keep][-50:]))}


def reg_ac_deck(c, i_load, vreg):
    """sfreg alone at its operating point (en = 1, fast = 0), the ring's mean current as a resistor
    vreg / I, .ac of vdd -> vreg."""
    lo, hi, pts = REG_AC
    return f"""* model bench: sfreg's vdd -> vreg transfer, ring as its DC current load
.include {c.hdr}
.include {c.cells}
Vdd vdd 0 dc {{vdd}} ac 1
Ven en 0 {{vdd}}
Vfa fast 0 0
Xreg vdd 0 en fast vreg sfreg
Rload vreg 0 {vreg / i_load:.6g}
.control
set wr_singlescale
set wr_vecnames
op
echo vreg_op = $&v(vreg)
ac dec {pts} {lo:g} {hi:g}
let hr = real(v(vreg))
let hi = imag(v(vreg))
wrdata regac.dat hr hi
echo ac done
.endc
.end
"""


def run_reg_ac(c, i_load, vreg):
    log = spice.run(reg_ac_deck(c, i_load, vreg), c.folder, "regac", timeout=600)
    if "ac done" not in log:
        raise BenchError("regac: the .ac did not finish")
    d = spice.read_wrdata(c.folder / "regac.dat")
    f = d["frequency"]
    h = d["hr"] + 1j * d["hi"]
    params, err_db = fit_reg(f, h)
    m = re.findall(r"(?m)^vreg_op = (\S+)", log)
    if not m:
        raise BenchError("regac: no operating point in the log")
    return params, err_db, float(m[-1]), f, h


def run_detector(c):
    """The detector bench's calibration and main decks (benches/bbpd.py) in a folder of their own:
    pd_offset_s, the flip point of its fb-delay staircase (fb's delay after ck, at the pins, at which
    the decision turns to late), and pd_tdec_s, ck's rise to q and qb within 10 % of their rails."""
    bb = _bench("bbpd")
    bb.VDD = c.vdd
    folder = c.folder / "det"
    folder.mkdir(exist_ok=True)
    cal = [(bb.T_FAST, 0.0)] * 5
    g_ref, g_fb = 10e-12, 25e-12
    text, stop, marks = bb.driven_deck(folder, "cal", cal, g_ref, g_fb)
    spice.run(text, folder, "cal", stop_time=stop, timeout=1800)
    w = spice.read_wrdata(folder / "cal.txt")
    t = w["time"]
    vth = measure.half_supply(w["v(vdd)"], t)
    mk = np.array(marks[1:])
    ck = bb.at_marks(measure.crossings(t, w["v(ck)"], vth, "rise", min_count=3), mk)
    fb = bb.at_marks(measure.crossings(t, w["v(fb)"], vth, "rise", min_count=3), mk)
    d_ref = g_ref + float(np.mean(ck - mk))
    d_fb = g_fb + float(np.mean(fb - mk))
    r10 = bb.at_marks(measure.crossings(t, w["v(fb)"], 0.2 * vth, "rise", min_count=3), mk)
    r90 = bb.at_marks(measure.crossings(t, w["v(fb)"], 1.8 * vth, "rise", min_count=3), mk)
    fb_slope = 0.8 * 2 * vth / float(np.mean(r90 - r10))          # V/s at fb's 10-90 % (the pins)

    r1 = [(bb.T_REF, bb.LATE), (bb.T_REF, -bb.LATE)] * 2
    stair = np.round(np.arange(-6.0, 6.0001, 0.25), 4) * 1e-12
    cycles = [(bb.T_REF, -bb.LATE)] + r1 + [(bb.T_FAST, -bb.LATE)] + [(bb.T_FAST, x) for x in stair]
    text, stop, marks = bb.driven_deck(folder, "main", cycles, d_ref, d_fb)
    spice.run(text, folder, "main", stop_time=stop, timeout=1800)
    w = spice.read_wrdata(folder / "main.txt")
    t = w["time"]
    vth = measure.half_supply(w["v(vdd)"], t)
    ck = bb.at_marks(measure.crossings(t, w["v(ck)"], vth, "rise", min_count=len(cycles) - 1), marks)
    fbe = np.full(len(cycles), np.nan)
    fbe[1:] = bb.at_marks(measure.crossings(t, w["v(fb)"], vth, "rise", min_count=len(cycles) - 1), marks[1:])
    placed = fbe - ck
    periods = [x[0] for x in cycles]
    dec = bb.decisions(t, w["v(q)"], vth, marks, periods)
    i_r1 = np.arange(1, 1 + len(r1))
    late = [k for k in i_r1 if cycles[k][1] > 0]
    early = [k for k in i_r1 if cycles[k][1] < 0]
    if dec[late].min() != 1 or dec[early].max() != 0:
        raise BenchError(f"detector: fb 5 ps late/early read {dec[late].tolist()}/{dec[early].tolist()}, not 1/0")
    worst = 0.0
    for k in i_r1:
        if dec[k] == dec[k - 1]:
            continue
        done = []
        for node, final in (("v(q)", dec[k]), ("v(qb)", 1 - dec[k])):
            lvl = (0.9 if final else 0.1) * 2 * vth
            e = measure.crossings(t, w[node], lvl, "rise" if final else "fall", min_count=1)
            e = e[(e > ck[k]) & (e < ck[k] + periods[k])]
            if e.size == 0:
                raise BenchError(f"detector: {node} did not settle in cycle {k}")
            done.append(e[0])
        worst = max(worst, max(done) - ck[k])
    if worst <= 0:
        raise BenchError("detector: no decision changed, so no decision time")
    i_st = np.arange(len(cycles) - len(stair), len(cycles))
    try:
        flip = bb.flip_point(dec[i_st], placed[i_st])
    except ValueError as exc:
        raise BenchError(f"detector: {exc}") from None
    return {"pd_offset_s": float(flip), "pd_tdec_s": float(worst), "fb_slope_v_per_s": fb_slope}


def run_chain(c, n, f_top):
    """div2 -> divn -> retime (the divider bench's deck) from a reset at 4 GHz, then a burst at f_top:
    the count of loc edges in each fb period (N at both rates) and loc's rise to fb's rise."""
    dv = _bench("divider")
    folder = c.folder / "chain"
    folder.mkdir(exist_ok=True)
    n0, n1 = dv.selects(n)
    f_loc = dv.F_LOC
    t_base = dv.T_RESET + (dv.SETTLE_PERIODS + dv.COUNT_PERIODS + 1.2) * n / f_loc
    base = int(math.ceil(t_base * f_loc))
    top_cycles = (dv.TOP_PERIODS + 2) * n
    pwl, st = dv.clock_pwl([(f_loc, base), (f_top, top_cycles)])
    stop = st[-1][1]
    text = dv.deck_head(folder, f"divider chain, N = {n}, loc {f_loc / 1e9:g} GHz then {f_top / 1e9:.3f} GHz")
    text += (f"Vsrc src 0 PWL({pwl})\n"
             "Xinv 0 vdd src loc INVx4_ASAP7_75t_L\n"
             f"Vn0 n0s 0 {'{vdd}' if n0 else 0}\nVn1 n1s 0 {'{vdd}' if n1 else 0}\n"
             f"Vrs rsts 0 PWL(0 0 {dv.T_RESET:.3e} 0 {dv.T_RESET + 20e-12:.3e} {{vdd}})\n"
             "Xb0 0 vdd n0s n0 BUFx2_ASAP7_75t_L\nXb1 0 vdd n1s n1 BUFx2_ASAP7_75t_L\n"
             "Xbr 0 vdd rsts rstb BUFx2_ASAP7_75t_L\n"
             "Xd2 loc locb d2q d2qb vd2 0 div2\n"
             "Xdn d2q rstb n0 n1 out vdn 0 divn\n"
             "Xrt loc out fb fbb vrt 0 retime\n"
             "Nlfbn xfb fb 0 0 nmos_lvt l=20n nfin=4\nNlfbp xfb fb vdd vdd pmos_lvt l=20n nfin=4\nClfb xfb 0 0.5f\n"
             "Nlfbbn xfbb fbb 0 0 nmos_lvt l=20n nfin=4\nNlfbbp xfbb fbb vdd vdd pmos_lvt l=20n nfin=4\nClfbb xfbb 0 0.5f\n")
    text += dv.deck_tail(stop, 0.02 / f_top, "chain.txt", ["v(vdd)", "v(loc)", "v(fb)"])
    spice.run(text, folder, "chain", stop_time=stop, timeout=1800)
    w = spice.read_wrdata(folder / "chain.txt")
    t = w["time"]
    vth = measure.half_supply(w["v(vdd)"], t)
    loc = measure.crossings(t, w["v(loc)"], vth, "rise", min_count=10)
    fb = measure.crossings(t, w["v(fb)"], vth, "rise", min_count=dv.SETTLE_PERIODS + dv.COUNT_PERIODS + 1)
    cnt = dv.counts_between(loc, fb[dv.SETTLE_PERIODS:dv.SETTLE_PERIODS + dv.COUNT_PERIODS + 1])
    base_end = st[0][1]
    top = fb[fb > base_end + n / f_top]
    if top.size < dv.TOP_PERIODS + 1:
        raise BenchError(f"chain: {top.size} fb edges in the {f_top / 1e9:.2f} GHz burst, {dv.TOP_PERIODS + 1} needed")
    cnt_top = dv.counts_between(loc, top[:dv.TOP_PERIODS + 1])
    k = np.searchsorted(loc, fb[dv.SETTLE_PERIODS:]) - 1
    ok = k >= 0
    delay = float(np.mean(fb[dv.SETTLE_PERIODS:][ok] - loc[k[ok]]))
    return {"count": int(cnt.min()) if np.all(cnt == n) else int(cnt[cnt != n][0]),
            "count_top": int(cnt_top.min()) if np.all(cnt_top == n) else int(cnt_top[cnt_top != n][0]),
            "div_delay_s": delay, "f_top_hz": f_top}


def noise_deck_chain(c, title, inst, node_in, node_out, dc_in, extra=""):
    """A block held at an operating point by a DC source on its input (ac 1), .ac and .noise from
    1 kHz to 100 GHz at node_out (a first-stage output): the gain and the input-referred spectrum."""
    return f"""* model bench: {title}
.include {c.hdr}
.include {c.cells}
Vdd vdd 0 {{vdd}}
Vin {node_in} 0 dc {dc_in} ac 1
{inst}
{extra}
.control
set wr_singlescale
set wr_vecnames
{{pre}}
ac dec 10 1k 100g
let gr = real(v({node_out}))
let gi = imag(v({node_out}))
wrdata {{name}}_ac.dat gr gi
noise v({node_out}) Vin dec 10 1k 100g
setplot noise1
wrdata {{name}}_noise.dat inoise_spectrum onoise_spectrum
echo noise done
.endc
.end
"""


def input_noise_jitter(f, gain, s_in_v, slope, f_lo=FLICKER_LO):
    """Timing noise (s rms) of an edge through a stage: the output noise, s_in_v x |gain| (s_in_v the
    input-referred density, V/sqrt(Hz)), integrated from f_lo to the stage's upper -3 dB point (where
    |gain| first falls below 1/sqrt(2) of its peak, above the peak), referred back to the input by the
    peak gain (the gain that a fast edge sees), over the input's slope (V/s). For a low-pass stage the
    peak is the low-frequency gain; for an AC-coupled stage (obuf's input) the coupling's high-pass
    keeps the input noise below its corner out, as it does in the circuit. Returns (sigma_t, f_3db,
    sigma_v at the input)."""
    f = np.asarray(f, float)
    g = np.abs(np.asarray(gain))
    s = np.asarray(s_in_v, float)
    if f.size < 10 or g.size != f.size or s.size != f.size or not np.all(np.isfinite(s)) or np.any(s < 0) \
            or not np.all(np.isfinite(g)):
        raise BenchError("edge noise: a garbled spectrum")
    if slope <= 0 or not math.isfinite(slope):
        raise BenchError("edge noise: the slope must be positive")
    band = f >= f_lo
    if band.sum() < 3:
        raise BenchError("edge noise: the grid does not reach above f_lo")
    i_pk = int(np.flatnonzero(band)[np.argmax(g[band])])
    g_pk = float(g[i_pk])
    if g_pk <= 0:
        raise BenchError("edge noise: the gain is zero")
    drop = np.flatnonzero((np.arange(f.size) > i_pk) & (g < g_pk / math.sqrt(2)))
    if drop.size == 0:
        raise BenchError("edge noise: the gain never falls 3 dB below its peak on the grid")
    f3 = float(f[drop[0]])
    m = (f >= f_lo) & (f <= f3)
    if m.sum() < 3:
        raise BenchError("edge noise: too few points below the bandwidth")
    sv = math.sqrt(float(np.trapezoid((s[m] * g[m]) ** 2, f[m]))) / g_pk
    return sv / slope, f3, sv


def run_block_noise(c, name, deck_text, slope, pre=""):
    text = deck_text.replace("{pre}", pre).replace("{name}", name)
    log = spice.run(text, c.folder, name, timeout=900)
    if "noise done" not in log:
        raise BenchError(f"{name}: the .noise did not finish")
    a = spice.read_wrdata(c.folder / f"{name}_ac.dat")
    nz = spice.read_wrdata(c.folder / f"{name}_noise.dat")
    if a["frequency"].size != nz["frequency"].size:
        raise BenchError(f"{name}: the .ac and .noise grids differ")
    return input_noise_jitter(nz["frequency"], a["gr"] + 1j * a["gi"], nz["inoise_spectrum"], slope)


def run_refrx(c):
    """The refrx bench's deck and its added-jitter estimate (benches/refrx.py), in its own folder."""
    rx = _bench("refrx")
    folder = c.folder / "refrx"
    folder.mkdir(exist_ok=True)
    cells = spice.netlist(folder, ["refrx"]) if "SIGNOFF_NETLIST" not in os.environ else c.cells
    log = spice.run(rx.deck(folder, cells), folder, "refrx", stop_time=rx.CYCLES * rx.PERIOD, timeout=900)
    op = {k: rx.value(log, f"op_{k}") for k in ("n1", "n2")}
    n2 = rx.value(log, "n2_onoise")
    a2 = abs(complex(rx.value(log, "a2_re"), rx.value(log, "a2_im")) / complex(rx.value(log, "a1_re"),
                                                                              rx.value(log, "a1_im")))
    d = spice.read_wrdata(folder / "refrx.dat")
    slope = rx.slope_at(d["time"], d["v(x1.n1)"], op["n1"], rx.MEAS_FROM * rx.PERIOD)
    return {"ref_jit_s": n2 / a2 / slope}


def _trip_dc(c, name, inst, node_in, node_mid, extra=""):
    """The DC input level (V) at which node_mid sits at half of vdd (a .dc sweep, read here)."""
    text = f"""* model bench: {name}: the input level that puts {node_mid} at vdd/2
.include {c.hdr}
.include {c.cells}
Vdd vdd 0 {{vdd}}
Vin {node_in} 0 dc 0
{inst}
{extra}
.control
set wr_singlescale
set wr_vecnames
dc Vin 0 {c.vdd:g} 0.5m
wrdata {name}_dc.dat v({node_mid})
echo dc done
.endc
.end
"""
    log = spice.run(text, c.folder, f"{name}_dc", timeout=600)
    if "dc done" not in log:
        raise BenchError(f"{name}: the .dc did not finish")
    d = spice.read_wrdata(c.folder / f"{name}_dc.dat")
    x, y = d[list(d)[0]], d[f"v({node_mid})"]
    s = np.flatnonzero(np.diff(np.sign(y - c.vdd / 2)) != 0)
    if s.size != 1:
        raise BenchError(f"{name}: {s.size} crossings of vdd/2 on the sweep, one expected")
    i = s[0]
    return float(x[i] + (c.vdd / 2 - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def run_det_noise(c, fb_slope):
    """The detector's input buffer on db (fb) held at its trip point, ck low (precharge), d = fbb the
    complement: input-referred noise at db up to the first stage's bandwidth, over fb's slope."""
    inst = ("Xpd 0 fbb fb q qb vdd 0 bbpd\nEfbb fbb 0 vdd fb 1\n")
    vt = _trip_dc(c, "detnoise", inst, "fb", "xpd.dbx")
    deck = noise_deck_chain(c, "detector input buffer", inst, "fb", "xpd.dbx", f"{vt:.6g}")
    return run_block_noise(c, "detnoise", deck, fb_slope)


def run_obuf_noise(c, ring_slope, vreg):
    """obuf at its self-biased point (the coupling capacitor holds its input stage at its trip point),
    its input at vreg/2: input-referred noise at `in` up to the first stage's bandwidth, over the ring
    node's slope at vreg/2."""
    inst = ("Xo in out loc vdd 0 obuf\nCl out 0 100f\nCc loc 0 3f\n")
    deck = noise_deck_chain(c, "obuf at its self-biased point", inst, "in", "xo.n1", f"{vreg / 2:.6g}")
    return run_block_noise(c, "obufnoise", deck, ring_slope)


def characterise(folder, files=None, corner=None, log=print, noise=True, after_law=None):
    """Measure the blocks at the corner and fit the model's parameters. folder: the run folder;
    files: (header, netlist[, ...]) as the loop bench builds them (default: model/spice.py's for the
    corner); corner: its name, for the record. noise=False (the loop bench, whose model runs are
    noiseless, hold vdd, and start from preset codes after the regulator has settled) leaves out the
    ISF extraction, the blocks' .noise runs and the regulator's start run: dco_kv_per_v, dco_wfm_jit_s,
    pd_sigma_s and ref_jit_s are then 0, and reg_tstart_s is the logic's REG_ON wait (see
    _characterise_plain). after_law: called with the first law fit (with fref_hz) and the band
    nearest N fref as soon as the law runs end, so that a caller can start its own runs beside the
    rest. Returns (params: every model parameter, info: the characterisation's own figures, with
    fine_curve, {fine: f} of the fine run at band_4g). Raises on any failed run or fit."""
    t_all = time.time()
    c = Corner(folder, files)
    info = {"corner": corner or spice.corner_name()}
    t0 = time.time()
    probe, det = _run_par([lambda: run_probe(c), lambda: run_detector(c)])
    f_lo, f_hi = probe[(0, 0)], probe[(63, FINE_MAX)]
    period = period_model(f_lo, f_hi)
    log(f"# probe: band 0 fine 0 {f_lo / 1e9:.4f} GHz, band 63 fine 127 {f_hi / 1e9:.4f} GHz; "
        f"detector offset {det['pd_offset_s'] * 1e12:.2f} ps, decision {det['pd_tdec_s'] * 1e12:.1f} ps "
        f"({time.time() - t0:.0f} s)")
    t0 = time.time()
    (flo, vlo, *_), (fhi, vhi, *_) = _run_par([lambda: run_law(c, "law_lo", snake(LAW_BANDS_LO), period),
                                               lambda: run_law(c, "law_hi", snake(LAW_BANDS_HI), period)])
    freq = {**flo, **fhi}
    pre, pre_err = fit_law([(b, f_, x) for (b, f_), x in freq.items()])
    b16 = nearest_band(pre, N_MAIN * FREF)
    log(f"# law runs: {len(freq)} codes, first fit worst {pre_err * 100:.2f} %, band {b16} nearest "
        f"{N_MAIN * FREF / 1e9:g} GHz ({time.time() - t0:.0f} s)")
    if after_law is not None:
        after_law({**pre, "fref_hz": FREF}, b16)
    fine_codes = [(b16, x) for x in FINE_STEPS] + [(max(b16 - 1, 0), 64), (min(b16 + 1, 63), 64), (b16, 64)]
    vdd = c.vdd
    rip = {}

    def ripple(end):
        rip["t0"] = end
        rip["stop"] = end + RIPPLE_SETTLE + (RIPPLE_CYCLES + 0.5) / RIPPLE_HZ
        return rip["stop"], f"sin({vdd:g} {RIPPLE_V:g} {RIPPLE_HZ:g} {end:.9g})"

    t0 = time.time()
    if noise:
        (ffi, vfi, dfi, steps_fi, end_fi, wall_fi), st = _run_par(
            [lambda: run_law(c, "fine", fine_codes, period, extra=ripple), lambda: run_start(c, period)])
    else:
        ffi, vfi, dfi, steps_fi, end_fi, wall_fi = run_law(c, "fine", fine_codes, period, extra=ripple)
        st = None
    freq.update(ffi)
    law, law_err = fit_law([(b, f_, x) for (b, f_), x in freq.items()])
    fine_err = max(abs(float(law_freq(law, b, f_)) / x - 1) for (b, f_), x in ffi.items())
    vreg0 = vfi[(b16, 64)]
    a, b = steps_fi[-1][2], steps_fi[-1][3]
    i_load = -c.range.mean_over(dfi, "i(Vdr)", a, b)
    t = dfi["time"]
    m = (t >= rip["t0"] + RIPPLE_SETTLE) & (t <= rip["stop"])
    a_vreg, p_vreg = measure.sine_fit(t[m], dfi["v(vreg)"][m], RIPPLE_HZ, trend=True)
    a_vdd, p_vdd = measure.sine_fit(t[m], dfi["v(vdd)"][m], RIPPLE_HZ)
    tf_tran = a_vreg / a_vdd
    start_txt = f"start {st['reg_tstart_s'] * 1e9:.0f} ns" if st else "no start run"
    log(f"# fine run: law worst {law_err * 100:.2f} % ({fine_err * 100:.2f} % at band {b16}), vreg "
        f"{vreg0:.4f} V, {i_load * 1e3:.3f} mA; {start_txt} ({time.time() - t0:.0f} s)")
    info["fine_curve"] = {f_: x for (b, f_), x in ffi.items() if b == b16}
    # the DAC's least step every 16 codes (the law's smooth fit can't show a code that steps back)
    info["fine_step_min_lsb"] = fine_step_min(info["fine_curve"])
    log(f"# fine DAC: least 16-code step {info['fine_step_min_lsb']:.3f} of its mean step at band {b16}")

    if not noise:
        return _characterise_plain(c, info, law, law_err, fine_err, b16, ffi, vreg0, i_load, tf_tran, st,
                                   f_lo, f_hi, det, t_all, log)
    # the ISF extraction at the 4 GHz code and vreg (two ngspice runs at once inside)
    t0 = time.time()
    f16 = N_MAIN * FREF
    fine16 = int(np.clip(round(64 + (f16 - ffi[(b16, 64)]) / ((ffi[(b16, 127)] - ffi[(b16, 0)]) / 127)), 0, 127))
    (c.folder / "isf").mkdir(exist_ok=True)
    ex = isf.extract(c.folder / "isf", vreg0, b16, fine16, n_kicks=ISF_KICKS, n_phases=ISF_PHASES, workers=2)
    isf_wall = time.time() - t0
    log(f"# isf extraction: band {b16} fine {fine16}, {ex['f0_hz'] / 1e9:.4f} GHz ({isf_wall:.0f} s)")
    w = isf.load(c.folder / "isf" / "wave.dat")
    rx = _bench("refrx")
    ring_slope = rx.slope_at(w["time"], w["v(tp0)"], vreg0 / 2, 4e-9)

    t0 = time.time()
    f_top = 1.1 * f_hi
    (reg, reg_err, vreg_op, f_ac, h_ac), chain, ref, detn, obn = _run_par([
        lambda: run_reg_ac(c, i_load, vreg0), lambda: run_chain(c, N_MAIN, f_top), lambda: run_refrx(c),
        lambda: run_det_noise(c, det["fb_slope_v_per_s"]), lambda: run_obuf_noise(c, ring_slope, vreg0)])
    if chain["count"] != N_MAIN or chain["count_top"] != N_MAIN:
        raise BenchError(f"chain: counted {chain['count']} at 4 GHz and {chain['count_top']} at "
                         f"{f_top / 1e9:.2f} GHz, not {N_MAIN}")
    tf_ac = float(abs(reg_h(reg, RIPPLE_HZ)))
    log(f"# blocks: regulator fit worst {reg_err:.2f} dB, 100 MHz {20 * math.log10(tf_ac):.1f} dB (.ac fit) "
        f"against {20 * math.log10(tf_tran):.1f} dB (transient); chain {chain['count']}/{chain['count_top']} "
        f"({time.time() - t0:.0f} s)")

    # the DCO's phase noise by source (model/budget.py on the extraction)
    fgrid = np.logspace(3, 9, budget.N_FREQ)
    pn = budget.dco_phase_noise(ex, fgrid)
    f0 = float(ex["f0_hz"])
    wfm = white_fm_cycle_jitter(fgrid, pn["ring_white"], f0)
    kv = float(ex["static"]["dfdv_vreg_hz_per_v"]) / f0
    pd_sigma = math.hypot(detn[0], obn[0])
    params = {"fref_hz": FREF, "vdd_v": vdd, **law, "dco_kv_per_v": kv, "dco_vreg0_v": vreg0,
              "dco_wfm_jit_s": wfm, "reg_vreg0_v": vreg0, **reg, "reg_tstart_s": st["reg_tstart_s"],
              "div_delay_s": chain["div_delay_s"], "div_fmax_hz": f_top, "cnt_fmax_hz": cnt_fmax(),
              "pd_offset_s": det["pd_offset_s"], "pd_tdec_s": det["pd_tdec_s"], "pd_sigma_s": pd_sigma,
              "ref_jit_s": ref["ref_jit_s"]}
    info.update({"law_worst_pct": law_err * 100, "law_fine_worst_pct": fine_err * 100, "band_4g": b16,
                 "fine_4g": fine16, "lsb_mhz": (ffi[(b16, 127)] - ffi[(b16, 0)]) / 127 / 1e6,
                 "f_lo_ghz": f_lo / 1e9, "f_hi_ghz": f_hi / 1e9, "i_ring_ma": i_load * 1e3,
                 "reg_fit_worst_db": reg_err, "reg_tf_100mhz_ac_db": 20 * math.log10(tf_ac),
                 "reg_tf_100mhz_tran_db": 20 * math.log10(tf_tran), "reg_vreg_op_v": vreg_op,
                 "pushing_mhz_per_mv": kv * f0 / 1e9, "isf_f0_ghz": f0 / 1e9, "isf_wall_s": isf_wall,
                 "det_line_ps": detn[0] * 1e12, "obuf_line_ps": obn[0] * 1e12,
                 "det_bw_ghz": detn[1] / 1e9, "obuf_bw_ghz": obn[1] / 1e9,
                 "fine_run_wall_s": wall_fi, "start_wall_s": st["start_wall_s"],
                 "characterise_wall_s": time.time() - t_all})
    info["_pn"], info["_fgrid"], info["_f0"] = pn, fgrid, f0
    (c.folder / "params.txt").write_text(
        f"# model parameters fitted at corner {info['corner']} by benches/model.py (generated)\n"
        + "".join(f"{k} = {float(v)!r}\n" for k, v in params.items()))
    return params, info


def _characterise_plain(c, info, law, law_err, fine_err, b16, ffi, vreg0, i_load, tf_tran, st, f_lo, f_hi,
                        det, t_all, log):
    """characterise's end without the noise runs: the regulator's .ac fit and the divider chain."""
    t0 = time.time()
    f_top = 1.1 * f_hi
    (reg, reg_err, vreg_op, f_ac, h_ac), chain = _run_par([
        lambda: run_reg_ac(c, i_load, vreg0), lambda: run_chain(c, N_MAIN, f_top)])
    if chain["count"] != N_MAIN or chain["count_top"] != N_MAIN:
        raise BenchError(f"chain: counted {chain['count']} at 4 GHz and {chain['count_top']} at "
                         f"{f_top / 1e9:.2f} GHz, not {N_MAIN}")
    log(f"# blocks: regulator fit worst {reg_err:.2f} dB; chain {chain['count']}/{chain['count_top']}; no "
        f"noise runs (dco_kv_per_v, dco_wfm_jit_s, pd_sigma_s, ref_jit_s set to 0) ({time.time() - t0:.0f} s)")
    # no start run: the caller's model runs start from preset codes after the regulator has settled,
    # and with dco_kv_per_v = 0 vreg moves nothing they print; reg_tstart_s is the logic's own wait in
    # REG_ON (REG_FAST_CYC reference cycles), a stated stand-in, not a measurement
    t_start = st["reg_tstart_s"] if st else _rtl_int("REG_FAST_CYC") / FREF
    params = {"fref_hz": FREF, "vdd_v": c.vdd, **law, "dco_kv_per_v": 0.0, "dco_vreg0_v": vreg0,
              "dco_wfm_jit_s": 0.0, "reg_vreg0_v": vreg0, **reg, "reg_tstart_s": t_start,
              "div_delay_s": chain["div_delay_s"], "div_fmax_hz": f_top, "cnt_fmax_hz": cnt_fmax(),
              "pd_offset_s": det["pd_offset_s"], "pd_tdec_s": det["pd_tdec_s"], "pd_sigma_s": 0.0,
              "ref_jit_s": 0.0}
    info.update({"law_worst_pct": law_err * 100, "law_fine_worst_pct": fine_err * 100, "band_4g": b16,
                 "lsb_mhz": (ffi[(b16, 127)] - ffi[(b16, 0)]) / 127 / 1e6, "f_lo_ghz": f_lo / 1e9,
                 "f_hi_ghz": f_hi / 1e9, "i_ring_ma": i_load * 1e3, "reg_fit_worst_db": reg_err,
                 "reg_tf_100mhz_tran_db": 20 * math.log10(tf_tran), "reg_vreg_op_v": vreg_op,
                 "characterise_wall_s": time.time() - t_all})
    (c.folder / "params.txt").write_text(
        f"# model parameters fitted at corner {info['corner']} by benches/model.py without its noise runs "
        "(generated)\n" + "".join(f"{k} = {float(v)!r}\n" for k, v in params.items()))
    return params, info


ISF_KICKS, ISF_PHASES = 28, 8       # 28: the budget resolves 6 harmonics, so no phase gap may reach pi / 6;
                                     # with 20 kicks one gap at ff was 0.546 rad


def cnt_fmax():
    """The rate the logic's fast frequency counter is timed to (Hz): the logic's CNT_FMAX_HZ when it
    states one (a localparam or a header line `cnt_fmax_hz = ...`), else CNT_FMAX_DEFAULT, the
    logic's design note (at most about 2.4 GHz). Not a transistor figure: the counter is logic."""
    for path in sorted((ROOT / "rtl").glob("*.sv")):
        m = re.search(r"cnt_fmax_hz\s*=\s*([0-9.eE+-]+)", path.read_text())
        if m:
            return float(m.group(1))
    return CNT_FMAX_DEFAULT


# ------------------------------------------------------------------------------------------------
# The model

def _rnm():
    spec = importlib.util.spec_from_file_location("model.rnm", ROOT / "model/rnm.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def calibration(params, n):
    """(band, fine, frac) that the model's law gives for n x fref at dco_vreg0_v: of the bands whose
    fine code reaches the target, the one whose code is nearest mid-scale; frac is the integral's
    fraction (Q0.8, the FRAC register) that the delta-sigma dithers to the exact code."""
    target = n * params["fref_hz"]
    y = 1 / target
    p0, p1, p2, rf = params["dco_p0_s"], params["dco_p1_s"], params["dco_p2_s"], params["dco_rf"]
    if p2 != 0:
        disc = p1 * p1 - 4 * p2 * (p0 - y)
        if disc < 0:
            raise BenchError(f"calibration: the law never reaches {target / 1e9:.3f} GHz")
        roots = [(-p1 + s * math.sqrt(disc)) / (2 * p2) for s in (1, -1)]
        xmax = BANDS - 1 + rf * FINE_MAX
        xs = [r for r in roots if 0 <= r <= xmax]
        if not xs:
            raise BenchError(f"calibration: {target / 1e9:.3f} GHz is outside the law's range")
        x = xs[0]
    else:
        x = (y - p0) / p1
    best = None
    for band in range(BANDS):
        fine = FINE_MAX - (x - (BANDS - 1 - band)) / rf
        if 0 <= fine <= FINE_MAX - 1 and (best is None or abs(fine - 64) < abs(best[1] - 64)):
            best = (band, fine)
    if best is None:
        raise BenchError(f"calibration: no band reaches {target / 1e9:.3f} GHz with its fine code in range")
    band, fine = best
    whole = int(math.floor(fine))
    frac = int(round((fine - whole) * 256))
    if frac == 256:
        whole, frac = whole + 1, 0
    return band, whole, frac


JUMP_EDGE = 40                # the jump's write lands at this reference edge after the release: the
                              # model's regulator starts with the logic's REG_ON and settles with a
                              # time constant of reg_tstart_s / ln 100 (10 ns at tt); at edge 4 vreg
                              # was still 67 mV low at tt and the DCO ran away from the preset (the
                              # model's step response then read a loop that was not in lock)


def preset_case(n, band, fine, frac, high_gear, tstop, seed=1, noise=0, **extra):
    """A model case that starts tracking from preset codes: FRAC, BAND, FINE, then CTRL's jump, the
    jump at JUMP_EDGE (the regulator settled by then)."""
    writes = [f"@{JUMP_EDGE - 3} 0x9 {frac}", f"@{JUMP_EDGE - 2} 0x2 {band}", f"@{JUMP_EDGE - 1} 0x3 {fine}",
              f"@{JUMP_EDGE} 0x0 {0b11 if high_gear else 0b01}"]
    case = {"n": n, "tstop_s": tstop, "seed": seed, "noise": noise, "write": writes}
    case.update(extra)
    return case


def step_response(params, band, fine, frac, step_s, pre_cycles, post_cycles, folder=None, n=N_MAIN):
    """The model's phase errors (s, + = fb late) at the reference edges after a jump to the final gear
    from the preset (band, fine, frac), with a reference phase step of step_s (reference delayed)
    after cycle pre_cycles: pre_cycles + post_cycles values, the first at the jump's first compare.
    The shape of the loop bench's run step (20 ps after cycle 8 of 40)."""
    rnm = _rnm()
    t_rel = 20e-9
    t_jump = rnm.REF_T0_S + math.ceil((t_rel - rnm.REF_T0_S) * params["fref_hz"]) / params["fref_hz"] \
        + JUMP_EDGE / params["fref_hz"]
    T = 1 / params["fref_hz"]
    t_step = t_jump + (pre_cycles + 0.75) * T
    tstop = t_jump + (pre_cycles + post_cycles + 3) * T
    folder = Path(folder or ROOT / "build/runs/model/step")
    # Started in lock, as the loop bench's run step is (it delays the reference onto fb's first edge):
    # the divider restarts at the jump at whatever phase the DCO has, so a first run reads fb's error
    # at the first compare after the jump, and the second shifts the reference by that error from a
    # quarter period after the jump (before the first compare), then steps it by step_s.
    e_first = None
    for attempt in ("align", "step"):
        extra = {}
        if attempt == "step":
            extra = {"ref_phase_step_s": step_s, "ref_phase_step_t_s": t_step,
                     "ref_align_s": e_first, "ref_align_t_s": t_jump + T / 4}
        case = preset_case(n, band, fine, frac, False, tstop, **extra)
        _, arr = rnm.run(params, case, folder / attempt)
        sel = np.flatnonzero(arr["t_ref_s"] > t_jump + T / 2)
        if sel.size < pre_cycles + post_cycles:
            raise BenchError(f"step response: {sel.size} compares after the jump, {pre_cycles + post_cycles} needed")
        e = arr["phase_err_s"][sel[:pre_cycles + post_cycles]]
        if attempt == "align":
            first = e[:4][np.isfinite(e[:4])]
            if first.size == 0 or abs(first[0]) > T / 4:
                raise BenchError("step response: no fb edge near the first compares after the jump")
            e_first = float(first[0])
    return e


SUPPLY_CASES = (("step_p10mv", {"vdd_step_mv": 10.0}), ("step_m10mv", {"vdd_step_mv": -10.0}),
                ("ramp_10mv_10us", {"vdd_ramp_mv": 10.0, "vdd_ramp_dur_s": 10e-6}),
                ("sine_10khz", {"vdd_sine_mv": 10.0, "vdd_sine_hz": 1e4}),
                ("sine_100khz", {"vdd_sine_mv": 10.0, "vdd_sine_hz": 1e5}),
                ("sine_1mhz", {"vdd_sine_mv": 10.0, "vdd_sine_hz": 1e6}),
                ("sine_10mhz", {"vdd_sine_mv": 10.0, "vdd_sine_hz": 1e7}),
                ("sine_100mhz", {"vdd_sine_mv": 10.0, "vdd_sine_hz": 1e8}))
T_DISTURB = 8e-6              # disturbances start here (lock at every corner is due by 4 us)


def fb_edges(arr):
    return arr["t_ref_s"] + arr["phase_err_s"]


def held_lock(arr, t_from, n):
    """Lock held from t_from on: the lock flag and the final gear throughout, and no slip (the phase
    error within a quarter of a reference period, so fb's nearest edge is always the same one)."""
    sel = arr["t_ref_s"] >= t_from
    if sel.sum() < 10:
        raise BenchError("held lock: too few reference edges after the disturbance")
    T = float(np.median(np.diff(arr["t_ref_s"])))
    ok = bool(np.all(arr["lock"][sel] == 1) and np.all(arr["state"][sel] == 5)
              and np.all(np.abs(arr["phase_err_s"][sel]) < T / 4))
    return ok


def model_figures(params, folder, log=print):
    """Run the model: lock times, the noisy run (rj, bandwidth), the supply cases. Returns figures;
    a figure whose run failed or did not lock is returned as None with the reason in `failed`."""
    rnm = _rnm()
    rnm.build()
    folder = Path(folder)
    fig, failed = {}, {}

    def lock_run(n, name):
        s, arr = rnm.run(params, {"n": n, "tstop_s": 8e-6, "seed": 1, "noise": 1}, folder / name,
                         build_first=False)
        if s.get("locked") != 1:
            raise BenchError(f"no lock in 8 us at N = {n}")
        return s["lock_time_s"] * 1e6

    for n, key in ((16, "lock_us"), (12, "lock_us_3g0"), (18, "lock_us_4g5")):
        try:
            fig[key] = lock_run(n, f"lock_n{n}")
        except (BenchError, rnm.RnmError) as exc:
            fig[key], failed[key] = None, str(exc).split("\n")[0][:300]
    # the noisy run in lock: a cold start (the search, FREQ and the gains that the logic scales from
    # the search's measure of the DCO's gain, rtl/pll_gain.sv), read from 2 us after lock for 100 us
    try:
        s, arr = rnm.run(params, {"n": N_MAIN, "tstop_s": 110e-6, "seed": 1, "noise": 1},
                         folder / "noisy", build_first=False)
        if s.get("locked") != 1 or not math.isfinite(s.get("lock_time_s", float("nan"))):
            raise BenchError("the noisy run did not lock")
        band, fine = int(s["final_band"]), int(s["final_fine"])
        t_from = s["t_release_s"] + s["lock_time_s"] + 2e-6
        sel = arr["t_ref_s"] > t_from
        if not held_lock(arr, t_from, N_MAIN):
            raise BenchError("the noisy run did not hold lock after 2 us in lock")
        f0 = N_MAIN * params["fref_hz"]
        rj_model = phase_noise_of_series(fb_edges(arr)[sel], f0)
        sigma_t = float(np.std(arr["phase_err_s"][sel]))
        fig["rj_model_ps"] = rj_model * 1e12
        fig["sigma_det_ps"] = sigma_t * 1e12
        lsb = float(law_freq(params, band, fine + 1) - law_freq(params, band, fine))
        dt_lsb = lsb / f0 / params["fref_hz"]
        kp_lo = float(s["final_kp_lo"]) / 8            # as the logic scaled it (Q5.3)
        fig["kp_lo_eff"] = kp_lo
        fig["bw_mhz"] = budget.bb_bandwidth(kp_lo, dt_lsb, sigma_t, params["fref_hz"]) / 1e6
        fig["lsb_model_mhz"] = lsb / 1e6
    except (BenchError, rnm.RnmError, ValueError) as exc:
        for k in ("rj_model_ps", "bw_mhz"):
            fig[k], failed[k] = None, str(exc).split("\n")[0][:300]
    # R15's supply cases, noiseless, each from a cold start (locked by 4 us; the disturbance at 8 us)
    for name, dist in SUPPLY_CASES:
        key = f"sup_{name}"
        try:
            hz = dist.get("vdd_sine_hz")
            dur = max(12e-6, 1.5 / hz if hz else 0, dist.get("vdd_ramp_dur_s", 0) + 4e-6)
            d = dict(dist)
            for k in ("vdd_step_t_s", "vdd_ramp_t0_s", "vdd_sine_t0_s"):
                if k.split("_t")[0] + "_mv" in d or (k == "vdd_step_t_s" and "vdd_step_mv" in d):
                    d[k] = T_DISTURB
            d = {k: v for k, v in d.items() if k in rnm.CASE_OPTIONAL}
            case = {"n": N_MAIN, "tstop_s": T_DISTURB + dur, "seed": 1, "noise": 0, **d}
            s, arr = rnm.run(params, case, folder / key, build_first=False)
            held = held_lock(arr, T_DISTURB - 1e-6, N_MAIN)
            sel = arr["t_ref_s"] >= T_DISTURB
            fig[key + "_held"] = int(held)
            if held:
                fig[key + "_pp_ps"] = measure.peak_to_peak(measure.tie(fb_edges(arr)[sel])) * 1e12
                fig[key + "_phase_err_pp_ps"] = measure.peak_to_peak(arr["phase_err_s"][sel]) * 1e12
            else:   # lock lost: no jitter figure; where it went is printed instead
                ok_e = np.isfinite(arr["phase_err_s"]) & sel
                lost = arr["t_ref_s"][sel & ((arr["lock"] != 1) | ~np.isfinite(arr["phase_err_s"]))]
                fig[key + "_lost_after_us"] = float((lost[0] - T_DISTURB) * 1e6) if lost.size else -1.0
                fig[key + "_final_state"] = int(s["final_state"])
                fig[key + "_final_fine"] = int(s["final_fine"])
                log(f"# {key}: lock NOT held ({int(ok_e.sum())} finite phase errors after the disturbance; "
                    f"final state {int(s['final_state'])}, fine {int(s['final_fine'])})")
        except (BenchError, rnm.RnmError, ValueError) as exc:
            fig[key + "_held"], failed[key] = None, str(exc).split("\n")[0][:300]
    return fig, failed


def rj_lines(info, params, fig):
    """The random-jitter lines the model does not carry, through the loop's high-pass at the model's
    bandwidth: the ring's flicker FM and the regulator's noise (ISF budget), and obuf's out branch."""
    f, pn, f0 = info["_fgrid"], info["_pn"], info["_f0"]
    hp = budget.highpass(f, fig["bw_mhz"] * 1e6)
    flick = budget.rms_jitter(f, pn["ring_flicker"] * hp + 1e-300, f0)
    reg = budget.rms_jitter(f, pn["regulator"] * hp + 1e-300, f0)
    return {"rj_dco_flicker_ps": flick * 1e12, "rj_regulator_ps": reg * 1e12, "rj_obuf_ps": info["obuf_line_ps"]}


def main():
    t_all = time.time()
    corner = spice.corner_name()
    folder = spice.run_folder(f"model/{corner}")
    say = lambda s: print(s, flush=True)  # noqa: E731
    ok = True
    params, info = characterise(folder, corner=corner, log=say)
    for k, v in params.items():
        say(f"{k} = {v:.6g}")
    for k, v in info.items():
        if not k.startswith("_") and isinstance(v, (int, float)):
            say(f"{k} = {v:.6g}")
    fig, failed = model_figures(params, folder / "rnm", log=say)
    if fig.get("bw_mhz") is not None:
        lines = rj_lines(info, params, fig)
        fig.update(lines)
        fig["rj_ps"] = math.sqrt(fig["rj_model_ps"] ** 2 + sum(v ** 2 for v in lines.values()))
        say("# rj_ps: the model's noisy run (white FM of the ring, reference, detector with obuf's loc "
            "branch, limit cycle and quantisation) RSS the lines the model does not carry (the ring's "
            "flicker FM, the regulator's noise, obuf's out branch); all estimates")
    else:
        failed["rj_ps"] = failed.get("rj_model_ps", "no noisy run")
    for k, v in fig.items():
        if v is None:
            say(f"# {k}: FAILED ({failed.get(k, failed.get('supply', ''))})")
            ok = False
        else:
            say(f"{k} = {v:.6g}")
    for k, why in failed.items():
        if k not in fig:
            say(f"# {k}: FAILED ({why})")
            ok = False
    say(f"bench_wall_s = {time.time() - t_all:.0f}")
    say(spice.iteration_line())
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, BenchError, ValueError, isf.IsfError, budget.BudgetError, KeyError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
