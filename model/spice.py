"""Run ngspice decks for the project's benches.

One folder a run and one thread a run. Under signoff, a command bench gets SIGNOFF_HEADER (models,
.temp, .param vdd kr kc cwire), SIGNOFF_NETLIST (the bench's cells) and SPICE_USERINIT_DIR (the
start-up file that loads the BSIM-CMG OSDI module). Run by hand while designing, the same three are
made here from the corner table of signoff/pll.limits.toml, so a deck is the same either way.

A run's exit code is not trusted (ASAP7 runs can abort with exit 0): the log is read for errors and
for the last time point reached.

Cost is counted, not timed (architecture section 6): every deck's control block ends with `rusage all`
(added here), and the run's `Transient iterations` are read from its log and added to this process's
total; a run whose count can't be read fails. A bench prints the total as `iterations = N`
(`iteration_line()`), and a row of the project's own bounds it at every corner.
"""

import json
import os
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "asap7/netlist/asap7sc7p5t_28_L.sp"

_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
    r"Too (few|many) parameters for subcircuit|Unable to find definition of model", re.M)


class SpiceError(RuntimeError):
    """A simulation that failed, aborted or stopped short. Never a result."""


_ITERATIONS = re.compile(r"(?m)^\s*Transient iterations\s*=\s*(\S+)\s*$")
_ENDC = re.compile(r"(?im)^\s*\.endc\b")
_COUNT_LOCK = threading.Lock()
_COUNT = {"iterations": 0, "runs": 0}


def with_rusage(deck_text):
    """The deck with `rusage all` as the last command of its control block (before its last .endc)."""
    ends = list(_ENDC.finditer(deck_text))
    if not ends:
        raise SpiceError("the deck has no .control block, so its iterations can't be counted")
    at = ends[-1].start()
    return deck_text[:at] + "rusage all\n" + deck_text[at:]


def transient_iterations(log_text):
    """ngspice's `Transient iterations` from a log that ends with `rusage all` (its last report)."""
    hits = _ITERATIONS.findall(log_text)
    if not hits:
        raise SpiceError("the log has no 'Transient iterations' line (rusage all)")
    try:
        n = int(hits[-1])
    except ValueError as exc:
        raise SpiceError(f"unreadable 'Transient iterations' value {hits[-1]!r}") from exc
    if n < 0:
        raise SpiceError(f"negative 'Transient iterations' {n}")
    return n


def count(n):
    """Add one run's iterations to this process's total."""
    with _COUNT_LOCK:
        _COUNT["iterations"] += n
        _COUNT["runs"] += 1


def iterations():
    """(transient iterations, runs) summed over every run this process made."""
    with _COUNT_LOCK:
        return _COUNT["iterations"], _COUNT["runs"]


def iteration_line():
    """The bench's cost figure, `iterations = N`, and the count of runs behind it as a comment."""
    n, runs = iterations()
    if runs == 0:
        raise SpiceError("no ngspice run was counted")
    return f"iterations = {n}\n# iterations: ngspice's transient Newton iterations summed over {runs} runs"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        raise SpiceError("PDK_ROOT does not hold asap7")
    return Path(root)


def corners():
    """The corner table of the locked limits file, by name."""
    table = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())
    return {c["name"]: c for c in table["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner_values():
    """vdd, temp, kr, kc, cwire of the run's corner (signoff's environment first, else the table)."""
    c = corners()[corner_name()]
    env = os.environ
    return {
        "vdd": float(env.get("SIGNOFF_VDD", c["vdd"])),
        "temp": float(env.get("SIGNOFF_TEMP", c["temp"])),
        "kr": float(env.get("SIGNOFF_KR", c["params"]["kr"])),
        "kc": float(env.get("SIGNOFF_KC", c["params"]["kc"])),
        "cwire": float(env.get("SIGNOFF_CWIRE", c["params"]["cwire"])),
    }


def run_folder(name):
    """The run's own folder: SIGNOFF_DIR under signoff, else build/runs/NAME."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header(folder):
    """The header file to .include: signoff's, or one written here for the corner."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"])
    c, v = corners()[corner_name()], corner_values()
    path = Path(folder) / "header.spice"
    path.write_text(
        f"* {c['name']} (written by model/spice.py for a run outside signoff)\n"
        f".include {pdk_root()}/asap7/models/ngspice/7nm_{c['process'].upper()}.pm\n"
        f".option seed=1\n.temp {v['temp']:g}\n.param vdd={v['vdd']:g}\n"
        f".param kr={v['kr']:g}\n.param kc={v['kc']:g}\n.param cwire={v['cwire']:g}\n")
    return path


def netlist(folder, cells):
    """The cells' file to .include: signoff's, or the project's spice/CELL.sp joined here."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"])
    path = Path(folder) / "cells.spice"
    path.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in cells))
    return path


def kit_cells(folder, names):
    """A copy of the kit's standard cells NAMES (e.g. BUFx2_ASAP7_75t_L), made runnable in ngspice.

    The body is the kit's schematic view (the .cdl: transistors, no parasitics), under the port order of
    the kit's SPICE view (the .sp, e.g. VSS VDD A Y), so instances read as in the kit's .sp. Devices are
    renamed M -> N for the OSDI model and W is dropped (BSIM-CMG sizes by nfin). The extracted .sp view
    was tried first: a dozen such cells held static drove ngspice's step to femtoseconds (its milliohm
    resistor meshes), see docs/failures.md. The copy is written in the run folder, never in the repository."""
    root = pdk_root()
    spice_text = (root / KIT_CELLS).read_text()
    cdl_text = (root / KIT_CELLS.replace(".sp", ".cdl")).read_text()
    out = []
    for name in dict.fromkeys(names):
        head = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", spice_text)
        body = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", cdl_text)
        if not head or not body:
            raise SpiceError(f"the kit's cell netlists have no .subckt {name}")
        ports, cdl_ports = head.group(1).split(), body.group(1).split()
        if sorted(p.upper() for p in ports) != sorted(p.upper() for p in cdl_ports):
            raise SpiceError(f"{name}: the kit's two views disagree on its ports ({ports} against {cdl_ports})")
        lines = []
        for line in body.group(2).split("\n"):
            line = line.strip()
            if re.match(r"(?i)^m\w*\s", line):
                line = re.sub(r"(?i)\s+w=\S+", "", "N" + line)
                lines.append(line)
            elif line and not line.startswith("*"):
                raise SpiceError(f"{name}: an unexpected line in the kit's schematic view: {line}")
        out.append(f".subckt {name} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {name}\n")
    path = Path(folder) / "kitcells.spice"
    path.write_text("* The kit's standard cells, made runnable in ngspice by model/spice.py (generated)\n" + "\n".join(out))
    return path


def _userinit(folder):
    if "SPICE_USERINIT_DIR" in os.environ:
        return {}
    init = Path(folder) / ".spiceinit"
    init.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                    f"osdi {pdk_root()}/asap7/models/osdi/bsimcmg.osdi\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


def run(deck_text, folder, name, stop_time=None, timeout=3600):
    """Write FOLDER/NAME.sp, run ngspice in batch in FOLDER, return the log text.

    Raises SpiceError on any error line, a crash, a time-out, (with stop_time) a transient that
    did not reach stop_time, or a log whose transient iterations can't be read; the count is added
    to this process's total (iterations())."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(with_rusage(deck_text))
    log = folder / f"{name}.log"
    env = dict(os.environ) | _userinit(folder)
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{name}: ngspice ran past {timeout} s") from exc
    text = proc.stdout + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        raise SpiceError(f"{name}: ngspice failed (exit {proc.returncode}); see {log}")
    count(_judged(text, name, log, stop_time))
    return text


def _judged(text, name, log, stop_time):
    """A run's log judged: no error line, (with stop_time) the transient reached it, and its transient
    iterations, which are returned. Raises SpiceError otherwise."""
    bad = [m.group(0) for m in _ERROR.finditer(text)]
    if bad:
        raise SpiceError(f"{name}: ngspice failed: {bad[:3]}; see {log}")
    if stop_time is not None:
        reached = last_time(text)
        if reached is None or reached < stop_time * (1 - 1e-6):
            raise SpiceError(f"{name}: transient stopped at {reached} s of {stop_time} s; see {log}")
    try:
        return transient_iterations(text)
    except SpiceError as exc:
        raise SpiceError(f"{name}: {exc}; see {log}") from exc


def run_forked(deck_text, folder, name, t_fork, vectors, branches, stop_time, timeout=3600, probe=None):
    """Run FOLDER/NAME.sp (a deck with no .control block) to t_fork, then fork it into branches
    {branch: command} that each resume to the deck's end (model/fork_run.py), so that they share
    every time point before the fork. Each branch's log and data are BRANCH.log and BRANCH.dat.

    probe: optionally {"fork": t, "until": t, "vectors": [...], "answer": callback}: a branch forked at
    probe["fork"] runs to probe["until"] and writes probe.dat; callback(folder) then returns the
    commands that the shared run takes before it goes on to t_fork.

    Raises SpiceError as run() does, for any part. The iterations counted are each part's own once."""
    folder = Path(folder)
    if _ENDC.search(deck_text):
        raise SpiceError(f"{name}: a forked deck takes no .control block")
    (folder / f"{name}.sp").write_text(deck_text)
    # Clear a previous run's parts, so that no old log is read as this run's
    for part in ["probe.done", "probe.answer", "fork_probe.log", "probe.log", "fork.log"] + [f"{b}.log" for b in branches]:
        (folder / part).unlink(missing_ok=True)
    plan = {"deck": f"{name}.sp", "vectors": list(vectors), "fork": t_fork, "branches": dict(branches)}
    if probe:
        plan["probe"] = {"fork": probe["fork"], "until": probe["until"], "vectors": list(probe["vectors"]),
                         "answer": "probe.answer", "timeout": 600}
    (folder / f"{name}.json").write_text(json.dumps(plan, indent=1))
    env = dict(os.environ) | _userinit(folder)
    args = [sys.executable, str(ROOT / "model/fork_run.py"), f"{name}.json"]
    out = open(folder / f"{name}.log", "w")
    # its own session, so that a failure ends the forked branches with it
    proc = subprocess.Popen(args, cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT, text=True,
                            start_new_session=True)
    t0 = time.time()

    def check(part, stop):
        log = folder / f"{part}.log"
        if not log.is_file():
            raise SpiceError(f"{name}: no log {part}.log; see {folder / (name + '.log')}")
        return _judged(log.read_text(), f"{name} ({part})", log, stop)

    try:
        probe_own = 0
        if probe:
            while not (folder / "probe.done").is_file():
                if proc.poll() is not None:
                    raise SpiceError(f"{name}: the forked run ended before its probe (exit {proc.returncode})")
                if time.time() - t0 > timeout:
                    raise SpiceError(f"{name}: no probe within {timeout} s")
                time.sleep(1)
            shared0 = check("fork_probe", None)
            probe_own = check("probe", probe["until"]) - shared0
            commands = probe["answer"](folder)
            (folder / "probe.answer.tmp").write_text("\n".join(commands) + "\n")
            (folder / "probe.answer.tmp").rename(folder / "probe.answer")
        try:
            proc.wait(timeout=max(1.0, timeout - (time.time() - t0)))
        except subprocess.TimeoutExpired as exc:
            raise SpiceError(f"{name}: the forked run ran past {timeout} s") from exc
        if proc.returncode != 0:
            raise SpiceError(f"{name}: the forked run failed (exit {proc.returncode}); see {folder / (name + '.log')}")
        shared = check("fork", None)
        own = [check(b, stop_time) - shared for b in branches]
    finally:
        if proc.poll() is None:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
        out.close()
    if min(own) < 0 or probe_own < 0:
        raise SpiceError(f"{name}: a branch counted fewer iterations than the part before it")
    count(shared + probe_own + sum(own))
    logs = {b: (folder / f"{b}.log").read_text() for b in ["fork"] + list(branches)}
    return logs


def last_time(log_text):
    """The last transient time point a log reports, from the deck's own 'echo tend = ...' or ngspice's summary."""
    hits = re.findall(r"(?m)^\s*tend\s*=\s*(\S+)", log_text)
    if hits:
        return float(hits[-1])
    return None


def read_wrdata(path):
    """Columns of an ngspice 'wrdata' file written with wr_singlescale and wr_vecnames: {name: array}."""
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no data file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise SpiceError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    if names[0] == "time" and len(data) > 1:
        # XSPICE event passes can write one time point twice; keep the last row of each time.
        keep = np.append(np.diff(data[:, 0]) != 0, True)
        data = data[keep]
    return {n: data[:, i] for i, n in enumerate(names)}
