"""obuf bench: the output buffer driven like the DCO's ring node, at one corner (schematic).

Source: a pulse with 15 ps edges at 4.0 GHz drives an inverter of kit transistors (8 + 8 fins) on
its own rail at the ring's supply for the corner (vreg 0.45 V tt, 0.43 V ss, 0.47 V ff), with 2 fF
of ring-node load beside obuf's input: `in` swings 0 to vreg with the edges and the output
resistance of a ring stage. `out` carries the ADC's 100 fF clock load, `loc` 3 fF (divider and
retime clock inputs).

Runs (ngspice, in this bench's run folder), at a time step of at most 1.25 ps (200 points a cycle):
  source    3 ns of the driver with obuf as its load: the pulse's high time is set so that `in`
            has 50 % duty at vreg / 2 in the run below.
  all       every copy below in one deck, each with its own driver stage from the one pulse source
            (the copies share only ideal sources, and ngspice counts one iteration a time point of
            the whole circuit, so the run costs what its longest copy alone would), for SETTLE
            (the self-bias) and then as long as the longest window:
  nominal   duty at out and loc (edges at vdd/2), delay in -> out (in at vreg/2, out at vdd/2),
            power from obuf's vdd (its own source), and the capacitance obuf presents to the ring
            node (charge that the source delivers into `in` over a rising edge / the swing of `in`).
  ripple    vdd + 10 mV peak at 100 MHz from SETTLE; each rising (and falling) edge's delay in -> out
            is fitted with c + A sin(wt) + B cos(wt) over RIPPLE_PERIODS ripple period after SETTLE.
            The ripple runs from T_RIP0 (the operating point), so the self-bias's response to it has
            settled with the rest by SETTLE: a ripple that started at SETTLE left an onset transient
            in the one-period window (at tt the sensitivity read -0.0348 ps/mV over two periods,
            -0.0354 over one, -0.0317 with a drift term beside the sine). The sensitivity
            is sqrt(A^2 + B^2) / 10 mV, signed by the in-phase part A: the obuf term of the supply
            prediction (delay rises with vdd when positive). Its phase is printed beside it.
  seedNN    the mismatch copies: 16 fixed seeds (1..16). For each, numpy.random.default_rng(seed)
            draws one normal offset of sigma 15 mV per device, in the order the devices appear in
            spice/obuf.sp, and a copy of the netlist in the run folder gets `delvtrand=<offset>` on
            each device line and its subcircuit's own name (the cells' file that the run includes:
            signoff's netlist, or spice/obuf.sp by hand). The driver is not varied (it stands for
            the ring). Each seed's duty at out over the whole cycles after SETTLE.

Prints `name = number` lines; exits non-zero if any simulation fails or a figure can't be read.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure, spice  # noqa: E402

FREQ = 4.0e9
PERIOD = 1.0 / FREQ
EDGE = 15e-12               # source pulse edges
VREG = {"tt": 0.45, "ss": 0.43, "ff": 0.47}
SETTLE = 15e-9              # self-bias settling (time constant about 5 ns at ss) before any figure is read
MEAS_CYCLES = 16
RIPPLE_F = 100e6
RIPPLE_V = 10e-3
T_RIP0 = 0.0               # the ripple's start (its phase origin)
RIPPLE_PERIODS = 1         # whole 100 MHz periods fitted: 40 rising and 40 falling edges for the fit's
                           # three terms
SEEDS = list(range(1, 17))
SIGMA = 0.015
MISMATCH_CYCLES = 8
TSTEP = 1.25e-12            # max step: 200 points a cycle (the duty bench's rule)
T_CAL = 3e-9                # the source's calibration run
CLOAD_OUT = 100e-15
CLOAD_LOC = 3e-15
CRING = 2e-15


def crossings(t, v, thr, rising):
    """Edge times by linear interpolation at thr (model/measure.py)."""
    return measure.crossings(t, v, thr, "rise" if rising else "fall")


def duty(t, v, thr, t_from):
    """Mean high fraction over whole cycles after t_from, and the mean period (model/measure.py)."""
    m = t >= t_from
    pct = measure.duty(t[m], v[m], thr)
    r = measure.crossings(t[m], v[m], thr, "rise", min_count=2)
    return pct / 100, float(np.mean(np.diff(r)))


def delays(tin, tout):
    """Each out edge's delay from the latest in edge before it: (out edge times, delays)."""
    pairs = []
    for to in tout:
        prior = tin[tin < to]
        if len(prior):
            pairs.append((to, to - prior[-1]))
    if not pairs:
        raise spice.SpiceError("no edge pairs to read a delay")
    a = np.array(pairs)
    return a[:, 0], a[:, 1]


def source_pwl(vreg, tstop, skew):
    """Trapezoid at FREQ with EDGE-long edges that starts at its own mid level, so that the
    operating point already holds `in` near its mean and the self-bias needs no long settling.
    Its high phase is PERIOD / 2 + skew: the calibration run sets skew so that `in`, after the
    driver stage, has 50 % duty at vreg / 2 (the driver's rise and fall differ at 0.45 V)."""
    hi, lo = PERIOD / 2 + skew - EDGE, PERIOD / 2 - skew - EDGE
    pts = [(0.0, vreg / 2)]
    t = EDGE / 2
    pts.append((t, vreg))
    while t < tstop:
        t += hi
        pts.append((t, vreg))
        t += EDGE
        pts.append((t, 0.0))
        t += lo
        pts.append((t, 0.0))
        t += EDGE
        pts.append((t, vreg))
    return " ".join(f"{a:.6g} {b:.6g}" for a, b in pts)


def deck(folder, cells, tstop, vdd_src, name, skew=0.0):
    vreg = VREG[spice.corner_name()]
    return f"""* obuf bench: {name}
.include {spice.header(folder)}
.include {cells}
.param vreg={vreg}
vsup vdd 0 {vdd_src}
vring vring 0 {{vreg}}
* the ring-like source: pulse with {EDGE * 1e12:g} ps edges into a stage of kit transistors on vreg
vp drv 0 pwl({source_pwl(vreg, tstop, skew)})
Ndp d drv vring vring pmos_lvt l=20n nfin=8
Ndn d drv 0 0 nmos_lvt l=20n nfin=8
Cring d 0 {CRING}
vsense d in 0
x1 in out loc vdd 0 obuf
Cl out 0 {CLOAD_OUT}
Cloc loc 0 {CLOAD_LOC}
.control
set wr_singlescale
set wr_vecnames
tran {TSTEP} {tstop} 0 {TSTEP}
wrdata {name}.dat v(in) v(out) v(loc) i(vsense) i(vsup) v(vdd)
let tend = time[length(time)-1]
print tend
.endc
.end
"""


def simulate(folder, cells, tstop, vdd_src, name, skew=0.0):
    spice.run(deck(folder, cells, tstop, vdd_src, name, skew), folder, name, stop_time=tstop)
    return spice.read_wrdata(Path(folder) / f"{name}.dat")


def mismatch_cells(folder, seed, cells):
    """A copy of the cells' netlist (signoff's, or spice/obuf.sp) with one delvtrand draw per
    device, in file order (fixed seed)."""
    src = Path(cells).read_text().split("\n")
    devices = [i for i, line in enumerate(src) if line[:1].upper() == "N"]
    offsets = np.random.default_rng(seed).normal(0.0, SIGMA, len(devices))
    for i, d in zip(devices, offsets):
        src[i] = f"{src[i]} delvtrand={d:.6g}"
    path = Path(folder) / f"obuf_seed{seed:02d}.sp"
    path.write_text("\n".join(src))
    return path, len(devices)


def seed_cells(folder, seed, cells):
    """mismatch_cells's copy with its subcircuit renamed obuf_sNN, so that every seed can sit in one
    deck. Returns (path, subcircuit name, devices drawn)."""
    path, ndev = mismatch_cells(folder, seed, cells)
    text = Path(path).read_text()
    if len(re.findall(r"(?im)^\s*\.subckt\s", text)) != 1:
        raise spice.SpiceError(f"{path}: the mismatch copy must hold the obuf subcircuit alone")
    name = f"obuf_s{seed:02d}"
    text, n1 = re.subn(r"(?im)^(\s*\.subckt\s+)obuf\b", rf"\g<1>{name}", text)
    text, n2 = re.subn(r"(?im)^(\s*\.ends)(\s+obuf)?\b", rf"\g<1> {name}", text)
    if n1 != 1 or n2 != 1:
        raise spice.SpiceError(f"{path}: no single .subckt obuf ... .ends to rename")
    Path(path).write_text(text)
    return path, name, ndev


def copy_lines(tag, rail, subckt):
    """One copy: the ring-like driver stage on vreg from the shared pulse, 2 fF of ring node, obuf on
    `rail` and its loads."""
    return [f"Ndp{tag} d{tag} drv vring vring pmos_lvt l=20n nfin=8",
            f"Ndn{tag} d{tag} drv 0 0 nmos_lvt l=20n nfin=8",
            f"Cring{tag} d{tag} 0 {CRING}", f"vsense{tag} d{tag} in{tag} 0",
            f"x{tag} in{tag} out{tag} loc{tag} {rail} 0 {subckt}",
            f"Cl{tag} out{tag} 0 {CLOAD_OUT}", f"Cloc{tag} loc{tag} 0 {CLOAD_LOC}"]


def all_deck(folder, cells, seeds, tstop, skew):
    """The nominal copy (own vdd source, for its power), the ripple copy (vdd + 10 mV peak at 100 MHz
    from T_RIP0) and the seeds' copies (a shared clean vdd) in one deck, all driven from one pulse
    source through their own driver stages. seeds: [(seed, netlist, subcircuit)]."""
    vreg = VREG[spice.corner_name()]
    lines = [f"* obuf bench: nominal, ripple and {len(seeds)} mismatch copies (written by benches/obuf.py)",
             f".include {spice.header(folder)}", f".include {cells}"]
    lines += [f".include {path}" for _, path, _ in seeds]
    lines += [f".param vreg={vreg}", "vring vring 0 {vreg}",
              f"* the ring-like source: pulse with {EDGE * 1e12:g} ps edges into each copy's stage of kit transistors on vreg",
              f"vp drv 0 pwl({source_pwl(vreg, tstop, skew)})",
              "vsupn vddn 0 {vdd}", f"vsupr vddr 0 dc 0 sin({{vdd}} {RIPPLE_V} {RIPPLE_F} {T_RIP0})",
              "vsups vdds 0 {vdd}"]
    lines += copy_lines("n", "vddn", "obuf") + copy_lines("r", "vddr", "obuf")
    vecs = ["v(inn)", "v(outn)", "v(locn)", "i(vsensen)", "i(vsupn)", "v(vddn)", "v(inr)", "v(outr)"]
    for seed, _, name in seeds:
        lines += copy_lines(f"s{seed:02d}", "vdds", name)
        vecs.append(f"v(outs{seed:02d})")
    return "\n".join(lines) + f"""
.control
set wr_singlescale
set wr_vecnames
tran {TSTEP} {tstop} 0 {TSTEP}
wrdata all.dat {' '.join(vecs)}
let tend = time[length(time)-1]
print tend
.endc
.end
"""


def main():
    folder = spice.run_folder(f"obuf/{spice.corner_name()}")
    vdd = spice.corner_values()["vdd"]
    vreg = VREG[spice.corner_name()]
    cells = spice.netlist(folder, ["obuf"])
    t_meas = SETTLE
    t_nom = SETTLE + MEAS_CYCLES * PERIOD + PERIOD
    t_rip = SETTLE + RIPPLE_PERIODS / RIPPLE_F + 2 * PERIOD
    t_mis = SETTLE + MISMATCH_CYCLES * PERIOD + PERIOD

    # calibration: the source's duty at `in` (vreg / 2) set to 50 % with obuf as its load
    d = simulate(folder, cells, T_CAL, "{vdd}", "source")
    d_in = duty(d["time"], d["v(in)"], vreg / 2, 1e-9)[0]
    skew = (d_in - 0.5) * PERIOD

    # one run of every copy (nominal, ripple, the seeds): as long as the longest of them needs
    seeds = []
    ndev = 0
    for seed in SEEDS:
        path, name, ndev = seed_cells(folder, seed, cells)
        seeds.append((seed, path, name))
    t_all = max(t_nom, t_rip, t_mis)
    spice.run(all_deck(folder, cells, seeds, t_all, skew), folder, "all", stop_time=t_all)
    w = spice.read_wrdata(Path(folder) / "all.dat")
    data = {"nominal": {"time": w["time"], "v(in)": w["v(inn)"], "v(out)": w["v(outn)"], "v(loc)": w["v(locn)"],
                        "i(vsense)": w["i(vsensen)"], "i(vsup)": w["i(vsupn)"], "v(vdd)": w["v(vddn)"]},
            "ripple": {"time": w["time"], "v(in)": w["v(inr)"], "v(out)": w["v(outr)"]}}
    for seed in SEEDS:
        data[f"seed{seed:02d}"] = {"time": w["time"], "v(out)": w[f"v(outs{seed:02d})"]}

    # nominal run
    d = data["nominal"]
    t = d["time"]
    win = t >= t_meas
    duty_out, per = duty(t, d["v(out)"], vdd / 2, t_meas)
    duty_loc, per_loc = duty(t, d["v(loc)"], vdd / 2, t_meas)
    duty_in = duty(t, d["v(in)"], vreg / 2, t_meas)[0]
    tin_r = crossings(t, d["v(in)"], vreg / 2, True)
    tin_f = crossings(t, d["v(in)"], vreg / 2, False)
    tout_r = crossings(t, d["v(out)"], vdd / 2, True)
    tout_f = crossings(t, d["v(out)"], vdd / 2, False)
    tloc_r = crossings(t, d["v(loc)"], vdd / 2, True)
    tpd_r = np.mean(delays(tin_r, tout_r[tout_r > t_meas])[1])
    tpd_f = np.mean(delays(tin_f, tout_f[tout_f > t_meas])[1])
    tpd_loc = np.mean(delays(tin_r, tloc_r[tloc_r > t_meas])[1])
    # power over whole cycles of out
    r = tout_r[tout_r > t_meas]
    sel = (t >= r[0]) & (t <= r[-1])
    p = -np.trapezoid(d["i(vsup)"][sel] * d["v(vdd)"][sel], t[sel]) / (r[-1] - r[0])
    # input capacitance: charge into `in` over each rising half cycle / swing of `in`
    vin = d["v(in)"][win]
    swing = vin.max() - vin.min()
    q = []
    for a in tin_r[tin_r > t_meas][:-1]:
        s = (t >= a - PERIOD / 4) & (t <= a + PERIOD / 4)
        q.append(np.trapezoid(d["i(vsense)"][s], t[s]))
    cin = np.mean(q) / swing   # ngspice's current through vsense is positive from d into `in`
    # edge rate of `in`, 20 to 80 % of its swing
    lo, hi = vin.min() + 0.2 * swing, vin.min() + 0.8 * swing
    tr_in = np.mean(crossings(t, d["v(in)"], hi, True)[-4:] - crossings(t, d["v(in)"], lo, True)[-4:])

    # ripple run: delay against the 100 MHz ripple's phase
    d = data["ripple"]
    t = d["time"]
    sens = {}
    for edge, rising in (("rise", True), ("fall", False)):
        ti = crossings(t, d["v(in)"], vreg / 2, rising)
        to = crossings(t, d["v(out)"], vdd / 2, rising)
        to = to[(to > SETTLE) & (to < SETTLE + RIPPLE_PERIODS / RIPPLE_F)]
        te, dl = delays(ti, to)
        w = 2 * np.pi * RIPPLE_F * (te - T_RIP0)
        m = np.column_stack([np.ones_like(w), np.sin(w), np.cos(w)])
        c, a, b = np.linalg.lstsq(m, dl, rcond=None)[0]
        resid = dl - m @ np.array([c, a, b])
        sens[edge] = (np.sign(a) * np.hypot(a, b) / (RIPPLE_V * 1e3) * 1e12,
                      np.degrees(np.arctan2(b, a)), 2 * np.hypot(a, b) * 1e12,
                      float(np.std(resid)) * 1e12)

    # mismatch run
    duties = []
    for seed in SEEDS:
        d = data[f"seed{seed:02d}"]
        duties.append(duty(d["time"], d["v(out)"], vdd / 2, SETTLE)[0])

    out = {
        "duty_pct": 100 * duty_out,
        "in_duty_pct": 100 * duty_in,
        "source_skew_ps": 1e12 * skew,
        "freq_ghz": 1e-9 / per,
        "loc_duty_pct": 100 * duty_loc,
        "loc_freq_ghz": 1e-9 / per_loc,
        "tpd_ps": 1e12 * (tpd_r + tpd_f) / 2,
        "tpd_rise_ps": 1e12 * tpd_r,
        "tpd_fall_ps": 1e12 * tpd_f,
        "tpd_loc_ps": 1e12 * tpd_loc,
        "dtpd_dvdd_ps_per_mv": sens["rise"][0],
        "dtpd_dvdd_phase_deg": sens["rise"][1],
        "sj_obuf_pp_ps": sens["rise"][2],
        "dtpd_dvdd_fall_ps_per_mv": sens["fall"][0],
        "ripple_fit_resid_ps": max(sens["rise"][3], sens["fall"][3]),
        "power_mw": 1e3 * p,
        "cin_ff": 1e15 * cin,
        "in_swing_v": swing,
        "in_rise_20_80_ps": 1e12 * tr_in,
        "duty_min_pct": 100 * min(duties),
        "duty_max_pct": 100 * max(duties),
        "samples": len(duties),
        "vth_sigma_mv": 1e3 * SIGMA,
        "mismatch_devices": ndev,
    }
    for k, v in out.items():
        if not np.isfinite(v):
            raise spice.SpiceError(f"{k} is not a number")
        print(f"{k} = {v:.6g}")
    print(spice.iteration_line())


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, IndexError) as exc:
        print(f"obuf bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
