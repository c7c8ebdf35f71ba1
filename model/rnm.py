"""Driver of the real-number model (model/pll_rnm.sv around the logic in rtl/; `make model`).

    build()                          make model: build/model/pll_rnm.vvp
    run(params, case, folder)        one run -> (summary dict, per-cycle numpy arrays by column)
    read_kv(path) / read_params(path)  a `name = value` file as a dict (the parameter file checked)

Every failure raises RnmError: a compile error, a missing or unknown or garbled parameter, a case
without its required settings, $fatal or any ERROR line in the simulator's output, assertion
failures (unless the case sets asserts_expected = 1), a missing summary, a log that is missing or
shorter than the run's reference edges.

Command line: python3 -m model.rnm PARAMS CASE FOLDER   (prints the summary as `name = value`).
"""
from __future__ import annotations

import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "model" / "pll_rnm.vvp"

# the parameter names (pll_rnm_core's header), every one required
PARAM_NAMES = (
    "fref_hz", "vdd_v",
    "dco_rf", "dco_p0_s", "dco_p1_s", "dco_p2_s", "dco_kv_per_v", "dco_vreg0_v", "dco_wfm_jit_s",
    "reg_vreg0_v", "reg_gdc", "reg_fg_hz", "reg_ghf", "reg_ff_hz", "reg_tstart_s",
    "div_delay_s", "div_fmax_hz", "cnt_fmax_hz",
    "pd_offset_s", "pd_tdec_s", "pd_sigma_s", "pd_hyst_s",
    "ref_jit_s",
)
CASE_REQUIRED = ("n", "tstop_s", "seed", "noise")
CASE_OPTIONAL = (
    "rstb_release_s", "asserts_expected", "write", "decide",
    "dco_shift_x", "dco_shift_t_s", "dco_offset_hz", "dco_offset_t_s", "dco_dead",
    "ref_phase_step_s", "ref_phase_step_t_s", "ref_freq_ppm", "ref_freq_t_s",
    "vdd_step_mv", "vdd_step_t_s", "vdd_ramp_mv", "vdd_ramp_t0_s", "vdd_ramp_dur_s",
    "vdd_sine_mv", "vdd_sine_hz", "vdd_sine_t0_s", "ref_align_s", "ref_align_t_s",
)
LOG_COLUMNS = ("t_ref_s", "phase_err_s", "up", "state", "lock", "error", "band", "fine",
               "vreg_v", "f_dco_hz")
REPEATED = ("write", "decide")   # case settings given once a line, as many as needed
REF_T0_S = 2.0e-9          # pll_rnm_core's first reference edge


class RnmError(RuntimeError):
    """The model could not be built or run, or its run failed."""


def read_kv(path) -> dict:
    """A `name = value` file ('#' comments) as {name: str}; a line without '=' raises."""
    out: dict = {}
    for lineno, line in enumerate(Path(path).read_text().splitlines(), 1):
        s = line.split("#", 1)[0].strip()
        if not s:
            continue
        if "=" not in s:
            raise RnmError(f"{path}:{lineno}: not a `name = value` line: {s!r}")
        name, value = (x.strip() for x in s.split("=", 1))
        if not name or not value:
            raise RnmError(f"{path}:{lineno}: empty name or value: {s!r}")
        if name in out and name not in REPEATED:
            raise RnmError(f"{path}:{lineno}: {name} given twice")
        if name in REPEATED:
            out.setdefault(name, []).append(value)
        else:
            out[name] = value
    return out


def check_params(params: dict) -> dict:
    """The parameters as floats; raises on a missing, unknown or non-numeric one."""
    unknown = sorted(set(params) - set(PARAM_NAMES))
    missing = [n for n in PARAM_NAMES if n not in params]
    if unknown:
        raise RnmError(f"unknown model parameter(s): {', '.join(unknown)}")
    if missing:
        raise RnmError(f"missing model parameter(s): {', '.join(missing)}")
    out = {}
    for n in PARAM_NAMES:
        try:
            v = float(params[n])
        except (TypeError, ValueError):
            raise RnmError(f"model parameter {n} is not a number: {params[n]!r}") from None
        if not math.isfinite(v):
            raise RnmError(f"model parameter {n} is not finite: {params[n]!r}")
        out[n] = v
    return out


def read_params(path) -> dict:
    return check_params(read_kv(path))


def _check_case(case: dict) -> None:
    unknown = sorted(set(case) - set(CASE_REQUIRED) - set(CASE_OPTIONAL))
    missing = [n for n in CASE_REQUIRED if n not in case]
    if unknown:
        raise RnmError(f"unknown case setting(s): {', '.join(unknown)}")
    if missing:
        raise RnmError(f"missing case setting(s): {', '.join(missing)}")


def _fmt(v) -> str:
    if isinstance(v, bool):
        return "1" if v else "0"
    if isinstance(v, float):
        return repr(v)
    return str(v)


def write_kv(path, values: dict) -> None:
    lines = []
    for name, v in values.items():
        if name in REPEATED:
            for w in v:
                lines.append(f"{name} = {' '.join(_fmt(x) for x in w) if isinstance(w, (tuple, list)) else w}")
        else:
            lines.append(f"{name} = {_fmt(v)}")
    Path(path).write_text("\n".join(lines) + "\n")


def build() -> Path:
    """`make model` in the project's root; raises with the compiler's output on failure."""
    p = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True,
                       env={**os.environ, "TMPDIR": os.environ.get("TMPDIR", "/tmp")})
    if p.returncode != 0 or not VVP.exists():
        raise RnmError(f"make model failed (exit {p.returncode}):\n{p.stdout}\n{p.stderr}")
    return VVP


def parse_summary(text: str) -> dict:
    """The `name = value` lines of a run's output: numbers as float (int when whole), the rest str."""
    out: dict = {}
    for line in text.splitlines():
        if " = " not in line or line.startswith((" ", "\t")):
            continue
        name, value = (x.strip() for x in line.split(" = ", 1))
        if not name.isidentifier():
            continue
        try:
            f = float(value)
            out[name] = int(f) if (math.isfinite(f) and f == int(f) and "." not in value
                                   and "e" not in value.lower()) else f
        except ValueError:
            out[name] = value
    return out


def load_log(path) -> dict:
    """The per-cycle log as {column: numpy array}; raises when missing, empty or garbled."""
    path = Path(path)
    if not path.exists():
        raise RnmError(f"model log missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split(",")) != LOG_COLUMNS:
        raise RnmError(f"model log {path}: header is not {','.join(LOG_COLUMNS)}")
    if len(lines) < 2:
        raise RnmError(f"model log {path}: no rows")
    try:
        data = np.array([[float(x) for x in ln.split(",")] for ln in lines[1:]], dtype=float)
    except ValueError as e:
        raise RnmError(f"model log {path}: unreadable row ({e})") from None
    if data.ndim != 2 or data.shape[1] != len(LOG_COLUMNS):
        raise RnmError(f"model log {path}: rows are not {len(LOG_COLUMNS)} columns")
    return {c: data[:, i] for i, c in enumerate(LOG_COLUMNS)}


def run(params: dict, case: dict, folder, build_first: bool = True):
    """One model run in `folder` -> (summary, per-cycle arrays).

    params: every name of PARAM_NAMES; case: CASE_REQUIRED and any of CASE_OPTIONAL (write: a
    list of (when, addr, data) or 'WHEN ADDR DATA' strings; when = '@K' or a time in s; decide: a
    list of '@K UP' strings, the detector's decision at edge K forced)."""
    p = check_params(params)
    case = dict(case)
    _check_case(case)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if build_first or not VVP.exists():
        build()
    pf, cf, lf = folder / "params.txt", folder / "case.txt", folder / "log.csv"
    write_kv(pf, p)
    write_kv(cf, case)
    if lf.exists():
        lf.unlink()
    t0 = time.monotonic()
    proc = subprocess.run(["vvp", "-n", str(VVP), f"+params={pf}", f"+case={cf}", f"+log={lf}"],
                          cwd=folder, capture_output=True, text=True)
    wall = time.monotonic() - t0
    out = proc.stdout + proc.stderr
    (folder / "vvp.log").write_text(out)
    summary = parse_summary(proc.stdout)
    summary["wall_s"] = wall
    expected = str(case.get("asserts_expected", "0")).strip() not in ("0", "0.0", "")
    if "FATAL" in out or proc.returncode != 0:
        fatal = [ln for ln in out.splitlines() if "FATAL" in ln or "ERROR" in ln][:5]
        raise RnmError(f"model run failed (exit {proc.returncode}) in {folder}: " + " | ".join(fatal))
    if summary.get("done") != 1:
        raise RnmError(f"model run in {folder} stopped short: no `done = 1`")
    for key in ("assert_failures", "ref_edges", "locked", "lock_time_s"):
        if key not in summary:
            raise RnmError(f"model run in {folder}: summary has no {key}")
    errors = [ln for ln in out.splitlines() if ln.startswith("ERROR")]
    if (summary["assert_failures"] > 0 or errors) and not expected:
        raise RnmError(f"model run in {folder}: {summary['assert_failures']} assertion failures: "
                       + " | ".join(errors[:3]))
    arrays = load_log(lf)
    tstop = float(case["tstop_s"])
    want = int((tstop - REF_T0_S) * p["fref_hz"]) - 2
    if len(arrays["t_ref_s"]) < want or len(arrays["t_ref_s"]) < summary["ref_edges"] - 1:
        raise RnmError(f"model log {lf}: {len(arrays['t_ref_s'])} rows, the run had "
                       f"{summary['ref_edges']} reference edges ({want} expected)")
    return summary, arrays


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m model.rnm PARAMS CASE FOLDER", file=sys.stderr)
        return 2
    params = read_params(argv[0])
    case = read_kv(argv[1])
    summary, _ = run(params, case, argv[2])
    for k, v in summary.items():
        print(f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
