"""Model bench: the blocks measured at one corner, the real-number model fitted to them and run
(signoff command bench `model`; the loop bench imports characterise, calibration and replayed_step).

Every fit comes from ngspice runs that this script makes at the corner through the corner's header
and the cells' netlist (model/spice.py: $SIGNOFF_HEADER and $SIGNOFF_NETLIST under signoff), in its
own run folder (build/runs/model/CORNER by hand). Nothing is cached or shared with other benches.
At most two ngspice or model runs at once, one thread each.

Characterisation (transistors, schematic; the decks are the block benches' decks, imported). Every
DCO-deck run but `start` starts at the regulator's operating point (en = 1, the gate filter at its DC
value), and only `settle` from the operating point itself: the others go on from a saved state (.ic
lines of the run before), so vreg's settling through the decap is simulated once. Each length and
step is stated with its reason at its constant; cost is ngspice's transient iterations (`iterations`).
  settle   sfreg + dco + obuf (the range bench's deck, a start kick into p0) at band 0 fine 0 from the
           operating point, in parts until vreg's whole-cycle means 10 ns apart differ by under 50 uV
           or their extrapolated end (Aitken on three means) lies under 40 uV away; each next part,
           and the runs after it, start with vreg at that end. Its last cycles give band 0 fine 0's
           frequency (planning), its ratios vreg's time constant.
  probe    from settle's state: band 63 fine 127 at 1.4 ps, to plan the law runs' time steps.
  law0..3  from settle's state, each run from the one before: both fine ends of band 0, of bands 18
           and 27, 36 and 45, 54 and 63, each run at its own step, each code read at loc over 5 whole
           cycles after 2 cycles of settling (1.5 of vreg's time constants after the band change that
           switches the largest band step).
  fine     from the law run that ended nearest the band nearest N fref (a first fit of the law runs):
           fine 0 to 127 in steps of 16 and the two neighbouring bands at fine 64, each read over 8
           cycles, then the code held for two cycles of a 10 mV, 100 MHz sine on vdd (the regulator's
           transfer there, ring running). The DCO law x = (63 - band) + dco_rf (127 - fine), 1/f =
           p0 + p1 x + p2 x^2 is fitted to every code read (relative error, worst printed).
           fine_step_min_lsb: the fine staircase's least 16-code step over its mean step (1 for an even
           DAC, below 0 for one that steps back).
  start    the same deck from en = 0 (the one run that does not start from the operating point): en
           rises with fast high for the logic's REG_FAST_CYC reference cycles, the ring at band 0 fine
           0 (its current is the same at every code): reg_tstart_s, the time from en until vreg stays
           within 1 % of its final value.
  regac    sfreg alone, .ac of vdd -> vreg from 1 Hz to 1 GHz with the ring's mean current (fine run)
           as a resistive load: H(s) = [reg_gdc / (1 + s/wg) + reg_ghf] / (1 + s/wf) fitted (worst
           error in dB printed) and checked against the fine run's 100 MHz transient transfer.
  isf      model/isf.py's extraction at the fitted code and vreg: the twin alone (wave, from its start
           kick), then from its last state the kick run (p0 and vreg, 28 kicks a kind shared by 4
           kicked copies, 200 steps a cycle) and, beside it, the static twins at vreg +/- 5 mV (the
           pushing dco_kv_per_v), then regac, chain and the noise runs below, one at a time, in the
           worker that the static twins free; frozen-phase .noise and sfreg's .noise; model/budget.py
           turns it into the DCO's white FM (dco_wfm_jit_s), its flicker FM and the regulator's noise.
  det      the detector bench's driven deck (benches/bbpd.py): cal places fb; main reads R1's pair
           (pd_tdec_s, ck's rise to q and qb settled, worst) and a 1 ps staircase of fb delays; fine
           steps 0.25 ps across the bracket it found, at 1 ps: pd_offset_s, the fb delay at which the
           decision turns to "late", with the retime flop as driver.
  chain    div2 -> divn -> retime (the divider bench's deck) from reset at 4 GHz, and from reset at 1.1 x
           the fastest code the law runs measured: the count must be N in each counted period;
           div_delay_s is loc's rise to fb's rise and div_fmax_hz that top rate (a bound).
  noise    .noise of the blocks at the corner for the random-jitter lines: refrx (the refrx bench's
           deck and its estimate, ref_jit_s), the detector's input buffers (held at their trip point,
           input-referred noise up to their bandwidth over fb's slope at the pins) and obuf (held at its
           self-biased point, out's and loc's noise over their slopes, from the isf twin's waveforms
           through obuf's small-signal gain). pd_sigma_s = the detector's line with obuf's loc branch
           (which clocks retime); obuf's out branch lies outside the loop (added to rj_ps).

The model (model/rnm.py, the logic's reset values): lock_us (N = 16 from reset release, band search
included), lock_us_3g0 (N = 12), lock_us_4g5 (N = 18); rj_ps; bw_mhz; R15's supply cases. Two
model runs at once, the 110 us noisy run and the 158 us supply case first.

Prints `name = number` and `iterations = N` (its cost); exits non-zero when a simulation or a model run
fails or a figure can't be read. A model run that ran to its end and did not lock (or lost lock) is a
finding, not a failure: a lock run's `KEY_locked = 0`, the noisy run's `rj_held = 0`, a supply case's
`sup_CASE_held = 0` (the model's lock_window assertions after its disturbance counted as the lost lock);
that figure is left out and the rest are printed.
"""

import importlib.util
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
# the law's staircase in four runs of two bands, one after another, each from the last one's state and at
# its own time step (a run's step is set by its fastest code: at tt one run over bands 36 to 63 held band
# 36's codes at the 2.1 ps that band 63 needs, where 5 ps does)
LAW_GROUPS = ((0,), (18, 27), (36, 45), (54, 63))   # band 9 left out: with the same runs' 34 codes, the law
                              # fitted without band 9's two erred at worst 0.610 / 0.350 / 1.075 % over all 34
                              # against 0.611 / 0.351 / 1.098 % with them (tt / ss / ff); band 9 is the second
                              # slowest band (1.1 ns a period at ss), so its codes cost the most time
FINE_STEPS = tuple(range(0, 128, 16)) + (127,)
STEPS_PER_CYCLE = 54          # planned; measure.frequency windows check 50 (the range bench's rule)
PROBE_TMAX = 1.4e-12          # the top code's probe: 50 steps a cycle up to 14.3 GHz (ff's top code reads
                              # 13.9 GHz; at 2 ps the frequency read refused it: fewer than 50 steps a cycle)
TMAX_CAP = 5e-12              # no DCO-deck read steps over 5 ps (trap rings on the buffers' lightly loaded nodes
                              # above 8 ps; at 5 ps loc's period scatters by +-0.25 ps cycle to cycle at band 0,
                              # ss: the range bench's notes), under 3e-5 of a five-cycle read there
# Every DCO-deck run but the regulator's start starts at the regulator's operating point (en = 1, the
# gate filter at its DC value). There the ring sits at its metastable point and vreg is off its running
# value (tt 0.481 V against 0.448 V, ss 0.457 V against 0.410 V), and vreg then settles through the
# decap with about 8 ns at tt and 15 ns at ss (baseline model bench's law runs, 2026-12-23). That
# settling is run once, in the settle run, and its last state starts the others (.ic lines: no start
# kick, the ring runs at once); vreg's running value moves by under 0.2 mV from band 0 to band 63 at tt.
SETTLE_CODE = (0, 0)          # the slowest code: the 5 ps cap is over 54 steps a cycle at every corner
SETTLE_FIRST = 30e-9          # the settle run's first part: about 3.5 time constants at tt, where the settling
                              # has become a clean exponential (5 ns ratios 0.54 to 0.53 from 20 ns on)
SETTLE_MORE = 18e-9           # each further part, from the last one's state (with vreg at the Aitken end
                              # value), until SETTLE_DRIFT is met: SETTLE_SPAN and five cycles of the
                              # slowest code (ss: 1.56 ns) for its three means, the first of which needs
                              # four rising edges over three cycles before its end at SETTLE_MORE -
                              # SETTLE_SPAN; with 16 ns that window held 3 edges when the part began late
                              # in a cycle (a fourth part at ss, the fine DAC's planted MSB fault, 2026-12-24)
SETTLE_MAX = 300e-9           # vreg still moving after this many ns fails the bench
SETTLE_SPAN = 10e-9           # vreg settled: its whole-cycle means SETTLE_SPAN apart differ by under
SETTLE_DRIFT = 50e-6          # 50 uV, so what is left of its settling (drift x tau / span) is under
                              # 0.08 mV at ss's 15 ns: under 5e-4 of a code's frequency (kv 6.3 / V at tt),
SETTLE_LEFT = 40e-6           # or the three means' Aitken end lies under 40 uV from the last (the state then
                              # goes on with vreg at that end): at ff 39 uV were left after 30 ns and the next
                              # part moved 5 uV; at ss one left 31 uV and the next ended 5 uV from its end
FINE_FIRST_SETTLE = 5e-9      # the fine staircase's first code, at least (and at least vreg's time constant
                              # from the settle run): its first 16-code step is the figure's least at tt;
                              # the code comes from a law run's state up to 9 bands off, and obuf's
                              # self-bias follows a band jump in about 2 ns (tt's top code read -31e-4 of
                              # its period in its first cycle and -4e-4 by its eighth)
MSB_BAND = 32                 # a band change that switches the band bank's largest step (band 27 to 36: all six
MSB_SETTLE_TAUS = 1.5         # bits) kicked vreg by +0.13 mV, which then settles with vreg's time constant
                              # (tt): the law run it starts waits 1.5 of them at its first code (0.03 mV left);
                              # without it law runs 2 and 3 read 8 to 19e-4 high (tt)
SETTLE_MIN, SETTLE_CYCLES = 0.25e-9, 2  # a code inside a staircase: two cycles (the first period after a
                              # code change read within 3e-3 of the settled one, the second within 2e-4:
                              # baseline fine and law runs at tt), and at least 0.25 ns at the top codes, where
                              # obuf's self-bias still moves the period by 5e-4 over the next ns (tt, band 63)
MEAS_MIN = 0.5e-9             # a code's frequency: (n - 1) over its first and last rising edge at loc;
LAW_MEAS_CYCLES = 5           # each edge's interpolation errs by about 60 fs at 54 steps a cycle (cycle
FINE_MEAS_CYCLES = 8          # to cycle +-2.5e-4 of the period), so 5 cycles read a law code to 1.5e-4
                              # (the law's fit errs by 0.4 to 1 %) and 8 read a fine code to about 0.2 MHz
                              # at 4 GHz (16-code steps of 11 to 53 MHz); the baseline fine staircase read
                              # over 8 cycles instead of 16 gave fine_step_min 0.9575 against 0.9577 (tt)
WINDOW_ROOM = 1.1             # periods of room in a read window beyond its whole cycles: a window of n + 1
                              # periods always holds n + 1 rising edges
RIPPLE_HZ, RIPPLE_V = 100e6, 10e-3
RIPPLE_SETTLE, RIPPLE_CYCLES = 0.0, 2    # the sine's first 2 cycles, the follower's start transient fitted
                              # with them at the .ac fit's pole (ripple_transfer): on the baseline fine run at
                              # tt they read -50.326 dB against -50.329 over 8 cycles after 20 ns (the .ac fit,
                              # which it checks, -49.4)
START_KICK = isf.START_KICK
TSTART_BAND = 0.01            # vreg within 1 % of its final value
START_CODE = SETTLE_CODE      # the start run's code: the slowest, not the logic's reset code (32, 64): the
                              # ring draws the same current at every code (vreg within 0.2 mV from band 0 to
                              # 63 at tt), and the start read 30.99 ns at band 0 against 30.97 ns at (32, 64)
                              # at ff, 48.41 ns against 48.37 ns at tt (120 and 150 ns runs); the slow ring
                              # takes fewer time points
START_TMAX = 7e-12            # the start run's cap: it reads vreg's settling (tens of ns, a 1 % band), not
                              # ring timing; trap rings on the buffers' lightly loaded nodes above 8 ps (the
                              # range bench's note), and at 7 ps band 0 has over 49 steps a cycle (ff)
START_RUN = 120e-9            # the start run's length: fast falls at 101 ns, and 1 % settling came at 31,
                              # 48 and 76 ns at ff, tt and ss; a fault at fast's fall would show within the
                              # follower's 8 to 15 ns, so the run goes 19 ns past it. vreg at 120 ns lay
                              # within 0.16 mV of its value at 250 ns at ss (flat at tt and ff), so the
                              # settling time reads within 0.6 ns of a 250 ns run's; a waveform still
                              # outside 1 % at the end fails (settle_time)
REFRX_CYCLES, REFRX_FROM = 3, 2   # the refrx deck's transient, and the cycle from which the slope at n1
                              # is read (its bench: 6 and 3): the slope reads 1.0076, 1.0098, 1.0084, 1.0090
                              # (1e10 V/s) over cycles 3 to 6 (baseline at tt), 0.2 % apart
DET_TMAX = 2e-12              # the detector's cal and main runs, as the detector bench runs them (its note:
                              # decision 35.5 against 35.2 ps at ss; 3 ps and above stopped on "Timestep too
                              # small"); the flip point comes from the fine run alone, at 1 ps (DET_FINE_TMAX)
DET_FINE_TMAX = 1e-12         # (the detector bench: offsets at ss 0.505 ps worst at 1 ps, 0.630 at 2 ps)
DET_CAL_CYCLES = 3            # the detector's calibration: its cycles repeat to the femtosecond after the
                              # first (baseline det runs), so two read cycles place fb as five did
DET_COARSE = np.round(np.arange(-4.0, 4.0001, 1.0), 4) * 1e-12   # the flip point: a 1 ps staircase over
DET_FINE_STEP = 0.25e-12      # -4 to +4 ps brackets it (the detector bench's range: the flips read -3.0 to
                              # -1.4 ps over the corners), then the fine run steps 0.25 ps from one step
                              # below the bracket to one above (the old single staircase: 0.25 ps over -6 to
                              # +6 ps, 49 cycles at 1 ps; now 9 at 2 ps and 7 at 1 ps)
CHAIN_COUNT = 2               # fb periods counted at 4 GHz after one to settle (the divider bench counts 3):
                              # a noiseless run repeats its count each period, so two show it and its repeat
CHAIN_TMAX = 3e-12            # the 4 GHz run's cap (50 steps a cycle would be 5 ps: at ff that stopped with
                              # "Timestep too small" at loc, the kit inverter's output; 3 ps ran at tt, ss, ff)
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


def ripple_transfer(t, v_out, v_in, t0, f_hz, tau_s):
    """|v_out| / |v_in| at f_hz for a sine that starts at t0 (s): each waveform fitted by least squares
    to sin, cos, a constant and a slope in (t - t0), v_out also to exp(-(t - t0) / tau_s), the
    transient of its pole at tau_s (for the regulator: its follower pole, from the .ac fit), so the
    read needs no settling before it. Refuses under one whole cycle, garbled input and tau_s <= 0."""
    t, vo, vi = (np.asarray(x, float) for x in (t, v_out, v_in))
    if t.ndim != 1 or t.size < 20 or vo.shape != t.shape or vi.shape != t.shape \
            or not (np.all(np.isfinite(vo)) and np.all(np.isfinite(vi)) and np.all(np.isfinite(t))):
        raise BenchError("ripple transfer: garbled waveforms")
    if not (tau_s > 0 and math.isfinite(tau_s)) or not f_hz > 0:
        raise BenchError("ripple transfer: the pole's time constant and the frequency must be positive")
    if (t[-1] - t[0]) * f_hz < 1 - 1e-9:
        raise BenchError("ripple transfer: under one whole cycle of the sine")
    x = t - t0
    w = 2 * math.pi * f_hz
    base = [np.sin(w * x), np.cos(w * x), np.ones_like(x), x / max(x[-1], 1e-30)]
    amps = []
    for v, cols in ((vo, base + [np.exp(-x / tau_s)]), (vi, base)):
        coef, *_ = np.linalg.lstsq(np.column_stack(cols), v, rcond=None)
        amps.append(math.hypot(coef[0], coef[1]))
    if amps[1] <= 0:
        raise BenchError("ripple transfer: no sine on the input")
    return amps[0] / amps[1]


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

    def dco_deck(self, name, codes, first, tstop, tmax, vdd_src=None, en_src=None, fast_src="0", ic=None,
                 vectors=()):
        """The range bench's deck: codes [(t, (band, fine))] from their times on, `first` before.
        ic: a saved state (a run's NAME_state.ic) to start from; without it the run starts at the
        operating point, with the start kick. vectors: saved besides the range bench's four."""
        vdd = self.vdd
        text = self.range.deck(name, self.hdr, self.cells, self.kit, codes, first, tstop, tmax,
                               vdd_src or f"{vdd}", en_src or f"{vdd}", fast_src, ic=ic, vectors=tuple(vectors))
        if ic is not None:      # the ring runs from the saved state at once
            return text
        # every DCO copy of the project gets the same start kick (model/isf.py): the operating point
        # leaves the ring at its metastable point
        return text.replace(".save", f"Istart 0 p0 {START_KICK}\n.save", 1)

    def state(self, name):
        """The state file a DCO-deck run wrote at its end (wrnodev), for a run that goes on from it."""
        path = self.folder / f"{name}_state.ic"
        if not path.is_file():
            raise BenchError(f"{name}: ngspice wrote no state file")
        return path


def plan_codes(codes, period, t0=0.0, first_settle=None, cycles=LAW_MEAS_CYCLES):
    """[(t_start, code, a, b)] and the end: each code settles (the first for first_settle, None: as the
    others, SETTLE_CYCLES periods and at least SETTLE_MIN), then is read over `cycles` whole periods
    (at least MEAS_MIN) in [a, b] (WINDOW_ROOM periods of room so that the window holds them whole)."""
    out, t = [], t0
    for i, code in enumerate(codes):
        T = period(code)
        settle = first_settle if i == 0 and first_settle is not None else max(SETTLE_MIN, SETTLE_CYCLES * T)
        meas = max(MEAS_MIN, cycles * T) + WINDOW_ROOM * T
        out.append((t, code, t + settle, t + settle + meas))
        t += settle + meas
    return out, t


def snake(bands):
    codes = []
    for i, b in enumerate(bands):
        codes += [(b, 0), (b, FINE_MAX)] if i % 2 == 0 else [(b, FINE_MAX), (b, 0)]
    return codes


def whole_cycle_mean(d, key, t_end, span, what):
    """The mean of d[key] over whole cycles of loc (rising edges at vdd/2) in the last `span` (at
    least three cycles) before t_end: a mean with the ring's own ripple on vreg averaged out."""
    t = d["time"]
    m = (t >= t_end - span - 4e-9) & (t <= t_end)
    try:
        e = measure.crossings(t[m], d["v(loc0)"][m], measure.half_supply(d["v(vdd)"][m], t[m]), "rise",
                              min_count=4)
    except ValueError as exc:
        raise BenchError(f"{what}: {exc}") from None
    last = e[-1]
    first = e[e <= last - span]
    first = first[-1] if first.size else e[0]
    if np.count_nonzero((e >= first) & (e <= last)) < 4:
        raise BenchError(f"{what}: fewer than three whole cycles before {t_end:.4g} s")
    m = (t >= first) & (t <= last)
    return float(np.trapezoid(d[key][m], t[m]) / (t[m][-1] - t[m][0]))


def aitken_end(m1, m2, m3, r_max=0.9):
    """The end value of a sequence settling geometrically, from three values equally spaced in time
    (Aitken's delta-squared): (end, ratio r of successive differences). For v = V + A r^k it is exact.
    None when the differences do not shrink with one sign (r not in (0, r_max)): not such a settling."""
    vals = [float(x) for x in (m1, m2, m3)]
    if not all(math.isfinite(x) for x in vals):
        raise BenchError("settling end: a value that is not a number")
    d1, d2 = vals[1] - vals[0], vals[2] - vals[1]
    if d1 == 0:
        return None
    r = d2 / d1
    if not 0 < r < r_max:
        return None
    return vals[2] + d2 * r / (1 - r), r


def state_with(src, dst, values):
    """A saved state (wrnodev's .ic lines) with the lines of the nodes in `values` ({node: volts}) set;
    refuses a state without exactly one line for each."""
    lines, hits = [], {n: 0 for n in values}
    for line in Path(src).read_text().splitlines():
        m = re.match(r"(?i)^\.ic\s+v\(([^)]+)\)\s*=", line.strip())
        if m and m.group(1) in values:
            node = m.group(1)
            line = f".ic v({node}) = {values[node]:.9g}"
            hits[node] += 1
        lines.append(line)
    bad = {n: k for n, k in hits.items() if k != 1}
    if bad:
        raise BenchError(f"{src}: " + ", ".join(f"{k} lines for v({n})" for n, k in bad.items()) + ", one each expected")
    Path(dst).write_text("\n".join(lines) + "\n")
    return Path(dst)


def state_value(path, node):
    """A node's voltage in a saved state."""
    m = re.findall(rf"(?im)^\.ic\s+v\({re.escape(node)}\)\s*=\s*(\S+)", Path(path).read_text())
    if len(m) != 1:
        raise BenchError(f"{path}: {len(m)} lines for v({node}), one expected")
    return float(m[0])


GATE = "xreg.g"               # sfreg's filtered gate node (Rf x Cf = 375 us): vreg's fall reaches it through the
                              # follower's gate capacitance, and it keeps that share for the filter's time


def run_settle(c, log=print):
    """vreg from the operating point to its running value at SETTLE_CODE, in parts: SETTLE_FIRST from
    the operating point, then SETTLE_MORE each from the last part's state, until vreg's whole-cycle
    means SETTLE_SPAN apart differ by under SETTLE_DRIFT (read in that part's own waveform), or their
    Aitken end lies under SETTLE_LEFT from the last. vreg
    settles through the decap as an exponential: when a part's three whole-cycle means SETTLE_SPAN / 2
    apart shrink geometrically, the next part starts with vreg at their Aitken end value and sfreg's
    gate moved by its share of that last step (the share of vreg's fall it took in the first part; the
    rest of the state as the part left it), so it need not wait the settling out. Returns the last part's
    state file, the code's frequency over its last cycles (f_lo, for planning), vreg, the settling's
    length, its time constant (from the last geometric part, or None) and a line a part; fails past
    SETTLE_MAX."""
    code = SETTLE_CODE
    ic, total, k, parts, tau = None, 0.0, 0, [], None
    while True:
        length = SETTLE_FIRST if ic is None else SETTLE_MORE
        name = f"settle{k}"
        text = c.dco_deck(name, [(0.0, code)], code, length, TMAX_CAP, ic=ic, vectors=(f"v({GATE})",))
        spice.run(text, c.folder, name, stop_time=length, timeout=3000)
        d = c.range.load(c.folder, name)
        T = 1 / c.range.window_freq(d, length - 15e-9, length, f"{name}: band {code[0]} fine {code[1]}")
        span = max(1e-9, 3 * T)
        m = [whole_cycle_mean(d, "v(vreg)", length - j * SETTLE_SPAN / 2, span, name) for j in (2, 1, 0)]
        if k == 0:      # the gate's share of vreg's fall from the operating point, read in the first part
            k_gate = (float(d[f"v({GATE})"][-1]) - float(d[f"v({GATE})"][0])) / (m[2] - float(d["v(vreg)"][0]))
        total += length
        moved = abs(m[2] - m[0])
        line = f"{m[2] * 1e3:.3f} mV after {total * 1e9:.0f} ns (moved {moved * 1e6:.0f} uV in {SETTLE_SPAN * 1e9:.0f} ns"
        ic = c.state(name)
        end = aitken_end(*m)
        left = None
        if end is not None:
            left = abs(end[0] - m[2])
            if moved > SETTLE_DRIFT:        # a settling to read, not the last few uV
                tau = SETTLE_SPAN / 2 / math.log(1 / end[1])
            # the gate takes its share of the rest of vreg's fall too (the share it took in the first
            # part), so the edited state is the one the settling would have reached
            g = state_value(ic, GATE) + k_gate * (end[0] - m[2])
            ic = state_with(ic, c.folder / f"{name}_next.ic", {"vreg": end[0], GATE: g})
            line += f"; {left * 1e6:.0f} uV left, next from {end[0] * 1e3:.3f} mV, tau {tau * 1e9:.1f} ns" if tau \
                else f"; {left * 1e6:.0f} uV left"
        parts.append(line + ")")
        if moved < SETTLE_DRIFT or (left is not None and left < SETTLE_LEFT):
            break
        if total >= SETTLE_MAX:
            raise BenchError(f"settle: vreg still moving after {total * 1e9:.0f} ns: " + "; ".join(parts))
        k += 1
    steps = [(0.0, code, length - max(MEAS_MIN, LAW_MEAS_CYCLES * T) - WINDOW_ROOM * T, length)]
    f = c.range.window_freq(d, steps[0][2], length, f"{name}: band {code[0]} fine {code[1]}")
    # vreg's time constant for the runs that wait on it; a settling met within the first part had one
    # of at most about SETTLE_FIRST / 6 (from 30 to 50 mV off to under 50 uV in 10 ns)
    return {"state": ic, "name": name, "f_hz": f, "vreg_v": m[2], "settle_s": total, "parts": parts,
            "tau_s": tau or SETTLE_FIRST / 6}


def run_probe(c, ic):
    """Band 63 fine 127 from the settled state: the corner's top frequency, to plan the law runs'
    time steps (the law_hi run measures the code again at its own step)."""
    code = (BANDS - 1, FINE_MAX)
    a, b = 1.0e-9, 3.0e-9           # 1 ns for the band jump, then 2 ns: 9 cycles at ss's 4.55 GHz, 6 down to
                                    # 3 GHz (1.3 ns held 5 rising edges at ss under signoff and failed)
    text = c.dco_deck("probe", [(0.0, code)], code, b, PROBE_TMAX, ic=ic)
    spice.run(text, c.folder, "probe", stop_time=b, timeout=1800)
    d = c.range.load(c.folder, "probe")
    return c.range.window_freq(d, a, b, f"probe {code}")


def period_model(f_lo, f_hi):
    """Planning only: 1/f linear in the switched capacitance, a band about 98 fine steps (within 1.5 %
    of the law runs' reading at tt)."""
    per_band = FINE_MAX / 1.3
    tb, tt = 1 / f_lo, 1 / f_hi

    def period(code):
        x = ((BANDS - 1 - code[0]) * per_band + (FINE_MAX - code[1])) / ((BANDS - 1) * per_band + FINE_MAX)
        return tt + (tb - tt) * x
    return period


def run_law(c, name, codes, period, extra=None, ic=None, first_settle=None, cycles=LAW_MEAS_CYCLES):
    """A staircase of codes from the saved state ic; returns {code: f}, {code: mean vreg}, the run's
    data and plan, its end, its wall time and its own state file."""
    steps, end = plan_codes(codes, period, first_settle=first_settle, cycles=cycles)
    f_top = max(1 / period(code) for code in codes) * 1.05
    tmax = min(TMAX_CAP, 1 / f_top / STEPS_PER_CYCLE)
    tstop, vdd_src = end, None
    if extra:
        tstop, vdd_src = extra(end)
    text = c.dco_deck(name, [(a, code) for a, code, _, _ in steps], codes[0], tstop, tmax, vdd_src=vdd_src,
                      ic=ic)
    t0 = time.time()
    spice.run(text, c.folder, name, stop_time=tstop, timeout=3000)
    wall = time.time() - t0
    d = c.range.load(c.folder, name)
    freq, vreg = {}, {}
    for _, code, a, b in steps:
        freq[code] = c.range.window_freq(d, a, b, f"{name} band {code[0]} fine {code[1]}")
        vreg[code] = c.range.mean_over(d, "v(vreg)", a, b)
    return freq, vreg, d, steps, end, wall, c.state(name)


def nearest_band(params, f_target, fine=64):
    """The band whose frequency at `fine` is nearest f_target under the law."""
    f = law_freq(params, np.arange(BANDS), np.full(BANDS, fine))
    return int(np.argmin(np.abs(f - f_target)))


def run_start(c):
    """en rises at 1 ns with fast for the logic's REG_FAST_CYC reference cycles, the ring at START_CODE:
    the time from en until vreg stays within 1 % of its value at the run's end. The one
    DCO-deck run that starts from en = 0, not from the regulator's operating point: its start is what
    it measures (the model's REG_ON)."""
    fast_cyc = _rtl_int("REG_FAST_CYC")
    code = START_CODE
    vdd = c.vdd
    t_en = 1e-9
    t_off = t_en + fast_cyc / FREF
    if START_RUN < t_off + 10e-9:
        raise BenchError(f"start: a {START_RUN * 1e9:.0f} ns run does not reach past fast's fall at {t_off * 1e9:.0f} ns")
    en = c.range.pwl([(0, 0), (t_en, 0), (t_en + 20e-12, vdd)])
    fast = c.range.pwl([(0, 0), (t_en, 0), (t_en + 20e-12, vdd), (t_off, vdd), (t_off + 20e-12, 0)])
    text = c.dco_deck("start", [], code, START_RUN, START_TMAX, en_src=en, fast_src=fast)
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


def _det_run(c, bb, folder, name, cycles, d_ref, d_fb, tmax):
    """One detector deck (benches/bbpd.py's driven deck) and its waveforms, threshold and marks."""
    text, stop, marks = bb.driven_deck(folder, name, cycles, d_ref, d_fb, tmax=tmax)
    spice.run(text, folder, name, stop_time=stop, timeout=1800)
    w = spice.read_wrdata(folder / f"{name}.txt")
    return w, measure.half_supply(w["v(vdd)"], w["time"]), marks


def _det_placed(bb, w, vth, marks, cycles):
    """fb's measured delay after ck at the pins in each cycle (NaN in the first, which has no fb rise)."""
    t = w["time"]
    ck = bb.at_marks(measure.crossings(t, w["v(ck)"], vth, "rise", min_count=len(cycles) - 1), marks)
    fbe = np.full(len(cycles), np.nan)
    fbe[1:] = bb.at_marks(measure.crossings(t, w["v(fb)"], vth, "rise", min_count=len(cycles) - 1), marks[1:])
    return fbe - ck, ck


def run_detector(c):
    """The detector bench's driven decks (benches/bbpd.py: the retime flop drives fb) in a folder of
    their own. cal (DET_CAL_CYCLES cycles) places fb against ck at the pins; main holds R1's pair
    (fb 5 ps late, then 5 ps early, at the staircase's 1 GHz, where the detector resets in well under
    its 0.5 ns low phase: at 2 ps it read 28.16 ps against 28.32 at 250 MHz and the old 1 ps run's 28.01
    at tt; q must read 1 then 0; pd_tdec_s is ck's
    rise to q and qb within 10 % of their rails, the worse of the two changes) and a 1 ps staircase
    of fb delays from -6 to +6 ps at 1 GHz (both at DET_TMAX); fine (at DET_FINE_TMAX) steps 0.25 ps
    from one step below the bracket where main's decisions turn to one above it. pd_offset_s: fine's
    flip point, fb's delay at which the decision turns to "late". The old single run held R1's pair
    twice (its repeat read the same decision times to the femtosecond) and 49 staircase steps."""
    bb = _bench("bbpd")
    bb.VDD = c.vdd
    folder = c.folder / "det"
    folder.mkdir(exist_ok=True)
    cal = [(bb.T_FAST, 0.0)] * DET_CAL_CYCLES
    g_ref, g_fb = 10e-12, 25e-12
    w, vth, marks = _det_run(c, bb, folder, "cal", cal, g_ref, g_fb, DET_TMAX)
    t = w["time"]
    mk = np.array(marks[1:])
    ck = bb.at_marks(measure.crossings(t, w["v(ck)"], vth, "rise", min_count=2), mk)
    fb = bb.at_marks(measure.crossings(t, w["v(fb)"], vth, "rise", min_count=2), mk)
    d_ref = g_ref + float(np.mean(ck - mk))
    d_fb = g_fb + float(np.mean(fb - mk))

    r1 = [(bb.T_FAST, bb.LATE), (bb.T_FAST, -bb.LATE)]
    cycles = [(bb.T_FAST, -bb.LATE)] + r1 + [(bb.T_FAST, x) for x in DET_COARSE]
    w, vth, marks = _det_run(c, bb, folder, "main", cycles, d_ref, d_fb, DET_TMAX)
    t = w["time"]
    placed, ck = _det_placed(bb, w, vth, marks, cycles)
    periods = [x[0] for x in cycles]
    dec = bb.decisions(t, w["v(q)"], vth, marks, periods)
    i_r1 = np.arange(1, 1 + len(r1))
    late = [k for k in i_r1 if cycles[k][1] > 0]
    early = [k for k in i_r1 if cycles[k][1] < 0]
    if dec[late].min() != 1 or dec[early].max() != 0 or dec[0] != 0:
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
    i_st = np.arange(len(cycles) - len(DET_COARSE), len(cycles))
    try:
        bb.flip_point(dec[i_st], placed[i_st])          # turns once, and monotonic
        k = bb.flip_index(dec[i_st])                    # the first step past the turn
    except ValueError as exc:
        raise BenchError(f"detector: {exc}") from None
    lo_set, hi_set = float(DET_COARSE[k - 1]), float(DET_COARSE[k])
    n = int(round((hi_set - lo_set) / DET_FINE_STEP))
    fine = lo_set + DET_FINE_STEP * np.arange(-1, n + 2)
    fcyc = [(bb.T_FAST, -bb.LATE)] + [(bb.T_FAST, float(x)) for x in fine]
    w2, vth2, marks2 = _det_run(c, bb, folder, "fine", fcyc, d_ref, d_fb, DET_FINE_TMAX)
    placed2, _ = _det_placed(bb, w2, vth2, marks2, fcyc)
    # fb's slope at the pins (10 to 90 %), in the run at 1 ps: the detector's noise line divides by it
    t2, mk2 = w2["time"], np.array(marks2[1:])
    r10 = bb.at_marks(measure.crossings(t2, w2["v(fb)"], 0.2 * vth2, "rise", min_count=2), mk2)
    r90 = bb.at_marks(measure.crossings(t2, w2["v(fb)"], 1.8 * vth2, "rise", min_count=2), mk2)
    fb_slope = 0.8 * 2 * vth2 / float(np.mean(r90 - r10))
    dec2 = bb.decisions(w2["time"], w2["v(q)"], vth2, marks2, [x[0] for x in fcyc])
    if dec2[0] != 0:
        raise BenchError("detector: the fine staircase's lead cycle (fb 5 ps early) did not read 0")
    try:
        flip = bb.flip_point(dec2[1:], placed2[1:])
    except ValueError as exc:
        raise BenchError(f"detector: fine staircase {fine[0] * 1e12:.2f} to {fine[-1] * 1e12:.2f} ps: {exc}") from None
    return {"pd_offset_s": float(flip), "pd_tdec_s": float(worst), "fb_slope_v_per_s": fb_slope}


def _chain_deck(dv, folder, name, n, pwl, stop, tmax, title):
    n0, n1 = dv.selects(n)
    text = dv.deck_head(folder, title)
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
    text += dv.deck_tail(stop, tmax, f"{name}.txt", ["v(vdd)", "v(loc)", "v(fb)"])
    spice.run(text, folder, name, stop_time=stop, timeout=1800)
    w = spice.read_wrdata(folder / f"{name}.txt")
    t = w["time"]
    vth = measure.half_supply(w["v(vdd)"], t)
    loc = measure.crossings(t, w["v(loc)"], vth, "rise", min_count=10)
    fb = measure.crossings(t, w["v(fb)"], vth, "rise", min_count=2)
    return loc, fb


def run_chain(c, n, f_top):
    """div2 -> divn -> retime (the divider bench's deck), two runs from reset: at 4 GHz (settle, then
    count), and at f_top (settle, then count), each at its own step (50 a cycle of its clock; one
    run held the 4 GHz part at f_top's step before). The count of loc edges in each fb period must be
    N at both rates; div_delay_s is loc's rise to fb's rise over both runs' counted periods."""
    dv = _bench("divider")
    folder = c.folder / "chain"
    folder.mkdir(exist_ok=True)
    out, delays = {}, []
    f_loc = dv.F_LOC
    for name, f, periods, what in (("chain", f_loc, CHAIN_COUNT, "count"),
                                   ("chain_top", f_top, dv.TOP_PERIODS, "count_top")):
        t_need = dv.T_RESET + (dv.SETTLE_PERIODS + periods + 1.2) * n / f
        cycles = int(math.ceil(t_need * f))
        pwl, st = dv.clock_pwl([(f, cycles)])
        stop = st[-1][1]
        loc, fb = _chain_deck(dv, folder, name, n, pwl, stop, min(CHAIN_TMAX, 0.02 / f),
                              f"divider chain, N = {n}, loc {f / 1e9:.3f} GHz from reset")
        if fb.size < dv.SETTLE_PERIODS + periods + 1:
            raise BenchError(f"{name}: {fb.size} fb edges at {f / 1e9:.2f} GHz, {dv.SETTLE_PERIODS + periods + 1} needed")
        sel = fb[dv.SETTLE_PERIODS:dv.SETTLE_PERIODS + periods + 1]
        cnt = dv.counts_between(loc, sel)
        out[what] = int(cnt.min()) if np.all(cnt == n) else int(cnt[cnt != n][0])
        k = np.searchsorted(loc, sel) - 1
        ok = k >= 0
        delays.append(sel[ok] - loc[k[ok]])
    out["div_delay_s"] = float(np.mean(np.concatenate(delays)))
    out["f_top_hz"] = f_top
    return out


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
    rx.CYCLES, rx.MEAS_FROM = REFRX_CYCLES, REFRX_FROM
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
    # two ngspice runs at once: the DCO deck's chain (settle, probe, law_lo, law_hi, fine) here, and the
    # detector's decks, then the regulator's start (noise runs only), beside it
    side = ThreadPoolExecutor(max_workers=1)
    try:
        f_det = side.submit(run_detector, c)
        f_start = side.submit(run_start, c) if noise else None
        sett = run_settle(c)
        f_hi0 = run_probe(c, sett["state"])
        period = period_model(sett["f_hz"], f_hi0)
        log(f"# settle: vreg {'; '.join(sett['parts'])}; band 0 fine 0 {sett['f_hz'] / 1e9:.4f} GHz; probe: "
            f"band 63 fine 127 {f_hi0 / 1e9:.4f} GHz ({time.time() - t0:.0f} s)")
        t0 = time.time()
        # the first law run from the settled state (its first code is the settle run's), each next one
        # from the last one's state, so its first code is one band step (9 bands) from the last code,
        # as inside a run: vreg's running value falls by about 0.15 mV from band 0 to 63 (tt), and runs
        # that started 36 bands off their state read their codes 6 to 13e-4 high
        laws, ic, freq = [], sett["state"], {}
        for k, bands in enumerate(LAW_GROUPS):
            first = SETTLE_MIN if k == 0 else None
            if k and (bands[0] ^ laws[-1][3][-1][1][0]) & MSB_BAND:
                first = MSB_SETTLE_TAUS * sett["tau_s"]
            r = run_law(c, f"law{k}", snake(bands), period, ic=ic, first_settle=first)
            laws.append(r)
            freq.update(r[0])
            ic = r[6]
        f_lo, f_hi = freq[(0, 0)], freq[(BANDS - 1, FINE_MAX)]
        pre, pre_err = fit_law([(b, f_, x) for (b, f_), x in freq.items()])
        b16 = nearest_band(pre, N_MAIN * FREF)
        log(f"# law runs: {len(freq)} codes, first fit worst {pre_err * 100:.2f} %, band {b16} nearest "
            f"{N_MAIN * FREF / 1e9:g} GHz ({time.time() - t0:.0f} s)")
        if after_law is not None:
            after_law({**pre, "fref_hz": FREF}, b16)
        fine_codes = [(b16, x) for x in FINE_STEPS] + [(max(b16 - 1, 0), 64), (min(b16 + 1, 63), 64), (b16, 64)]
        # the fine run goes on from the law run that ended nearest its band (at most 9 bands off); its
        # first code waits one of vreg's time constants (the settle run's) for vreg to follow the change
        src = min(laws, key=lambda r: abs(r[3][-1][1][0] - b16))
        first = max(FINE_FIRST_SETTLE, sett["tau_s"])
        vdd = c.vdd
        rip = {}

        def ripple(end):
            rip["t0"] = end
            rip["stop"] = end + RIPPLE_SETTLE + RIPPLE_CYCLES / RIPPLE_HZ
            return rip["stop"], f"sin({vdd:g} {RIPPLE_V:g} {RIPPLE_HZ:g} {end:.9g})"

        t0 = time.time()
        ffi, vfi, dfi, steps_fi, end_fi, wall_fi, _ = run_law(c, "fine", fine_codes, period, extra=ripple,
                                                             ic=src[6], first_settle=first,
                                                             cycles=FINE_MEAS_CYCLES)
        det = f_det.result()
        st = f_start.result() if f_start else None
    finally:
        side.shutdown(wait=True)
    log(f"# detector offset {det['pd_offset_s'] * 1e12:.2f} ps, decision {det['pd_tdec_s'] * 1e12:.1f} ps")
    freq.update(ffi)
    law, law_err = fit_law([(b, f_, x) for (b, f_), x in freq.items()])
    (c.folder / "law_points.txt").write_text(
        "# band fine f_hz: the codes the law is fitted to, as the law and fine runs read them (generated)\n"
        + "".join(f"{b} {f_} {x!r}\n" for (b, f_), x in sorted(freq.items())))
    fine_err = max(abs(float(law_freq(law, b, f_)) / x - 1) for (b, f_), x in ffi.items())
    vreg0 = vfi[(b16, 64)]
    a, b = steps_fi[-1][2], steps_fi[-1][3]
    i_load = -c.range.mean_over(dfi, "i(Vdr)", a, b)
    t = dfi["time"]
    m = (t >= rip["t0"] + RIPPLE_SETTLE) & (t <= rip["stop"])
    rip_wave = (t[m], dfi["v(vreg)"][m], dfi["v(vdd)"][m], rip["t0"])

    def tran_transfer(reg):
        """The fine run's 100 MHz transfer, its follower transient at the fitted pole reg_ff_hz."""
        return ripple_transfer(*rip_wave, RIPPLE_HZ, 1 / (2 * math.pi * reg["reg_ff_hz"]))
    start_txt = f"start {st['reg_tstart_s'] * 1e9:.1f} ns" if st else "no start run"
    log(f"# fine run (from {src[3][-1][1]} of its law run, first code {first * 1e9:.1f} ns): law worst {law_err * 100:.2f} % ({fine_err * 100:.2f} % "
        f"at band {b16}), vreg {vreg0:.4f} V, {i_load * 1e3:.3f} mA; {start_txt} ({time.time() - t0:.0f} s)")
    info["fine_curve"] = {f_: x for (b, f_), x in ffi.items() if b == b16}
    # the DAC's least step every 16 codes (the law's smooth fit can't show a code that steps back)
    info["fine_step_min_lsb"] = fine_step_min(info["fine_curve"])
    log(f"# fine DAC: least 16-code step {info['fine_step_min_lsb']:.3f} of its mean step at band {b16}")
    info["settle_ns"] = sett["settle_s"] * 1e9

    if not noise:
        return _characterise_plain(c, info, law, law_err, fine_err, b16, ffi, vreg0, i_load, tran_transfer, st,
                                   f_lo, f_hi, det, t_all, log)
    # the ISF extraction at the 4 GHz code and vreg (two ngspice runs at once inside); the blocks' runs
    # go in the worker that the static twins free while the kick run goes on
    t0 = time.time()
    f16 = N_MAIN * FREF
    fine16 = int(np.clip(round(64 + (f16 - ffi[(b16, 64)]) / ((ffi[(b16, 127)] - ffi[(b16, 0)]) / 127)), 0, 127))
    f_top = 1.1 * f_hi
    blocks = {}

    def beside(static):
        t1 = time.time()
        w = isf.load(c.folder / "isf" / "wave.dat")
        ring_slope = _bench("refrx").slope_at(w["time"], w["v(tp0)"], vreg0 / 2, 4e-9)
        blocks["reg"] = run_reg_ac(c, i_load, vreg0)
        blocks["chain"] = run_chain(c, N_MAIN, f_top)
        blocks["ref"] = run_refrx(c)
        blocks["detn"] = run_det_noise(c, det["fb_slope_v_per_s"])
        blocks["obn"] = run_obuf_noise(c, ring_slope, vreg0)
        blocks["wall"] = time.time() - t1

    (c.folder / "isf").mkdir(exist_ok=True)
    ex = isf.extract(c.folder / "isf", vreg0, b16, fine16, kinds=ISF_KINDS, n_kicks=ISF_KICKS,
                     n_phases=ISF_PHASES, workers=2, copies=ISF_COPIES, from_wave=True, t_first=ISF_T_FIRST,
                     tail=ISF_TAIL, wave_tstop=ISF_WAVE_STOP, wave_tmax=1 / (f16 * ISF_STEPS),
                     kick_tmax=1 / (f16 * ISF_STEPS), static_tstop=ISF_STATIC_STOP,
                     static_tmax=1 / (f16 * ISF_STATIC_STEPS), beside=beside)
    isf_wall = time.time() - t0
    log(f"# isf extraction: band {b16} fine {fine16}, {ex['f0_hz'] / 1e9:.4f} GHz ({isf_wall:.0f} s)")

    (reg, reg_err, vreg_op, f_ac, h_ac), chain = blocks["reg"], blocks["chain"]
    ref, detn, obn = blocks["ref"], blocks["detn"], blocks["obn"]
    if chain["count"] != N_MAIN or chain["count_top"] != N_MAIN:
        raise BenchError(f"chain: counted {chain['count']} at 4 GHz and {chain['count_top']} at "
                         f"{f_top / 1e9:.2f} GHz, not {N_MAIN}")
    tf_ac = float(abs(reg_h(reg, RIPPLE_HZ)))
    tf_tran = tran_transfer(reg)
    log(f"# blocks: regulator fit worst {reg_err:.2f} dB, 100 MHz {20 * math.log10(tf_ac):.1f} dB (.ac fit) "
        f"against {20 * math.log10(tf_tran):.1f} dB (transient); chain {chain['count']}/{chain['count_top']} "
        f"({blocks['wall']:.0f} s, beside the kick run)")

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
              "pd_offset_s": det["pd_offset_s"], "pd_tdec_s": det["pd_tdec_s"], "pd_sigma_s": pd_sigma, "pd_hyst_s": 0.0,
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


def _characterise_plain(c, info, law, law_err, fine_err, b16, ffi, vreg0, i_load, tran_transfer, st, f_lo, f_hi,
                        det, t_all, log):
    """characterise's end without the noise runs: the regulator's .ac fit and the divider chain."""
    t0 = time.time()
    f_top = 1.1 * f_hi
    (reg, reg_err, vreg_op, f_ac, h_ac), chain = _run_par([
        lambda: run_reg_ac(c, i_load, vreg0), lambda: run_chain(c, N_MAIN, f_top)])
    if chain["count"] != N_MAIN or chain["count_top"] != N_MAIN:
        raise BenchError(f"chain: counted {chain['count']} at 4 GHz and {chain['count_top']} at "
                         f"{f_top / 1e9:.2f} GHz, not {N_MAIN}")
    tf_tran = tran_transfer(reg)
    log(f"# blocks: regulator fit worst {reg_err:.2f} dB; chain {chain['count']}/{chain['count_top']}; no "
        f"noise runs (dco_kv_per_v, dco_wfm_jit_s, pd_sigma_s, ref_jit_s set to 0) ({time.time() - t0:.0f} s)")
    # no start run: the caller's model runs start from preset codes after the regulator has settled,
    # and with dco_kv_per_v = 0 vreg moves nothing they print; reg_tstart_s is the logic's own wait in
    # REG_ON (REG_FAST_CYC reference cycles), a stated stand-in, not a measurement
    t_start = st["reg_tstart_s"] if st else _rtl_int("REG_FAST_CYC") / FREF
    params = {"fref_hz": FREF, "vdd_v": c.vdd, **law, "dco_kv_per_v": 0.0, "dco_vreg0_v": vreg0,
              "dco_wfm_jit_s": 0.0, "reg_vreg0_v": vreg0, **reg, "reg_tstart_s": t_start,
              "div_delay_s": chain["div_delay_s"], "div_fmax_hz": f_top, "cnt_fmax_hz": cnt_fmax(),
              "pd_offset_s": det["pd_offset_s"], "pd_tdec_s": det["pd_tdec_s"], "pd_sigma_s": 0.0, "pd_hyst_s": 0.0,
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


ISF_KINDS = ("p0", "vreg")    # the ring node's and the supply's ISFs: the budget takes p1 and p2 from p0's by the
                              # ring's symmetry, so p1's own kicks (4 of the kick run's 13 DCO copies) fed no
                              # figure of this bench
ISF_KICKS, ISF_PHASES = 28, 8       # 28: the budget resolves 6 harmonics, so no phase gap may reach pi / 6;
                                     # with 20 kicks one gap at ff was 0.546 rad
ISF_COPIES = 4                # the 28 kicks of a kind shared by 4 kicked copies in one stretch (7 each, on an
                              # even grid of phases: largest gap 2 pi / 28 = 0.22 rad planned, 0.31 read at
                              # tt); the run is a quarter as long, each point a larger circuit
ISF_STEPS = 200               # steps a ring cycle in the wave and kick runs (jitter-grade timing: 200 a cycle)
ISF_WAVE_STOP = 5e-9          # the twin from its start kick: its period settles to 2.5e-4 by 5 ns (baseline
                              # wave run at tt: -4.2e-3 at 0.5 ns, -2.5e-4 at 5 ns): the kicks' phases then
                              # drift by 0.01 cycle over their 45 cycles
ISF_T_FIRST = 2e-9            # kick run from the wave's state: T_LEAD (1.5 ns) of settled edges after 0.5 ns
ISF_TAIL = 2e-9               # after the last kick: its settled edges start 3 periods on (0.75 ns)
ISF_STATIC_STOP = 5e-9        # static twins from the wave's state, read over the second half of their edges (at
                              # least 16 rising edges, analyse_static's rule; 4 ns held 15 at ff):
                              # the pushing read 25.1003 MHz/mV over 2 to 4 ns, 25.1009 over 4 to 8 ns (tt)
ISF_STATIC_STEPS = 100        # steps a cycle there: frequency only, two twins at one step (50 is the floor)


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


def preset_case(n, band, fine, frac, high_gear, tstop, seed=1, noise=0, scale=64, **extra):
    """A model case that starts tracking from preset codes: SCALE (the gain scale r, which the jump
    keeps), FRAC, BAND, FINE, then CTRL's jump, the jump at JUMP_EDGE (the regulator settled by then)."""
    writes = [f"@{JUMP_EDGE - 4} 0x10 {scale}", f"@{JUMP_EDGE - 3} 0x9 {frac}", f"@{JUMP_EDGE - 2} 0x2 {band}", f"@{JUMP_EDGE - 1} 0x3 {fine}",
              f"@{JUMP_EDGE} 0x0 {0b11 if high_gear else 0b01}"]
    case = {"n": n, "tstop_s": tstop, "seed": seed, "noise": noise, "write": writes}
    case.update(extra)
    return case


def replayed_step(params, band, fine, frac, step_s, decide, codes, align_to, post_cycles, folder=None, n=N_MAIN,
                  scale=64, span=4):
    """The model's phase errors (s) at compares 1 to len(decide) + post_cycles after a jump to the final
    gear from the preset (band, fine, frac), with the detector's decisions at compares 1 to len(decide)
    forced to `decide` (1 = fb late) and a reference phase step of step_s after the last of them.
    Compare k is the k-th reference edge after the one that takes the jump, as in the loop bench. The
    logic then holds another run's state at the step, and the fine codes it drives at those compares
    must be `codes` (BenchError otherwise). A first run reads the model's own errors; the second
    shifts the reference, just after the jump, by their mean difference from `align_to` (another
    run's errors at the compares before the step) over the last `span` of them, so that the model's
    phase at the step is that run's."""
    rnm = _rnm()
    pre = len(decide)
    decide, codes, align_to = (np.asarray(x) for x in (decide, codes, align_to))
    if pre < span or codes.shape != (pre,) or align_to.shape != (pre,) or not np.all((decide == 0) | (decide == 1)):
        raise BenchError(f"replayed step: {pre} decisions (0 or 1), as many codes and errors, at least {span}, are needed")
    if not np.all(np.isfinite(align_to)):
        raise BenchError("replayed step: an error to align on is not finite")
    T = 1 / params["fref_hz"]
    t_edge = rnm.REF_T0_S + math.ceil((20e-9 - rnm.REF_T0_S) * params["fref_hz"]) * T + (JUMP_EDGE - 1) * T
    t_step = t_edge + (pre + 0.75) * T
    tstop = t_edge + (pre + post_cycles + 3) * T
    folder = Path(folder or ROOT / "build/runs/model/replayed_step")
    forced = [f"@{JUMP_EDGE + k + 1} {int(u)}" for k, u in enumerate(decide)]
    shift = 0.0
    for attempt in ("align", "step"):
        extra = {"decide": forced}
        if attempt == "step":
            extra.update({"ref_phase_step_s": step_s, "ref_phase_step_t_s": t_step,
                          "ref_align_s": shift, "ref_align_t_s": t_edge + T / 4})
        case = preset_case(n, band, fine, frac, False, tstop, scale=scale, **extra)
        _, arr = rnm.run(params, case, folder / attempt)
        sel = np.flatnonzero(arr["t_ref_s"] > t_edge + T / 2)[:pre + post_cycles]
        if sel.size < pre + post_cycles:
            raise BenchError(f"replayed step: {sel.size} compares after the jump, {pre + post_cycles} needed")
        if abs(arr["t_ref_s"][sel[0]] - (t_edge + T)) > T / 4:
            raise BenchError("replayed step: the first compare is not the edge after the jump's")
        got = arr["fine"][sel[:pre]].astype(int)
        if not np.array_equal(got, codes):
            k = int(np.flatnonzero(got != codes)[0])
            raise BenchError(f"replayed step: the model drove code {got[k]} at compare {k + 1}, the run it "
                             f"replays {codes[k]}")
        e = arr["phase_err_s"][sel]
        if not np.all(np.isfinite(e[pre - span:pre])):
            raise BenchError("replayed step: no fb edge near a compare before the step")
        if attempt == "align":
            shift = float(np.mean(e[pre - span:pre] - align_to[pre - span:]))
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


class NotLocked(Exception):
    """A model run that ran to its end and did not lock, or did not hold lock: a finding of the
    design at the corner, printed as its own 0 figure; its lock or jitter figure is left out (the row
    that reads it then has no value and fails), and the bench goes on. Never a failed simulation."""


ASSERT_LINE = re.compile(r"assertion (\w+) failed \(\d+ so far\) at t = ([0-9.eE+-]+) ns")


def assertion_failures(text):
    """[(assertion name, time s)] from the model's output (pll_rnm_core's fail task)."""
    return [(m.group(1), float(m.group(2)) * 1e-9) for m in ASSERT_LINE.finditer(text)]


def supply_asserts(text, count, t_from):
    """The model's assertion failures in a supply case's run (asserts counted, not fatal): lock_window
    failures from t_from on are the case's lost lock (the logic's flag rose again while the phase
    error was over its bound, so the flag had fallen: held_lock reads 0 there) and are returned;
    any other assertion, any before t_from, or a count that the output's lines do not match, raise
    (a failed run)."""
    found = assertion_failures(text)
    if len(found) != count:
        raise BenchError(f"the model counted {count} assertion failures, its output names {len(found)}")
    bad = [(n, t) for n, t in found if n != "lock_window" or t < t_from]
    if bad:
        raise BenchError("assertion failures: " + ", ".join(f"{n} at {t * 1e6:.3f} us" for n, t in bad[:3]))
    return [t for _, t in found]


def model_figures(params, folder, log=print, workers=2):
    """Run the model: lock times, the noisy run (rj, bandwidth), the supply cases, `workers` runs at
    once (the noisy run and the 158 us supply case first). Returns (fig, failed, lost): fig the
    figures; failed {name: reason} for runs that failed (the bench exits non-zero); lost {name:
    reason} for runs that ran to their end and did not lock or hold lock (NotLocked: the figure is
    left out and `name_locked` or `name_held` is 0). Each run's figures go in the order of the runs
    below, whatever order they end in."""
    rnm = _rnm()
    rnm.build()
    folder = Path(folder)

    def lock_run(n, key):
        fig, failed, lost = {}, {}, {}
        try:
            s, arr = rnm.run(params, {"n": n, "tstop_s": 8e-6, "seed": 1, "noise": 1}, folder / f"lock_n{n}",
                             build_first=False)
            if s.get("locked") != 1:
                raise NotLocked(f"no lock in 8 us at N = {n} (final state {s.get('final_state')})")
            fig[key] = s["lock_time_s"] * 1e6
        except NotLocked as exc:
            fig[key + "_locked"], lost[key] = 0, str(exc)
        except (BenchError, rnm.RnmError) as exc:
            failed[key] = str(exc).split("\n")[0][:300]
        return fig, failed, lost, []

    # the noisy run in lock: a cold start (the search, FREQ and the gains that the logic scales from
    # the search's measure of the DCO's gain, rtl/pll_gain.sv), read from 2 us after lock for 100 us
    def noisy_run():
        fig, failed, lost = {}, {}, {}
        try:
            s, arr = rnm.run(params, {"n": N_MAIN, "tstop_s": 110e-6, "seed": 1, "noise": 1},
                             folder / "noisy", build_first=False)
            if s.get("locked") != 1 or not math.isfinite(s.get("lock_time_s", float("nan"))):
                raise NotLocked("the noisy run did not lock")
            band, fine = int(s["final_band"]), int(s["final_fine"])
            t_from = s["t_release_s"] + s["lock_time_s"] + 2e-6
            sel = arr["t_ref_s"] > t_from
            if not held_lock(arr, t_from, N_MAIN):
                raise NotLocked("the noisy run did not hold lock after 2 us in lock")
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
        except NotLocked as exc:
            fig["rj_held"], lost["rj_model_ps"] = 0, str(exc)
        except (BenchError, rnm.RnmError, ValueError) as exc:
            failed["rj_model_ps"] = str(exc).split("\n")[0][:300]
        return fig, failed, lost, []

    # R15's supply cases, noiseless, each from a cold start (locked by 4 us; the disturbance at 8 us).
    # The model's assertions are counted there, not fatal: a lock_window failure after the disturbance
    # is the lock the case lost (supply_asserts); anything else fails the run.
    def supply_run(name, dist):
        fig, failed, lost, notes = {}, {}, {}, []
        key = f"sup_{name}"
        try:
            hz = dist.get("vdd_sine_hz")
            dur = max(12e-6, 1.5 / hz if hz else 0, dist.get("vdd_ramp_dur_s", 0) + 4e-6)
            d = dict(dist)
            for k in ("vdd_step_t_s", "vdd_ramp_t0_s", "vdd_sine_t0_s"):
                if k.split("_t")[0] + "_mv" in d or (k == "vdd_step_t_s" and "vdd_step_mv" in d):
                    d[k] = T_DISTURB
            d = {k: v for k, v in d.items() if k in rnm.CASE_OPTIONAL}
            case = {"n": N_MAIN, "tstop_s": T_DISTURB + dur, "seed": 1, "noise": 0, "asserts_expected": 1, **d}
            s, arr = rnm.run(params, case, folder / key, build_first=False)
            t_from = T_DISTURB - 1e-6
            lock_asserts = supply_asserts((folder / key / "vvp.log").read_text(), int(s["assert_failures"]), t_from)
            held = held_lock(arr, t_from, N_MAIN)
            sel = arr["t_ref_s"] >= T_DISTURB
            fig[key + "_held"] = int(held)
            if lock_asserts:
                fig[key + "_lock_window_asserts"] = len(lock_asserts)
            if held:
                fig[key + "_pp_ps"] = measure.peak_to_peak(measure.tie(fb_edges(arr)[sel])) * 1e12
                fig[key + "_phase_err_pp_ps"] = measure.peak_to_peak(arr["phase_err_s"][sel]) * 1e12
            else:   # lock lost: no jitter figure; where it went is printed instead
                ok_e = np.isfinite(arr["phase_err_s"]) & sel
                lost_at = arr["t_ref_s"][sel & ((arr["lock"] != 1) | ~np.isfinite(arr["phase_err_s"]))]
                fig[key + "_lost_after_us"] = float((lost_at[0] - T_DISTURB) * 1e6) if lost_at.size else -1.0
                fig[key + "_final_state"] = int(s["final_state"])
                fig[key + "_final_fine"] = int(s["final_fine"])
                notes.append(f"# {key}: lock NOT held ({int(ok_e.sum())} finite phase errors after the disturbance; "
                             f"final state {int(s['final_state'])}, fine {int(s['final_fine'])}; {len(lock_asserts)} "
                             "lock_window assertion failures after it)")
        except (BenchError, rnm.RnmError, ValueError, OSError, KeyError) as exc:
            failed[key] = str(exc).split("\n")[0][:300]
        return fig, failed, lost, notes

    # listed in the order of the printed figures; started longest first
    jobs = [lambda n=n, key=key: lock_run(n, key)
            for n, key in ((16, "lock_us"), (12, "lock_us_3g0"), (18, "lock_us_4g5"))]
    jobs.append(noisy_run)
    jobs += [lambda name=name, dist=dist: supply_run(name, dist) for name, dist in SUPPLY_CASES]
    first = [3, 3 + 1 + [name for name, _ in SUPPLY_CASES].index("sine_10khz")]
    order = first + [k for k in range(len(jobs)) if k not in first]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = {k: pool.submit(jobs[k]) for k in order}
        parts = [futs[k].result() for k in range(len(jobs))]
    fig, failed, lost = {}, {}, {}
    for f, fl, ls, notes in parts:
        fig.update(f)
        failed.update(fl)
        lost.update(ls)
        for line in notes:
            log(line)
    return fig, failed, lost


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
    params, info = characterise(folder, corner=corner, log=say)
    for k, v in params.items():
        say(f"{k} = {v:.6g}")
    for k, v in info.items():
        if not k.startswith("_") and isinstance(v, (int, float)):
            say(f"{k} = {v:.6g}")
    fig, failed, lost = model_figures(params, folder / "rnm", log=say)
    if fig.get("bw_mhz") is not None:
        lines = rj_lines(info, params, fig)
        fig.update(lines)
        fig["rj_ps"] = math.sqrt(fig["rj_model_ps"] ** 2 + sum(v ** 2 for v in lines.values()))
        say("# rj_ps: the model's noisy run (white FM of the ring, reference, detector with obuf's loc "
            "branch, limit cycle and quantisation) RSS the lines the model does not carry (the ring's "
            "flicker FM, the regulator's noise, obuf's out branch); all estimates")
    for k, v in fig.items():
        say(f"{k} = {v:.6g}")
    for k, why in lost.items():
        say(f"# {k}: not printed: {why} (a finding at this corner, its row reads no value)")
    for k, why in failed.items():
        say(f"# {k}: FAILED ({why})")
    say(spice.iteration_line())
    say(f"bench_wall_s = {time.time() - t_all:.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, BenchError, ValueError, isf.IsfError, budget.BudgetError, KeyError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
