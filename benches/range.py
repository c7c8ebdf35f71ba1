"""Range bench: regulator, DCO and output buffer at one corner (signoff command bench `range`).

Cells: sfreg (vreg from vdd), dco (the ring, its band bank and fine DAC), obuf (on p0; the frequency
is read at its `loc` output, a vdd node, at vdd/2: architecture section 7, R8). p1 and p2 carry
matched dummy loads: an obuf each, loaded like the one on p0 (100 fF at out, 3 fF at loc). Every
control pin of the dco, and sfreg's en and fast, is driven by a kit BUFx2_ASAP7_75t_L on vdd fed by
a PWL source with 20 ps edges. Schematic figures at the corner of model/spice.py's header.

Runs (ngspice, one thread each, in this bench's run folder; at most three at once; each run's time
step is 1/54 of the shortest period it is planned to meet, and at most 5 ps):
  start     en rises at 1 ns with fast high (start-up), fast falls at 250 ns; vreg settles with the
            dco at band 32, fine 64 (the loop's start code), checked at 450 ns (under 0.3 mV of
            movement in the last 40 ns). Then two probe codes (band 0 fine 0, band 63 fine 127)
            give the corner's frequency ends, which plan the other runs' step lengths and time
            steps. Its last time point is written as .ic lines (ngspice wrnodev); the other runs
            start from that state (an operating point with every node held at it), so the
            regulator is not started again.
  low       staircase over bands 0..31: band b at fine 0 and at fine 127 (snake order, so each
            step moves either the fine code or the band code)
  high      the same over bands 32..63
  tail      at the band nearest 4 GHz (from the probes): fine 63 after 30 ns of settling, then
            fine 64 (the fine MSB step), each read over 10 ns; fine 64 held, then vdd (the
            regulator's and the buffers' alike) rises by 20 mV in 1 ns; vreg follows through
            sfreg's filter, and windowed frequency against windowed mean vreg gives df/dvreg.

Every step settles for max(0.5 ns, 2 cycles) (30 ns for a run's first code), then the frequency is
read over whole cycles (at least 8, and at least 0.8 ns) from rising edges of loc interpolated at
half of vdd's mean in that window (model/measure.py). A window with fewer than 6 edges, or whose
largest time step exceeds 1/50 of the period it measured, fails the bench.

Prints `name = number`: fmin_ghz (band 0, fine 0), fmax_ghz (band 63, fine 127), overlap_pct (least
overlap of adjacent bands over the larger of their fine ranges, percent), bandN_lo_ghz and
bandN_hi_ghz for every band, and at the band nearest 4 GHz: lsb_mhz (fine range / 127),
fine_msb_step_mhz (fine 63 to 64), fine_range_mhz, band_step_mhz; span (the lesser of band 63 over
band 0 at fine 0 and at fine 127), vreg_v, ring_power_mw (vdd times the regulator's supply current at
the 4 GHz code), pushing_mhz_per_mv and pushing_kv (d ln f / d ln vreg; only when the 20 mV vdd
step moves vreg by 3 mV or more, which the 0.4 kHz gate filter no longer lets it); the same lines go to
figures.txt in the run folder (benches/plot_range.py reads them). Exits non-zero if any
simulation fails or any figure can't be read.
"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure, spice  # noqa: E402

PINS = [f"b{k}" for k in range(6)] + [f"f{k}" for k in range(7)]
BANDS, FINE_MAX = 64, 127
EDGE = 20e-12               # control edges
T_EN = 1e-9                 # en and fast rise
T_FAST_OFF = 250e-9         # fast falls (start-up done)
T_SETTLED = 450e-9          # vreg settled by here (start run; ss approaches slowly)
VREG_SETTLED = 0.3e-3       # vreg may move at most this much in 40 ns at the end of start-up
START_CODE = (32, 64)
PROBES = [(0, 0), (63, FINE_MAX)]
START_TMAX = 5e-12          # start-up: accuracy of the probes is only for planning
TMAX_CAP = 5e-12            # no run steps over 5 ps: at 16 ps (ss, low bands, 54 steps a cycle)
                            # trap rang on the buffers' lightly loaded nodes and ngspice stopped
                            # with "timestep too small" at random times; 8 ps ran clean
SETTLE_MIN, SETTLE_CYCLES = 0.5e-9, 2
MEAS_MIN, MEAS_CYCLES = 0.8e-9, 8
TAIL_MEAS = 10e-9           # fine 63 and 64 are read over 10 ns (about 40 cycles): a 1 MHz step
LONG_SETTLE = 30e-9         # first code of a run (vreg moves by up to 0.4 mV for 30 ns after the
                            # start state's operating point, ss) and before the fine MSB step
MIN_EDGES = 6
STEPS_PER_CYCLE = 54        # planned; 50 is checked
F_TARGET = 4.0e9
PUSH_DV = 20e-3             # vdd step for the pushing figure
PUSH_RAMP = 1e-9
PUSH_BEFORE = 10e-9         # windows before the step
PUSH_AFTER = 80e-9          # and after it, while vreg rises
PUSH_SKIP = 3e-9            # obuf's delay settles after the vdd ramp
PUSH_WINDOW = 2e-9
CLOAD_OUT, CLOAD_LOC = 100e-15, 3e-15


class BenchError(RuntimeError):
    pass


def bits(code):
    band, fine = code
    return [(band >> k) & 1 for k in range(6)] + [(fine >> k) & 1 for k in range(7)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def control_sources(steps, vdd, first):
    """PWL sources and kit buffers for the 13 control pins. steps: [(t, code)], code from t on;
    the pins start at `first`'s levels."""
    lines = []
    for i, pin in enumerate(PINS):
        level = bits(first)[i]
        pts = [(0.0, level * vdd)]
        for t, code in steps:
            new = bits(code)[i]
            if new != level:
                pts += [(t, level * vdd), (t + EDGE, new * vdd)]
                level = new
        lines.append(f"V{pin} s{pin} 0 {pwl(pts)}")
        lines.append(f"XB{pin} 0 vdd s{pin} {pin} BUFx2_ASAP7_75t_L")
    return "\n".join(lines)


def deck(name, hdr, cells, kit, steps, first, tstop, tmax, vdd_src, en_src, fast_src, ic=None):
    vdd = spice.corner_values()["vdd"]
    # The start run's last state as .ic lines: without `uic`, ngspice holds every node at its value
    # for the initial operating point, which also sets the devices' internal nodes (wrnodev does
    # not write them; with `uic` they start at 0 and kick vreg by 16 mV).
    ic_lines = f".include {ic}\n" if ic else ""
    return f"""* range bench: {name}
.include {hdr}
.include {cells}
.include {kit}
* abstol 10 pA (default 1 pA): with 1024-fin switches and the 40000-fin follower the 1 pA current
* test kept the step at femtoseconds at ff; the smallest current that matters here, a fine LSB's
* 90 aC in 20 ps, is 4.5 uA. KLU: the kit's extracted cell view stalled the default solver at every
* control edge; kept with the schematic view. The time step is capped at TMAX_CAP (see there).
.options klu method=trap abstol=1e-11
* vdd of the buffers and obuf, and vdd of the regulator alone (its current is the ring's power)
Vdd vdd 0 {vdd_src}
Vdr vdr 0 {vdd_src}
Ven sen 0 {en_src}
Vfa sfa 0 {fast_src}
XBen 0 vdd sen en BUFx2_ASAP7_75t_L
XBfa 0 vdd sfa fast BUFx2_ASAP7_75t_L
{control_sources(steps, vdd, first)}
Xreg vdr 0 en fast vreg sfreg
Xdco vreg vdd 0 {' '.join(PINS)} p0 p1 p2 dco
Xo0 p0 out0 loc0 vdd 0 obuf
Xo1 p1 out1 loc1 vdd 0 obuf
Xo2 p2 out2 loc2 vdd 0 obuf
Cl0 out0 0 {CLOAD_OUT}
Cl1 out1 0 {CLOAD_OUT}
Cl2 out2 0 {CLOAD_OUT}
Cc0 loc0 0 {CLOAD_LOC}
Cc1 loc1 0 {CLOAD_LOC}
Cc2 loc2 0 {CLOAD_LOC}
{ic_lines}.save v(loc0) v(vreg) v(vdd) i(Vdr)
.tran {tmax:.4g} {tstop:.9g} 0 {tmax:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(loc0) v(vreg) v(vdd) i(Vdr)
wrnodev {name}_state.ic
let tend = time[length(time)-1]
print tend
.endc
.end
"""


def load(folder, name):
    d = spice.read_wrdata(Path(folder) / f"{name}.dat")
    t = d["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])   # a breakpoint can repeat a time point
    return {k: v[keep] for k, v in d.items()}


def window_freq(d, a, b, what):
    """Frequency (Hz) at loc over whole cycles in [a, b]; checks edge count and time step."""
    t = d["time"]
    m = (t >= a) & (t <= b)
    if m.sum() < 10:
        raise BenchError(f"{what}: no samples in {a:.4g}..{b:.4g} s")
    thr = measure.half_supply(d["v(vdd)"][m], t[m])
    try:
        edges = measure.crossings(t[m], d["v(loc0)"][m], thr, "rise", min_count=MIN_EDGES)
    except ValueError as exc:
        raise BenchError(f"{what}: {exc}") from None
    f = measure.frequency(edges)
    seg = (t >= edges[0]) & (t <= edges[-1])
    worst = float(np.diff(t[seg]).max())
    if worst > 1 / f / 50 * (1 + 1e-6):
        raise BenchError(f"{what}: time step {worst:.3g} s is over 1/50 of the period {1 / f:.4g} s")
    return f


def mean_over(d, key, a, b):
    t = d["time"]
    m = (t >= a) & (t <= b)
    return float(np.trapezoid(d[key][m], t[m]) / (t[m][-1] - t[m][0]))


def plan(codes, t0, period, long_settle=(), meas_min=None):
    """Step times for codes from t0: settle, then whole cycles; returns [(t, code, a, b)], end.
    Codes in long_settle settle for LONG_SETTLE (vreg after a large code change)."""
    out, t = [], t0
    for code in codes:
        T = period(code)
        settle = LONG_SETTLE if code in long_settle else max(SETTLE_MIN, SETTLE_CYCLES * T)
        meas = max(meas_min or MEAS_MIN, MEAS_CYCLES * T) + 1.5 * T
        out.append((t, code, t + settle, t + settle + meas))
        t += settle + meas
    return out, t


def snake(bands):
    codes = []
    for i, b in enumerate(bands):
        codes += [(b, 0), (b, FINE_MAX)] if i % 2 == 0 else [(b, FINE_MAX), (b, 0)]
    return codes


def main():
    t_wall = time.time()
    corner = spice.corner_name()
    cwire = spice.corner_values()["cwire"]
    table_cwire = spice.corners()[corner]["params"]["cwire"]
    folder = spice.run_folder(f"dco/range_{corner}" + ("" if cwire == table_cwire else f"_cwire{cwire * 1e15:g}f"))
    hdr = spice.header(folder)
    vdd = spice.corner_values()["vdd"]
    cells = spice.netlist(folder, ["sfreg", "dco", "obuf"])
    kit = spice.kit_cells(folder, ["BUFx2_ASAP7_75t_L"])
    on = pwl([(0, 0), (T_EN, 0), (T_EN + EDGE, vdd)])

    # --- start: regulator start-up, then the two probe codes
    steps, t = [], T_SETTLED
    probe_win = {}
    for code, length in zip(PROBES, (6e-9, 2e-9)):
        steps.append((t, code))
        probe_win[code] = (t + 1.5e-9 if code == (0, 0) else t + 0.5e-9, t + length)
        t += length
    t_start = t
    fast = pwl([(0, 0), (T_EN, 0), (T_EN + EDGE, vdd), (T_FAST_OFF, vdd), (T_FAST_OFF + EDGE, 0)])
    spice.run(deck("start", hdr, cells, kit, steps, START_CODE, t_start, START_TMAX, f"{vdd}", on, fast),
              folder, "start", stop_time=t_start, timeout=3000)
    d = load(folder, "start")
    vreg_settled = mean_over(d, "v(vreg)", T_SETTLED - 20e-9, T_SETTLED)
    vreg_before = mean_over(d, "v(vreg)", T_SETTLED - 60e-9, T_SETTLED - 40e-9)
    if abs(vreg_settled - vreg_before) > VREG_SETTLED:
        raise BenchError(f"start: vreg still moving at {T_SETTLED:g} s ({vreg_before:.4f} -> {vreg_settled:.4f} V)")
    tb = 1 / probe_f(d, probe_win[(0, 0)])
    tt = 1 / probe_f(d, probe_win[(63, FINE_MAX)])
    ic = folder / "start_state.ic"
    if not ic.is_file():
        raise BenchError("start: ngspice wrote no state file")
    last = PROBES[-1]

    # period model for planning: 1/f linear in the switched capacitance (band LSB ~ 98 fine LSB)
    per_band = FINE_MAX / 1.3

    def period(code):
        x = ((BANDS - 1 - code[0]) * per_band + (FINE_MAX - code[1])) / ((BANDS - 1) * per_band + FINE_MAX)
        return tt + (tb - tt) * x

    # band nearest 4 GHz (planning estimate; the figures use the measured band)
    b4 = min(range(BANDS), key=lambda b: abs(1 / period((b, 64)) - F_TARGET))

    jobs = {}
    for name, bands in (("low", range(0, 32)), ("high", range(32, 64))):
        codes = snake(bands)
        steps, end = plan(codes, 20e-12, period, long_settle=[codes[0]])
        jobs[name] = (steps, end, min(TMAX_CAP, min(period(c) for c in codes) / STEPS_PER_CYCLE), f"{vdd}")
    # tail: the fine MSB step and the pushing step at the band nearest 4 GHz, in its own run so
    # that its long holds near 4 GHz don't run at the top band's time step
    tail_codes = [(b4, 63), (b4, 64)]
    tail_steps, t = plan(tail_codes, 20e-12, period, long_settle=[(b4, 63)], meas_min=TAIL_MEAS)
    t_push = t + PUSH_BEFORE
    tail_end = t_push + PUSH_AFTER
    vdd_push = pwl([(0, vdd), (t_push, vdd), (t_push + PUSH_RAMP, vdd + PUSH_DV)])
    # the vdd step raises the frequency by up to about 10% (ss): the time step allows 25%
    jobs["tail"] = (tail_steps, tail_end, min(TMAX_CAP, min(period(c) for c in tail_codes) / STEPS_PER_CYCLE / 1.25),
                    vdd_push)

    def run(name):
        st, end, tmax, vsrc = jobs[name]
        text = deck(name, hdr, cells, kit, [(a, c) for a, c, _, _ in st], last, end, tmax, vsrc,
                    f"{vdd}", "0", ic=ic)
        t0 = time.time()
        spice.run(text, folder, name, stop_time=end, timeout=3000)
        return time.time() - t0

    # the three runs side by side (one ngspice thread each): with two at once the tail waited for a
    # sweep and the bench took about 4 minutes more, in the first batch of a whole signoff run, whose
    # first bench to end frees the slot that the loop bench at the next corner waits for
    with ThreadPoolExecutor(max_workers=3) as pool:
        futs = {n: pool.submit(run, n) for n in jobs}
        secs = {n: f.result() for n, f in futs.items()}

    freq = {}
    for name in jobs:
        d = load(folder, name)
        for _, code, a, b in jobs[name][0]:
            freq[code] = window_freq(d, a, b, f"{name} band {code[0]} fine {code[1]}")
        jobs[name] = jobs[name] + (d,)

    lo = np.array([freq[(b, 0)] for b in range(BANDS)])
    hi = np.array([freq[(b, FINE_MAX)] for b in range(BANDS)])
    rng = hi - lo
    if (rng <= 0).any():
        b = int(np.argmax(rng <= 0))
        raise BenchError(f"band {b}: fine 127 is not above fine 0 ({lo[b]:.6g} vs {hi[b]:.6g} Hz)")
    overlap = (hi[:-1] - lo[1:]) / np.maximum(rng[:-1], rng[1:]) * 100
    # the band nearest 4 GHz, measured: the one whose fine range's centre is closest
    bm = int(np.argmin(np.abs((lo + hi) / 2 - F_TARGET)))
    bs = min(bm, BANDS - 2)
    step = ((lo[bs + 1] - lo[bs]) + (hi[bs + 1] - hi[bs])) / 2

    # the fine MSB step and the pushing figure (run "tail")
    d = jobs["tail"][-1]
    msb_step = freq[(b4, 64)] - freq[(b4, 63)]
    a_hold = tail_steps[-1][2]
    ring_power = -mean_over(d, "i(Vdr)", a_hold, t_push) * vdd
    fk, vk = [], []
    wins = list(np.arange(a_hold, t_push - PUSH_WINDOW / 2, PUSH_WINDOW)) + \
        list(np.arange(t_push + PUSH_RAMP + PUSH_SKIP, tail_end - PUSH_WINDOW, PUSH_WINDOW))
    for a in wins:
        fk.append(window_freq(d, a, a + PUSH_WINDOW, f"pushing window at {a:.4g} s"))
        vk.append(mean_over(d, "v(vreg)", a, a + PUSH_WINDOW))
    fk, vk = np.array(fk), np.array(vk)
    # The pushing figure needs vreg to move: with the regulator's gate filter near 0.4 kHz (R15) a
    # 20 mV step of vdd moves vreg by a fraction of a mV within the run (0.31 mV at tt), too little for
    # a slope. It is then not printed here; the model bench's ISF twin gives it (static steps of vreg).
    pushed = vk.max() - vk.min() >= 3e-3
    if pushed:
        slope = np.polyfit(vk, fk, 1)[0]                  # Hz / V
        kv = slope * vk.mean() / fk.mean()
    vreg = mean_over(jobs["low"][-1], "v(vreg)", 0, jobs["low"][1])

    out = []
    out.append(f"fmin_ghz = {lo[0] / 1e9:.4f}")
    out.append(f"fmax_ghz = {hi[-1] / 1e9:.4f}")
    out.append(f"overlap_pct = {overlap.min():.2f}")
    out.append(f"overlap_worst_band = {int(np.argmin(overlap))}")
    for b in range(BANDS):
        out.append(f"band{b}_lo_ghz = {lo[b] / 1e9:.4f}")
        out.append(f"band{b}_hi_ghz = {hi[b] / 1e9:.4f}")
    out.append(f"band_4g = {bm}")
    out.append(f"lsb_mhz = {rng[bm] / FINE_MAX / 1e6:.3f}")
    out.append(f"fine_range_mhz = {rng[bm] / 1e6:.2f}")
    out.append(f"band_step_mhz = {step / 1e6:.2f}")
    out.append(f"fine_to_step = {rng[bm] / step:.3f}")
    out.append(f"fine_msb_step_mhz = {msb_step / 1e6:.3f}")
    out.append(f"fine_msb_band = {b4}")
    out.append(f"span = {min(lo[-1] / lo[0], hi[-1] / hi[0]):.3f}")
    out.append(f"vreg_v = {vreg:.4f}")
    out.append(f"ring_power_mw = {ring_power * 1e3:.3f}")
    if pushed:
        out.append(f"pushing_mhz_per_mv = {slope / 1e9:.3f}")
        out.append(f"pushing_kv = {kv:.3f}")
        out.append(f"pushing_f_ghz = {fk.mean() / 1e9:.4f}")
    else:
        out.append(f"# pushing: not measured (vreg moved {1e3 * (vk.max() - vk.min()):.2f} mV after the vdd "
                   "step; the gate filter holds it): the model bench's ISF twin gives it")
    for name in jobs:
        out.append(f"run_{name}_s = {secs[name]:.0f}")
    out.append(f"wall_s = {time.time() - t_wall:.0f}")

    text = "\n".join(out) + "\n"
    (folder / "figures.txt").write_text(text)
    sys.stdout.write(text)

def probe_f(d, win):
    return window_freq_loose(d, *win)


def window_freq_loose(d, a, b):
    """Probe frequency for planning only (start run, coarse time step): edges at vdd/2 of loc."""
    t = d["time"]
    m = (t >= a) & (t <= b)
    thr = measure.half_supply(d["v(vdd)"][m], t[m])
    try:
        return measure.frequency(measure.crossings(t[m], d["v(loc0)"][m], thr, "rise", min_count=3))
    except ValueError as exc:
        raise BenchError(f"start probe {a:.4g}..{b:.4g} s: {exc}") from None


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, BenchError, ValueError) as exc:
        print(f"range: {exc}", file=sys.stderr)
        sys.exit(1)
