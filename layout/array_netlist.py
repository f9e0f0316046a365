# ------------------------------------------------------------------------------------------------
# array_netlist.py: reading capacitors from SPICE netlists of the array
# ------------------------------------------------------------------------------------------------
"""Netlist reading shared by layout/cdac_ratio.py and the cal_mismatch bench.

A netlist is read as logical lines (continuations joined, comments dropped) and subcircuits. Each
line of a subcircuit is one element:
    ("mim",  name, plus, minus, params)   an instance of the kit's cap_cmim (params: w, l, ...)
    ("cpar", name, plus, minus, params)   an instance of the kit's cparasitic (wire load; params: c)
    ("c",    name, a, b, value or None)   a plain capacitor (extracted wiring, a bench's own)
    ("x",    name, nodes, subckt)         any other subcircuit instance
    ("v",    name, a, b)                  a voltage source
Other devices are skipped (they carry no capacitor of the array).
"""
from __future__ import annotations

import re
from pathlib import Path

LEAF_CAPS = {"cap_cmim": "mim", "cparasitic": "cpar"}
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}


def value(tok: str) -> float | None:
    """A SPICE number with an optional scale suffix (1.2f, 3e-15, 4.35fF); None if it is not one."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnuam])?[a-z]*", tok.strip().lower())
    if not m:
        return None
    try:
        v = float(m.group(1))
    except ValueError:
        return None
    s = m.group(2)
    return v * (1e6 if s == "meg" else _SUFFIX.get(s, 1.0)) if s else v


def logical_lines(text: str) -> list[str]:
    """Lines with '+' continuations joined, comment lines and inline '$ ;' comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if out:
                out[-1] += " " + line[1:].strip()
            continue
        out.append(line)
    return out


def element(line: str):
    """One element of a subcircuit (see the module text), or None."""
    f = line.split()
    if not f or f[0].startswith("."):
        return None
    kind = f[0][0].lower()
    if kind == "c" and len(f) >= 4 and not f[0].lower().startswith("c_"):
        return ("c", f[0], f[1], f[2], value(f[3]))
    if kind == "v" and len(f) >= 3:
        return ("v", f[0], f[1], f[2])
    if kind == "x":
        pos = [t for t in f[1:] if "=" not in t]
        if len(pos) < 2:
            return None
        sub = pos[-1]
        if sub.lower() in LEAF_CAPS and len(pos) == 3:
            params = {k.lower(): value(v) for k, v in (t.split("=", 1) for t in f[1:] if "=" in t)}
            return (LEAF_CAPS[sub.lower()], f[0], pos[0], pos[1], params)
        return ("x", f[0], pos[:-1], sub)
    return None


def subckts(text: str) -> dict[str, tuple[list[str], list]]:
    """Every subcircuit of the text: name (lower case) -> (ports, elements); of a name defined twice,
    the first (ngspice ignores a redefinition)."""
    out: dict[str, tuple[list[str], list]] = {}
    name, ports, body = None, [], []
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            f = line.split()
            name, ports, body = f[1].lower(), [p for p in f[2:] if "=" not in p], []
        elif low.startswith(".ends"):
            if name is not None and name not in out:   # ngspice keeps the first definition
                out[name] = (ports, body)
            name = None
        elif name is not None:
            e = element(line)
            if e is not None:
                body.append(e)
    return out


def read_netlist(path):
    """Wiring capacitors {(a, b): F} (net pair sorted) and the cap_cmim count per (top, bottom) of an
    extracted netlist: what layout/cdac_ratio.py needs."""
    wires, mims = {}, {}
    for line in logical_lines(Path(path).read_text()):
        e = element(line)
        if e is None:
            continue
        if e[0] == "c" and e[4] is not None:
            key = tuple(sorted(e[2:4]))
            wires[key] = wires.get(key, 0.0) + e[4]
        elif e[0] == "mim":
            mims[(e[2], e[3])] = mims.get((e[2], e[3]), 0) + 1
    return wires, mims
