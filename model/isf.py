"""ISF extraction for the DCO ring: charge kicks, supply pulses and frozen-phase device noise.

The method is the linear time-variant phase-noise model built on the impulse sensitivity function
(ISF), as reviewed in the doctoral thesis on wide-band VCOs and LTV phase noise, section 2.3.2
"Review of a Linear Time-Variant Phase Noise Model" (the impulse response of the excess phase,
eqs. 2.6 and 2.7, and the Fourier expansion of the ISF, eq. 2.9) and section 4.1 (the rms ISF of a
noise source, eq. 4.1); phase noise in dBc/Hz at an offset is as defined in the lecture notes
"TSEK03 Radio Frequency Integrated Circuits, Lecture 8 & 9: Oscillators", section 8.7.

What this module runs (ngspice, one thread a run, in the caller's run folder):

- `kick_deck` / `extract`: ONE transient holding an unkicked twin DCO and one or more kicked copies,
  all alike (same controls, same loads, same vreg value), so that every copy shares the solver's
  time steps. A kicked copy gets either 20 to 50 short charge kicks (trapezoid current pulses of a
  few ps) into one ring node, or short voltage pulses on its own ideal vreg source (the decoupling
  capacitor is not on the kicked node: design review R7). Kicks are several cycles apart, at phases
  spread over the cycle by a golden-ratio step, and each kick's phase and phase shift come from the
  edges of the kicked copy against the twin (model/measure.py: isf_from_kicks,
  isf_from_supply_pulses). Ring-node edges are timed at vreg/2 (R8).
- `noise_deck` / `frozen_noise`: `.noise` (default solver: KLU breaks .noise) at frozen bias
  points: the three ring nodes held by ideal sources at the twin's node voltages at a phase of the
  cycle; the current that each holding source takes is the node's current-noise spectrum at that
  phase (a current-controlled voltage source of 1 ohm turns it into the output). The ASAP7 model
  card has no noise section: BSIM-CMG's default noise parameters apply (channel thermal noise and
  a 1/f flicker term, `_id` and `_1overf` in ngspice's per-device breakdown).
- `static_deck`: twins at vreg +/- dv and at control rail +/- dv, for the static pushing
  d f / d vreg (checked against the DC term of the vreg ISF) and d f / d v(control rail).
- Copies and saved states (`extract(copies=..., from_wave=True)`): the kicks of a kind can be shared
  among several kicked copies, each kicked at its own phases in the same stretch of time, so the run
  is shorter by that factor (its time points, and so its Newton iterations, fall with it; each point
  solves a larger circuit). The kick and static runs can start from the twin's last state in the
  wave run (`twin_state`: the twin's node voltages written onto every copy as `.ic` lines, no start
  kick), so they need no start-up of their own.

Conventions: phase theta in [0, 2 pi) from a rising edge of the twin's p0 at vreg/2; delta_phi > 0
advances the phase (edges earlier), as in model/measure.py. A node ISF is given two ways: h (rad/C,
delta_phi / q, which noise needs) and Gamma = h q_max with q_max = C_eff vreg, C_eff the node's
switched capacitance I_vreg / (3 vreg f0) (an estimate, stated with the result). The supply ISF
Gamma_v is in rad/(V s); its mean over the cycle is d omega / d vreg, the static pushing.
"""

import json
import re
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import measure, spice

PINS = [f"b{k}" for k in range(6)] + [f"f{k}" for k in range(7)]
KIT_BUF = "BUFx2_ASAP7_75t_L"
CLOAD_OUT, CLOAD_LOC = 100e-15, 3e-15     # obuf's loads: the ADC clock pin and the divider/retime
GOLDEN = (math.sqrt(5) - 1) / 2
T_LEAD = 1.5e-9             # settled edges read before the first kick (start-up is over by then)


class IsfError(RuntimeError):
    """An extraction that could not give a true answer (never a result)."""


def bits(band, fine):
    if not (0 <= band <= 63 and 0 <= fine <= 127):
        raise IsfError(f"code band {band} fine {fine} out of range")
    return [(band >> k) & 1 for k in range(6)] + [(fine >> k) & 1 for k in range(7)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v:.9g}" for t, v in points) + ")"


def pulse_train(times, width, edge, height, base=0.0):
    """PWL points of trapezoid pulses centred at `times`: area height * width each (width between
    the half-height points, edges of `edge` s)."""
    pts = [(0.0, base)]
    for t in times:
        a, b = t - width / 2, t + width / 2
        pts += [(a - edge / 2, base), (a + edge / 2, base + height), (b - edge / 2, base + height),
                (b + edge / 2, base)]
    return pts


def controls(rail, band, fine, tag=""):
    """The 13 control pins driven by kit BUFx2 cells on `rail` (R11: the ripple on that rail is what
    the control term measures). Inputs are DC sources at the corner's vdd or 0 through 1 kohm (the
    logic's output resistance): an ideal source straight at a kit cell's input made Newton take
    about 19 iterations a time point (10x the run time; docs/notes/isf.md)."""
    lines = []
    for pin, bit in zip(PINS, bits(band, fine)):
        lines.append(f"V{tag}{pin} {tag}d{pin} 0 {'{vdd}' if bit else 0}")
        lines.append(f"R{tag}{pin} {tag}d{pin} {tag}s{pin} 1k")
        lines.append(f"XB{tag}{pin} 0 {rail} {tag}s{pin} {tag}{pin} {KIT_BUF}")
    return "\n".join(lines)


START_KICK = "pwl(0 0 20p 0 25p 2m 60p 2m 65p 0)"


def dco_copy(tag, vreg, rail, ctl_tag, obuf_rails=None, start=True):
    """One DCO with its loads: obuf on every node (p0's is the real one; p1, p2 carry matched
    dummies, as in the top), each with 100 fF at out and 3 fF at loc. obuf_rails: the vdd node of
    each obuf, default `rail`. start: an 80 fC kick into p0 at 20 ps (2 mA for 40 ps), the same in every
    copy, so that the ring leaves its metastable operating point at once (without it a ring can sit
    there for good; with 2 fC a slow band at ss took over 5 ns to start)."""
    rails = obuf_rails or [rail] * 3
    pins = " ".join(f"{ctl_tag}{p}" for p in PINS)
    lines = [f"X{tag}dco {vreg} {rail} 0 {pins} {tag}p0 {tag}p1 {tag}p2 dco"]
    if start:
        lines.append(f"I{tag}start 0 {tag}p0 {START_KICK}")
    for k in range(3):
        lines += [f"X{tag}o{k} {tag}p{k} {tag}out{k} {tag}loc{k} {rails[k]} 0 obuf",
                  f"C{tag}l{k} {tag}out{k} 0 {CLOAD_OUT}", f"C{tag}c{k} {tag}loc{k} 0 {CLOAD_LOC}"]
    return "\n".join(lines)


def _tran_control(name, tmax, tstop, vectors, state=False):
    """The deck's .tran and control block; state: also write the last time point as .ic lines
    (ngspice wrnodev) to NAME_state.ic, for a run that starts where this one ends."""
    keep = f"wrnodev {name}_state.ic\n" if state else ""
    return f""".tran {tmax:.4g} {tstop:.9g} 0 {tmax:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {' '.join(vectors)}
{keep}let tend = time[length(time)-1]
print tend
.endc
.end
"""


def twin_state(src, dst, tags):
    """Write dst: the twin's (tag "t") node voltages of src (a wrnodev file of a run holding the twin)
    as .ic lines for itself and for each DCO copy of `tags` (dco_copy's tag: its ring nodes, obuf
    outputs and both subcircuits' internal nodes), and the shared nodes (vdd, the control buffers)
    as they are. A copy's own vreg node is left to its source. Every copy then starts where the twin
    ended: no start kick, no start-up. Refuses a file without the twin's ring nodes."""
    own = re.compile(r"^(?:t(p[012]|out[012]|loc[012])|xt(dco|o[012])\.(.+))$")
    lines, seen = [], set()
    for line in Path(src).read_text().splitlines():
        m = re.match(r"(?i)^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line.strip())
        if not m:
            continue
        node, value = m.group(1), m.group(2)
        if node.startswith("vreg"):
            continue
        o = own.match(node)
        if not o:
            lines.append(f".ic v({node}) = {value}")
            continue
        seen.add(node)
        for tag in ("t",) + tuple(tags):
            name = f"{tag}{o.group(1)}" if o.group(1) else f"x{tag}{o.group(2)}.{o.group(3)}"
            lines.append(f".ic v({name}) = {value}")
    if not {"tp0", "tp1", "tp2"} <= seen:
        raise IsfError(f"{src}: no twin ring nodes (tp0, tp1, tp2) in the saved state")
    Path(dst).write_text(f"* the twin's last state written onto copies {', '.join(tags)} (model/isf.py)\n"
                         + "\n".join(lines) + "\n")
    return Path(dst)


def kick_plan(n_kicks, period, t_first, spacing_cycles):
    """Kick times: n_kicks, spacing_cycles + a golden-ratio fraction of a period apart, so that
    their phases spread over the cycle whatever the exact period."""
    step = (spacing_cycles + GOLDEN) * period
    return t_first + step * np.arange(n_kicks)


def kick_plan_split(n_kicks, period, t_first, spacing_cycles, copies):
    """Kick times of n_kicks shared among `copies` kicked copies in the same stretch of time: a
    list of one array a copy. The kicks' planned phases are an even grid, (k + 1/2) / n_kicks of a
    period (its largest gap 2 pi / n_kicks), and copy j takes k = j, j + copies, j + 2 copies, ...
    in rising phase, each kick i whole spacing_cycles periods after the copy's previous one plus the
    phase step, so a copy's kicks lie spacing_cycles periods or more apart. Refuses fewer kicks than
    copies and a spacing under 2 periods."""
    if copies < 1 or n_kicks < copies:
        raise IsfError(f"{n_kicks} kicks can't be shared among {copies} copies")
    if spacing_cycles < 2:
        raise IsfError(f"kick spacing of {spacing_cycles} periods is too close")
    phase = (np.arange(n_kicks) + 0.5) / n_kicks
    out = []
    for j in range(copies):
        ph = phase[j::copies]
        out.append(t_first + period * (spacing_cycles * np.arange(ph.size) + ph))
    return out


def copy_tags(kind, copies):
    """The tags of a kind's kicked copies: k{kind} for one copy, k{kind}a, k{kind}b, ... for more."""
    if copies == 1:
        return [f"k{kind}"]
    return [f"k{kind}{chr(ord('a') + j)}" for j in range(copies)]


def _per_copy(times, copies):
    """times as a list of one increasing array a copy (one array: a single copy)."""
    if copies == 1 and np.ndim(times[0]) == 0:
        times = [times]
    if len(times) != copies:
        raise IsfError(f"{len(times)} kick-time lists for {copies} copies")
    return [np.asarray(t, float) for t in times]


def kick_deck(folder, vreg, band, fine, kinds, times, q, v_pulse, width=3e-12, edge=1e-12,
              tmax=1e-12, tail=3e-9, copies=1, ic=None):
    """Deck text: twin `t` and `copies` kicked copies a kind. kinds: "p0", "p1", "p2" (charge q into
    that node, trapezoid current pulses `width` wide) or "vreg" (pulses of v_pulse volts and `width`
    on the copy's own ideal vreg source). times: the kick times (one array), or with copies > 1 one
    array a copy (kick_plan_split). ic: a saved state (twin_state) to start from, with no start kick.
    Controls: kit BUFx2 on an ideal vdd at the corner value."""
    hdr = spice.header(folder)
    cells = spice.netlist(folder, ["dco", "obuf"])
    kit = spice.kit_cells(folder, [KIT_BUF])
    per = _per_copy(times, copies)
    tstop = max(float(t[-1]) for t in per) + tail
    start = ic is None
    lines = [f"* ISF kicks: {', '.join(kinds)} (twin t), {copies} kicked cop{'y' if copies == 1 else 'ies'} a kind",
             f".include {hdr}", f".include {cells}", f".include {kit}",
             "* KLU: the kit cells' extracted milliohm resistors stall the default solver",
             ".options klu method=trap", "Vdd vdd 0 {vdd}", controls("vdd", band, fine, "c"),
             f"Vregt vregt 0 {vreg:.9g}", dco_copy("t", "vregt", "vdd", "c", start=start)]
    if ic is not None:
        lines.append(f".include {ic}")
    vecs = ["v(tp0)", "v(tout0)", "i(Vregt)"]
    for kind in kinds:
        if kind not in ("vreg", "p0", "p1", "p2"):
            raise IsfError(f"unknown kick kind {kind!r}")
        for tag, tk in zip(copy_tags(kind, copies), per):
            if kind == "vreg":
                lines.append(f"Vreg{tag} vreg{tag} 0 {pwl(pulse_train(tk, width, edge, v_pulse, vreg))}")
                lines.append(dco_copy(tag, f"vreg{tag}", "vdd", "c", start=start))
            else:
                lines.append(f"Vreg{tag} vreg{tag} 0 {vreg:.9g}")
                lines.append(dco_copy(tag, f"vreg{tag}", "vdd", "c", start=start))
                lines.append(f"I{tag} 0 {tag}{kind} {pwl(pulse_train(tk, width, edge, q / width))}")
            vecs += [f"v({tag}p0)", f"v({tag}out0)"]
    return "\n".join(lines) + "\n" + _tran_control("kicks", tmax, tstop, vecs), tstop


def load(path):
    d = spice.read_wrdata(path)
    t = d["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])    # a breakpoint can repeat a time point
    return {k: v[keep] for k, v in d.items()}


def analyse_kicks(data, vreg, kinds, times, q, v_pulse, width, t_first, copies=1):
    """ISFs from a kick run's waveforms. Returns a dict of results (see extract). times as kick_deck
    takes them; each copy's kicks are read against the twin and a kind's copies joined by phase."""
    t = data["time"]
    per = _per_copy(times, copies)
    thr = vreg / 2                                          # ring nodes at vreg/2 (R8)
    # only the edges from T_LEAD before the first kick: the ring's start-up edges (slower, up to
    # about 3.6 ns) would bias the period that sets each kick's phase (docs/notes/isf.md)
    t_from = t_first - T_LEAD
    e_twin = measure.crossings(t, data["v(tp0)"], thr, "rise", min_count=10)
    e_twin = e_twin[e_twin > t_from]
    f0 = measure.frequency(e_twin)
    T = 1 / f0
    t_ref = float(e_twin[np.searchsorted(e_twin, t_first - 1e-9)])
    win = (t > t_first - 2e-9)
    i_vreg = -float(np.trapezoid(data["i(Vregt)"][win], t[win]) / (t[win][-1] - t[win][0]))
    c_eff = i_vreg / (3 * vreg * f0)                         # switched capacitance a node
    q_max = c_eff * vreg
    out = {"f0_hz": f0, "vreg_v": vreg, "i_vreg_a": i_vreg, "c_eff_f": c_eff, "q_max_c": q_max,
           "t_ref_s": t_ref, "isf": {}}
    for kind in kinds:
        th_all, val_all = [], []
        for tag, tk in zip(copy_tags(kind, copies), per):
            e_k = measure.crossings(t, data[f"v({tag}p0)"], thr, "rise", min_count=10)
            e_k = e_k[e_k > t_from]
            if kind == "vreg":
                th, v = measure.isf_from_supply_pulses(e_k, e_twin, tk, v_pulse * width, t_ref)
            else:
                th, v = measure.isf_from_kicks(e_k, e_twin, tk, q, q_max, t_ref)
            th_all.append(th)
            val_all.append(v)
        theta, val = np.concatenate(th_all), np.concatenate(val_all)
        order = np.argsort(theta, kind="stable")
        theta, val = theta[order], val[order]
        if kind == "vreg":
            out["isf"][kind] = {"theta": theta.tolist(), "gamma_v": val.tolist(),
                                "units": "rad/(V s)", "area_vs": v_pulse * width}
        else:
            out["isf"][kind] = {"theta": theta.tolist(), "gamma": val.tolist(),
                                "h_rad_per_c": (val / q_max).tolist(), "q_c": q,
                                "q_over_qmax": q / q_max}
    # phase of each node's rising edge after p0's (for the symmetry of p1 and p2)
    return out


def fourier(theta, values, nmax=5):
    """[(c_n, theta_n)] for n = 0..nmax in measure.isf_fourier's convention (c0 = 2 x mean)."""
    res = []
    for n in range(1, nmax + 1):
        c0, cn, pn = measure.isf_fourier(theta, values, n)
        res.append((cn, pn))
    return [(c0, 0.0)] + res


def isf_eval(coefs, x):
    """Gamma(x) from fourier()'s coefficients."""
    x = np.asarray(x, dtype=float)
    y = np.full_like(x, coefs[0][0] / 2)
    for n, (cn, pn) in enumerate(coefs[1:], start=1):
        y = y + cn * np.cos(n * x + pn)
    return y


def node_phase_offsets(t, waves, vreg, t_ref, T):
    """Phase (rad, in [0, 2 pi)) of each ring node's first rising edge at vreg/2 after t_ref."""
    out = []
    for w in waves:
        e = measure.crossings(t, w, vreg / 2, "rise", min_count=3)
        e = e[e >= t_ref - 1e-15]
        out.append(float(2 * math.pi * (((e[0] - t_ref) / T) % 1.0)))
    return out


# ------------------------------------------------------------------------------------------------
# Frozen-phase device noise

def noise_deck(folder, vreg, band, fine, holds, fstart=1e3, fstop=1e10, points=5):
    """Deck text: the DCO alone (controls from DC sources at their levels: the kit buffers' noise
    does not reach the ring), its three nodes held by sources; for each frozen phase in `holds`
    ([(v0, v1, v2)]), one .noise analysis a node, output = the current into that node's source."""
    hdr = spice.header(folder)
    cells = spice.netlist(folder, ["dco"])
    pins = " ".join(f"n{p}" for p in PINS)
    lines = [f"* frozen-phase .noise of the ring nodes ({len(holds)} phases)", f".include {hdr}",
             f".include {cells}", "Vdd vdd 0 {vdd}", f"Vreg vreg 0 {vreg:.9g}"]
    for pin, bit in zip(PINS, bits(band, fine)):
        lines.append(f"V{pin} n{pin} 0 {'{vdd}' if bit else 0}")
    v0 = holds[0]
    for k in range(3):
        lines.append(f"Vh{k} p{k} 0 dc {v0[k]:.9g} ac 1")
        lines.append(f"H{k} o{k} 0 Vh{k} 1")
    lines.append(f"X1 vreg vdd 0 {pins} p0 p1 p2 dco")
    ctl = [".control", "set wr_singlescale", "set wr_vecnames"]
    for j, v in enumerate(holds):
        for k in range(3):
            ctl.append(f"alter Vh{k} dc = {v[k]:.9g}")
        for k in range(3):
            # the spectrum is plot noise1 (noise2 holds the integrals); names restart after destroy
            ctl += [f"noise v(o{k}) Vh{k} dec {points} {fstart:g} {fstop:g}", "setplot noise1",
                    f"wrdata noise_ph{j}_n{k}.dat onoise_spectrum", "destroy all"]
    ctl += ["echo noise done", ".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(ctl) + "\n"


def frozen_noise(folder, vreg, band, fine, t, waves, t_ref, T, n_phases=12):
    """Current-noise spectra of the three ring nodes at n_phases frozen phases of the cycle.

    waves: the twin's p0, p1, p2 (V) on time points t; t_ref: p0's rising edge (phase 0); T: the
    period. Returns {"theta": [...], "f": [...], "s_a2_hz": [phase][node][f]} (one-sided A^2/Hz)."""
    theta = 2 * math.pi * np.arange(n_phases) / n_phases
    tt = t_ref + theta / (2 * math.pi) * T
    holds = [tuple(float(np.interp(x, t, w)) for w in waves) for x in tt]
    deck = noise_deck(folder, vreg, band, fine, holds)
    log = spice.run(deck, folder, "noise", timeout=1800)
    if "noise done" not in log:
        raise IsfError("noise deck did not finish")
    spectra, f = [], None
    for j in range(n_phases):
        row = []
        for k in range(3):
            d = spice.read_wrdata(Path(folder) / f"noise_ph{j}_n{k}.dat")
            f = d["frequency"]
            dens = d["onoise_spectrum"]                       # A/sqrt(Hz) through the 1 ohm CCVS
            if not np.isfinite(dens).all() or (dens <= 0).any():
                raise IsfError(f"noise phase {j} node {k}: non-positive or NaN density")
            row.append((dens ** 2).tolist())
        spectra.append(row)
    return {"theta": theta.tolist(), "f": f.tolist(), "s_a2_hz": spectra, "holds": holds}


def reg_noise_deck(folder, i_load, vreg, fstart=1e3, fstop=1e10, points=5):
    """Deck text: sfreg alone at its operating point (en = 1, fast = 0 from DC sources), loaded by
    the ring's mean current as a resistor vreg / I (a test load), .noise of v(vreg)."""
    hdr = spice.header(folder)
    cells = spice.netlist(folder, ["sfreg"])
    r = vreg / i_load
    return f"""* sfreg output noise with the ring's mean current as its load
.include {hdr}
.include {cells}
Vdd vdd 0 {{vdd}} ac 1
Ven en 0 {{vdd}}
Vfa fast 0 0
Xreg vdd 0 en fast vreg sfreg
Rload vreg 0 {r:.6g} noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(vreg) Vdd dec {points} {fstart:g} {fstop:g}
setplot noise1
wrdata regnoise.dat onoise_spectrum
echo noise done
.endc
.end
"""


def regulator_noise(folder, i_load, vreg):
    """sfreg's output noise (V^2/Hz, one-sided) with the ring's mean current: {"f", "s_v2_hz"}."""
    log = spice.run(reg_noise_deck(folder, i_load, vreg), folder, "regnoise", timeout=600)
    if "noise done" not in log:
        raise IsfError("regulator noise deck did not finish")
    d = spice.read_wrdata(Path(folder) / "regnoise.dat")
    dens = d["onoise_spectrum"]
    if not np.isfinite(dens).all() or (dens <= 0).any():
        raise IsfError("regulator noise: non-positive or NaN density")
    return {"f": d["frequency"].tolist(), "s_v2_hz": (dens ** 2).tolist(), "load_ohm": vreg / i_load}


STATIC_TAGS = ("rp", "rm", "ch", "cl")


def static_deck(folder, vreg, band, fine, dv=5e-3, dctl=20e-3, tstop=20e-9, tmax=1e-12, ic=None):
    """Deck text: four DCOs alike but for one level: vreg +/- dv (controls on vdd), and control
    buffers' rail at vdd +/- dctl (vreg nominal). Static pushing and control sensitivity. ic: a saved
    state (twin_state onto STATIC_TAGS) to start from, with no start kick."""
    start = ic is None
    hdr = spice.header(folder)
    cells = spice.netlist(folder, ["dco", "obuf"])
    kit = spice.kit_cells(folder, [KIT_BUF])
    lines = ["* static sensitivities: vreg +/- dv, control rail +/- dctl", f".include {hdr}",
             f".include {cells}", f".include {kit}", ".options klu method=trap",
             "Vdd vdd 0 {vdd}", f"Vch vch 0 {{vdd+{dctl:g}}}", f"Vcl vcl 0 {{vdd-{dctl:g}}}",
             controls("vdd", band, fine, "c"), controls("vch", band, fine, "h"),
             controls("vcl", band, fine, "l"),
             f"Vrp vrp 0 {vreg + dv:.9g}", f"Vrm vrm 0 {vreg - dv:.9g}", f"Vrn vrn 0 {vreg:.9g}",
             dco_copy("rp", "vrp", "vdd", "c", start=start), dco_copy("rm", "vrm", "vdd", "c", start=start),
             dco_copy("ch", "vrn", "vdd", "h", ["vdd"] * 3, start=start),
             dco_copy("cl", "vrn", "vdd", "l", ["vdd"] * 3, start=start)]
    if ic is not None:
        lines.append(f".include {ic}")
    vecs = ["v(rpp0)", "v(rmp0)", "v(chp0)", "v(clp0)"]
    return "\n".join(lines) + "\n" + _tran_control("static", tmax, tstop, vecs)


def settled_frequency(t, v, thr):
    """Frequency over the second half of a run's rising edges (the ring leaves its metastable start
    in 3 to 8 ns; the first half is never used)."""
    e = measure.crossings(t, v, thr, "rise", min_count=16)
    return measure.frequency(e[e.size // 2:])


def analyse_static(data, vreg, dv, dctl):
    t = data["time"]
    f = {}
    for name, v in (("rp", vreg + dv), ("rm", vreg - dv), ("ch", vreg), ("cl", vreg)):
        f[name] = settled_frequency(t, data[f"v({name}p0)"], v / 2)
    return {"dfdv_vreg_hz_per_v": (f["rp"] - f["rm"]) / (2 * dv),
            "dfdv_ctrl_hz_per_v": (f["ch"] - f["cl"]) / (2 * dctl),
            "f_vreg_plus": f["rp"], "f_vreg_minus": f["rm"], "f_ctl_plus": f["ch"], "f_ctl_minus": f["cl"]}


# ------------------------------------------------------------------------------------------------
# One extraction at a corner (run by hand: python3 -m model.isf; results in build/runs/isf/CORNER/)

def extract(folder, vreg, band=47, fine=85, kinds=("p0", "p1", "vreg"), n_kicks=32, spacing=6,
            q_frac=0.01, v_pulse=20e-3, width=3e-12, t_first=6e-9,
            noise=True, n_phases=24, workers=2, reuse=False, copies=1, from_wave=False,
            wave_tstop=8e-9, wave_tmax=0.5e-12, kick_tmax=1e-12, tail=3e-9,
            static_tstop=20e-9, static_tmax=1e-12, beside=None):
    """Kicks (one transient), static sensitivities and frozen-phase noise, two runs at a time.
    copies: kicked copies a kind sharing the n_kicks (kick_plan_split; 1: one copy, golden-ratio
    phases, kick_plan). from_wave: the kick and static runs start from the wave run's last state
    (twin_state), so t_first needs only T_LEAD of settled edges and a little for the release.
    beside: a caller's job, called with the static run's analysis (analyse_static) in the worker
    that the static run frees while the kick run goes on; it must run one process at a time.
    Writes FOLDER/isf.json and returns its content."""
    folder = Path(folder)
    # the twin alone first: its period spaces the kicks (a step of the true period spreads their
    # phases evenly), its node waveforms give the frozen phases for .noise, and its last state
    # starts the kick and static runs (from_wave)
    spice.run(wave_deck(folder, vreg, band, fine, tstop=wave_tstop, tmax=wave_tmax, state=from_wave),
              folder, "wave", stop_time=wave_tstop)
    w = load(folder / "wave.dat")
    e = measure.crossings(w["time"], w["v(tp0)"], vreg / 2, "rise", min_count=14)
    period = 1 / measure.frequency(e[-8:])
    if copies == 1:
        times = kick_plan(n_kicks, period, t_first, spacing)
    else:
        times = kick_plan_split(n_kicks, period, t_first, spacing, copies)
    kic = sic = None
    if from_wave:
        tags = [tag for kind in kinds for tag in copy_tags(kind, copies)]
        kic = twin_state(folder / "wave_state.ic", folder / "kicks_start.ic", tags)
        sic = twin_state(folder / "wave_state.ic", folder / "static_start.ic", STATIC_TAGS)
    # q from a first estimate of the node's switched capacitance (ring current 2.8 mA at 0.45 V,
    # 4 GHz: about 0.8 pF); the result states q / q_max as found
    q = q_frac * 0.8e-12 * vreg
    deck, tstop = kick_deck(folder, vreg, band, fine, kinds, times, q, v_pulse, width, tmax=kick_tmax,
                            tail=tail, copies=copies, ic=kic)
    sdeck = static_deck(folder, vreg, band, fine, tstop=static_tstop, tmax=static_tmax, ic=sic)
    def static_result():
        return analyse_static(load(folder / "static.dat"), vreg, 5e-3, 20e-3)

    def after_static(fs):
        fs.result()
        return beside(static_result())

    if not (reuse and (folder / "kicks.dat").is_file() and (folder / "static.dat").is_file()):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            fk = pool.submit(spice.run, deck, folder, "kicks", tstop, 3600)
            fs = pool.submit(spice.run, sdeck, folder, "static", static_tstop, 3600)
            fb = pool.submit(after_static, fs) if beside else None
            fk.result()
            fs.result()
            if fb:
                fb.result()
    elif beside:
        beside(static_result())
    data = load(folder / "kicks.dat")
    res = analyse_kicks(data, vreg, kinds, times, q, v_pulse, width, t_first, copies=copies)
    res["static"] = static_result()
    res["band"], res["fine"], res["corner"] = band, fine, spice.corner_name()
    res["run"] = str(folder)
    res["kicks"] = {"n": n_kicks, "copies": copies, "spacing_cycles": spacing, "t_first_s": t_first,
                    "tstop_s": tstop, "tmax_s": kick_tmax, "from_wave": bool(from_wave)}
    if noise:
        t_ref = float(e[-3])
        Tw = 1 / measure.frequency(e[-8:])
        res["node_phase_rad"] = node_phase_offsets(w["time"], [w["v(tp0)"], w["v(tp1)"], w["v(tp2)"]],
                                                   vreg, t_ref, Tw)
        res["noise"] = frozen_noise(folder, vreg, band, fine, w["time"],
                                    [w["v(tp0)"], w["v(tp1)"], w["v(tp2)"]], t_ref, Tw, n_phases)
        res["reg_noise"] = regulator_noise(folder, res["i_vreg_a"], vreg)
    (folder / "isf.json").write_text(json.dumps(res, indent=1))
    return res


def wave_deck(folder, vreg, band, fine, tstop=8e-9, tmax=0.5e-12, state=False):
    hdr = spice.header(folder)
    cells = spice.netlist(folder, ["dco", "obuf"])
    kit = spice.kit_cells(folder, [KIT_BUF])
    lines = ["* twin alone: node waveforms for the frozen phases", f".include {hdr}", f".include {cells}",
             f".include {kit}", ".options klu method=trap", "Vdd vdd 0 {vdd}",
             controls("vdd", band, fine, "c"), f"Vregt vregt 0 {vreg:.9g}", dco_copy("t", "vregt", "vdd", "c")]
    return "\n".join(lines) + "\n" + _tran_control("wave", tmax, tstop, ["v(tp0)", "v(tp1)", "v(tp2)"], state=state)


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description="ISF extraction of the DCO at the corner of $SIGNOFF_CORNER")
    ap.add_argument("--vreg", type=float, required=True, help="the corner's regulated vreg (V)")
    ap.add_argument("--band", type=int, default=47)
    ap.add_argument("--fine", type=int, default=85)
    ap.add_argument("--kicks", type=int, default=32)
    ap.add_argument("--no-noise", action="store_true")
    ap.add_argument("--reuse", action="store_true", help="analyse the kick and static runs already in the folder")
    a = ap.parse_args()
    out = extract(spice.run_folder(f"isf/{spice.corner_name()}"), a.vreg, a.band, a.fine,
                  n_kicks=a.kicks, noise=not a.no_noise, reuse=a.reuse)
    print(json.dumps({k: v for k, v in out.items() if k not in ("isf", "noise")}, indent=1))
