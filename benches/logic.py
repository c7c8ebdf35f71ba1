#!/usr/bin/env python3
"""Logic bench: the logic's self-checking bench around the real-number model, and its reset test.

No corner bears on it (signoff: no_corners): the bench runs the RTL (rtl/*.sv) inside the model's
core (model/pll_rnm_core.sv) in Icarus, with the parameter set tests/cases/model_params_tt.txt.

Steps, in the run folder (SIGNOFF_DIR under signoff, else build/runs/logic_bench):
  1. iverilog -g2012 builds tb/pll_ctrl_tb.sv with model/*.sv and rtl/*.sv (top pll_ctrl_tb).
  2. One vvp run a case (two at a time; cases 3 and 10 in two parts), +tbcase=K +tbpart=P
     +params=FILE; cases 3 (bottom part) and 8 get the tt set with the DCO law replaced by
     tests/cases/logic_ff_law.txt, case 9 by logic_ss_lsb_law.txt and case 10 by logic_step_long.txt
     and logic_step_short.txt, merged here into the run folder. Each run prints CHECK, FIGURE and END lines
     (format below), read here.
  3. `make reset-test` (the reset test of the logic), read for its `reset_x = N` line.

Prints one line a case with its result and its checks, the listed misses (cases with a failed
check: they stay in and count), then `checks = N`, `failures = N`, `reset_x = N` and
`cold_lock_us_max = X` (the slowest cold start of case 1, model). Exits non-zero when a build or a
run fails, a case's output can't be read, or the reset test prints no count: such a bench gives no
figure that could pass.

Lines of the test bench (one a line, fields separated by single spaces):
  CHECK <case>.<label> PASS|FAIL <words>     one executed check
  FIGURE <case>.<label> <name> <number>      a measured figure (lock time, counts)
  END <case> checks <n> failures <m>          the case ran to its end; n and m count its CHECK lines
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests/cases/model_params_tt.txt"
JOBS = 2

FF_LAW = ROOT / "tests/cases/logic_ff_law.txt"
SS_LSB_LAW = ROOT / "tests/cases/logic_ss_lsb_law.txt"
STEP_LONG = ROOT / "tests/cases/logic_step_long.txt"
STEP_SHORT = ROOT / "tests/cases/logic_step_short.txt"

# case number -> (name, its runs: (part, parameter overrides file or None))
CASES = {
    1: ("cold_start", [("all", None)]),
    2: ("start_errors", [("all", None)]),
    3: ("range_ends", [("top", None), ("bottom", FF_LAW)]),
    4: ("held_offset", [("all", None)]),
    5: ("n_change", [("all", None)]),
    6: ("cal_fail", [("all", None)]),
    7: ("slip_recovery", [("all", None)]),
    8: ("counter_trust", [("all", FF_LAW)]),
    9: ("large_lsb", [("all", SS_LSB_LAW)]),
    10: ("band_step", [("long", STEP_LONG), ("short", STEP_SHORT)]),
    11: ("scale", [("all", None)]),
}

COLD_RUNS = ("n12", "n14", "n16", "n18")

_CHECK = re.compile(r"^CHECK (\d+)\.(\S+) (PASS|FAIL)(?: (.*))?$")
_FIGURE = re.compile(r"^FIGURE (\d+)\.(\S+) (\w+) (\S+)$")
_END = re.compile(r"^END (\d+) checks (\d+) failures (\d+)$")
_RESET = re.compile(r"^\s*reset_x\s*=\s*(\d+)\s*$", re.M)


class BenchError(RuntimeError):
    """A build, a run or an output that can't be read. Never a result."""


def parse_case(text, case):
    """Read one case's output. Returns {"checks": [(label, ok, words)], "figures": {label.name: value},
    "failures": m}. Raises BenchError when a bench line is garbled, when a line names another case,
    when the END line is missing or disagrees with the CHECK lines, or when no check ran."""
    checks, figures, end = [], {}, None
    for raw in text.splitlines():
        line = raw.rstrip()
        head = line.split(" ", 1)[0]
        if head not in ("CHECK", "FIGURE", "END"):
            continue
        if end is not None:
            raise BenchError(f"case {case}: a line after END: {line!r}")
        if head == "CHECK":
            m = _CHECK.match(line)
            if not m:
                raise BenchError(f"case {case}: garbled CHECK line: {line!r}")
            if int(m.group(1)) != case:
                raise BenchError(f"case {case}: a CHECK line of case {m.group(1)}")
            checks.append((m.group(2), m.group(3) == "PASS", m.group(4) or ""))
        elif head == "FIGURE":
            m = _FIGURE.match(line)
            if not m:
                raise BenchError(f"case {case}: garbled FIGURE line: {line!r}")
            if int(m.group(1)) != case:
                raise BenchError(f"case {case}: a FIGURE line of case {m.group(1)}")
            try:
                value = float(m.group(4))
            except ValueError:
                raise BenchError(f"case {case}: FIGURE value not a number: {line!r}") from None
            if value != value:
                raise BenchError(f"case {case}: FIGURE value is nan: {line!r}")
            figures[f"{m.group(2)}.{m.group(3)}"] = value
        else:
            m = _END.match(line)
            if not m:
                raise BenchError(f"case {case}: garbled END line: {line!r}")
            if int(m.group(1)) != case:
                raise BenchError(f"case {case}: the END line of case {m.group(1)}")
            end = (int(m.group(2)), int(m.group(3)))
    if end is None:
        raise BenchError(f"case {case}: no END line: the run stopped before the case's end")
    failed = sum(1 for _, ok, _ in checks if not ok)
    if end != (len(checks), failed):
        raise BenchError(f"case {case}: END says {end[0]} checks, {end[1]} failures; "
                         f"the lines hold {len(checks)} and {failed}")
    if not checks:
        raise BenchError(f"case {case}: no check ran")
    return {"checks": checks, "figures": figures, "failures": failed}


def worst(values):
    """The largest of VALUES (a dict label -> number); raises BenchError on an empty dict. Returns
    (label, value)."""
    if not values:
        raise BenchError("no value to take the worst of")
    label = max(values, key=lambda k: values[k])
    return label, values[label]


def cold_lock_times(result):
    """Case 1's lock times (us) by sub-case, from its figures `<label>.lock_us`."""
    return {k.rsplit(".", 1)[0]: v for k, v in result["figures"].items() if k.endswith(".lock_us")}


def read_reset(text):
    """The reset test's count of unknown output bits; raises BenchError when it printed none or
    more than one."""
    found = _RESET.findall(text)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} `reset_x = N` lines (one expected)")
    return int(found[0])


def read_params(text, where):
    """`name = value` lines of a parameter file ('#' comments) -> list of (name, line index).
    Raises BenchError on a line that is not `name = value` with a number."""
    out = []
    for i, raw in enumerate(text.splitlines()):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        m = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if not m:
            raise BenchError(f"{where}:{i + 1}: not a `name = value` line: {raw!r}")
        try:
            float(m.group(2))
        except ValueError:
            raise BenchError(f"{where}:{i + 1}: value of {m.group(1)} is not a number: {raw!r}") from None
        out.append((m.group(1), i))
    return out


def merge_params(base, over, where="overrides"):
    """The parameter text BASE with each name of OVER replaced by OVER's line. Every name of OVER
    must be in BASE exactly once; OVER must name at least one."""
    lines = base.splitlines()
    names = {}
    for name, i in read_params(base, "base"):
        if name in names:
            raise BenchError(f"base: {name} given twice")
        names[name] = i
    new = read_params(over, where)
    if not new:
        raise BenchError(f"{where}: no parameter to replace")
    seen = set()
    olines = over.splitlines()
    for name, i in new:
        if name not in names:
            raise BenchError(f"{where}: {name} is not a parameter of the base set")
        if name in seen:
            raise BenchError(f"{where}: {name} given twice")
        seen.add(name)
        lines[names[name]] = olines[i] + f"    # replaced from {where}"
    return "\n".join(lines) + "\n"


def run(cmd, cwd, log):
    proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    Path(log).write_text(proc.stdout + proc.stderr)
    return proc


def build(folder):
    srcs = [ROOT / "tb/pll_ctrl_tb.sv"]
    srcs += sorted(p for p in (ROOT / "model").glob("*.sv") if p.name != "pll_rnm.sv")
    srcs += sorted((ROOT / "rtl").glob("*.sv"))
    for s in srcs:
        if not s.is_file():
            raise BenchError(f"missing source {s}")
    vvp = folder / "pll_ctrl_tb.vvp"
    proc = run(["iverilog", "-g2012", "-s", "pll_ctrl_tb", "-o", str(vvp), *map(str, srcs)],
               folder, folder / "build.log")
    if proc.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed (log {folder / 'build.log'}):\n{proc.stdout}{proc.stderr}")
    return vvp


def run_case(vvp, folder, case, part, own):
    """One vvp run of a case's part; its parsed output."""
    name = CASES[case][0]
    if not PARAMS.is_file():
        raise BenchError(f"missing parameter set {PARAMS}")
    params = PARAMS
    if own is not None:
        if not own.is_file():
            raise BenchError(f"missing parameter overrides {own}")
        params = folder / f"params_{own.stem}.txt"
        params.write_text("# generated by benches/logic.py: " + PARAMS.name + " with " + own.name + "\n"
                          + merge_params(PARAMS.read_text(), own.read_text(), own.name))
    args = ["vvp", "-n", str(vvp), f"+tbcase={case}", f"+tbpart={part}", f"+params={params}"]
    log = folder / f"case{case}_{name}_{part}.log"
    proc = run(args, folder, log)
    text = proc.stdout + proc.stderr
    if proc.returncode != 0 or re.search(r"^\s*FATAL\b", text, re.M):
        raise BenchError(f"case {case} ({name}, {part}): vvp failed, exit {proc.returncode} (log {log})")
    return parse_case(text, case)


def join_parts(parts):
    """One case's result from its parts' results."""
    out = {"checks": [], "figures": {}, "failures": 0}
    for r in parts:
        out["checks"] += r["checks"]
        out["figures"].update(r["figures"])
        out["failures"] += r["failures"]
    return out


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/runs/logic_bench"
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build(folder)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {c: [pool.submit(run_case, vvp, folder, c, part, own) for part, own in runs]
                   for c, (_, runs) in CASES.items()}
        results = {c: join_parts([f.result() for f in fs]) for c, fs in futures.items()}

    checks = sum(len(r["checks"]) for r in results.values())
    failures = sum(r["failures"] for r in results.values())
    misses = []
    for c, r in results.items():
        name = CASES[c][0]
        failed = [label for label, ok, _ in r["checks"] if not ok]
        verdict = "pass" if not failed else "MISS"
        print(f"case {c} {name}: {verdict}, {len(r['checks'])} checks, {len(failed)} failed")
        for label, ok, words in r["checks"]:
            print(f"    {'ok  ' if ok else 'FAIL'} {c}.{label} {words}")
        if failed:
            misses.append(f"{c} {name} ({', '.join(failed)})")
    print("listed misses: " + ("; ".join(misses) if misses else "none"))
    times = cold_lock_times(results[1])
    missing = [k for k in COLD_RUNS if k not in times]
    if missing:
        print(f"cold starts with no lock: {', '.join(missing)} (no slowest lock time printed)")
    else:
        label, lock_max = worst(times)
        print(f"slowest cold start: {label} (model, tests/cases/model_params_tt.txt)")
        print(f"cold_lock_us_max = {lock_max:.4f}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    reset = run(["make", "--no-print-directory", "reset-test"], ROOT, folder / "reset_test.log")
    reset_x = read_reset(reset.stdout + reset.stderr)
    print(f"reset_x = {reset_x}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as err:
        print(f"logic bench: {err}", file=sys.stderr)
        sys.exit(1)
