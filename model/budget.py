"""Jitter budget from ISFs and device noise: random jitter and supply-induced jitter (estimates).

Every figure this module gives is an ESTIMATE: ngspice has no periodic noise analysis and its
devices are silent in transient, so phase noise comes from the linear time-variant (LTV) model:
ISFs extracted by charge kicks and supply pulses (model/isf.py) times device noise from `.noise` at
frozen phases of the cycle. The model is the one reviewed in the doctoral thesis on wide-band VCOs
and LTV phase noise, section 2.3.2 "Review of a Linear Time-Variant Phase Noise Model" (the phase
impulse response, eq. 2.7; the Fourier expansion of the ISF, eq. 2.9; the rms ISF and the 1/f^2
phase noise, eqs. 2.16 and 2.17; the effective ISF of a cyclostationary source, eq. 2.18; the DC
term c0 as the up-converter of 1/f noise) and section 4.1 (eq. 4.1); phase noise L in dBc/Hz is as
defined in the lecture notes "TSEK03 Radio Frequency Integrated Circuits, Lecture 8 & 9:
Oscillators", section 8.7 "Phase noise".

Equations (one-sided spectra; h = Gamma / q_max in rad/C is the phase step a coulomb gives):
  a noise current i(t) into a node moves the phase by  d phi / dt = h(omega0 t) i(t);
  white (thermal) noise, cyclostationary with S_w(theta) A^2/Hz:
      S_phi(f) = <h^2 S_w> / (2 pi f)^2                  (all harmonics of the ISF, by Parseval)
  flicker noise, S_fl(theta, f) A^2/Hz, slow beside the cycle:
      S_phi(f) = <h sqrt(S_fl(., f))>^2 / (2 pi f)^2      (only the DC term up-converts)
  a supply noise voltage S_v(f) V^2/Hz on vreg (held by the decap, so only its slow part):
      S_phi(f) = Gamma_v_dc^2 S_v(f) / (2 pi f)^2,  Gamma_v_dc = <Gamma_v> = d omega / d vreg
  L(f) = S_phi(f) / 2 (dBc/Hz); <.> is the mean over the cycle. With a stationary white source and
  h = Gamma / q_max this is the lecture notes' and the thesis's L = S_i Gamma_rms^2 / (2 q_max^2
  (2 pi f)^2); with Gamma = c0/2 + ..., the 1/f^3 corner is f_1/f (c0/2)^2 / Gamma_rms^2.

The loop (bang-bang, final gear): one fine LSB held for one reference cycle moves the phase by
dt_lsb = T_ref df_lsb / f0 (about 1 ps at 1 MHz a LSB, 4 GHz); the detector's linearised gain is
sqrt(2/pi) / sigma_t (sigma_t the rms timing error at its input), so the loop gain a cycle is
G = sqrt(2/pi) Kp dt_lsb / sigma_t and the bandwidth f_bw = G f_ref / (2 pi). The DCO's phase noise
reaches the output high-passed: |1 - H|^2 = f^2 / (f^2 + f_bw^2) (first order; the integral path,
Ki <= Kp/32, acts well below f_bw). Jitter is integrated from 10 kHz to 100 MHz
(model/measure.py: integrated_jitter).

Supply-induced jitter of a pushing K (Hz/V) and a ripple A cos(2 pi f_r t): the phase is the
integral of the frequency, TIE = -(K / f0) A sin(2 pi f_r t) / (2 pi f_r), so pp = 2 K A / (f0 2 pi
f_r). The full prediction (phasor sum of ring, obuf and control terms with the vreg ISF's
harmonics) is made by the supply bench in its own run; this module states the budget's side: the
ring's size and the regulator's rejection that the shares of architecture section 6 call for.

Run by hand: `python3 -m model.budget [build/runs/isf/CORNER/isf.json]` (default: the corner of
$SIGNOFF_CORNER). It prints labelled estimates and, with --plot, writes the phase-noise PNG.
"""

import json
import math
import sys
from pathlib import Path

import numpy as np

from model import measure

# Stated inputs: the budget lines of architecture section 6 that this module does not compute
# (random jitter, rms, 10 kHz to 100 MHz, at typical). Each is the plan's allocation, an input.
RJ_LINES_PS = {"bb_limit_cycle_and_dac": 1.5, "reference_path": 1.0, "divider_retime_bbpd": 0.5,
               "obuf": 0.3}
RJ_DCO_SHARE_PS = 2.0        # the DCO-through-the-loop share
RJ_LIMIT_PS, RJ_STRETCH_PS = 4.0, 3.0
SJ_RING_SHARE_PS = 1.8       # vdd -> vreg -> ring, pp, 10 mV at 100 MHz
SJ_RIPPLE_V, SJ_F_RIP = 10e-3, 100e6
F_REF = 250e6
KP_LSB = (0.5, 1.0)          # final-gear Kp range, fine LSBs
DF_LSB_HZ = 1e6              # fine LSB at 4 GHz (typ)
BAND = (1e4, 1e8)            # integration band
N_FREQ = 401                 # offset grid, log-spaced, 1 kHz to 1 GHz


class BudgetError(ValueError):
    """A budget input that is missing, garbled or out of range: never a figure."""


def _arr(x, name, ndim=1):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"{name}: not numeric") from None
    if a.ndim != ndim or a.size == 0:
        raise BudgetError(f"{name}: expected a non-empty {ndim}-D array, got shape {a.shape}")
    if not np.isfinite(a).all():
        raise BudgetError(f"{name}: NaN or infinite value")
    return a


def _pos(x, name):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise BudgetError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(v) or v <= 0:
        raise BudgetError(f"{name}: must be finite and > 0, got {x!r}")
    return v


# ------------------------------------------------------------------------------------------------
# LTV phase noise

def phase_psd_white(f, h, s_white):
    """S_phi(f) (rad^2/Hz, one-sided) of a cyclostationary white current source.

    h: the ISF in rad/C at phases evenly spread over the cycle; s_white: the source's A^2/Hz at the
    same phases (one value: stationary). Returns <h^2 S_w> / (2 pi f)^2."""
    f = _arr(f, "f")
    h = _arr(h, "h")
    s = np.broadcast_to(_arr(np.atleast_1d(s_white), "s_white"), h.shape)
    if (s < 0).any():
        raise BudgetError("s_white: negative power density")
    if (f <= 0).any():
        raise BudgetError("f: offsets must be > 0")
    return float(np.mean(h ** 2 * s)) / (2 * math.pi * f) ** 2


def phase_psd_flicker(f, h, s_flicker):
    """S_phi(f) (rad^2/Hz) of a slow (flicker) current source, cyclostationary.

    s_flicker: array [phase, f] of A^2/Hz (the source's flicker part at each phase and offset), or
    [phase] at 1 Hz for a 1/f source. Only the cycle mean of h sqrt(S_fl) (the ISF's DC term, c0/2
    for a stationary source) up-converts: <h sqrt(S_fl(., f))>^2 / (2 pi f)^2."""
    f = _arr(f, "f")
    h = _arr(h, "h")
    s = np.asarray(s_flicker, dtype=float)
    if s.ndim == 1:
        s = _arr(s, "s_flicker")[:, None] / f[None, :]
    else:
        s = _arr(s, "s_flicker", 2)
    if s.shape != (h.size, f.size):
        raise BudgetError(f"s_flicker: shape {s.shape}, expected {(h.size, f.size)}")
    if (s < 0).any():
        raise BudgetError("s_flicker: negative power density")
    eff = np.mean(h[:, None] * np.sqrt(s), axis=0)
    return eff ** 2 / (2 * math.pi * f) ** 2


def phase_psd_supply(f, gamma_v_dc, s_v):
    """S_phi(f) of a noise voltage S_v(f) (V^2/Hz) on the ring's supply: Gamma_v_dc^2 S_v / w^2."""
    f = _arr(f, "f")
    s_v = _arr(np.broadcast_to(s_v, f.shape), "s_v")
    g = float(gamma_v_dc)
    if not math.isfinite(g):
        raise BudgetError("gamma_v_dc: not finite")
    return g ** 2 * s_v / (2 * math.pi * f) ** 2


def ssb_dbc(s_phi):
    """L(f) in dBc/Hz from a one-sided S_phi (rad^2/Hz): 10 log10(S_phi / 2)."""
    s = _arr(s_phi, "s_phi")
    if (s <= 0).any():
        raise BudgetError("s_phi: must be > 0 to give dBc")
    return 10 * np.log10(s / 2)


def closed_form_white_dbc(f, s_i, gamma_rms, q_max):
    """The lecture notes' / thesis's 1/f^2 phase noise (thesis eq. 2.17):
    L = 10 log10(S_i Gamma_rms^2 / (2 q_max^2 (2 pi f)^2))."""
    f = _arr(f, "f")
    return 10 * np.log10(_pos(s_i, "s_i") * _pos(gamma_rms, "gamma_rms") ** 2
                         / (2 * _pos(q_max, "q_max") ** 2 * (2 * math.pi * f) ** 2))


# ------------------------------------------------------------------------------------------------
# Loop and jitter

def bb_bandwidth(kp_lsb, dt_lsb, sigma_t, f_ref=F_REF):
    """Bang-bang loop bandwidth (Hz): G = sqrt(2/pi) Kp dt_lsb / sigma_t; f_bw = G f_ref / (2 pi)."""
    g = math.sqrt(2 / math.pi) * _pos(kp_lsb, "kp_lsb") * _pos(dt_lsb, "dt_lsb") / _pos(sigma_t, "sigma_t")
    return g * _pos(f_ref, "f_ref") / (2 * math.pi)


def highpass(f, f_bw):
    f = _arr(f, "f")
    return f ** 2 / (f ** 2 + _pos(f_bw, "f_bw") ** 2)


def rms_jitter(f, s_phi, f0, band=BAND):
    """Rms jitter (s) of a phase PSD over the band (model/measure.py's integrated_jitter)."""
    return measure.integrated_jitter(f, ssb_dbc(s_phi), band[0], band[1], _pos(f0, "f0"))


def rss(values):
    return math.sqrt(sum(float(v) ** 2 for v in values))


def supply_pp(pushing_hz_per_v, ripple_v, f0, f_rip):
    """Peak-to-peak TIE (s) of a pushing K (Hz/V) under a ripple of amplitude A (V) at f_rip."""
    return 2 * abs(float(pushing_hz_per_v)) * _pos(ripple_v, "ripple_v") / (_pos(f0, "f0") * 2 * math.pi
                                                                             * _pos(f_rip, "f_rip"))


# ------------------------------------------------------------------------------------------------
# The DCO from an extraction (model/isf.py's isf.json)

def load_extraction(path):
    """The extraction's JSON, checked: every field the budget uses is there and finite."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no extraction file {path}")
    try:
        ex = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise BudgetError(f"{path}: not JSON ({exc})") from None
    try:
        for k in ("f0_hz", "vreg_v", "q_max_c", "i_vreg_a"):
            _pos(ex[k], k)
        for kind in ("p0", "vreg"):
            _arr(ex["isf"][kind]["theta"], f"isf.{kind}.theta")
        _arr(ex["isf"]["p0"]["h_rad_per_c"], "isf.p0.h")
        _arr(ex["isf"]["vreg"]["gamma_v"], "isf.vreg.gamma_v")
        _arr(ex["noise"]["theta"], "noise.theta")
        _arr(ex["noise"]["f"], "noise.f")
        _arr(ex["noise"]["s_a2_hz"], "noise.s_a2_hz", 3)
        _arr(ex["node_phase_rad"], "node_phase_rad")
    except (KeyError, TypeError) as exc:
        raise BudgetError(f"{path}: missing field {exc}") from None
    return ex


def _fourier_eval(theta, values, x, nmax=6):
    """Periodic fit of samples (theta, values) evaluated at x: c0/2 + sum c_n cos(n x + p_n)."""
    y = np.full(np.shape(x), 0.0)
    for n in range(1, nmax + 1):
        c0, cn, pn = measure.isf_fourier(theta, values, n)
        if n == 1:
            y = y + c0 / 2
        y = y + cn * np.cos(n * np.asarray(x) + pn)
    return y


def split_noise(f, s):
    """White floor and flicker part of a current-noise spectrum s(f) (A^2/Hz): the floor is the
    least density between 10 MHz and 1 GHz; the flicker part is what lies above it."""
    band = (f >= 1e7) & (f <= 1e9)
    if not band.any():
        raise BudgetError("noise grid does not reach 10 MHz to 1 GHz")
    w = float(s[band].min())
    return w, np.clip(s - w, 0, None)


def dco_phase_noise(ex, f):
    """Free-running DCO phase noise by source: {"ring_white", "ring_flicker", "regulator"} S_phi
    (rad^2/Hz) on offsets f, and the ring's figures. Ring nodes: p0's ISF (h, rad/C) shifted by each
    node's phase for p1 and p2 (the ring's symmetry; p1's own ISF is checked against it), times the
    node's frozen-phase current noise."""
    f = _arr(f, "f")
    th0 = np.asarray(ex["isf"]["p0"]["theta"])
    h0 = np.asarray(ex["isf"]["p0"]["h_rad_per_c"])
    nz = ex["noise"]
    thn = np.asarray(nz["theta"])
    fn = np.asarray(nz["f"])
    s = np.asarray(nz["s_a2_hz"])                 # [phase, node, f]
    off = ex["node_phase_rad"]
    white = np.zeros_like(f)
    flick = np.zeros_like(f)
    per_node = []
    for k in range(3):
        hk = _fourier_eval(th0, h0, thn - (off[k] - off[0]))
        wk = np.empty(thn.size)
        fl = np.empty((thn.size, f.size))
        for j in range(thn.size):
            w, flj = split_noise(fn, s[j, k])
            wk[j] = w
            fl[j] = np.exp(np.interp(np.log(f), np.log(fn), np.log(np.maximum(flj, 1e-300))))
        sw = phase_psd_white(f, hk, wk)
        sf = phase_psd_flicker(f, hk, fl)
        white += sw
        flick += sf
        per_node.append({"h_rms": float(np.sqrt(np.mean(hk ** 2))), "h_dc": float(np.mean(hk)),
                         "white_a2_hz_mean": float(wk.mean())})
    gv_th = np.asarray(ex["isf"]["vreg"]["theta"])
    gv = np.asarray(ex["isf"]["vreg"]["gamma_v"])
    gv_dc = measure.isf_fourier(gv_th, gv, 1)[0] / 2
    reg = np.zeros_like(f)
    if "reg_noise" in ex:
        rf = np.asarray(ex["reg_noise"]["f"])
        rs = np.asarray(ex["reg_noise"]["s_v2_hz"])
        reg = phase_psd_supply(f, gv_dc, np.exp(np.interp(np.log(f), np.log(rf), np.log(rs))))
    # p1's own ISF against p0's shifted: the symmetry check
    sym = None
    if "p1" in ex["isf"]:
        th1 = np.asarray(ex["isf"]["p1"]["theta"])
        h1 = np.asarray(ex["isf"]["p1"]["h_rad_per_c"])
        pred = _fourier_eval(th0, h0, th1 - (off[1] - off[0]))
        sym = float(np.sqrt(np.mean((h1 - pred) ** 2)) / np.sqrt(np.mean(h1 ** 2)))
    return {"ring_white": white, "ring_flicker": flick, "regulator": reg, "gamma_v_dc": gv_dc,
            "per_node": per_node, "p1_vs_p0_rel_rms": sym}


def random_jitter(ex, kp_lsb=KP_LSB, df_lsb=DF_LSB_HZ, lines=RJ_LINES_PS):
    """Random jitter budget (estimates). Returns a dict of figures and the spectra."""
    f = np.logspace(3, 9, N_FREQ)
    f0 = float(ex["f0_hz"])
    pn = dco_phase_noise(ex, f)
    total = pn["ring_white"] + pn["ring_flicker"] + pn["regulator"]
    dt_lsb = (1 / F_REF) * df_lsb / f0
    others = rss(lines.values()) * 1e-12
    out = {"f": f, "pn": pn, "dco_total": total, "f0_hz": f0, "dt_lsb_s": dt_lsb,
           "free_running_rms_s": rms_jitter(f, total, f0), "cases": []}
    for kp in kp_lsb:
        # sigma at the detector: every random line but obuf's (outside the loop), and the DCO's
        # phase error left by the loop (its high-passed phase noise, up to f_ref / 2), iterated:
        # the bandwidth depends on sigma and sigma on the bandwidth
        sig_other = rss([v for k, v in lines.items() if k != "obuf"]) * 1e-12
        sigma = sig_other
        for _ in range(50):
            fbw = bb_bandwidth(kp, dt_lsb, sigma)
            err = rms_jitter(f, total * highpass(f, fbw), f0, (1e3, F_REF / 2))
            new = math.sqrt(sig_other ** 2 + err ** 2)
            if abs(new - sigma) < 1e-6 * sigma:
                break
            sigma = new
        else:
            raise BudgetError(f"loop bandwidth did not converge at Kp {kp}")
        hp = highpass(f, fbw)
        dco = rms_jitter(f, total * hp, f0)
        ring = rms_jitter(f, (pn["ring_white"] + pn["ring_flicker"]) * hp, f0)
        reg = rms_jitter(f, pn["regulator"] * hp + 1e-300, f0)
        out["cases"].append({"kp_lsb": kp, "f_bw_hz": fbw, "sigma_det_s": sigma, "dco_rms_s": dco,
                             "ring_rms_s": ring, "reg_rms_s": reg,
                             "total_rms_s": math.sqrt(dco ** 2 + others ** 2)})
    return out


def ring_scaling(ring_rms_s, nfin, c_node_f, share_s=RJ_DCO_SHARE_PS * 1e-12, fixed_rms_s=0.0):
    """The ring's size for the DCO share: scaling every ring fin and the node capacitance by m keeps
    the frequency and scales the noise current power and q_max^2 by m and m^2, so L scales as 1/m
    and jitter as 1/sqrt(m). fixed_rms_s: the part of the share that does not scale with the ring
    (the regulator's noise through the vreg ISF). Returns the least m, fins and capacitance."""
    room = _pos(share_s, "share_s") ** 2 - float(fixed_rms_s) ** 2
    if room <= 0:
        raise BudgetError("the fixed part alone exceeds the share: no ring size meets it")
    m = _pos(ring_rms_s, "ring_rms_s") ** 2 / room
    return {"m_min": m, "nfin_min": m * nfin, "c_node_min_f": m * c_node_f}


def regulator_rejection(gamma_v_dc, f0, share_pp_s=SJ_RING_SHARE_PS * 1e-12, ripple_v=SJ_RIPPLE_V,
                        f_rip=SJ_F_RIP):
    """The vdd -> vreg ripple transfer that keeps the ring's share: pp = 2 (Gamma_v_dc / omega0)
    A_vreg / omega_r <= share, so A_vreg <= share omega0 omega_r / (2 Gamma_v_dc)."""
    a_max = _pos(share_pp_s, "share") * 2 * math.pi * _pos(f0, "f0") * 2 * math.pi * _pos(f_rip, "f_rip") / (
        2 * abs(_pos(abs(gamma_v_dc), "gamma_v_dc")))
    return {"vreg_ripple_max_v": a_max, "rejection_db": 20 * math.log10(a_max / _pos(ripple_v, "ripple_v"))}


def report(ex, src, ring_nfin=672):
    """The budget's printout: every figure an estimate, naming the run it came from."""
    rj = random_jitter(ex)
    pn = rj["pn"]
    f0 = rj["f0_hz"]
    lines = [f"# jitter budget (ESTIMATES from ISFs and .noise; run {src}, corner {ex.get('corner')}, "
             f"band {ex.get('band')} fine {ex.get('fine')}, f0 {f0 / 1e9:.4f} GHz)"]
    ff = rj["f"]
    for off in (1e4, 1e5, 1e6, 1e7):
        i = int(np.argmin(abs(ff - off)))
        lines.append(f"L_dco_at_{int(off):d}hz_dbc_estimate = {ssb_dbc(rj['dco_total'][i:i + 1])[0]:.2f}")
    sw, sf = pn["ring_white"], pn["ring_flicker"]
    cross = np.flatnonzero(sf > sw)
    corner = ff[cross[-1]] if cross.size else float("nan")
    lines.append(f"flicker_corner_1f3_hz_estimate = {corner:.4g}")
    lines.append(f"dco_free_running_rms_ps_estimate = {rj['free_running_rms_s'] * 1e12:.4g}")
    for c in rj["cases"]:
        kp = c["kp_lsb"]
        lines.append(f"loop_bw_mhz_kp{kp:g}_estimate = {c['f_bw_hz'] / 1e6:.4g}")
        lines.append(f"rj_dco_through_loop_ps_kp{kp:g}_estimate = {c['dco_rms_s'] * 1e12:.4g}")
        lines.append(f"rj_total_ps_kp{kp:g}_estimate = {c['total_rms_s'] * 1e12:.4g}")
    worst = max(rj["cases"], key=lambda c: c["total_rms_s"])
    lines.append(f"rj_total_ps_worst_estimate = {worst['total_rms_s'] * 1e12:.4g}  "
                 f"(limit {RJ_LIMIT_PS} ps, stretch {RJ_STRETCH_PS} ps; other lines stated inputs: {RJ_LINES_PS})")
    c_node = float(ex["c_eff_f"])
    lines.append(f"rj_ring_through_loop_ps_worst_estimate = {worst['ring_rms_s'] * 1e12:.4g}")
    lines.append(f"rj_regulator_through_loop_ps_worst_estimate = {worst['reg_rms_s'] * 1e12:.4g}")
    sc = ring_scaling(worst["ring_rms_s"], ring_nfin, c_node, fixed_rms_s=worst["reg_rms_s"])
    lines.append(f"ring_m_min_for_2ps_estimate = {sc['m_min']:.4g}  (nfin {ring_nfin} -> {sc['nfin_min']:.0f}, "
                 f"C_node {c_node * 1e15:.0f} fF -> {sc['c_node_min_f'] * 1e15:.0f} fF)")
    rr = regulator_rejection(pn["gamma_v_dc"], f0)
    lines.append(f"gamma_v_dc_mhz_per_mv_estimate = {pn['gamma_v_dc'] / (2 * math.pi) / 1e9:.4g}")
    st = ex.get("static", {})
    if "dfdv_vreg_hz_per_v" in st:
        lines.append(f"static_pushing_mhz_per_mv_schematic = {st['dfdv_vreg_hz_per_v'] / 1e9:.4g}")
    lines.append(f"regulator_rejection_needed_db_estimate = {rr['rejection_db']:.2f}  "
                 f"(vreg ripple <= {rr['vreg_ripple_max_v'] * 1e6:.1f} uV for the {SJ_RING_SHARE_PS} ps ring share)")
    if pn["p1_vs_p0_rel_rms"] is not None:
        lines.append(f"isf_p1_vs_shifted_p0_rel_rms = {pn['p1_vs_p0_rel_rms']:.3g}")
    for k, node in enumerate(pn["per_node"]):
        lines.append(f"node_p{k}_gamma_rms_estimate = {node['h_rms'] * float(ex['q_max_c']):.4g}  "
                     f"c0_over_2 = {node['h_dc'] * float(ex['q_max_c']):.4g}")
    return "\n".join(lines), rj


def plot(rj, path, title):
    """Phase noise by source (PNG)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = rj["f"]
    pn = rj["pn"]
    worst = max(rj["cases"], key=lambda c: c["total_rms_s"])
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for key, label in (("ring_white", "ring, thermal"), ("ring_flicker", "ring, flicker"),
                       ("regulator", "regulator (vreg ISF)")):
        if np.any(pn[key] > 0):
            ax.semilogx(f, ssb_dbc(pn[key] + 1e-300), label=label)
    ax.semilogx(f, ssb_dbc(rj["dco_total"]), "k", lw=2, label="DCO free-running")
    ax.semilogx(f, ssb_dbc(rj["dco_total"] * highpass(f, worst["f_bw_hz"])), "k--",
                label=f"DCO through loop ({worst['f_bw_hz'] / 1e6:.1f} MHz)")
    ax.axvspan(*BAND, color="0.93", zorder=0)
    ax.set_xlim(1e3, 1e9)
    ax.set_ylim(-180, -40)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz), estimate")
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    import argparse
    from model import spice
    ap = argparse.ArgumentParser(description="jitter budget (estimates) from an ISF extraction")
    ap.add_argument("json", nargs="?", help="isf.json of model/isf.py (default: build/runs/isf/CORNER/isf.json)")
    ap.add_argument("--plot", help="write the phase-noise-by-source PNG here")
    a = ap.parse_args()
    src = Path(a.json) if a.json else spice.ROOT / "build/runs/isf" / spice.corner_name() / "isf.json"
    try:
        ex = load_extraction(src)
        text, rj = report(ex, src.parent.name if a.json is None else src)
    except BudgetError as exc:
        print(f"budget failed: {exc}", file=sys.stderr)
        sys.exit(1)
    print(text)
    if a.plot:
        plot(rj, a.plot, f"DCO phase noise by source, estimate (run isf/{ex.get('corner')})")
