"""duty bench: the DCO and its output buffer over 16 fixed seeds of threshold mismatch, one corner.

Cells: dco at the code nearest 4.0 GHz at the corner, obuf on p0 (`out` into the ADC's 100 fF clock
load, `loc` into 3 fF, as the obuf bench has them) and matched dummy obufs on p1 and p2, loaded
alike. Every control pin of the dco is driven by a kit BUFx2_ASAP7_75t_L on vdd (DC inputs through 1
kohm, model/isf.py's `controls`). In the seeds' decks a 0 is driven at CONTROL_LOW (1 mV) and every
node has 1e10 ohm to ground (rshunt), for their operating point. sfreg sets the ring's supply level,
not its own devices: the rings run on an ideal vreg at sfreg's operating point for the nominal
ring's current (runs reg and probe below); sfreg's 1 nF decoupling capacitor makes vreg all but
ideal at 4 GHz. Left out: a seed's ring current differs from the nominal one by about as much as its
frequency (up to 12 %), which would move a regulated vreg by up to about 4 mV (sfreg's 12 mV per mA
of load at tt).

Mismatch: for each seed (1..16), numpy.random.default_rng(seed) draws one normal threshold offset
of sigma VTH_SIGMA = 15 mV per device (BSIM-CMG instance parameter `delvtrand`), for every device
of that seed's dco (control re-buffers, ring, band and fine switches of all three node loads) and
of its three obufs: 107 devices a seed. Each seed's circuit is written to its own netlist in the
run folder, where every instance has its own copy of its subcircuit (dco_sNN, dco_sNN_xl0..xl2,
obuf_sNN_0..2, written depth-first in that order), and benches/obuf.py's `mismatch_cells` adds the
draws in that file's order. The kit's control buffers, which only hold static levels, stay
nominal. The code is the nominal circuit's and is not retuned per seed: there is no trim.

Runs (ngspice, one thread each, in this bench's run folder; at most two at once):
  reg       sfreg alone (en = 1, fast = 0), DC sweep of a current load: vreg against the ring's
            current, at the corner.
  probe_a,  nominal DCO copies at bands 32, 44, 54 and 63, fine 64 (the supply bench's probe
  probe_b   codes), each on its own ideal vreg: at the regulator's design tap (0.643 vdd) and
            20 mV above it, PROBE_STOP long in two runs: NAME_start (kicks, to PROBE_SPLIT at the
            coarse SETTLE_TMAX, its state written, nothing read) and NAME from that state at
            PROBE_TMAX. Each copy's frequency (p0's rising edges at vreg/2) and mean vreg current
            are read over the whole cycles of NAME (`probe_reading`; a first cycle 1 % off the
            mean fails it as still starting). The ring's current, and
            each band's frequency, are interpolated as power laws of vreg between the two runs;
            vreg is where the ring's current meets sfreg's curve; 1/f at that vreg is fitted as a
            line in the band code and solved for 4.0 GHz (the supply bench's `code_for` turns the
            fraction of a band into the fine code).
  settle_a, the nominal copy and seeds 1..8, each a whole DCO with its three loaded obufs on the
  settle_b  shared vreg and control buffers; seeds 9..16 in the second run. Each ring starts from
            the operating point with the project's start kick (model/isf.py START_KICK into p0)
            and runs SETTLE (the rings start within a nanosecond; obuf's self-bias at `a`, 250
            kohm x 10.8 fF, then re-centres: the seeds' duty settled with about 2.4 ns at ss) at
            the coarse step SETTLE_TMAX; the last time point's node voltages are written as .ic
            lines (ngspice wrnodev) to NAME_state.ic. No figure is read from these runs: they only
            bring the slow nodes (`a`, the coupling capacitors, the off switches' floating nodes)
            to where the fine run would have them after SETTLE; each ring must still run at the end.
  seeds_a,  the same circuits started from that state (no kick; without `uic` ngspice holds every
  seeds_b   node at its value for the initial operating point), MEAS_CYCLES cycles read at a time
            step of at most 1/100 of a cycle at 4.2 GHz. Nothing is read before the state's time:
            the window is the whole of these runs.

Measurement (`settled_duty`, model/measure.py): `out`'s rising and falling edges at half of vdd's
mean, duty = high time over period over the whole cycles of seeds_a and seeds_b (at least 6), and
the frequency over them; the same at p0 at vreg/2 (the ring's own duty, a diagnostic). `worst` picks
the least and greatest duty over the seeds.

Prints `name = number`: duty_min_pct, duty_max_pct, samples (seeds run and read), vth_sigma_mv,
and the diagnostics: each seed's duty at out and at p0 and its frequency, the nominal copy's, the
code, vreg, the ring's current, the largest drift of a seed's duty from the first half of its
window to the second, the cycles read and the time steps a cycle. Exits non-zero if any simulation
fails, a settle run writes no state or a ring in it has stopped, any figure can't be read, a seed's
duty drifts by more than DRIFT_MAX across its window, the time step exceeds 1/100 of a cycle, or
the nominal copy runs outside 3.8 to 4.2 GHz.
"""

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import isf, measure, spice  # noqa: E402

# benches/ after the root: benches/model.py must not hide the model package
if str(ROOT / "benches") not in sys.path:
    sys.path.append(str(ROOT / "benches"))
import obuf as obuf_bench  # noqa: E402
import supply as supply_bench  # noqa: E402

SEEDS = list(range(1, 17))
VTH_SIGMA = obuf_bench.SIGMA   # 15 mV: the sigma that obuf's mismatch_cells draws with
F_TARGET = supply_bench.F_TARGET
F_WINDOW = (3.8e9, 4.2e9)      # the nominal copy must run near 4 GHz at the code found
MIN_CYCLES = 6                 # the fewest whole cycles a duty is read over
MEAS_CYCLES = 8                # cycles planned in the window (read runs of 2.5 ns). At tt from the
                               # same state, 10 cycles at 100 steps moved each copy's duty by -0.009
                               # to +0.000 points against 20 at 200 (least -0.005, greatest -0.003);
                               # at ss, 8 cycles against 10 moved the least by -0.007, the greatest
                               # by +0.005
SETTLE = 8e-9                  # from the operating point to the window: at ss, obuf's self-bias moved
                               # the worst seeds' duty by 0.1 points between 6 and 11 ns (0.12 of
                               # drift at SETTLE = 6 ns), settling with about 2.4 ns
SETTLE_TMAX = 5e-12            # the settle runs' step cap. Read at ff (code 21/31; a deck of the
                               # nominal copy and seeds 5 and 8, the corner's least and greatest)
                               # in 5.83 ns at the fine step from the state at 8 ns:
                               # from a 5 ps settle (trtol 20) the duties at out came within 0.001
                               # points of one run at the fine step all through (50.137, 49.147,
                               # 52.256), drift 0.001; from a 10 ps settle 0.008 off, drift 0.014.
                               # The coarse step's own error is in the waveform, not in the state.
                               # A larger cap saves little: trtol holds the step near 5 ps anyway
                               # (tt, 10 ps: 1486 points and 7787 iterations against 1620 and 7338)
SETTLE_TRTOL = 20              # the settle runs' truncation-error factor (ngspice's default 7 held the
                               # same run at 3.4 ps on average, 9150 iterations against 6783 at 20;
                               # the read from either state was the same to 0.001 points)
DRIFT_MAX = 0.1                # percent points from the window's first half to its second: more
                               # fails the bench (not settled)
STEPS_PER_CYCLE = 100          # 200 read the same duties 0.002 to 0.007 points higher (tt, 20 cycles)
TMAX = 1 / (STEPS_PER_CYCLE * F_WINDOW[1])
READ_STOP = MEAS_CYCLES / F_TARGET * F_WINDOW[1] / F_WINDOW[0] + 0.3e-9   # the read runs' length
VREG_TAP = supply_bench.VREG_TAP
DV_PROBE = 20e-3               # probe_b's vreg above probe_a's
I_SWEEP = (0.2e-3, 8e-3, 0.05e-3)   # sfreg's load current sweep (A)
PROBE_BANDS = supply_bench.PROBE_BANDS
PROBE_TMAX = supply_bench.PROBE_TMAX
PROBE_SPLIT = 4e-9             # the probe's start run (kicks, at SETTLE_TMAX) ends here
PROBE_STOP = 7e-9              # the rest, at PROBE_TMAX, is what is read: frequency and current over
                               # its whole cycles (at least PROBE_CYCLES). At tt the code came out
                               # 49/70 from a start of 4 or of 6 ns (49/71 from the second half of
                               # the edges over 14 ns before); a start of 2 ns gave 49/68
PROBE_CYCLES = 3
SPLIT = 8                      # seeds in the first run (the nominal copy rides with them)
CLOAD_OUT, CLOAD_LOC = isf.CLOAD_OUT, isf.CLOAD_LOC
OPTIONS = ".options klu method=trap abstol=1e-11"   # as the range bench: KLU for the kit cells,
                                                    # 10 pA for the 1024-fin switches
SEEDS_OPTIONS = ".options rshunt=1e10"   # the seeds' decks: at ss, code 62/58, settle_b's operating
                                        # point failed without it (singular at an off fine switch's
                                        # node). 70 pA at most: under 1 mV on 1 fF in 11 ns
CONTROL_LOW = 1e-3             # the seeds' decks drive a control's 0 at 1 mV: at ss, 62/64 with
                               # doubled wire, settle_a's operating point failed at a kit buffer's
                               # input at exactly 0 V (as in the supply bench) and passed at 1 mV


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------------
# Measurement

def settled_duty(t, v, threshold, t_from, min_cycles=MIN_CYCLES):
    """Duty (percent, high time over period at threshold) over the whole cycles of v after t_from,
    their frequency (Hz), their count, and the drift (percent points): the mean duty of the second
    half of those cycles minus that of the first half.

    threshold is the caller's: half of the node's own supply. Refuses (ValueError): a missing,
    empty, NaN or garbled waveform (what model/measure.py's duty refuses: never crossed, a cycle
    without exactly one falling edge, a cycle 25 % off the median), and fewer than min_cycles
    whole cycles after t_from. Never returns a zero in place of a reading."""
    if t is None or v is None:
        raise ValueError("no waveform")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError(f"time and signal differ in shape ({t.shape} against {v.shape})")
    t_from = float(t_from)
    if not math.isfinite(t_from):
        raise ValueError("t_from is not a number")
    m = t >= t_from
    if m.sum() < 2:
        raise ValueError(f"no samples after {t_from:.6g} s")
    tw, vw = t[m], v[m]
    mean, each = measure.duty(tw, vw, threshold, per_cycle=True)
    rise = measure.crossings(tw, vw, threshold, "rise", min_count=2)
    cycles = rise.size - 1
    if cycles < min_cycles:
        raise ValueError(f"{cycles} whole cycles after {t_from:.6g} s, fewer than the {min_cycles} needed")
    h = cycles // 2
    drift = float(np.mean(each[cycles - h:]) - np.mean(each[:h]))
    return float(mean), float(measure.frequency(rise)), cycles, drift


def worst(duties):
    """(least, greatest, seed of the least, seed of the greatest) of {seed: duty percent}.
    Refuses an empty set, a value that is not a finite number, and a duty at or outside 0 or 100 %
    (a flat line is no duty)."""
    if not duties:
        raise ValueError("no seeds to pick the worst from")
    for seed, d in duties.items():
        if isinstance(d, bool) or not isinstance(d, (int, float, np.floating)) or not math.isfinite(d):
            raise ValueError(f"seed {seed}: duty {d!r} is not a number")
        if not 0 < d < 100:
            raise ValueError(f"seed {seed}: duty {d!r} % is not a duty cycle")
    lo = min(duties, key=lambda s: duties[s])
    hi = max(duties, key=lambda s: duties[s])
    return float(duties[lo]), float(duties[hi]), lo, hi


# ------------------------------------------------------------------------------------------------
# Netlists

def subckts(text):
    """{name (lower case): (ports, [body lines])} of a netlist's .subckt blocks; continuation lines
    joined. Refuses an unterminated or repeated block."""
    lines = []
    for raw in text.split("\n"):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    blocks, cur = {}, None
    for line in lines:
        head = re.match(r"(?i)^\.subckt\s+(\S+)\s*(.*)$", line)
        if head:
            if cur is not None:
                raise BenchError(f"netlist: .subckt {head.group(1)} inside .subckt {cur[0]}")
            cur = (head.group(1).lower(), head.group(2), [])
        elif re.match(r"(?i)^\.ends\b", line):
            if cur is None:
                raise BenchError("netlist: .ends without .subckt")
            if cur[0] in blocks:
                raise BenchError(f"netlist: .subckt {cur[0]} defined twice")
            blocks[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None and line.strip() and not line.lstrip().startswith("*"):
            cur[2].append(line.strip())
    if cur is not None:
        raise BenchError(f"netlist: .subckt {cur[0]} has no .ends")
    return blocks


def uniquify(blocks, cell, new_name):
    """Text of cell's subcircuit under new_name, with every subcircuit instance inside it given its
    own copy (named new_name_INSTANCE), depth-first: each device of the expanded cell is then one
    line of the text, so each gets its own draw."""
    key = cell.lower()
    if key not in blocks:
        raise BenchError(f"netlist: no .subckt {cell}")
    ports, body = blocks[key]
    out, children = [], []
    for line in body:
        if re.search(r"\s[$;]", line):
            raise BenchError(f"netlist: an inline comment in .subckt {cell}: {line}")
        if line[:1].upper() == "X":
            tok = line.split()
            i = max(k for k, s in enumerate(tok) if "=" not in s)   # the subcircuit's name
            child = f"{new_name}_{tok[0].lower()}"
            children.append((tok[i], child))
            tok[i] = child
            line = " ".join(tok)
        out.append(line)
    text = f".subckt {new_name} {ports}\n" + "\n".join(out) + f"\n.ends {new_name}\n"
    for sub, child in children:
        text += uniquify(blocks, sub, child)
    return text


def seed_cells(folder, cells, seed):
    """The seed's netlist in the run folder: dco_sNN and obuf_sNN_0..2, every device with its own
    delvtrand draw (benches/obuf.py's mismatch_cells: default_rng(seed), VTH_SIGMA, file order).
    Returns (path, number of devices drawn)."""
    blocks = subckts(Path(cells).read_text())
    tag = f"s{seed:02d}"
    text = f"* duty bench: seed {seed}, nominal devices (the draws are in duty_{tag}.sp)\n"
    text += uniquify(blocks, "dco", f"dco_{tag}")
    for k in range(3):
        text += uniquify(blocks, "obuf", f"obuf_{tag}_{k}")
    plain = Path(folder) / f"duty_{tag}_nominal.sp"
    plain.write_text(text)
    drawn, ndev = obuf_bench.mismatch_cells(folder, seed, plain)
    path = Path(folder) / f"duty_{tag}.sp"
    Path(drawn).replace(path)
    if ndev == 0 or path.read_text().count("delvtrand=") != ndev:
        raise BenchError(f"seed {seed}: {ndev} devices drawn, the netlist does not carry them all")
    return path, ndev


# ------------------------------------------------------------------------------------------------
# Decks

def copy_lines(tag, dco, obufs, vreg, ctl, kick=True):
    """One DCO (subcircuit dco) with an obuf (subcircuits obufs) and loads on each node, and (kick)
    the start kick into p0."""
    pins = " ".join(f"{ctl}{p}" for p in isf.PINS)
    lines = [f"X{tag}dco {vreg} vdd 0 {pins} {tag}p0 {tag}p1 {tag}p2 {dco}"]
    if kick:
        lines.append(f"I{tag}start 0 {tag}p0 {isf.START_KICK}")
    for k in range(3):
        lines += [f"X{tag}o{k} {tag}p{k} {tag}out{k} {tag}loc{k} vdd 0 {obufs[k]}",
                  f"C{tag}l{k} {tag}out{k} 0 {CLOAD_OUT}", f"C{tag}c{k} {tag}loc{k} 0 {CLOAD_LOC}"]
    return lines


def reg_deck(hdr, cells):
    lo, hi, step = I_SWEEP
    return f"""* duty bench: sfreg's vreg against its load current (en = 1, fast = 0)
.include {hdr}
.include {cells}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vfa fast 0 0
Xreg vdd 0 en fast vreg sfreg
Iload vreg 0 1m
.control
set wr_singlescale
set wr_vecnames
dc Iload {lo:g} {hi:g} {step:g}
wrdata reg.dat v(vreg)
echo reg done
.endc
.end
"""


def probe_deck(name, hdr, cells, kit, vreg, state=None):
    """Nominal DCO copies at PROBE_BANDS, fine 64, each on its own ideal vreg source. state None: the
    start (kicks, PROBE_SPLIT at SETTLE_TMAX, trtol SETTLE_TRTOL, its last state written); else the
    rest of the run to PROBE_STOP from that state at PROBE_TMAX."""
    kind = "start" if state is None else f"from {Path(state).name}"
    lines = [f"* duty bench: {name} ({kind}), probe codes at vreg {vreg:.4f} V", f".include {hdr}",
             f".include {cells}", f".include {kit}", OPTIONS, "Vdd vdd 0 {vdd}"]
    if state is None:
        lines.append(f".options trtol={SETTLE_TRTOL:g}")
    vecs = []
    for j, b in enumerate(PROBE_BANDS):
        lines += [f"Vreg{j} vr{j} 0 {vreg:.9g}", isf.controls("vdd", b, 64, f"q{j}")]
        lines += copy_lines(f"q{j}", "dco", ["obuf"] * 3, f"vr{j}", f"q{j}", kick=state is None)
        vecs += [f"v(q{j}p0)"] if state is None else [f"v(q{j}p0)", f"i(Vreg{j})"]
    if state is None:
        return "\n".join(lines) + "\n" + control(name, SETTLE_TMAX, PROBE_SPLIT, vecs, state=True)
    lines.append(f".include {state}")
    return "\n".join(lines) + "\n" + control(name, PROBE_TMAX, PROBE_STOP - PROBE_SPLIT, vecs)


def low_inputs(text, level):
    """The control lines of model/isf.py's `controls` with each source at 0 V set to level (V).
    Refuses a text that holds no source line at all."""
    out, changed = [], 0
    for line in text.split("\n"):
        m = re.match(r"^(V\S+\s+\S+\s+0)\s+0$", line)
        if m:
            line = f"{m.group(1)} {level:g}"
            changed += 1
        out.append(line)
    if not changed and re.search(r"(?m)^V\S+\s+\S+\s+0\s+\S+$", text) is None:
        raise BenchError("no control sources in the text")
    return "\n".join(out)


def control(name, tmax, tstop, vectors, state=False):
    """The deck's .save, .tran and control block: only `vectors` are kept (and written to NAME.dat);
    state: the last time point's node voltages also go to NAME_state.ic (ngspice wrnodev)."""
    return f".save {' '.join(vectors)}\n" + isf._tran_control(name, tmax, tstop, vectors, state=state)


def seeds_deck(name, hdr, cells, kit, band, fine, vreg, copies, state=None):
    """copies: [(tag, dco subcircuit, [obuf subcircuits], netlist to include or None)].
    state None: the settle run (start kicks, SETTLE at SETTLE_TMAX, trtol SETTLE_TRTOL, its last
    state written); else the read run from that state (.ic lines, no
    kicks, READ_STOP at TMAX)."""
    kind = "settle" if state is None else f"read from {Path(state).name}"
    lines = [f"* duty bench: {name} ({kind}), code {band}/{fine}, {len(copies)} copies", f".include {hdr}",
             f".include {cells}", f".include {kit}"]
    lines += [f".include {path}" for _, _, _, path in copies if path]
    lines += [OPTIONS, SEEDS_OPTIONS, "Vdd vdd 0 {vdd}", f"Vreg vreg 0 {vreg:.9g}",
              "* the kit's control buffers, shared by the copies (static levels, nominal devices)",
              low_inputs(isf.controls("vdd", band, fine, "c"), CONTROL_LOW)]
    if state is None:
        lines.append(f".options trtol={SETTLE_TRTOL:g}")
    vecs = ["v(vdd)"]
    for tag, dco, obufs, _ in copies:
        lines.append(f"* copy {tag}")
        lines += copy_lines(tag, dco, obufs, "vreg", "c", kick=state is None)
        vecs += [f"v({tag}p0)"] if state is None else [f"v({tag}out0)", f"v({tag}p0)"]
    if state is None:
        return "\n".join(lines) + "\n" + control(name, SETTLE_TMAX, SETTLE, vecs, state=True)
    lines.append(f".include {state}")
    return "\n".join(lines) + "\n" + control(name, TMAX, READ_STOP, vecs)


def check_state(path, tags, t_end):
    """A settle run's state file (ngspice wrnodev): refuses a missing file, one recorded at another
    time than t_end, and one without every copy's three ring nodes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no state file {path.name}")
    text = path.read_text()
    m = re.search(r"(?im)^\*\s*recorded at simulation time:\s*(\S+)\s*$", text)
    try:
        t = float(m.group(1)) if m else None
    except ValueError:
        t = None
    if t is None or abs(t / t_end - 1) > 1e-6:
        raise BenchError(f"{path.name}: state recorded at {m.group(1) if m else 'no time'}, not at {t_end:g} s")
    nodes = {k.lower() for k in re.findall(r"(?im)^\.ic\s+v\(([^)]+)\)\s*=\s*[-+0-9.eE]+\s*$", text)}
    missing = [f"{tag}p{k}" for tag in tags for k in range(3) if f"{tag}p{k}" not in nodes]
    if missing:
        raise BenchError(f"{path.name}: no .ic for {', '.join(missing[:4])}")
    return path


def rings_running(d, tags, vreg, last=1e-9):
    """Refuses a settle run in which a copy's p0 has fewer than 3 rising edges at vreg/2 in its last
    `last` seconds (a ring that stopped gives no state to read from)."""
    t = d["time"]
    for tag in tags:
        try:
            e = measure.crossings(t, d[f"v({tag}p0)"], vreg / 2, "rise", min_count=1)
        except ValueError:
            e = np.array([])
        if (e >= t[-1] - last).sum() < 3:
            raise BenchError(f"copy {tag}: its ring is not running at the end of the settle run")


# ------------------------------------------------------------------------------------------------
# The operating point and the code

def reg_curve(folder, hdr, cells):
    """(load current A, vreg V), current increasing, from the reg run."""
    log = spice.run(reg_deck(hdr, cells), folder, "reg", timeout=600)
    if "reg done" not in log:
        raise BenchError("reg: the DC sweep did not finish")
    d = spice.read_wrdata(Path(folder) / "reg.dat")
    i, v = d[next(k for k in d if k != "v(vreg)")], d["v(vreg)"]
    if i.size < 10 or not (np.diff(i) > 0).all() or not (np.diff(v) < 0).all():
        raise BenchError("reg: vreg does not fall steadily with the load current")
    return i, v


def probe_reading(t, v, i, vreg, min_cycles=PROBE_CYCLES):
    """(frequency Hz, mean current A drawn from the vreg source) of a probe copy over the whole cycles
    of its p0 (rising edges at vreg/2) in a run that starts with the ring already running. i is the
    vreg source's current (ngspice's sign: negative when the source delivers). Refuses fewer than
    min_cycles whole cycles, a first cycle more than 1 % off the mean period (the ring still
    starting), and a current that does not flow out of the source."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    e = measure.crossings(t, v, vreg / 2, "rise", min_count=2)
    if e.size - 1 < min_cycles:
        raise ValueError(f"{e.size - 1} whole cycles, fewer than {min_cycles}")
    f = float(measure.frequency(e))
    if abs((e[1] - e[0]) * f - 1) > 0.01:
        raise ValueError(f"first cycle {(e[1] - e[0]) * 1e12:.1f} ps against a mean of {1e12 / f:.1f} ps: "
                         "the ring is still starting")
    if i.shape != t.shape or not np.isfinite(i).all():
        raise ValueError("the current's samples do not match the time's")
    m = (t >= e[0]) & (t <= e[-1])
    current = -float(np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]))
    if not current > 0:
        raise ValueError(f"ring current {current:g} A")
    return f, current


def read_probe(rest, vreg):
    """[(frequency Hz, mean vreg current A)] of each probe copy, from the run after its start."""
    out = []
    for j, band in enumerate(PROBE_BANDS):
        try:
            out.append(probe_reading(rest["time"], rest[f"v(q{j}p0)"], rest[f"i(Vreg{j})"], vreg))
        except ValueError as exc:
            raise ValueError(f"band {band}: {exc}") from None
    return out


def operating_point(curve, va, ia, vb, ib):
    """vreg (V) and ring current (A) where the ring's current, a power law of vreg through (va, ia)
    and (vb, ib), meets sfreg's curve (bisection)."""
    ci, cv = curve
    k = math.log(ib / ia) / math.log(vb / va)
    if not k > 0:
        raise BenchError(f"the ring's current does not rise with vreg ({ia:.4g} A at {va:.4f} V, {ib:.4g} A at {vb:.4f} V)")

    def excess(v):   # sfreg's vreg at the ring's current minus v: falls as v rises
        i = ia * (v / va) ** k
        if not ci[0] * (1 - 1e-9) <= i <= ci[-1] * (1 + 1e-9):
            raise BenchError(f"ring current {i * 1e3:.3f} mA at {v:.4f} V is outside sfreg's sweep")
        return float(np.interp(i, ci, cv)) - v

    # the bracket: 0.8 va to 1.2 vb, within the vreg span where the ring's current lies in the sweep
    lo = max(0.8 * va, va * (ci[0] / ia) ** (1 / k))
    hi = min(1.2 * vb, va * (ci[-1] / ia) ** (1 / k))
    if not (lo < hi and excess(lo) > 0 > excess(hi)):
        raise BenchError(f"no operating point between {lo:.3f} and {hi:.3f} V")
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if excess(mid) > 0 else (lo, mid)
    v = (lo + hi) / 2
    return v, ia * (v / va) ** k


def pick_code(va, fa, vb, fb, v):
    """(band, fine) for F_TARGET at vreg v: each probe band's frequency as a power law of vreg
    through va and vb, then 1/f linear in the band (the supply bench's method)."""
    f = [x * (v / va) ** (math.log(y / x) / math.log(vb / va)) for x, y in zip(fa, fb)]
    slope, icpt = np.polyfit(PROBE_BANDS, [1 / x for x in f], 1)
    band, fine = supply_bench.code_for((1 / F_TARGET - icpt) / slope)
    return band, fine, f


# ------------------------------------------------------------------------------------------------

def main():
    t_wall = time.time()
    corner = spice.corner_name()
    cv = spice.corner_values()
    table_cwire = spice.corners()[corner]["params"]["cwire"]
    suffix = "" if cv["cwire"] == table_cwire else f"_cwire{cv['cwire'] * 1e15:g}f"
    folder = spice.run_folder(f"duty/{corner}{suffix}")
    hdr = spice.header(folder)
    cells = spice.netlist(folder, ["sfreg", "dco", "obuf"])
    kit = spice.kit_cells(folder, [isf.KIT_BUF])

    def run(name, deck, tstop):
        spice.run(deck, folder, name, stop_time=tstop, timeout=3000)
        return isf.load(folder / f"{name}.dat")

    # 1. the operating point and the code, nominal devices
    curve = reg_curve(folder, hdr, cells)
    va = VREG_TAP * cv["vdd"]
    vb = va + DV_PROBE
    def probe(name, v):
        run(f"{name}_start", probe_deck(f"{name}_start", hdr, cells, kit, v), PROBE_SPLIT)
        state = check_state(folder / f"{name}_start_state.ic", [f"q{j}" for j in range(len(PROBE_BANDS))],
                            PROBE_SPLIT)
        rest = run(name, probe_deck(name, hdr, cells, kit, v, state), PROBE_STOP - PROBE_SPLIT)
        try:
            return read_probe(rest, v)
        except ValueError as exc:
            raise BenchError(f"{name}: {exc}") from None

    with ThreadPoolExecutor(max_workers=2) as pool:
        fa, fb = pool.submit(probe, "probe_a", va), pool.submit(probe, "probe_b", vb)
        pa, pb = fa.result(), fb.result()
    ia, ib = float(np.mean([i for _, i in pa])), float(np.mean([i for _, i in pb]))
    vreg, i_ring = operating_point(curve, va, ia, vb, ib)
    band, fine, f_probe = pick_code(va, [f for f, _ in pa], vb, [f for f, _ in pb], vreg)
    t_probe = time.time() - t_wall

    # 2. the seeds (and the nominal copy), two runs at once
    ndev = set()
    copies = [("n", "dco", ["obuf"] * 3, None)]
    for seed in SEEDS:
        path, n = seed_cells(folder, cells, seed)
        ndev.add(n)
        tag = f"s{seed:02d}"
        copies.append((tag, f"dco_{tag}", [f"obuf_{tag}_{k}" for k in range(3)], path))
    if len(ndev) != 1:
        raise BenchError(f"seeds drew different device counts: {sorted(ndev)}")
    groups = {"a": copies[:SPLIT + 1], "b": copies[SPLIT + 1:]}

    def settle_and_read(key, grp):
        tags = [c[0] for c in grp]
        d = run(f"settle_{key}", seeds_deck(f"settle_{key}", hdr, cells, kit, band, fine, vreg, grp), SETTLE)
        rings_running(d, tags, vreg)
        state = check_state(folder / f"settle_{key}_state.ic", tags, SETTLE)
        return run(f"seeds_{key}", seeds_deck(f"seeds_{key}", hdr, cells, kit, band, fine, vreg, grp, state),
                   READ_STOP)

    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = {key: pool.submit(settle_and_read, key, grp) for key, grp in groups.items()}
        data = {key: fut.result() for key, fut in futs.items()}

    # 3. figures: the read runs are the window, from their first time point
    read = {}
    for key, grp in groups.items():
        name = f"seeds_{key}"
        d = data[key]
        t = d["time"]
        thr = measure.half_supply(d["v(vdd)"], t)
        step = float(np.diff(t).max())
        for tag, _, _, _ in grp:
            try:
                duty, f, cycles, drift = settled_duty(t, d[f"v({tag}out0)"], thr, t[0])
                ring, f_ring, _, _ = settled_duty(t, d[f"v({tag}p0)"], vreg / 2, t[0])
            except ValueError as exc:
                raise BenchError(f"{name} copy {tag}: {exc}") from None
            if abs(f_ring / f - 1) > 1e-3:
                raise BenchError(f"{name} copy {tag}: out at {f:.6g} Hz but p0 at {f_ring:.6g} Hz")
            read[tag] = {"duty": duty, "f": f, "cycles": cycles, "drift": drift, "ring": ring,
                         "steps": 1 / (f * step)}
    seeds = {s: read[f"s{s:02d}"]["duty"] for s in SEEDS}
    lo, hi, s_lo, s_hi = worst(seeds)
    drift = max(abs(r["drift"]) for r in read.values())
    if drift > DRIFT_MAX:
        raise BenchError(f"a copy's duty drifts by {drift:.3f} points across its window: not settled after {SETTLE:g} s")
    steps = min(r["steps"] for r in read.values())
    if steps < STEPS_PER_CYCLE * (1 - 1e-6):
        raise BenchError(f"{steps:.1f} time steps a cycle, fewer than {STEPS_PER_CYCLE}")
    f_nom = read["n"]["f"]
    if not F_WINDOW[0] <= f_nom <= F_WINDOW[1]:
        raise BenchError(f"code {band}/{fine} runs at {f_nom / 1e9:.4f} GHz, not near 4 GHz")

    figs = {
        "duty_min_pct": lo,
        "duty_max_pct": hi,
        "samples": len(seeds),
        "vth_sigma_mv": VTH_SIGMA * 1e3,
        "seed_min": s_lo,
        "seed_max": s_hi,
        "mismatch_devices": ndev.pop(),
        "nominal_duty_pct": read["n"]["duty"],
        "nominal_ring_duty_pct": read["n"]["ring"],
        "nominal_freq_ghz": f_nom / 1e9,
    }
    for s in SEEDS:
        r = read[f"s{s:02d}"]
        figs[f"seed{s:02d}_duty_pct"] = r["duty"]
        figs[f"seed{s:02d}_ring_duty_pct"] = r["ring"]
        figs[f"seed{s:02d}_freq_ghz"] = r["f"] / 1e9
    figs.update({
        "band": band,
        "fine": fine,
        "vreg_v": vreg,
        "ring_current_ma": i_ring * 1e3,
        "probe_fmin_ghz": min(f_probe) / 1e9,
        "probe_fmax_ghz": max(f_probe) / 1e9,
        "drift_max_pct": drift,
        "cycles_min": min(r["cycles"] for r in read.values()),
        "steps_per_cycle_min": steps,
        "probe_wall_s": t_probe,
        "wall_s": time.time() - t_wall,
    })
    for k, v in figs.items():
        if not math.isfinite(float(v)):
            raise BenchError(f"{k} is not a number")
        print(f"{k} = {v:.6g}")
    print(spice.iteration_line())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, ValueError, KeyError, IndexError) as exc:
        print(f"duty bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
