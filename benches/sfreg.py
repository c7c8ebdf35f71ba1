"""Regulator bench: sfreg feeding the DCO ring, at one corner (signoff command bench `sfreg`).

One transient, schematic, at the corner of model/spice.py's header (SIGNOFF_CORNER by hand), of four
copies of sfreg and its ring load, each on its own rail (the copies share only ideal sources, and
ngspice's count of iterations is one a time point of the whole circuit, so the copies beside the
start cost no more iterations than the start alone):

  copy s  the regulator's start, for its row only (sfreg_start). From the operating point with
          en = 0 (vreg near 0, the ring stopped), en rises at T_EN (kit BUFx2 on vdd) with fast high
          for the logic's first 100 ns; its row needs the run to last until START_HOLD after fast
          falls (the op copies' window ends there too). start_us: from en's rise at the pin to
          the last time the 1 ns mean of vreg lies outside 1 % of its final value, where the final
          value is copy c's settled vreg (the gate filter at its DC value: the value that the start
          approaches through Rf x Cf). Past fast's fall the gate is held by Cf and relaxes towards
          its DC value with Rf x Cf (375 us), so a vreg inside the band for the last START_HOLD of
          the run (or longer) stays inside it. If it is not inside by then, copy s alone runs again
          to 0.4 us (the row's bound) after en plus START_HOLD, and a vreg still outside fails the
          bench.
  c, l, r from the operating point with en = 1 and fast = 0 (the gate filter at its DC value), each
          ring kicked at 20 ps: vreg then settles through the decap, in about 10 ns at tt and 25 ns
          at ss (where the copies start 52 mV above their running vreg): copy c on a clean vdd,
          copy l whose vdd steps up by DV_LINE at T_P (a 5 ns ramp) and copy r whose vdd carries
          the 10 mV peak 100 MHz sine from T_P. The three follow one trajectory up to the stimuli,
          so each stimulus's effect is read as the difference from copy c: the settling that all
          three share drops out of the difference, though not out of the operating point that the
          stimuli's response rides on, so the window waits for both. Over the whole sine cycles of
          [T_W, T_W + FIT_CYCLES / F_RIP] (T_W = T_P + SETTLE_W): vreg_v, iload_ma, power_mw and
          the ring's frequency from copy c; line_reg, the mean of (vreg_l - vreg_c) over that of
          (vdd_l - vdd_c) (the gate filter's corner is far below, so it reads the follower's drain
          and Cgd paths, not the DC regulation);
          ripple_db, the 100 MHz tone of (vreg_r - vreg_c) over that of (vdd_r - vdd_c), fitted
          with an offset (measure.sine_fit) and with a drift term (fit_tone) as a check that the
          window is settled.

The load is the DCO (spice/dco.sp, band 32 and fine 64 set through kit BUFx2 cells on the copy's
own vdd). If the netlist holds no dco yet, a stand-in 3-inverter ring (about 3.5 mA at 0.45 V, 4 GHz
at tt) plus a 0.5 mA DC sink is written into the run folder and used; a note on stderr says so.

Then a small-signal run (.op, .dc, .ac) of sfreg alone with en = 1, fast = 0 and the ring replaced by
a DC current sink equal to copy c's mean ring current: the settled vreg (vreg_dc_v),
the DC line regulation (line_dc, vdd +/- 10 mV), the drop across Rf from the gate node's leakage
(g_drop_uv), the vdd -> vreg transfer at each decade from 100 Hz to 100 MHz (tf_db_100 ... tf_db_100m),
the gate's pole (fg_hz: |v(g)/v(vdd)| 3 dB under its 10 Hz value), and the transfer at 100 MHz
against the transient's ripple_db (ac_minus_tran_db; more than 3 dB apart fails the bench). In the
same deck, apart from the regulator: the start switch alone (64-fin NMOS off, gate 0, drain at vdd,
source at g's voltage: sw_off_pa) and the former 64-fin PMOS fast switch (gate at vdd, 1 mV across
at g's voltage: pmos_off_ns, its off-conductance).

Prints: ripple_db, start_us, vreg_v, line_reg, iload_ma, power_mw (and load_is_dco), the small-signal
figures above, vreg_creep_mv (vreg at the start run's end against its final value: what the gate
filter still has to creep after the start) and `iterations` (the bench's cost, counted). Exits
non-zero if a simulation fails or any figure can't be measured.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import isf, measure, spice  # noqa: E402

T_EN = 1e-9             # en rises (the operating point before it is static: nothing to wait for)
T_FAST = 100e-9         # fast high for the first 100 ns after en (the logic's REG_ON timing)
START_HOLD = 20e-9      # the start run goes on this long after fast falls: vreg must lie inside the
                        # band all through it (fast's fall moved vreg by 0.02 mV at tt, 2026-12-23)
START_BOUND = 0.4e-6    # the row's bound: the longest start run, en + START_BOUND + START_HOLD
T_P = 2e-9              # the op copies' stimuli start (the kicked rings run from about 0.1 ns)
T_RAMP = 5e-9           # the line step's ramp, slow against the ring
DV_LINE = 10e-3         # its size
FIT_CYCLES = 2          # whole cycles of the 100 MHz sine in the window
F_RIP = 100e6
# The op copies' window ends where the start copy's run must end anyway, so the run lasts no longer
# than the start needs. The settling before it: at ss (kc 1.2, the follower at 1.4 mA) the decap's
# time constant is about 25 ns, and the copies start 52 mV above their running vreg (the ring at its
# metastable operating point draws less than when it runs); a window 60 ns after T_P read the line
# step 4 % and the ripple 0.3 dB short of their settled values (ss, 2026-12-23). Read from the same
# waveforms, this window (99 ns after T_P, 2 cycles) and the former one (110 ns, 4 cycles) differ by
# 0.03 dB in ripple and 0.7 % in line regulation at ss, and less at tt and ff.
SETTLE_W = T_EN + T_FAST + START_HOLD - T_P - FIT_CYCLES / F_RIP
A_RIP = 10e-3
T_W = T_P + SETTLE_W
T_MAX = 7.5e-12         # 27 steps a ring cycle at ff (4.8 GHz), 55 at tt: 5 ps read the same figures
                        # (ripple within 0.01 dB, the ring's frequency within 0.7 %) at 1.5 times the
                        # points; at 10 ps the run at ff rejected 8k of 27.5k points and cost more
SMOOTH = 1e-9           # vreg averaged over 1 ns (several ring cycles) for the settling check
SETTLE_BAND = 0.01      # within 1 % of the final value
OP_COPIES = ("c", "l", "r")  # beside the start: clean, line step, ripple


STANDIN_RING = """* Stand-in load for the DCO while spice/dco.sp is not there (bench only, not IP):
* a 3-inverter ring, about 3.5 mA at 0.45 V and 4 GHz at tt; node a carries 5 % more
* capacitance so that the ring starts from its symmetric rest point.
.subckt standin_ring vr vss
Nn1 b a vss vss nmos_lvt l=20n nfin=560
Np1 b a vr vr pmos_lvt l=20n nfin=560
Nn2 c b vss vss nmos_lvt l=20n nfin=560
Np2 c b vr vr pmos_lvt l=20n nfin=560
Nn3 a c vss vss nmos_lvt l=20n nfin=560
Np3 a c vr vr pmos_lvt l=20n nfin=560
Ca a vss {630f*kc}
Cb b vss {600f*kc}
Cc c vss {600f*kc}
.ends standin_ring
"""


def fit_tone(t, x, f):
    """Amplitude (units of x) of x's component at f, least squares over whole periods of f from t[0].

    Model: x = c0 + c1 (t - tm) + a cos(2 pi f t) + b sin(2 pi f t), trapezoid-weighted for uneven
    steps; the drift term keeps a slow settling of vreg out of the tone. Used beside
    measure.sine_fit (offset only) as a check that the fitted window is settled."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    n = math.floor((t[-1] - t[0]) * f * (1 + 1e-12))
    if n < 1:
        raise ValueError("no whole period in the window")
    keep = t <= t[0] + n / f * (1 + 1e-12)
    t, x = t[keep], x[keep]
    dt = np.diff(t)
    w = np.empty_like(t)
    w[0], w[-1] = dt[0] / 2, dt[-1] / 2
    w[1:-1] = (dt[:-1] + dt[1:]) / 2
    wt = 2 * math.pi * f * t
    basis = np.column_stack([np.ones_like(t), t - t.mean(), np.cos(wt), np.sin(wt)])
    s = np.sqrt(w)
    coef = np.linalg.lstsq(basis * s[:, None], x * s, rcond=None)[0]
    return float(math.hypot(coef[2], coef[3]))


def window_mean(t, x, t0, t1):
    """Time-weighted mean of x over [t0, t1]."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 10:
        raise ValueError(f"window {t0:g}..{t1:g} s holds {m.sum()} samples")
    return float(np.trapezoid(x[m], t[m]) / (t[m][-1] - t[m][0]))


AC_DECADES = [(100.0, "100"), (1e3, "1k"), (1e4, "10k"), (1e5, "100k"), (1e6, "1m"), (1e7, "10m"),
              (1e8, "100m")]


def ac_figures(freq, h_vreg, h_g):
    """Transfer at each decade (dB, log-interpolated) and the gate pole: the first frequency where
    |h_g| falls 3 dB under its value at the lowest frequency. Raises on a missing, unsorted or short
    sweep, or when the pole is not inside it."""
    freq, h_vreg, h_g = (np.asarray(a, float) for a in (freq, h_vreg, h_g))
    if freq.size < 10 or freq.shape != h_vreg.shape or freq.shape != h_g.shape:
        raise ValueError("ac sweep missing or of unequal lengths")
    if np.any(np.diff(freq) <= 0) or np.any(~np.isfinite(h_vreg)) or np.any(~np.isfinite(h_g)) \
            or np.any(h_vreg <= 0) or np.any(h_g <= 0):
        raise ValueError("ac sweep not increasing or not finite and positive")
    lf = np.log10(freq)
    out = {}
    for f, name in AC_DECADES:
        if not freq[0] <= f <= freq[-1]:
            raise ValueError(f"ac sweep does not reach {f:g} Hz")
        out[f"tf_db_{name}"] = float(np.interp(math.log10(f), lf, 20 * np.log10(h_vreg)))
    g_db = 20 * np.log10(h_g / h_g[0])
    below = np.flatnonzero(g_db <= -3.0)
    if below.size == 0 or below[0] == 0:
        raise ValueError("the gate's pole is not inside the ac sweep")
    k = below[0]
    out["fg_hz"] = float(10 ** np.interp(-3.0, [g_db[k], g_db[k - 1]], [lf[k], lf[k - 1]]))
    return out


def small_signal_deck(hdr, cells, kit, vdd, iload):
    return f"""* sfreg small-signal run: en = 1, fast = 0, the ring as a DC current sink (written by benches/sfreg.py)
.include {hdr}
.include {cells}
.include {kit}
vsup vdd 0 dc {vdd:.6g} ac 1
vhi en_in 0 dc {vdd:.6g}
vlo fast_in 0 dc 0
xbuf_en 0 vdd en_in en BUFx2_ASAP7_75t_L
xbuf_fast 0 vdd fast_in fast BUFx2_ASAP7_75t_L
xreg vdd 0 en fast vreg sfreg
iload vreg 0 dc {iload:.6g}
* apart: the start switch alone, off as in sfreg (gate 0, drain at vdd, source at g's voltage), and
* the former fast switch (64-fin PMOS, gate at vdd) with 1 mV across it at g's voltage
vgs1 gs1 0 dc 0.65
vam1 gs1 s1 dc 0
nsw1 vdd 0 s1 0 nmos_lvt l=20n nfin=64
vgs2 gs2 0 dc 0.65
vgs3 gs3 0 dc 0.649
vam2 gs2 s2 dc 0
npsw s2 vdd gs3 vdd pmos_lvt l=20n nfin=64
.control
set wr_singlescale
set wr_vecnames
op
let vg = v(xreg.g)
alter vgs1 dc = vg
alter vgs2 dc = vg
alter vgs3 dc = vg - 1m
op
print v(vreg) v(xreg.g) v(xreg.d) i(vam1) i(vam2)
dc vsup {vdd - 0.01:.6g} {vdd + 0.01:.6g} 0.01
print v(vreg)
ac dec 20 10 1e9
let hv = mag(v(vreg))
let hg = mag(v(xreg.g))
wrdata sfreg_ac.txt hv hg
.endc
.end
"""


def small_signal(folder, hdr, cells, kit, vdd, iload):
    log = spice.run(small_signal_deck(hdr, cells, kit, vdd, iload), folder, "sfreg_ac", timeout=600)
    def val(name, text=log):
        hits = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not hits:
            raise spice.SpiceError(f"sfreg_ac: no {name} in the log")
        return [float(h) for h in hits]
    vreg_dc = val("v(vreg)")[0]
    g, d = val("v(xreg.g)")[0], val("v(xreg.d)")[0]
    sw, pm = val("i(vam1)")[0], val("i(vam2)")[0]
    sweep = re.search(r"(?s)Index\s+v-sweep\s+v\(vreg\)\s*-+\s*(.*?)(\n\s*\n|$)", log)
    if not sweep:
        raise spice.SpiceError("sfreg_ac: no dc sweep table in the log")
    rows = [r.split() for r in sweep.group(1).strip().splitlines() if r.split()[:1] and r.split()[0].isdigit()]
    if len(rows) != 3:
        raise spice.SpiceError(f"sfreg_ac: dc sweep has {len(rows)} points, not 3")
    vs, vr = [float(r[1]) for r in rows], [float(r[2]) for r in rows]
    w = spice.read_wrdata(folder / "sfreg_ac.txt")
    out = ac_figures(w["frequency"], w["hv"], w["hg"])
    out.update(vreg_dc_v=vreg_dc, line_dc=(vr[2] - vr[0]) / (vs[2] - vs[0]), g_drop_uv=(d - g) * 1e6,
               sw_off_pa=abs(sw) * 1e12, pmos_off_ns=abs(pm) / 1e-3 * 1e9)
    return out


def load_lines(tag, standin):
    """The ring load of copy `tag` on vload{tag}, its 13 control pins driven by kit BUFx2 cells on the
    copy's own rail vdd{tag} (band 32, fine 64), each input tied to its level through 1 kohm (the
    logic's output resistance; model/isf.py's controls: an ideal level straight at a kit cell's input
    costs Newton many more iterations a time point); returns (lines, ring node)."""
    b, f = 32, 64
    lines = []
    for name, code, bits in (("b", b, 6), ("f", f, 7)):
        for i in range(bits):
            level = f"vdd{tag}" if code >> i & 1 else "0"
            lines.append(f"rin{tag}_{name}{i} {level} s{name}{i}{tag} 1k")
            lines.append(f"xbuf{tag}_{name}{i} 0 vdd{tag} s{name}{i}{tag} {name}{i}{tag} BUFx2_ASAP7_75t_L")
    if standin:
        lines += [f"xload{tag} vload{tag} 0 standin_ring", f"iload{tag} vload{tag} 0 dc 0.5m"]
        return lines, f"xload{tag}.a"
    lines += [f"xload{tag} vload{tag} vdd{tag} 0 " + " ".join(f"b{i}{tag}" for i in range(6)) + " "
              + " ".join(f"f{i}{tag}" for i in range(7)) + f" p0{tag} p1{tag} p2{tag} dco",
              f"cp0{tag} p0{tag} 0 2f", f"cp1{tag} p1{tag} 0 2f", f"cp2{tag} p2{tag} 0 2f"]
    return lines, f"p0{tag}"


def copy_lines(tag, standin, en_src, fast_src, kick):
    """One regulator with its ring load on rail vdd{tag}: an ammeter into the regulator's vdd pin
    (power) and into the load (iload), 10 mohm of rail resistance (with none, trap aborted at tt near
    t = 0, "timestep too small" at vddr), en and fast through kit buffers on the copy's rail, their
    inputs through 1 kohm."""
    lines = [f"vamr{tag} vdd{tag} vddr_a{tag} dc 0", f"rrail{tag} vddr_a{tag} vddr{tag} 10m",
             f"xreg{tag} vddr{tag} 0 en{tag} fast{tag} vreg{tag} sfreg", f"vaml{tag} vreg{tag} vload{tag} dc 0",
             f"rin{tag}_en {en_src} sen{tag} 1k", f"xbuf{tag}_en 0 vdd{tag} sen{tag} en{tag} BUFx2_ASAP7_75t_L",
             f"rin{tag}_fast {fast_src} sfast{tag} 1k",
             f"xbuf{tag}_fast 0 vdd{tag} sfast{tag} fast{tag} BUFx2_ASAP7_75t_L"]
    load, ring = load_lines(tag, standin)
    lines += load
    if kick:
        lines.append(f"ikick{tag} 0 {ring} {isf.START_KICK}")
    return lines, ring


def control(name, t_end, vectors):
    # Gear: with trap, tt plods for over 30 minutes once the ring starts (ss and ff ran in 4 to 13);
    # at 27 steps a ring cycle or more Gear's damping is far below what this bench reads
    return f""".option method=gear
.control
set wr_singlescale
set wr_vecnames
tran {T_MAX:.3g} {t_end:.6g} 0 {T_MAX:.3g}
wrdata {name}.txt {' '.join(vectors)}
let tend = time[length(time)-1]
print tend
.endc
.end
"""


def deck(hdr, cells, kit, standin, vdd, t_end, op_copies=True):
    """Copy s, the start from en (en = 0 at the operating point; en rises at T_EN with fast high for
    T_FAST), on its own clean rail; with op_copies, copies c, l and r beside it from the operating
    point with en = 1 and fast = 0, each kicked at 20 ps: c on a clean rail, l's rail stepping up by
    DV_LINE at T_P (a T_RAMP ramp), r's carrying the 100 MHz sine from T_P."""
    t_on, t_off = T_EN, T_EN + T_FAST
    lines, ring = copy_lines("_s", standin, "en_s_in", "fast_s_in", kick=False)
    body = ["* copy s: the start", f"vs_s vdd_s 0 dc {vdd:.6g}",
            f"ven_s en_s_in 0 pwl(0 0 {t_on:.6g} 0 {t_on + 20e-12:.6g} {vdd:.6g})",
            f"vfast_s fast_s_in 0 pwl(0 0 {t_on:.6g} 0 {t_on + 20e-12:.6g} {vdd:.6g} {t_off:.6g} {vdd:.6g} "
            f"{t_off + 20e-12:.6g} 0)"] + lines
    vecs = ["v(vreg_s)", "v(vdd_s)", "v(en_s)", f"v({ring})"]
    if op_copies:
        rails = {"c": f"vs_c vdd_c 0 dc {vdd:.6g}",
                 "l": f"vs_l vdd_l 0 pwl(0 {vdd:.6g} {T_P:.6g} {vdd:.6g} {T_P + T_RAMP:.6g} {vdd + DV_LINE:.6g})",
                 "r": f"vs_r vdd_r 0 dc {vdd:.6g} sin({vdd:.6g} {A_RIP:.6g} {F_RIP:.6g} {T_P:.6g} 0 0)"}
        body.append(f"* en's input of copies c, l and r: DC at the corner's vdd\nven_on en_on 0 dc {vdd:.6g}")
        for tag in OP_COPIES:
            lines, ring = copy_lines(f"_{tag}", standin, "en_on", "0", kick=True)
            body += [f"* copy {tag}", rails[tag]] + lines
            vecs += [f"v(vreg_{tag})", f"v(vdd_{tag})"]
            if tag == "c":
                vecs += [f"v({ring})", "i(vamr_c)", "i(vaml_c)"]
    return f"""* sfreg bench: the start{", and three copies from the operating point with the regulator on" if op_copies else ""} (written by benches/sfreg.py)
.include {hdr}
.include {cells}
.include {kit}
{f".include {standin}" if standin else ""}
{chr(10).join(body)}
.save {' '.join(vecs)}
""" + control("sfreg_tran" if op_copies else "sfreg_start", t_end, vecs)


def increasing(w, names):
    """The waveforms with ngspice's repeated time points (at a breakpoint) dropped."""
    t = w["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    return t[keep], {n: w[n][keep] for n in names}


def start_time(t, vreg, en, vdd, final, hold):
    """start_us: en's rise at the pin (vdd/2) to the last time the SMOOTH mean of vreg lies outside
    SETTLE_BAND of `final`. None when the mean is outside within the run's last `hold` (not shown
    settled). Raises when en never rises."""
    t_en = float(measure.crossings(t, en, measure.half_supply(vdd, t), "rise")[0])
    grid = np.arange(t_en, t[-1] - SMOOTH / 2, SMOOTH / 10)
    cum = np.concatenate([[0], np.cumsum(np.diff(t) * (vreg[1:] + vreg[:-1]) / 2)])
    smooth = (np.interp(grid + SMOOTH / 2, t, cum) - np.interp(grid - SMOOTH / 2, t, cum)) / SMOOTH
    outside = np.flatnonzero(np.abs(smooth - final) > SETTLE_BAND * final)
    if outside.size == 0:
        raise ValueError("vreg is inside the band from en's rise on: no start to time")
    if grid[outside[-1]] > t[-1] - hold:
        return None
    return (grid[outside[-1]] - t_en) * 1e6


def main():
    folder = spice.run_folder(f"sfreg/{spice.corner_name()}")
    hdr = spice.header(folder)
    cv = spice.corner_values()
    vdd = cv["vdd"]
    names = ["sfreg"]
    if "SIGNOFF_NETLIST" in os.environ or (spice.ROOT / "spice/dco.sp").is_file():
        names.append("dco")
    cells = spice.netlist(folder, names)
    has_dco = re.search(r"(?im)^\s*\.subckt\s+dco\s", Path(cells).read_text()) is not None
    standin = None
    if not has_dco:
        standin = folder / "standin_ring.sp"
        standin.write_text(STANDIN_RING)
        print("sfreg bench: no dco in the netlist; the stand-in ring is the load", file=sys.stderr)
    kit = spice.kit_cells(folder, ["BUFx2_ASAP7_75t_L"])

    # one run as long as the longer of copy s's start and the op copies' window needs (they end
    # together)
    # together); two steps more so that the window's last sine period ends on samples
    t_end = max(T_EN + T_FAST + START_HOLD, T_W + FIT_CYCLES / F_RIP) + 2 * T_MAX
    spice.run(deck(hdr, cells, kit, standin, vdd, t_end), folder, "sfreg_tran", stop_time=t_end, timeout=3000)
    w_all = spice.read_wrdata(folder / "sfreg_tran.txt")

    # copies c, l, r: copy c's settled figures, the line step and the ripple as differences from copy c
    ring = "v(xload_c.a)" if standin else "v(p0_c)"
    t, w = increasing(w_all, [n for n in w_all if n != "time"])
    a0, a1 = T_W, T_W + FIT_CYCLES / F_RIP
    vreg_v = window_mean(t, w["v(vreg_c)"], a0, a1)
    iload = window_mean(t, w["i(vaml_c)"], a0, a1)            # both flow + to - through the ammeter
    power = window_mean(t, w["i(vamr_c)"] * w["v(vdd_c)"], a0, a1)
    # the ring must be running: its node crosses vreg/2 (R8) all through the window
    m = (t >= a0) & (t <= a1)
    edges = measure.crossings(t[m], w[ring][m], measure.half_supply(w["v(vreg_c)"][m], t[m]), "rise",
                              min_count=20)
    if edges[-1] < a1 - 2e-9 or np.diff(edges).max() > 3 * np.median(np.diff(edges)):
        raise spice.SpiceError("copy c's ring stopped or skipped in the window")
    f_ring = measure.frequency(edges)
    dv_reg = window_mean(t, w["v(vreg_l)"] - w["v(vreg_c)"], a0, a1)
    dv_rail = window_mean(t, w["v(vdd_l)"] - w["v(vdd_c)"], a0, a1)
    line_reg = dv_reg / dv_rail
    # the fits take whole sine periods from their first sample: widen the window by a step each side
    # so that samples a little inside its ends can't cost a period
    mf = (t >= a0 - T_MAX) & (t <= a1 + T_MAX)
    x_reg, x_rail = (w["v(vreg_r)"] - w["v(vreg_c)"])[mf], (w["v(vdd_r)"] - w["v(vdd_c)"])[mf]
    a_vdd, _ = measure.sine_fit(t[mf], x_rail, F_RIP)
    a_reg, _ = measure.sine_fit(t[mf], x_reg, F_RIP)
    ripple_db = 20 * math.log10(a_reg / a_vdd)
    check_db = 20 * math.log10(fit_tone(t[mf], x_reg, F_RIP) / fit_tone(t[mf], x_rail, F_RIP))
    if abs(check_db - ripple_db) > 1.0:
        raise spice.SpiceError(f"ripple fit with and without drift differ ({ripple_db:.1f} / {check_db:.1f} dB): "
                               "vreg is not settled in the fitted window")

    # copy s: the start, against copy c's settled vreg (the same corner, load and code)
    s = {k: w[k] for k in ("v(vreg_s)", "v(en_s)", "v(vdd_s)")}
    start_us = start_time(t, s["v(vreg_s)"], s["v(en_s)"], s["v(vdd_s)"], vreg_v, START_HOLD)
    if start_us is None:
        t_long = T_EN + START_BOUND + START_HOLD
        spice.run(deck(hdr, cells, kit, standin, vdd, t_long, op_copies=False), folder, "sfreg_start",
                  stop_time=t_long, timeout=3000)
        t, s = increasing(spice.read_wrdata(folder / "sfreg_start.txt"), ["v(vreg_s)", "v(en_s)", "v(vdd_s)"])
        start_us = start_time(t, s["v(vreg_s)"], s["v(en_s)"], s["v(vdd_s)"], vreg_v, START_HOLD)
        if start_us is None:
            raise spice.SpiceError(f"vreg not within 1 % of its final value ({vreg_v:.4f} V) "
                                   f"{START_BOUND * 1e6:g} us after en")
    vreg_end = window_mean(t, s["v(vreg_s)"], t[-1] - START_HOLD, t[-1])

    print(f"ripple_db = {ripple_db:.2f}")
    print(f"start_us = {start_us:.4f}")
    print(f"vreg_v = {vreg_v:.4f}")
    print(f"line_reg = {line_reg:.4f}")
    print(f"iload_ma = {iload * 1e3:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"f_ring_ghz = {f_ring * 1e-9:.3f}")
    print(f"load_is_dco = {int(has_dco)}")

    ss = small_signal(folder, hdr, cells, kit, vdd, iload)
    for k, v in ss.items():
        print(f"{k} = {v:.6g}")
    diff = ss["tf_db_100m"] - ripple_db
    print(f"ac_minus_tran_db = {diff:.3f}")
    print(f"vreg_creep_mv = {(vreg_end - vreg_v) * 1e3:.3f}")
    print(f"op_vs_dc_mv = {(vreg_v - ss['vreg_dc_v']) * 1e3:.3f}")
    print(spice.iteration_line())
    if abs(diff) > 3.0:
        raise spice.SpiceError(f"ac transfer at 100 MHz ({ss['tf_db_100m']:.1f} dB) and the transient's "
                               f"({ripple_db:.1f} dB) differ by more than 3 dB")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, OSError) as exc:
        print(f"sfreg bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
