"""Loop bench: the closed loop on transistors at one corner (signoff command bench `loop`).

Cells: all eight leaves, joined by spice/pll_top.sp, with the logic (rtl/, built by `make cosim`)
co-simulated in ngspice through d_cosim. Every control from the logic reaches its block through a kit
BUFx2_ASAP7_75t_L on vdd inside pll_top, driven by the bridge (10 ps delays, 20 ps edges). The
reference is a 250 MHz sine of 0.6 V peak (open circuit) from 50 ohm into refrx. The logic runs with
its reset gains (Kp and Ki of both gears as they ship); the bench writes only the preset codes, the
high gear's length and the jump to tracking, through the logic's register port.

Runs, each in this bench's run folder, one ngspice thread each (R10: each figure names its run):
  start   the regulator's start-up with the codes held at the logic's reset values (band 32, fine 64)
          and the divider in reset, as at the logic's reset; its last state, written by wrnodev, is
          the preset voltages of every later run.
  band    the band search: binary over b5..b0 at fine 64 (as the sequencer's will be), each trial a
          short run from the start state, reading the frequency at loc; then the fine code's gain
          at the chosen band (fine 32 and 96). These give the preset codes for N x fref.
  whole   the closed loop on transistors from the start state and the preset codes: logic reset,
          preset writes, the jump to tracking in the high gear (the divider is released there),
          the high gear for HI_LEN cycles, the final gear to lock, then a 20 ps step of the
          reference's phase. Timed: its wall time is printed (loop_wall_s).

Figures (printed as `name = number`):
  locked        1 when the measured fb-to-ref edge times settle (the phase error's peak-to-peak over the
                last 64 reference cycles before the step within 3 x the bang-bang limit cycle, no slip
                in the final gear) and the logic's lock flag agrees at the same time; else 0. The run:
                whole.
  whole         1: lock came from one whole transistor run (the split path of R10 is not built).
  spur_dbc      reference spur at `out`, from the TIE of out's rising edges over the final gear's last
                whole reference cycles before the step (narrow-band PM), run whole.
  power_mw      power from vdd (every block and the control buffers) over the same cycles, run whole.
  step_*        the 20 ps phase-step response (the first cycles after it), for the model's comparison.
  and diagnostics: preset codes, fref-cycles to lock, the final limit cycle, wall times.
Exit non-zero when any simulation fails or any figure can't be read.
"""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure, spice  # noqa: E402

CELLS = ["refrx", "bbpd", "dco", "sfreg", "div2", "divn", "retime", "obuf"]
FREF = 250e6
N = 16                       # rows at 4.0 GHz
NSEL = (N // 2) - 6          # N/2 = 6 + nsel
EDGE = 20e-12                # control edges of the bench's own sources
TMAX_START = 2e-12           # ngspice's largest step: 10 ps stalls on ASAP7 (docs/failures.md)
TMAX_LOOP = 1.25e-12         # 200 steps a 4 GHz cycle, for the phase error and the spur
T_EN, T_FAST_OFF, T_START = 1e-9, 250e-9, 600e-9   # T_START: whole reference cycles, so the
                             # reference's phase at the start state's end is its phase at time 0;
                             # at ss, with fast off at 100 ns, vreg was still 2 mV short at 450 ns
T_FIRST = 0.5e-9             # ref's first rising edge: the logic leaves reset there (regulator on)
T_ADV = 2e-9 - T_FIRST       # the sine's first falling zero crossing moved from 2 ns to T_FIRST
VREG_SETTLED = 0.5e-3        # vreg may move at most this much over the start run's last 40 ns
BAND_SETTLE, BAND_MEAS = 3e-9, 8e-9     # 8 ns: at least 9 edges at ss's 1.2 GHz (band 32, fine 64)
HI_LEN = 64                  # high-gear length written for the run (a length, not a gain): two
                             # of the integral's time constants, Kp_hi / Ki_hi = 32 cycles
LOCK_CYCLES = 64             # the window that judges the settled phase error
STEP_PS = 20.0               # the reference phase step
STEP_AFTER = 40              # reference cycles after the step
LO_CYCLES = 216              # final-gear cycles before the step: the lock detector's first window
                             # holds the gear change's transient, so its flag rises after the third
                             # 64-cycle window (cycle 192 of the final gear at tt), then 24 of margin
MAX_TRACK_CYCLES = HI_LEN + LO_CYCLES
LATENCY_CYCLES = 1           # ref edge to code change, from the logic (up sampled mid-cycle)
KP_LO = 3 / 8                # the logic's reset final-gear Kp, fine LSBs (rtl/pll_ctrl.sv D_KP_LO)
BRIDGE = "10p"


class BenchError(RuntimeError):
    pass


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def level_sources(band, fine, vdd, extra=""):
    """Sources on the logic-side control nets (pll_top buffers them): fixed codes."""
    lines = []
    for i in range(6):
        lines.append(f"Vcb{i} c_b{i} 0 {vdd if (band >> i) & 1 else 0}")
    for i in range(7):
        lines.append(f"Vcf{i} c_f{i} 0 {vdd if (fine >> i) & 1 else 0}")
    lines.append(f"Vcn0 c_n0 0 {vdd if NSEL & 1 else 0}")
    lines.append(f"Vcn1 c_n1 0 {vdd if NSEL & 2 else 0}")
    return "\n".join(lines) + "\n" + extra


def top(vdd_src, ref_src):
    return f"""Vdd vdd 0 {vdd_src}
{ref_src}
Rrin rin refin 50
Xtop refin out vdd 0 c_b0 c_b1 c_b2 c_b3 c_b4 c_b5 c_f0 c_f1 c_f2 c_f3 c_f4 c_f5 c_f6
+ c_en c_fast c_n0 c_n1 c_rstb ref up fb loc vreg pll_top
Cout out 0 {{100f*kc}}
"""


def head(title, files):
    inc = "\n".join(f".include {f}" for f in files)
    # rshunt: the dynamic (TSPC) and latch nodes of the digital blocks leave the operating point
    # singular without a path to ground (1e12 did not converge); 10 Gohm on a 0.1 fF node at 0.35 V
    # moves it by 0.04 mV in a 4 GHz half cycle
    # gear and abstol: the bridge that drives the divider's reset stalled ngspice ("timestep too
    # small" at its branch current) with trap at the first register write, and with gear and the
    # default 1 pA abstol at 248 ns; 1 nA is far below every current the loop's figures read
    return f"* loop bench: {title}\n{inc}\n.options klu method=gear rshunt=1e10 abstol=1e-9\n"


def tail(name, tstop, tmax, vectors, state=True):
    # .save keeps only the vectors read: with every node saved, a whole run at ss held 8.8 GB and
    # three corners side by side ran the machine out of memory (wrnodev still writes every node)
    return f""".save {' '.join(vectors)}
.tran {tmax:.4g} {tstop:.12g} 0 {tmax:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {' '.join(vectors)}
{'wrnodev ' + name + '_state.ic' if state else ''}
let tend = time[length(time)-1]
print tend
.endc
.end
"""


def ref_source(step_at=None):
    """The reference: a 250 MHz sine of 0.6 V peak, advanced by T_ADV so that its first falling zero
    crossing (refrx's output rises there: three inversions) comes at T_FIRST; from step_at on, its
    phase is delayed by STEP_PS (a 2 ps tanh, so the source stays smooth)."""
    step = "0" if step_at is None else f"{STEP_PS * 1e-12:g}*(0.5+0.5*tanh((time-{step_at:.12g})/2p))"
    return f"Brin rin 0 v = 0.6*sin(6.283185307179586*{FREF:g}*(time + {T_ADV:g} - {step}))"


def load(folder, name):
    return spice.read_wrdata(Path(folder) / f"{name}.dat")


def window(d, a, b):
    t = d["time"]
    m = (t >= a) & (t <= b)
    if m.sum() < 10:
        raise BenchError(f"no samples in {a:.4g}..{b:.4g} s")
    return m


def freq_at_loc(d, a, b, what):
    """Frequency (Hz) at loc (a vdd node: vdd/2 threshold) over whole cycles in [a, b]."""
    m = window(d, a, b)
    t = d["time"][m]
    thr = measure.half_supply(d["v(vdd)"][m], t)
    try:
        edges = measure.crossings(t, d["v(loc)"][m], thr, "rise", min_count=6)
    except ValueError as exc:
        raise BenchError(f"{what}: {exc}") from None
    return measure.frequency(edges)


# ---------------------------------------------------------------------------------------------

def start_run(folder, files, vdd):
    en = pwl([(0, 0), (T_EN, 0), (T_EN + EDGE, vdd)])
    fast = pwl([(0, 0), (T_EN, 0), (T_EN + EDGE, vdd), (T_FAST_OFF, vdd), (T_FAST_OFF + EDGE, 0)])
    deck = head("start", files) + top(f"{vdd}", ref_source()) + level_sources(
        32, 64, vdd, f"Ven c_en 0 {en}\nVfa c_fast 0 {fast}\nVrs c_rstb 0 0\n")
    deck += tail("start", T_START, TMAX_START, ["v(loc)", "v(vreg)", "v(vdd)"])
    spice.run(deck, folder, "start", stop_time=T_START, timeout=3000)
    d = load(folder, "start")
    t = d["time"]
    late_w, early_w = t >= T_START - 10e-9, (t >= T_START - 50e-9) & (t <= T_START - 40e-9)
    if late_w.sum() < 10 or early_w.sum() < 10:
        raise BenchError(f"start: too few samples to judge vreg's settling (run of {T_START:g} s)")
    late = float(np.mean(d["v(vreg)"][late_w]))
    early = float(np.mean(d["v(vreg)"][early_w]))
    if abs(late - early) > VREG_SETTLED:
        raise BenchError(f"start: vreg still moving at {T_START:g} s ({early:.4f} -> {late:.4f} V)")
    state = Path(folder) / "start_state.ic"
    if not state.is_file():
        raise BenchError("start: ngspice wrote no state file")
    return state, late


def code_run(folder, files, vdd, state, name, codes):
    """Frequencies at loc for a staircase of (band, fine) codes, from the start state."""
    seg = BAND_SETTLE + BAND_MEAS
    tstop = seg * len(codes)
    lines = []
    for i in range(6):
        pts, lvl = [(0, (32 >> i) & 1)], (32 >> i) & 1
        for k, (b, _) in enumerate(codes):
            new = (b >> i) & 1
            if new != lvl:
                pts += [(k * seg + 0.1e-9, lvl), (k * seg + 0.1e-9 + EDGE, new)]
                lvl = new
        lines.append(f"Vcb{i} c_b{i} 0 " + pwl([(t, v * vdd) for t, v in pts]))
    for i in range(7):
        pts, lvl = [(0, (64 >> i) & 1)], (64 >> i) & 1
        for k, (_, f) in enumerate(codes):
            new = (f >> i) & 1
            if new != lvl:
                pts += [(k * seg + 0.1e-9, lvl), (k * seg + 0.1e-9 + EDGE, new)]
                lvl = new
        lines.append(f"Vcf{i} c_f{i} 0 " + pwl([(t, v * vdd) for t, v in pts]))
    lines += [f"Vcn0 c_n0 0 {vdd if NSEL & 1 else 0}", f"Vcn1 c_n1 0 {vdd if NSEL & 2 else 0}",
              f"Ven c_en 0 {vdd}", "Vfa c_fast 0 0", "Vrs c_rstb 0 0"]
    deck = head(name, files) + top(f"{vdd}", ref_source()) + "\n".join(lines) + f"\n.include {state}\n"
    deck += tail(name, tstop, TMAX_START, ["v(loc)", "v(vreg)", "v(vdd)"], state=False)
    spice.run(deck, folder, name, stop_time=tstop, timeout=3000)
    d = load(folder, name)
    return [freq_at_loc(d, k * seg + BAND_SETTLE, (k + 1) * seg, f"{name} code {c}") for k, c in enumerate(codes)]


def band_search(folder, files, vdd, state, f_target):
    """Binary search over b5..b0 at fine 64: the highest band whose frequency is at most the target,
    then the fine gain there; returns band, fine preset, the fine LSB (Hz) and the fitted law."""
    band = 0
    for bit in range(5, -1, -1):
        trial = band | (1 << bit)
        (f,) = code_run(folder, files, vdd, state, f"band_b{bit}", [(trial, 64)])
        print(f"# band search: band {trial} fine 64 -> {f / 1e9:.4f} GHz", flush=True)
        if f <= f_target:
            band = trial
    f32, f64, f96 = code_run(folder, files, vdd, state, "fine_gain", [(band, 32), (band, 64), (band, 96)])
    lsb = (f96 - f32) / 64
    if lsb <= 0:
        raise BenchError(f"fine gain at band {band} is not positive ({lsb:g} Hz a code)")
    fine = int(round(64 + (f_target - f64) / lsb))
    if not 16 <= fine <= 111:
        # the next band up takes it nearer the middle
        if fine > 111 and band < 63:
            band += 1
            f32, f64, f96 = code_run(folder, files, vdd, state, "fine_gain_next", [(band, 32), (band, 64), (band, 96)])
            lsb = (f96 - f32) / 64
            fine = int(round(64 + (f_target - f64) / lsb))
        if not 0 <= fine <= 127:
            raise BenchError(f"no band reaches {f_target / 1e9:.3f} GHz with the fine code in range (band {band})")
    return band, fine, lsb, (f32, f64, f96)


# ---------------------------------------------------------------------------------------------

OUTS = ["st2", "st1", "st0", "lock", "div_rstb", "n1", "n0", "reg_fast", "reg_en",
        "f6", "f5", "f4", "f3", "f2", "f1", "f0", "b5", "b4", "b3", "b2", "b1", "b0"]
# logic output -> pll_top control net
TO_TOP = {"reg_en": "c_en", "reg_fast": "c_fast", "n0": "c_n0", "n1": "c_n1", "div_rstb": "c_rstb",
          **{f"f{i}": f"c_f{i}" for i in range(7)}, **{f"b{i}": f"c_b{i}" for i in range(6)}}


def register_writes(writes, t_first_edge, vdd):
    """PWL sources for wr, addr[3:0], wdata[7:0]: write k is held across reference edge k+1 (the
    logic samples the port on ref's rising edge), changing mid-cycle."""
    T = 1 / FREF
    names = ["wr"] + [f"a{i}" for i in range(4)] + [f"wd{i}" for i in range(8)]
    series = {n: [(0.0, 0)] for n in names}
    for k, (addr, data) in enumerate(writes):
        t0 = t_first_edge + (k + 0.5) * T
        vals = {"wr": 1, **{f"a{i}": (addr >> i) & 1 for i in range(4)}, **{f"wd{i}": (data >> i) & 1 for i in range(8)}}
        for n in names:
            last = series[n][-1][1]
            if vals[n] != last:
                series[n] += [(t0, last), (t0 + EDGE, vals[n])]
    t_end = t_first_edge + (len(writes) + 0.5) * T
    for n in names:
        last = series[n][-1][1]
        if last:
            series[n] += [(t_end, 1), (t_end + EDGE, 0)]
    return "\n".join(f"V{n} s_{n} 0 " + pwl([(t, v * vdd) for t, v in series[n]]) for n in names)


def cosim_block(lib, vdd):
    ins = ["wd7", "wd6", "wd5", "wd4", "wd3", "wd2", "wd1", "wd0", "a3", "a2", "a1", "a0", "wr", "up", "rstb", "ref"]
    analog_in = {"up": "up", "ref": "ref", "rstb": "s_rstb"}
    adc_in = " ".join(analog_in.get(n, f"s_{n}") for n in ins)
    top_nets = " ".join(TO_TOP.get(o, f"o_{o}") for o in OUTS)
    return f"""* the logic, co-simulated (rtl/pll_ctrl_cosim.sv); bridges with explicit delays
.model adcb adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE} fall_delay={BRIDGE})
.model dacb dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p)
.model pll_ctrl d_cosim simulation="{lib}" delay={BRIDGE}
Aadc [{adc_in}] [{' '.join('d_' + n for n in ins)}] adcb
Actrl [{' '.join('d_' + n for n in ins)}] [{' '.join('d_' + o for o in OUTS)}] pll_ctrl
Adac [{' '.join('d_' + o for o in OUTS)}] [{top_nets}] dacb
"""


def ref_edges_of(d, key="v(ref)"):
    t = d["time"]
    thr = measure.half_supply(d["v(vdd)"], t)
    return measure.crossings(t, d[key], thr, "rise", min_count=3)


def phase_errors(ref_edges, fb_edges):
    """For each ref rising edge, fb's nearest rising edge minus it (s): positive = fb late."""
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise ValueError("phase error: no ref or no fb edges")
    j = np.searchsorted(fb_edges, ref_edges)
    lo = np.clip(j - 1, 0, len(fb_edges) - 1)
    hi = np.clip(j, 0, len(fb_edges) - 1)
    near = np.where(np.abs(fb_edges[lo] - ref_edges) <= np.abs(fb_edges[hi] - ref_edges), fb_edges[lo], fb_edges[hi])
    return near - ref_edges


def slips(ref_edges, fb_edges):
    """Reference cycles holding other than exactly one fb rising edge, each cycle centred on its ref
    edge (from half a period before it to half a period after), so an fb edge that moves across the
    ref edge in lock counts once."""
    if len(ref_edges) < 2:
        raise ValueError("slips: fewer than two ref edges")
    half = np.diff(ref_edges) / 2
    bins = np.concatenate([[ref_edges[0] - half[0]], ref_edges[:-1] + half, [ref_edges[-1] + half[-1]]])
    counts = np.histogram(fb_edges, bins=bins)[0]
    return int(np.sum(counts != 1))


def whole_run(folder, files, vdd, state, band, fine, lib, lsb, f_out):
    T = 1 / FREF
    t_first = T_FIRST
    writes = [(0x2, band), (0x3, fine), (0x8, HI_LEN), (0x0, 0b11)]   # BAND, FINE, HI_LEN, CTRL: jump, high gear
    t_jump = t_first + len(writes) * T
    t_track_end = t_jump + MAX_TRACK_CYCLES * T
    t_step = t_track_end
    tstop = t_step + STEP_AFTER * T
    lines = [f"Vrs s_rstb 0 {pwl([(0, 0), (0.1e-9, 0), (0.1e-9 + EDGE, vdd)])}",
             register_writes(writes, t_first, vdd), cosim_block(lib, vdd), f".include {state}"]
    deck = head("whole", files) + top(f"{vdd}", ref_source(t_step)) + "\n".join(lines) + "\n"
    deck += tail("whole", tstop, TMAX_LOOP, ["v(ref)", "v(fb)", "v(out)", "v(loc)", "v(vreg)", "v(vdd)",
                                            "i(Vdd)", "v(o_lock)", "v(c_f0)"], state=False)
    t0 = time.time()
    spice.run(deck, folder, "whole", stop_time=tstop, timeout=4 * 3600)
    wall = time.time() - t0
    d = load(folder, "whole")
    return d, wall, dict(t_first=t_first, t_jump=t_jump, t_step=t_step, tstop=tstop)


def judge(d, times, lsb, f_out, vdd):
    T = 1 / FREF
    t = d["time"]
    ref_e = ref_edges_of(d)
    fb_e = measure.crossings(t, d["v(fb)"], vdd / 2, "rise", min_count=3)
    # the final gear's window before the step: the last LOCK_CYCLES whole ref cycles
    a, b = times["t_step"] - LOCK_CYCLES * T - T / 4, times["t_step"] - T / 4
    sel = (ref_e >= a) & (ref_e <= b)
    if sel.sum() < LOCK_CYCLES - 1:
        raise BenchError(f"only {sel.sum()} ref edges in the lock window")
    e = phase_errors(ref_e[sel], fb_e)
    t_lsb = lsb / (f_out * FREF)                  # one LSB held a ref cycle moves the phase this much
    limit_pp = 2 * (LATENCY_CYCLES + 1) * KP_LO * t_lsb
    e_pp = measure.peak_to_peak(e)
    # slips: over the final gear, from the jump plus HI_LEN
    track = (ref_e >= times["t_jump"] + (HI_LEN + 2) * T) & (ref_e <= b)
    n_slip = slips(ref_e[track], fb_e) if track.sum() > 2 else -1
    lock_flag = float(np.mean(d["v(o_lock)"][(t >= b - T) & (t <= b)])) > vdd / 2
    measured = (e_pp <= 3 * limit_pp) and n_slip == 0
    # cycles to settle: from the jump to the first ref edge after which the phase error stays within
    # 1.5 limit cycles of its mean over the judged window
    all_e = phase_errors(ref_e, fb_e)
    center = float(np.mean(e))
    inside = np.abs(all_e - center) <= 1.5 * limit_pp
    last = int(np.searchsorted(ref_e, b))
    settle_t = None
    for i in range(int(np.searchsorted(ref_e, times["t_jump"])), last):
        if inside[i:last].all():
            settle_t = ref_e[i] - times["t_jump"]
            break
    return dict(e=e, e_pp=e_pp, e_mean=center, limit_pp=limit_pp, n_slip=n_slip, lock_flag=lock_flag,
                measured=measured, settle_t=settle_t,
                ref_e=ref_e, fb_e=fb_e, window=(a, b))


def spur_and_power(d, times, vdd):
    T = 1 / FREF
    t = d["time"]
    a, b = times["t_step"] - 8 * T, times["t_step"]
    m = window(d, a - T, b + T)
    out_e = measure.crossings(t[m], d["v(out)"][m], vdd / 2, "rise", min_count=10)
    out_e = out_e[(out_e >= a) & (out_e <= b)]
    tie = measure.tie(out_e)
    spur = measure.spur_dbc(out_e, tie, FREF)
    mm = window(d, a, b)
    p = -float(np.trapezoid(d["i(Vdd)"][mm], t[mm]) / (t[mm][-1] - t[mm][0])) * vdd
    return spur, p


def main():
    t_all = time.time()
    corner = spice.corner_name()
    folder = spice.run_folder(f"loop/{corner}")
    lib = ROOT / "build/cosim/pll_ctrl_cosim.so"
    if not lib.is_file():
        raise BenchError(f"no logic library {lib}: run `make cosim` first")
    vdd = spice.corner_values()["vdd"]
    files = [spice.header(folder), spice.netlist(folder, CELLS), spice.kit_cells(folder, ["BUFx2_ASAP7_75t_L"]),
             ROOT / "spice/pll_top.sp"]
    f_out = N * FREF

    t0 = time.time()
    state, vreg = start_run(folder, files, vdd)
    print(f"# run start: {time.time() - t0:.0f} s, vreg {vreg:.4f} V", flush=True)
    t0 = time.time()
    band, fine, lsb, law = band_search(folder, files, vdd, state, f_out)
    print(f"# run band: {time.time() - t0:.0f} s, band {band} fine {fine}, LSB {lsb / 1e6:.3f} MHz", flush=True)

    d, wall, times = whole_run(folder, files, vdd, state, band, fine, str(lib), lsb, f_out)
    print(f"# run whole: {wall:.0f} s", flush=True)
    j = judge(d, times, lsb, f_out, vdd)
    spur, power = spur_and_power(d, times, vdd)
    locked = int(j["measured"] and j["lock_flag"])
    if j["measured"] != j["lock_flag"]:
        print(f"# lock: measured {int(j['measured'])} but the logic's flag {int(j['lock_flag'])}: they disagree", flush=True)

    figures = {
        "locked": locked, "whole": 1, "spur_dbc": spur, "power_mw": power * 1e3,
        "preset_band": band, "preset_fine": fine, "lsb_mhz": lsb / 1e6, "vreg_v": vreg,
        "phase_err_pp_ps": j["e_pp"] * 1e12, "phase_err_mean_ps": j["e_mean"] * 1e12,
        "limit_cycle_pp_ps": j["limit_pp"] * 1e12, "slips": j["n_slip"], "lock_flag": int(j["lock_flag"]),
        "settle_ns": (j["settle_t"] * 1e9) if j["settle_t"] is not None else -1,
        "loop_wall_s": wall, "bench_wall_s": time.time() - t_all,
    }
    lines = [f"{k} = {v:.6g}" for k, v in figures.items()]
    (Path(folder) / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, ValueError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
