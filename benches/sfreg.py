"""Regulator bench: sfreg feeding the DCO ring, at one corner (signoff command bench `sfreg`).

One transient, schematic, at the corner of model/spice.py's header (SIGNOFF_CORNER by hand):

  0 .. T_EN       en = 0 (the operating point: regulator off, vreg at 0)
  T_EN            en rises (kit BUFx2 on vdd); fast is high from T_EN to T_EN + 100 ns
  T_EN .. T_STEP  start-up, then settled: vreg_v, iload_ma, power_mw from [T_STEP - 80 ns, T_STEP]
  T_STEP          vdd rises by DV_LINE (a 20 ns ramp, slow against the ring, then held)
  T_STEP .. T_RIP line regulation: mean vreg over [T_RIP - 100 ns, T_RIP] against the first window
  T_RIP ..        a 10 mV peak 100 MHz sine on vdd; ripple_db fitted over [T_RIP + 50 ns, T_END]

The load is the DCO (spice/dco.sp, band 32 and fine 64 set through kit BUFx2 cells on the rippled
vdd). If the netlist holds no dco yet, a stand-in 3-inverter ring (about 3.5 mA at 0.45 V, 4 GHz at tt)
plus a 0.5 mA DC sink is written into the run folder and used; a note on stderr says so.

Then a small-signal run (.op, .dc, .ac) of sfreg alone with en = 1, fast = 0 and the ring replaced by
a DC current sink equal to the ring's mean current in the transient: the settled vreg (vreg_dc_v),
the DC line regulation (line_dc, vdd +/- 10 mV), the drop across Rf from the gate node's leakage
(g_drop_uv), the vdd -> vreg transfer at each decade from 100 Hz to 100 MHz (tf_db_100 ... tf_db_100m),
the gate's pole (fg_hz: |v(g)/v(vdd)| 3 dB under its 10 Hz value), and the transfer at 100 MHz
against the transient's ripple_db (ac_minus_tran_db; more than 3 dB apart fails the bench). In the
same deck, apart from the regulator: the start switch alone (64-fin NMOS off, gate 0, drain at vdd,
source at g's voltage: sw_off_pa) and the former 64-fin PMOS fast switch (gate at vdd, 1 mV across
at g's voltage: pmos_off_ns, its off-conductance).

The transient's line_reg is now the vdd step's effect 400 ns later (the gate filter's corner is far
below, so it reads the follower's drain and Cgd paths, not the DC regulation).
Prints: ripple_db, start_us, vreg_v, line_reg, iload_ma, power_mw (and load_is_dco), and the
small-signal figures above. Exits non-zero if a simulation fails or any figure can't be measured.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure, spice  # noqa: E402

T_EN = 10e-9            # en rises
T_FAST = 100e-9         # fast high for the first 100 ns after en
T_STEP = 700e-9         # slow vdd step for the line regulation
DV_LINE = 10e-3         # its size
T_RIP = 1100e-9         # ripple sine starts
T_END = 1350e-9         # 50 ns to settle the sine, then 20 whole cycles fitted
F_RIP = 100e6
A_RIP = 10e-3
T_MAX = 5e-12           # 50 steps a cycle at 4 GHz
SMOOTH = 1e-9           # vreg averaged over 1 ns (several ring cycles) for the settling check
SETTLE_BAND = 0.01      # within 1 % of the final value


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


def deck(hdr, cells, kit, standin, vdd):
    b, f = 32, 64
    ctl = []
    for name, code, bits in (("b", b, 6), ("f", f, 7)):
        for i in range(bits):
            level = "vdd" if code >> i & 1 else "0"
            ctl.append(f"xbuf_{name}{i} 0 vdd {level} {name}{i} BUFx2_ASAP7_75t_L")
    if standin:
        load = [f".include {standin}", "xload vload 0 standin_ring", "iload vload 0 dc 0.5m"]
    else:
        load = ["xload vload vdd 0 " + " ".join(f"b{i}" for i in range(6)) + " "
                + " ".join(f"f{i}" for i in range(7)) + " p0 p1 p2 dco",
                "cp0 p0 0 2f", "cp1 p1 0 2f", "cp2 p2 0 2f"]
    t_fast_off = T_EN + T_FAST
    ring = "xload.a" if standin else "p0"
    return f"""* sfreg bench: start-up, line step, 100 MHz ripple (written by benches/sfreg.py)
.include {hdr}
.include {cells}
.include {kit}
* the digital rail: DC, a slow step, then the 10 mV peak 100 MHz sine
vdc vdd_a 0 dc {vdd:.6g}
vstep vdd_b vdd_a pwl(0 0 {T_STEP:.6g} 0 {T_STEP + 20e-9:.6g} {DV_LINE:.6g})
vsin vdd vdd_b sin(0 {A_RIP:.6g} {F_RIP:.6g} {T_RIP:.6g} 0 0)
* ammeter into the regulator's vdd pin (power) and into the load (iload); 10 mohm of rail
* resistance (with none, trap aborted at tt near t = 0, "timestep too small" at vddr)
vamr vdd vddr_a dc 0
rrail vddr_a vddr 10m
xreg vddr 0 en fast vreg sfreg
vaml vreg vload dc 0
{chr(10).join(load)}
* en and fast from kit buffers on the rippled rail
ven en_in 0 pwl(0 0 {T_EN:.6g} 0 {T_EN + 20e-12:.6g} {vdd:.6g})
vfast fast_in 0 pwl(0 0 {T_EN:.6g} 0 {T_EN + 20e-12:.6g} {vdd:.6g} {t_fast_off:.6g} {vdd:.6g} {t_fast_off + 20e-12:.6g} 0)
xbuf_en 0 vdd en_in en BUFx2_ASAP7_75t_L
xbuf_fast 0 vdd fast_in fast BUFx2_ASAP7_75t_L
{chr(10).join(ctl)}
.save v(vreg) v(vdd) v(en) v({ring}) i(vamr) i(vaml)
* Gear: with trap, tt plods for over 30 minutes once the ring starts (ss and ff ran in 4 to 13);
* at 50 steps a ring cycle Gear's damping is far below what this bench reads
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran {T_MAX:.3g} {T_END:.6g} 0 {T_MAX:.3g}
wrdata sfreg_tran.txt v(vreg) v(vdd) v(en) v({ring}) i(vamr) i(vaml)
let tend = time[length(time)-1]
print tend
.endc
.end
"""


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
    spice.run(deck(hdr, cells, kit, standin, vdd), folder, "sfreg_tran", stop_time=T_END, timeout=3000)
    w = spice.read_wrdata(folder / "sfreg_tran.txt")
    t = w["time"]
    vreg, vrail, en = w["v(vreg)"], w["v(vdd)"], w["v(en)"]
    ring = w["v(xload.a)"] if standin else w["v(p0)"]
    # ngspice can repeat a time point at a breakpoint: keep strictly increasing samples
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, vreg, vrail, en, ring = t[keep], vreg[keep], vrail[keep], en[keep], ring[keep]
    i_reg, i_load = w["i(vamr)"][keep], w["i(vaml)"][keep]     # both flow + to - through the ammeter

    # settled values, before the line step
    a0, a1 = T_STEP - 80e-9, T_STEP
    vreg_v = window_mean(t, vreg, a0, a1)
    iload = window_mean(t, i_load, a0, a1)
    power = window_mean(t, i_reg * vrail, a0, a1)
    # the ring must be running: its node crosses vreg/2 (R8) all through the ripple window
    m = t >= a0
    edges = measure.crossings(t[m], ring[m], measure.half_supply(vreg[m], t[m]), "rise", min_count=100)
    if edges[-1] < T_END - 2e-9 or np.diff(edges).max() > 3 * np.median(np.diff(edges)):
        raise spice.SpiceError("the ring stopped or skipped during the run")
    f_ring = measure.frequency(edges[edges >= T_RIP])

    # start-up: en's rise at the pin (vdd/2), then the last time the 1 ns mean of vreg leaves +/-1 %
    t_en = float(measure.crossings(t, en, measure.half_supply(vrail[t < a1], t[t < a1]), "rise")[0])
    grid = np.arange(t_en, a1, SMOOTH / 10)
    cum = np.concatenate([[0], np.cumsum(np.diff(t) * (vreg[1:] + vreg[:-1]) / 2)])
    smooth = (np.interp(grid + SMOOTH / 2, t, cum) - np.interp(grid - SMOOTH / 2, t, cum)) / SMOOTH
    outside = np.flatnonzero(np.abs(smooth - vreg_v) > SETTLE_BAND * vreg_v)
    if outside.size == 0 or grid[outside[-1]] > a0:
        raise spice.SpiceError(f"vreg not settled within 1 % before {a0 * 1e6:.2f} us")
    start_us = (grid[outside[-1]] - t_en) * 1e6

    # line regulation: slow step of the rail
    b0, b1 = T_RIP - 100e-9, T_RIP
    dv_reg = window_mean(t, vreg, b0, b1) - vreg_v
    dv_rail = window_mean(t, vrail, b0, b1) - window_mean(t, vrail, a0, a1)
    line_reg = dv_reg / dv_rail

    # ripple transfer at 100 MHz, whole cycles of the sine
    m = t >= T_RIP + 50e-9
    a_vdd, _ = measure.sine_fit(t[m], vrail[m], F_RIP)
    a_reg, _ = measure.sine_fit(t[m], vreg[m], F_RIP)
    ripple_db = 20 * math.log10(a_reg / a_vdd)
    check_db = 20 * math.log10(fit_tone(t[m], vreg[m], F_RIP) / fit_tone(t[m], vrail[m], F_RIP))
    if abs(check_db - ripple_db) > 1.0:
        raise spice.SpiceError(f"ripple fit with and without drift differ ({ripple_db:.1f} / {check_db:.1f} dB): "
                               "vreg is not settled in the fitted window")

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
    print(f"vreg_creep_mv = {(vreg_v - ss['vreg_dc_v']) * 1e3:.3f}")
    if abs(diff) > 3.0:
        raise spice.SpiceError(f"ac transfer at 100 MHz ({ss['tf_db_100m']:.1f} dB) and the transient's "
                               f"({ripple_db:.1f} dB) differ by more than 3 dB")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, OSError) as exc:
        print(f"sfreg bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
