"""Supply bench: regulator, DCO and output buffer on a rippled vdd (signoff command bench `supply`).

Cells: sfreg (vreg from vdd, en and fast from kit BUFx2 cells on vdd), dco (band and fine pins from
kit BUFx2 cells on vdd: the ripple reaches the ring through its control levels too, design review
R11), obuf on p0 (its `out` into 100 fF, `loc` into 3 fF) and matched dummy obufs on p1 and p2.
vdd = corner value + a 100 MHz sine; the DCO runs free at a code near 4.0 GHz (the loop has no gain
at 100 MHz). Schematic figures at the corner of model/spice.py's header; the prediction is an
estimate from ISFs extracted in this run.

Runs (ngspice, one thread each, in this bench's run folder; at most three at once):
  settle    no ripple, from the operating point with en = 1, fast = 0; writes its last state
            (wrnodev), from which the ripple runs start, so the regulator is not started again.
  twin      no ripple, from that state: the numerical floor (sj_floor_ps).
  r10, r20  10 and 20 mV peak on vdd (every block: sfreg, control buffers, obufs).
  ctrl      10 mV on the control buffers' rail alone, sfreg and obuf on a clean vdd (R11).
  isf       the prediction's sensitivities: an unkicked twin DCO and a copy with short pulses on
            its own ideal vreg (at the mean vreg of `settle`), both with obuf on p0 on a clean vdd
            and a second obuf on p0 on a vdd with the 10 mV ripple (obuf's delay sensitivity to
            vdd at 100 MHz, magnitude and phase, read on the twin); and in a second deck (static)
            two DCOs whose control buffers sit at vdd +/- 20 mV (the control term's d f / d v).
The ripple's amplitude rises over T_ON on a raised-cosine envelope, so the regulator's slow
filters see no step; edges are read over whole ripple periods from T_MEAS on.

Measurements (model/measure.py; R8): `out` rising edges at half of vdd's mean in the window, TIE
against a fitted line, peak to peak. Ring edges at vreg/2.

Prediction (architecture section 7, R7): the phasor sum at 100 MHz, at out's rising edges, of
  ring    the vreg ISF Gamma_v(theta) (c0 and five harmonics) times the vreg ripple read in r10
          (magnitude and phase by sine fit), integrated in time, sampled at the ring's p0 edges:
          TIE = -phi / omega0, moved by obuf's delay to the out edges;
  obuf    obuf's delay sensitivity to vdd at 100 MHz (complex) times r10's vdd ripple;
  ctrl    d f / d v(control rail) (static) times r10's vdd ripple, integrated: TIE = -int df/f.
Prints `name = number`: sj_pp_ps, sj_floor_ps, sj_pp_20mv_ps, sj_pred_ps, pred_err_pct, sj_ring_ps,
sj_obuf_ps, sj_ctrl_ps, sj_ctrl_sim_ps, and the readings behind them. Exits non-zero if any
simulation fails or any figure can't be read.
"""

import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import budget, isf, measure, spice  # noqa: E402

F_RIP = 100e6                # ripple frequency
A10, A20 = 10e-3, 20e-3      # ripple amplitudes (peak)
T_SETTLE = 300e-9            # settle run (from the operating point): the gate filter's slow mode
                             # (about 50 ns) must die out, or the twin's TIE bends (docs/notes/isf.md)
T_ON = 20e-9                 # ripple envelope rise
T_MEAS = 30e-9               # measurement window starts (ripple runs, from the settled state)
N_PER = 4                    # whole ripple periods measured
T_STOP = T_MEAS + N_PER / F_RIP + 0.2e-9
TMAX = 1.0e-12               # max step: about 250 steps a cycle at 4 GHz (>= 200 for jitter)
TMAX_SETTLE = 2.5e-12        # 100 steps a cycle: the settle run only needs frequency
# The code near 4.0 GHz is found at the corner by a probe run: DCO copies at PROBE_BANDS (fine 64)
# on an ideal vreg at the regulator's design tap; a node's capacitance is linear in the band code,
# so 1/f is fitted as a line in the band and solved for 4.0 GHz; the fraction of a band goes to the
# fine code at FINE_PER_BAND fine LSBs a band step (the dco's effective steps, 17.3 / 0.176 fF).
F_TARGET = 4.0e9
PROBE_BANDS = (32, 44, 54, 63)
PROBE_STOP, PROBE_TMAX = 14e-9, 2e-12   # the slowest probe (band 32 at ss, about 1.5 GHz) starts late
VREG_TAP = 0.643             # the regulator's tap over vdd (spice/sfreg.sp)
FINE_PER_BAND = 98.3
F_WINDOW = (3.8e9, 4.2e9)    # the code must put the DCO near 4 GHz
F_RETUNE = 0.015             # settled frequency further than this from 4 GHz: retune and settle again
T_RESETTLE = 150e-9          # second settle, from the first one's state, at the retuned code
# ISF deck: vreg pulses
N_PULSES, SPACING, V_PULSE, W_PULSE = 24, 5, 20e-3, 3e-12
T_FIRST = 6e-9             # first pulse; edges are read from T_FIRST - isf.T_LEAD (start-up over)
HARMONICS = 5
DCTL = 20e-3                 # control rail step of the static deck
WORKERS = 3


class BenchError(RuntimeError):
    pass


def ripple_expr(amp):
    """vdd of a ripple run: corner value + amp sin(2 pi F t) under a raised-cosine envelope."""
    if amp == 0:
        return "{vdd}"
    env = f"(time < {T_ON:g} ? 0.5*(1-cos(pi*time/{T_ON:g})) : 1)"
    return f"{{vdd}} + {amp:g}*{env}*sin(2*pi*{F_RIP:g}*time)"


def system_deck(name, hdr, cells, kit, band, fine, v_main, v_ctl, tstop, tmax, ic=None):
    """The bench's circuit: sfreg, dco, obufs and every kit buffer. v_main: the expression of vdd
    for sfreg, the obufs and the en/fast buffers; v_ctl: that of the control buffers' rail."""
    ic_line = f".include {ic}\n" if ic else ""
    return f"""* supply bench: {name}
.include {hdr}
.include {cells}
.include {kit}
* KLU: the kit cells' extracted milliohm resistors stall the default solver
.options klu method=trap
Bvdd vdd 0 V = {v_main}
Bvct vct 0 V = {v_ctl}
* en = 1 and fast = 0 from the logic's side: DC through 1 kohm (its output resistance) into kit buffers
Ven dsen 0 {{vdd}}
Ren dsen sen 1k
Vfa dsfa 0 0
Rfa dsfa sfa 1k
XBen 0 vdd sen en {isf.KIT_BUF}
XBfa 0 vdd sfa fast {isf.KIT_BUF}
{isf.controls("vct", band, fine, "c")}
Xreg vdd 0 en fast vreg sfreg
{isf.dco_copy("", "vreg", "vct", "c", ["vdd"] * 3, start=ic is None)}
{ic_line}.tran {tmax:.4g} {tstop:.9g} 0 {tmax:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(out0) v(p0) v(vreg) v(vdd) v(vct)
wrnodev {name}_state.ic
let tend = time[length(time)-1]
print tend
.endc
.end
"""


def isf_deck(hdr, cells, kit, band, fine, vreg, times):
    """Twin DCO and a copy with vreg pulses, each with obuf on p0 on a clean vdd (o0) and a second
    obuf on p0 on the rippled vdd (obuf's delay sensitivity, read on the twin)."""
    pts = isf.pulse_train(times, W_PULSE, 1e-12, V_PULSE, vreg)
    tstop = float(times[-1]) + 3e-9
    tstop = max(tstop, T_ON + 2 / F_RIP + 1e-9)
    lines = ["* supply bench: ISF of vreg and obuf's delay sensitivity", f".include {hdr}",
             f".include {cells}", f".include {kit}", ".options klu method=trap",
             "Vdd vdd 0 {vdd}", f"Bvdr vdr 0 V = {ripple_expr(A10)}",
             isf.controls("vdd", band, fine, "c"),
             f"Vregt vregt 0 {vreg:.9g}", f"Vregk vregk 0 {isf.pwl(pts)}"]
    for tag, vr in (("t", "vregt"), ("k", "vregk")):
        lines.append(isf.dco_copy(tag, vr, "vdd", "c"))
        lines += [f"X{tag}r {tag}p0 {tag}outr {tag}locr vdr 0 obuf",
                  f"C{tag}rl {tag}outr 0 {isf.CLOAD_OUT}", f"C{tag}rc {tag}locr 0 {isf.CLOAD_LOC}"]
    vecs = ["v(tp0)", "v(kp0)", "v(tout0)", "v(toutr)", "v(vdr)", "i(Vregt)"]
    return "\n".join(lines) + "\n" + isf._tran_control("isf", TMAX, tstop, vecs), tstop


def static_ctl_deck(hdr, cells, kit, band, fine, vreg, tstop=20e-9):
    lines = ["* supply bench: control rail +/- DCTL, static", f".include {hdr}", f".include {cells}",
             f".include {kit}", ".options klu method=trap", "Vdd vdd 0 {vdd}",
             f"Vch vch 0 {{vdd+{DCTL:g}}}", f"Vcl vcl 0 {{vdd-{DCTL:g}}}",
             isf.controls("vch", band, fine, "h"), isf.controls("vcl", band, fine, "l"),
             f"Vrn vrn 0 {vreg:.9g}", isf.dco_copy("ch", "vrn", "vdd", "h", ["vdd"] * 3),
             isf.dco_copy("cl", "vrn", "vdd", "l", ["vdd"] * 3)]
    return "\n".join(lines) + "\n" + isf._tran_control("static", TMAX, tstop, ["v(chp0)", "v(clp0)"]), tstop


def probe_deck(hdr, cells, kit, vreg):
    """DCO copies at PROBE_BANDS, fine 64, controls through kit buffers on vdd (the fine pins'
    buffers shared), on an ideal vreg."""
    lines = ["* supply bench: probe for the code near 4 GHz", f".include {hdr}", f".include {cells}",
             f".include {kit}", ".options klu method=trap", "Vdd vdd 0 {vdd}", f"Vreg vreg 0 {vreg:.9g}"]
    fine_bits = isf.bits(0, 64)[6:]
    for pin, bit in zip(isf.PINS[6:], fine_bits):
        lines += [f"Vq{pin} dq{pin} 0 {'{vdd}' if bit else 0}", f"Rq{pin} dq{pin} sq{pin} 1k",
                  f"XBq{pin} 0 vdd sq{pin} q{pin} {isf.KIT_BUF}"]
    vecs = []
    for j, b in enumerate(PROBE_BANDS):
        for pin, bit in zip(isf.PINS[:6], isf.bits(b, 64)[:6]):
            lines += [f"Vq{j}{pin} dq{j}{pin} 0 {'{vdd}' if bit else 0}", f"Rq{j}{pin} dq{j}{pin} sq{j}{pin} 1k",
                      f"XBq{j}{pin} 0 vdd sq{j}{pin} q{j}{pin} {isf.KIT_BUF}"]
        pins = " ".join([f"q{j}{p}" for p in isf.PINS[:6]] + [f"q{p}" for p in isf.PINS[6:]])
        lines.append(f"Xq{j}dco vreg vdd 0 {pins} q{j}p0 q{j}p1 q{j}p2 dco")
        lines.append(f"Iq{j}start 0 q{j}p0 {isf.START_KICK}")
        for k in range(3):
            lines += [f"Xq{j}o{k} q{j}p{k} q{j}out{k} q{j}loc{k} vdd 0 obuf",
                      f"Cq{j}l{k} q{j}out{k} 0 {isf.CLOAD_OUT}", f"Cq{j}c{k} q{j}loc{k} 0 {isf.CLOAD_LOC}"]
        vecs.append(f"v(q{j}p0)")
    return "\n".join(lines) + "\n" + isf._tran_control("probe", PROBE_TMAX, PROBE_STOP, vecs)


def code_for(b_star):
    band = int(min(63, max(0, round(b_star))))
    fine = int(min(127, max(0, round(64 + (b_star - band) * FINE_PER_BAND))))
    return band, fine


def pick_code(d, vreg):
    """(band, fine) for F_TARGET from the probe run: 1/f linear in the band code. Also returns the
    line (slope, intercept) and the probe frequencies."""
    inv = [1 / isf.settled_frequency(d["time"], d[f"v(q{j}p0)"], vreg / 2) for j in range(len(PROBE_BANDS))]
    slope, icpt = np.polyfit(PROBE_BANDS, inv, 1)
    band, fine = code_for((1 / F_TARGET - icpt) / slope)
    return band, fine, (slope, icpt), [1 / x for x in inv]


def retune(band, fine, f_meas, line):
    """A new code from a settled frequency: the probe's line scaled so that it passes through the
    measured point (the regulated vreg differs from the probe's ideal one, which moves every band's
    frequency by about the same factor)."""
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


def main():
    t_start = time.time()
    corner = spice.corner_name()
    folder = spice.run_folder(f"supply/{corner}")
    hdr = spice.header(folder)
    cells = spice.netlist(folder, ["sfreg", "dco", "obuf"])
    kit = spice.kit_cells(folder, [isf.KIT_BUF])
    t0, t1 = T_MEAS, T_MEAS + N_PER / F_RIP
    runs = {}

    def run(name, deck, tstop):
        spice.run(deck, folder, name, stop_time=tstop, timeout=3000)
        return isf.load(folder / f"{name}.dat")

    # 0. the code near 4.0 GHz at this corner
    vreg_guess = VREG_TAP * spice.corner_values()["vdd"]
    band, fine, line, f_probe = pick_code(run("probe", probe_deck(hdr, cells, kit, vreg_guess), PROBE_STOP),
                                          vreg_guess)

    # 1. settle (no ripple) from the operating point; if the regulated vreg puts the code too far
    # from 4 GHz, retune and settle again from that state (the ring's current, and so vreg, hardly
    # depends on the code, so the second settle is short)
    def settled(name, tstop):
        dd = runs[name]
        ic_file = folder / f"{name}_state.ic"
        if not ic_file.is_file():
            raise BenchError(f"{name}: ngspice wrote no state file")
        tail = window(dd, tstop - 20e-9, tstop)
        v = 2 * measure.half_supply(tail["v(vreg)"], tail["time"])
        e = measure.crossings(tail["time"], tail["v(p0)"], v / 2, "rise", min_count=20)
        early = window(dd, tstop - 40e-9, tstop - 20e-9)
        drift = v - 2 * measure.half_supply(early["v(vreg)"], early["time"])
        return ic_file, v, measure.frequency(e), drift

    runs["settle"] = run("settle", system_deck("settle", hdr, cells, kit, band, fine, ripple_expr(0),
                                               ripple_expr(0), T_SETTLE, TMAX_SETTLE), T_SETTLE)
    ic, vreg, f_settle, vreg_drift = settled("settle", T_SETTLE)
    retuned = 0
    if abs(f_settle / F_TARGET - 1) > F_RETUNE:
        band, fine = retune(band, fine, f_settle, line)
        retuned = 1
        runs["settle2"] = run("settle2", system_deck("settle2", hdr, cells, kit, band, fine, ripple_expr(0),
                                                     ripple_expr(0), T_RESETTLE, TMAX_SETTLE, ic), T_RESETTLE)
        ic, vreg, f_settle, vreg_drift = settled("settle2", T_RESETTLE)
    if not F_WINDOW[0] <= f_settle <= F_WINDOW[1]:
        raise BenchError(f"code {band}/{fine} runs at {f_settle / 1e9:.3f} GHz, not near 4 GHz")

    # 2. ripple runs, the twin and the sensitivities, three at a time
    times = isf.kick_plan(N_PULSES, 1 / f_settle, T_FIRST, SPACING)
    ideck, i_stop = isf_deck(hdr, cells, kit, band, fine, vreg, times)
    sdeck, s_stop = static_ctl_deck(hdr, cells, kit, band, fine, vreg)
    jobs = {
        "twin": (system_deck("twin", hdr, cells, kit, band, fine, ripple_expr(0), ripple_expr(0),
                             T_STOP, TMAX, ic), T_STOP),
        "r10": (system_deck("r10", hdr, cells, kit, band, fine, ripple_expr(A10), ripple_expr(A10),
                            T_STOP, TMAX, ic), T_STOP),
        "isf": (ideck, i_stop),
        "r20": (system_deck("r20", hdr, cells, kit, band, fine, ripple_expr(A20), ripple_expr(A20),
                            T_STOP, TMAX, ic), T_STOP),
        "ctrl": (system_deck("ctrl", hdr, cells, kit, band, fine, ripple_expr(0), ripple_expr(A10),
                             T_STOP, TMAX, ic), T_STOP),
        "static": (sdeck, s_stop),
    }
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futs = {k: pool.submit(run, k, deck, stop) for k, (deck, stop) in jobs.items()}
        errors = []
        for k, fu in futs.items():
            try:
                runs[k] = fu.result()
            except Exception as exc:             # every failure is reported, then the bench fails
                errors.append(f"{k}: {exc}")
        if errors:
            raise BenchError("; ".join(errors))

    # 3. simulated figures
    sj10, e10 = sj_pp(runs["r10"], t0, t1)
    floor, _ = sj_pp(runs["twin"], t0, t1)
    sj20, _ = sj_pp(runs["r20"], t0, t1)
    sjc, _ = sj_pp(runs["ctrl"], t0, t1)
    f0 = measure.frequency(e10)
    w0 = 2 * math.pi * f0
    wm = 2 * math.pi * F_RIP
    # diagnostics, edge by edge against the twin (same start state): the ring's own phase at p0
    # (vreg/2) and obuf's delay (p0 to out), each fitted at 100 MHz
    def p0_edges(dd):
        w = window(dd, t0 - 1e-9, t1 + 1e-9)
        thr_p = measure.half_supply(w["v(vreg)"], w["time"])
        e = measure.crossings(w["time"], w["v(p0)"], thr_p, "rise", min_count=20)
        return e
    p10, ptw = p0_edges(runs["r10"]), p0_edges(runs["twin"])
    etw = out_edges(runs["twin"], t0 - 0.5e-9, t1 + 0.5e-9)
    n = min(p10.size, ptw.size)
    if np.abs(p10[:n] - ptw[:n]).max() > 0.25 / f0:
        raise BenchError("r10 and twin p0 edges do not pair up")
    a_rs, p_rs = measure.sine_fit(p10[:n], p10[:n] - ptw[:n], F_RIP, trend=True)
    j = np.searchsorted(p10, e10) - 1
    ok = j >= 0
    a_os, p_os = measure.sine_fit(e10[ok], e10[ok] - p10[j[ok]], F_RIP, trend=True)
    k0 = int(np.argmin(abs(etw - e10[0])))
    m = min(e10.size, etw.size - k0)
    diff = e10[:m] - etw[k0:k0 + m]
    if np.abs(diff).max() > 0.25 / f0:
        raise BenchError("r10 and twin out edges do not pair up")
    kk = np.arange(m)
    sj_diff = measure.peak_to_peak(diff - np.polyval(np.polyfit(kk, diff, 1), kk))

    # 4. sensitivities from the isf and static runs
    d = runs["isf"]
    thr = vreg / 2
    e_t = measure.crossings(d["time"], d["v(tp0)"], thr, "rise", min_count=20)
    e_k = measure.crossings(d["time"], d["v(kp0)"], thr, "rise", min_count=20)
    e_t, e_k = e_t[e_t > T_FIRST - isf.T_LEAD], e_k[e_k > T_FIRST - isf.T_LEAD]
    t_ref = float(e_t[0])
    theta, gv = measure.isf_from_supply_pulses(e_k, e_t, times, V_PULSE * W_PULSE, t_ref)
    coefs = isf.fourier(theta, gv, HARMONICS)
    f_isf = measure.frequency(e_t)
    # obuf: delay of the rippled obuf minus the clean one, both on the twin's p0, over whole
    # ripple periods once the envelope is up
    wa, wb = T_ON + 0.5e-9, T_ON + 0.5e-9 + math.floor((d["time"][-1] - T_ON - 1e-9) * F_RIP) / F_RIP
    dw = window(d, wa - 0.5e-9, wb + 0.5e-9)
    thr_o = measure.half_supply(np.full_like(dw["time"], spice.corner_values()["vdd"]))
    oc = measure.crossings(dw["time"], dw["v(tout0)"], thr_o, "rise", min_count=20)
    thr_r = measure.half_supply(dw["v(vdr)"], dw["time"])
    orr = measure.crossings(dw["time"], dw["v(toutr)"], thr_r, "rise", min_count=20)
    n = min(oc.size, orr.size)
    oc, orr = oc[:n], orr[:n]
    if np.abs(orr - oc).max() > 0.25 / f_isf:
        raise BenchError("isf: the two obufs' edges do not pair up")
    keep = (oc >= wa) & (oc <= wb)
    a_d, p_d = measure.sine_fit(oc[keep], (orr - oc)[keep], F_RIP, trend=True)
    a_s, p_s = measure.sine_fit(dw["time"], dw["v(vdr)"], F_RIP)
    s_obuf = a_d / a_s * np.exp(1j * (p_d - p_s))           # s/V, complex, at 100 MHz
    td_obuf = float(np.mean(oc[keep] - e_t[np.searchsorted(e_t, oc[keep]) - 1]))
    ds = runs["static"]
    fh = isf.settled_frequency(ds["time"], ds["v(chp0)"], thr)
    fl = isf.settled_frequency(ds["time"], ds["v(clp0)"], thr)
    k_ctl = (fh - fl) / (2 * DCTL)                           # Hz/V

    # 5. prediction at out's rising edges of r10
    r = window(runs["r10"], t0 - 1e-9, t1 + 1e-9)
    a_vreg, p_vreg = measure.sine_fit(r["time"], r["v(vreg)"], F_RIP, trend=True)
    a_vdd, p_vdd = measure.sine_fit(r["time"], r["v(vdd)"], F_RIP)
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

    gv_dc = coefs[0][0] / 2                                  # mean of Gamma_v: d omega / d vreg
    figs = {
        "sj_pp_ps": sj10 * 1e12,
        "sj_floor_ps": floor * 1e12,
        "sj_pp_20mv_ps": sj20 * 1e12,
        "sj_pred_ps": pred * 1e12,
        "pred_err_pct": err,
        "sj_ring_ps": 2 * a_ring * 1e12,
        "sj_obuf_ps": 2 * a_obuf * 1e12,
        "sj_ctrl_ps": 2 * a_ctrl * 1e12,
        "sj_ctrl_sim_ps": sjc * 1e12,
        "share_ring": shares[0], "share_obuf": shares[1], "share_ctrl": shares[2],
        "sj_pp_twin_diff_ps": sj_diff * 1e12,
        "ring_sim_pp_ps": 2 * a_rs * 1e12, "ring_pred_pp_ps": 2 * a_ring_p0 * 1e12,
        "ring_phase_err_deg": math.degrees(math.remainder(p_ring_p0 - p_rs, 2 * math.pi)),
        "obuf_sim_pp_ps": 2 * a_os * 1e12,
        "obuf_phase_err_deg": math.degrees(math.remainder(p_obuf - p_os, 2 * math.pi)),
        "freq_ghz": f0 / 1e9,
        "probe_fmin_ghz": min(f_probe) / 1e9, "probe_fmax_ghz": max(f_probe) / 1e9,
        "band": band, "fine": fine, "retuned": retuned,
        "vreg_v": vreg,
        "vreg_drift_uv": vreg_drift * 1e6,
        "vreg_ripple_mv": a_vreg * 1e3,
        "vreg_ripple_db": 20 * math.log10(a_vreg / a_vdd),
        "vdd_ripple_mv": a_vdd * 1e3,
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
        "wall_s": time.time() - t_start,
    }
    for k, v in figs.items():
        if not math.isfinite(float(v)):
            raise BenchError(f"{k} is not finite")
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, ValueError) as exc:
        print(f"supply bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
