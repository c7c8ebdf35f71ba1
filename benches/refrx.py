"""refrx bench: the reference receiver fed from a 50 ohm source, at one corner (schematic).

Source: a 250 MHz sine from a 50 ohm source (its resistor is noiseless: the source's own noise is
not refrx's), with 0.6 V peak open circuit, so 0.3 V peak at the terminated `refin`. `ref` carries
3 fF: the bang-bang detector's clock input (about 2 fF) and a standard-cell input (about 1 fF).

One ngspice run:
  op, noise   the operating point is the instant the sine crosses its mean (s1 sits at its trip point
              and so, with equal trip points, does s2): `.noise` there gives the output noise at s1's
              output n1 and at s2's output n2, integrated from 10 kHz to 100 GHz (every device of
              refrx, Rt and Rfb included; flicker as the model card's BSIM-CMG defaults give it).
  tran        six cycles; figures from the last three: duty at `ref` (vdd/2), delay from the falling
              zero crossing at `refin` to the rising edge of `ref`, power from vdd over whole cycles,
              and the slopes at `a` (s1's input), n1 and n2 where each crosses its operating-point level.

Added jitter (an estimate, not a transient figure: ngspice's devices are silent in a transient).
s2 decides: it switches when n1 crosses its trip point, so the timing error is the noise at n1, as s2
follows it, over the slope of n1 there. jitter_est_ps = (rms noise at n2 / s2's gain at 1 MHz) / slope
at n1: s1's and the resistors' noise filtered by s2's band, plus s2's own, referred to n1.
jitter_n1_ps = rms noise at n1 / slope at n1 counts all of n1's noise up to 100 GHz, which s2 cannot
follow: an upper bound, printed beside it. The slopes are the transient's at the operating-point
level (the instant each stage is at its bias, where .noise is taken). The 50 ohm source's own noise
is not refrx's and is left out (its resistor is noiseless).

Prints `name = number` lines; exits non-zero if the simulation fails or a figure can't be read.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure, spice  # noqa: E402

FREQ = 250e6
PERIOD = 1.0 / FREQ
AMP_EMF = 0.6        # open-circuit peak; 0.3 V peak at the terminated refin
CYCLES = 6
MEAS_FROM = 3        # cycles
TSTEP = 2e-12        # max step: 2000 points a cycle, about 5 across an edge of ref
CLOAD = 3e-15


def crossings(t, v, thr, rising):
    """Edge times by linear interpolation at thr (model/measure.py)."""
    return measure.crossings(t, v, thr, "rise" if rising else "fall")


def slope_at(t, v, thr, t_from):
    """Mean |dv/dt| where v crosses thr (both directions) after t_from, from the two points that
    bracket each crossing."""
    above = v > thr
    idx = np.nonzero(above[:-1] != above[1:])[0]
    idx = idx[t[idx] >= t_from]
    if len(idx) < 2:
        raise spice.SpiceError("too few crossings to read a slope")
    return float(np.mean(np.abs((v[idx + 1] - v[idx]) / (t[idx + 1] - t[idx]))))


def duty(t, v, thr, t_from):
    """Mean high fraction over whole cycles after t_from, and the mean period (model/measure.py)."""
    m = t >= t_from
    pct = measure.duty(t[m], v[m], thr)
    r = measure.crossings(t[m], v[m], thr, "rise", min_count=2)
    return pct / 100, float(np.mean(np.diff(r)))


def deck(folder, cells):
    tstop = CYCLES * PERIOD
    return f"""* refrx bench
.include {spice.header(folder)}
.include {cells}
vsup vdd 0 {{vdd}}
vsrc src 0 dc 0 ac 1 sin(0 {AMP_EMF} {FREQ:g} 0 0 0)
Rs src refin 50 noisy=0
x1 refin ref vdd 0 refrx
Cl ref 0 {CLOAD}
.control
set wr_singlescale
set wr_vecnames
op
echo op_a = $&v(x1.a)
echo op_n1 = $&v(x1.n1)
echo op_n2 = $&v(x1.n2)
echo op_ivdd = $&i(vsup)
noise v(x1.n1) vsrc dec 20 10k 100g
setplot
echo n1_onoise = $&onoise_total
noise v(x1.n2) vsrc dec 20 10k 100g
echo n2_onoise = $&onoise_total
ac lin 1 1meg 1meg
let a2r = real(v(x1.n2))
let a2i = imag(v(x1.n2))
let a1r = real(v(x1.n1))
let a1i = imag(v(x1.n1))
echo a2_re = $&a2r
echo a2_im = $&a2i
echo a1_re = $&a1r
echo a1_im = $&a1i
tran {TSTEP} {tstop} 0 {TSTEP}
wrdata refrx.dat v(refin) v(x1.a) v(x1.n1) v(x1.n2) v(ref) i(vsup) v(vdd)
let tend = time[length(time)-1]
print tend
.endc
.end
"""


def value(log, name):
    hits = re.findall(rf"(?m)^{name} = (\S+)", log)
    if not hits:
        raise spice.SpiceError(f"no {name} in the log")
    return float(hits[-1])


def main():
    folder = spice.run_folder(f"refrx/{spice.corner_name()}")
    vdd = spice.corner_values()["vdd"]
    cells = spice.netlist(folder, ["refrx"])
    log = spice.run(deck(folder, cells), folder, "refrx", stop_time=CYCLES * PERIOD)
    op = {k: value(log, f"op_{k}") for k in ("a", "n1", "n2")}
    noise = {k: value(log, f"{k}_onoise") for k in ("n1", "n2")}
    a2 = abs(complex(value(log, "a2_re"), value(log, "a2_im")) / complex(value(log, "a1_re"), value(log, "a1_im")))

    d = spice.read_wrdata(Path(folder) / "refrx.dat")
    t = d["time"]
    t0 = MEAS_FROM * PERIOD
    duty_ref, per = duty(t, d["v(ref)"], vdd / 2, t0)
    tin = crossings(t, d["v(refin)"], 0.0, False)
    tref = crossings(t, d["v(ref)"], vdd / 2, True)
    tref = tref[tref >= t0]
    tpd = np.mean([to - tin[tin < to][-1] for to in tref])
    sel = (t >= tref[0]) & (t <= tref[-1])
    p = -np.trapezoid(d["i(vsup)"][sel] * d["v(vdd)"][sel], t[sel]) / (tref[-1] - tref[0])
    slope = {k: slope_at(t, d[f"v(x1.{k})"], op[k], t0) for k in ("a", "n1", "n2")}
    # s1's noise (and the resistors') at its output, over the slope there; then the noise at n2
    # referred back to n1 through s2's low-frequency gain (s1's, amplified, plus s2's own), over
    # the same slope: s2 decides when n1 crosses its trip point.
    jit = {"n1": noise["n1"] / slope["n1"], "n2": noise["n2"] / a2 / slope["n1"]}
    swing_in = d["v(refin)"][t >= t0]

    out = {
        "duty_pct": 100 * duty_ref,
        "freq_mhz": 1e-6 / per,
        "tpd_ps": 1e12 * tpd,
        "power_mw": 1e3 * p,
        "slope_v_per_ps": slope["a"] * 1e-12,
        "slope_n1_v_per_ps": slope["n1"] * 1e-12,
        "slope_n2_v_per_ps": slope["n2"] * 1e-12,
        "noise_n1_mv_rms": 1e3 * noise["n1"],
        "noise_n2_mv_rms": 1e3 * noise["n2"],
        "jitter_n1_ps": 1e12 * jit["n1"],
        "jitter_n2_ps": 1e12 * jit["n2"],
        "gain_s2": a2,
        "jitter_est_ps": 1e12 * jit["n2"],
        "refin_peak_v": (swing_in.max() - swing_in.min()) / 2,
        "op_a_v": op["a"],
        "op_n1_v": op["n1"],
        "op_n2_v": op["n2"],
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
        print(f"refrx bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
