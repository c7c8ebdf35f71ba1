"""Writes the datasheet's table of analog area by block (estimate, generated) from the block netlists.

For each leaf block in spice/ (its subcircuit of the file's name, with the subcircuits it instantiates
expanded), counts the FinFETs and their fins and sums the drawn capacitors, then estimates:

    device area    = sum over devices of m x nfin x FIN_PITCH x 2 x (l + GATE_SPACE)
                     a device's fins stacked at the fin pitch, its gate and one shared diffusion
                     contact along the gate pitch (l + 34 nm: 54 nm at l = 20 nm, the kit's
                     contacted gate pitch)
    capacitor area = C / MOS_CAP_DENSITY
                     every capacitor drawn as nmos_lvt MOS capacitance at the density that the
                     regulator's decap estimate measured (0.20 fF a fin at l = 100 nm, gate at 0.45 V,
                     AC run at tt: about 55 fF/um2)
    block area     = ROUTING_FACTOR x device area + capacitor area
                     (wells, taps and local wiring about as large again as the devices)

Capacitors whose value names cwire are the wire load of the netlist, not drawn capacitors, and are
left out. Resistors are listed with their values and not given an area: ASAP7 has no resistor.
Every figure is an estimate; none comes from a layout.

    python3 docs/area_estimate.py > build/area.md
"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("refrx", "bbpd", "dco", "sfreg", "div2", "divn", "retime", "obuf")
FIN_PITCH = 27e-9
GATE_SPACE = 34e-9
MOS_CAP_DENSITY = 55e-15 / 1e-12      # F per m2: 55 fF/um2
ROUTING_FACTOR = 2.0

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


class AreaError(ValueError):
    """A netlist that can't be read."""


def value(text, params):
    """A SPICE value or {expression} with SPICE suffixes, given params (names to numbers)."""
    s = text.strip()
    if s.startswith("{") and s.endswith("}"):
        s = s[1:-1]

    def num(m):
        v = float(m.group(1))
        suf = (m.group(2) or "").lower()
        return repr(v * _SUFFIX.get(suf, 1.0))
    expr = _NUM.sub(num, s)
    if not re.fullmatch(r"[\d.eE+\-*/() a-z_]*", expr):
        raise AreaError(f"value {text!r}: not an expression of numbers and parameters")
    try:
        out = eval(expr, {"__builtins__": {}}, dict(params))  # noqa: S307 (numbers and names only)
    except Exception as exc:
        raise AreaError(f"value {text!r}: {exc}") from None
    return float(out)


def parse(text):
    """{subckt name: [element lines]} of a netlist; continuation lines joined, comments dropped."""
    lines, subs, cur = [], {}, None
    for raw in text.splitlines():
        s = raw.split("$", 1)[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s.strip())
    for s in lines:
        low = s.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise AreaError(f".subckt inside {cur}")
            cur = s.split()[1]
            subs[cur] = []
        elif low.startswith(".ends"):
            if cur is None:
                raise AreaError(".ends without .subckt")
            cur = None
        elif cur is not None and not s.startswith("."):
            subs[cur].append(s)
    if cur is not None:
        raise AreaError(f"subckt {cur} has no .ends")
    return subs


def _kw(tokens):
    return {k.lower(): v for k, v in (t.split("=", 1) for t in tokens if "=" in t)}


def tally(subs, name, params, mult=1.0, depth=0):
    """{'devices', 'fins', 'device_m2', 'cap_f', 'res': [ohm]} of subckt `name`, instances expanded."""
    if name not in subs:
        raise AreaError(f"no subckt {name}")
    if depth > 10:
        raise AreaError(f"subckt {name}: instances nested too deep")
    t = {"devices": 0, "fins": 0, "device_m2": 0.0, "cap_f": 0.0, "res": []}
    for s in subs[name]:
        tok = s.split()
        kind = tok[0][0].upper()
        if kind == "N" or kind == "M":
            kw = _kw(tok)
            if "nfin" not in kw or "l" not in kw:
                raise AreaError(f"{name}: device {tok[0]} has no nfin or l")
            m = value(kw.get("m", "1"), params) * mult
            nfin, length = value(kw["nfin"], params), value(kw["l"], params)
            t["devices"] += m
            t["fins"] += m * nfin
            t["device_m2"] += m * nfin * FIN_PITCH * 2 * (length + GATE_SPACE)
        elif kind == "C":
            if len(tok) < 4:
                raise AreaError(f"{name}: capacitor line {s!r}")
            if "cwire" in tok[3].lower():
                continue
            t["cap_f"] += value(tok[3], params) * mult
        elif kind == "R":
            if len(tok) < 4:
                raise AreaError(f"{name}: resistor line {s!r}")
            t["res"].append(value(tok[3], params))
        elif kind == "X":
            pos = [x for x in tok[1:] if "=" not in x]
            if not pos:
                raise AreaError(f"{name}: instance line {s!r}")
            sub = tally(subs, pos[-1], params, mult, depth + 1)
            for k in ("devices", "fins", "device_m2", "cap_f"):
                t[k] += sub[k]
            t["res"] += sub["res"]
        elif kind in "VIBEGAF":
            continue
        else:
            raise AreaError(f"{name}: element {tok[0]!r} not read")
    return t


def cell_area(path, cell, params=None):
    p = {"kc": 1.0, "kr": 1.0, "cwire": 0.15e-15, **(params or {})}
    t = tally(parse(Path(path).read_text()), cell, p)
    t["cap_m2"] = t["cap_f"] / MOS_CAP_DENSITY
    t["area_m2"] = ROUTING_FACTOR * t["device_m2"] + t["cap_m2"]
    return t


def _ohm(r):
    for unit, k in (("Mohm", 1e6), ("kohm", 1e3)):
        if r >= k:
            return f"{r / k:.3g} {unit}"
    return f"{r:.3g} ohm"


def main():
    print("| block | devices | fins | devices (um2) | capacitors (pF) | capacitors as MOS (um2) | block, estimate (um2) | resistors (no area: ASAP7 has none) |")
    print("|---|---|---|---|---|---|---|---|")
    total = 0.0
    for cell in CELLS:
        t = cell_area(ROOT / "spice" / f"{cell}.sp", cell)
        total += t["area_m2"]
        res = ", ".join(_ohm(r) for r in t["res"]) or "-"
        print(f"| {cell} | {t['devices']:.0f} | {t['fins']:.0f} | {t['device_m2'] * 1e12:.2f} | "
              f"{t['cap_f'] * 1e12:.3f} | {t['cap_m2'] * 1e12:.1f} | {t['area_m2'] * 1e12:.1f} | {res} |")
    print(f"| all eight | | | | | | {total * 1e12:.0f} ({total * 1e6:.4f} mm2) | |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AreaError, OSError) as exc:
        print(f"area estimate failed: {exc}", file=sys.stderr)
        sys.exit(1)
