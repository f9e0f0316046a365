# ----------------------------------------------------------------------------------------------------
# cal_mismatch_post.py: calibration run against the model's search
# ----------------------------------------------------------------------------------------------------
"""Reading of one cal_mismatch run and its comparison with model/calibration.py.

Inputs (all from the same run):
  - the netlist that ran (the cells and the bench's copy of the top level): which capacitor joins
    which nets, flattened from the top level down (layout/array_netlist.py reads the lines);
  - the run's log: every capacitor's value in this sample as "CAP <device> <farad>" lines (the kit's
    mismatch included), the sequencer's CALSEQ lines (trim, then a, b and code of each bank, done);
  - the run's waveform table (time, CAL_DONE, CAL_ERR, CLKC): CAL_DONE's rise, CAL_ERR at the end and
    the comparisons (CLKC rises) up to CAL_DONE.
From the capacitances, each half of the CDAC as the model sees it (model.calibration.Half):
  main[j], bank[k, i]  every capacitance from the top plate to that bottom net (MIMs and wiring); a
                       capacitance to the other half's net of the same capacitor counts negative
                       (the two halves' bottom plates always move in opposite directions) and twice
                       its value goes into the top-plate rest, so the total stays the plate's own;
  top                  the rest of the plate: capacitors to nets that do not move in a bank test, and
                       its trim array's load Cb (Cm - Cb) / Cm (bridge Cb, middle node's total Cm).
                       Transistor capacitances on the plate (top switch, comparator input) are not
                       read: a fraction of a percent of about 2.3 pF, a common scale of the steps.
The trim: the bridged arrays drawn in the array (ports TPk, TPM on half P: the comparator's TD array;
TNk, TNM on half N: its TU array). Each trim code T's voltage at the comparator, from their capacitances,
  V(T) = sign x VREF x Cb x (sum of the selected bits' capacitors) / Cm / C_total(plate),
with the sign-magnitude code of model.calibration.trim_code. The run's trim search ended on T, so the
residual offset lies between -(V(T+1) - V(T)) and 0; the model takes its middle (the comparator's own
offset is set to -(V(T) + V(T+1)) / 2), and its own trim search must land on the same T.
Each bank k is then searched by the model with the run's own final codes below k (so that a deviation
in one bank is judged once, not again in every bank above it):
  code_dev_steps = the largest of |a - a_model|, |b - b_model|, |code - code_model| over the five banks.
The model's free calibration (its own codes below) is printed beside it. CAL_ERR must be low: a high
CAL_ERR, a missing CALSEQ line, a missing capacitor group or value, or a CAL_DONE that never rose is
an error (BenchError), never a figure.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "ip"))
import array_netlist as nl  # noqa: E402
from model.calibration import (CALIBRATED, TRIM_MAX, Comparator, Half, bank_code,  # noqa: E402
                               bank_search, nominal_codes, trim_code, trim_search)

ARRAY = "cdac_array"
BANK_BITS = "abc"                     # bank capacitor of code bit 0, 1, 2 (0.5, 1, 2 units)
TRIM_BITS = 6                         # magnitude bits of the trim array


class BenchError(Exception):
    pass


# ---- the netlist: every capacitor, flattened ---------------------------------------------------------
MIM_AREA = 1.5e-3                     # F/m2, the kit's cap_cmim at typical
MIM_PERIMETER = 40e-12                # F/m


@dataclass
class Cap:
    device: str        # ngspice device name: c.<path>.c1 (kit cells) or c.<path>.<name>
    a: str
    b: str
    nominal: float | None = None      # typical value from the netlist (the model's choice of errors)
    kit: bool = False                 # a kit device (follows the corner's cap and the mismatch)


@dataclass
class Instance:
    path: str          # e.g. "xca" (relative to the top level)
    nets: dict[str, str]  # port (lower case) -> net of the top level's flattening


@dataclass
class Flat:
    caps: list[Cap] = field(default_factory=list)
    instances: dict[str, list[Instance]] = field(default_factory=dict)  # subckt -> its instances
    aliases: dict[str, str] = field(default_factory=dict)               # net -> net (ideal sources)


def flatten(netlist_text: str, top: str, inst: str = "xadc", aliases: dict[str, str] | None = None) -> Flat:
    """Every capacitor below subcircuit TOP (instantiated as INST in the deck), with its two nets named
    as seen from the top level (its ports and nets by their own names, deeper nets path-qualified)."""
    subs = nl.subckts(netlist_text)
    if top.lower() not in subs:
        raise BenchError(f"the netlist has no subcircuit {top}")
    flat = Flat(aliases=dict(aliases or {}))

    def walk(name: str, path: str, nets: dict[str, str]):
        ports, body = subs[name]
        def net(n: str) -> str:
            n = n.lower()
            if n == "0":
                return "0"
            return nets.get(n, f"{path}.{n}" if path else n)
        for e in body:
            dev_path = f"{inst}.{path}" if path else inst
            if e[0] in ("mim", "cpar"):
                if e[0] == "mim":
                    w, l = e[4].get("w") or 0.0, e[4].get("l") or 0.0
                    nom = MIM_AREA * w * l + MIM_PERIMETER * 2 * (w + l)
                else:
                    nom = e[4].get("c")
                flat.caps.append(Cap(f"c.{dev_path}.{e[1].lower()}.c1", net(e[2]), net(e[3]), nom, True))
            elif e[0] == "c":
                flat.caps.append(Cap(f"c.{dev_path}.{e[1].lower()}", net(e[2]), net(e[3]), e[4]))
            elif e[0] == "x" and e[3].lower() in subs:
                child = e[3].lower()
                cports = subs[child][0]
                if len(cports) != len(e[2]):
                    raise BenchError(f"{e[1]} has {len(e[2])} nodes, {child} {len(cports)} ports")
                cpath = f"{path}.{e[1].lower()}" if path else e[1].lower()
                cnets = {p.lower(): net(n) for p, n in zip(cports, e[2])}
                flat.instances.setdefault(child, []).append(Instance(cpath, cnets))
                walk(child, cpath, cnets)

    ports = subs[top.lower()][0]
    walk(top.lower(), "", {p.lower(): p.lower() for p in ports})
    return flat


# ---- the run's log and waveform ----------------------------------------------------------------------
def cap_values(log_text: str) -> dict[str, float]:
    return {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^CAP (\S+) (\S+)\s*$", log_text, re.M)}


@dataclass
class CalSeq:
    trim: int
    trim_sat: int
    banks: dict[int, tuple[int, int, int, int]]   # k -> (a, b, code, err)
    done_err: int


def calseq(log_text: str) -> CalSeq:
    trims = re.findall(r"CALSEQ trim=(\d+) sat=(\d+)", log_text)
    banks = {int(k): (int(a), int(b), int(c), int(e)) for k, a, b, c, e in
             re.findall(r"CALSEQ bank=(\d) a=(\d+) b=(\d+) code=(\d) err=(\d)", log_text)}
    done = re.findall(r"CALSEQ done err=(\d)", log_text)
    missing = [k for k in CALIBRATED if k not in banks]
    if len(trims) != 1 or missing or len(done) != 1:
        raise BenchError(f"CALSEQ lines missing or repeated: trim {len(trims)}, banks missing {missing}, "
                         f"done {len(done)}")
    return CalSeq(int(trims[0][0]), int(trims[0][1]), banks, int(done[0]))


def read_wave(text: str) -> dict[str, np.ndarray]:
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if len(lines) < 3:
        raise BenchError("the waveform table is empty")
    names = [n.lower() for n in lines[0].split()]
    data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    if data.shape[1] != len(names):
        raise BenchError(f"waveform table: {data.shape[1]} columns for {len(names)} names")
    w = {n: data[:, i] for i, n in enumerate(names)}
    for n in ("time", "v(cal_done)", "v(cal_err)", "v(xadc.clkc)"):
        if n not in w:
            raise BenchError(f"vector {n} missing from the waveform table")
    return w


def rises(t: np.ndarray, x: np.ndarray, level: float) -> np.ndarray:
    above = x > level
    i = np.where(~above[:-1] & above[1:])[0]
    return t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])


def expected_comparisons(seq: CalSeq) -> int:
    """7 trim comparisons, then each search up to its flip (a + 1 comparisons, 8 if it never flips)."""
    return 7 + sum(min(a + 1, 8) + min(b + 1, 8) for a, b, _, _ in seq.banks.values())


# ---- capacitances -> the model's halves and trim ----------------------------------------------------
@dataclass
class Array:
    p: Half
    n: Half
    trim_v: np.ndarray | None       # V(T) for T = 0..127, None if the array has no trim ports
    units: dict[str, float]         # capacitance of each group (F), for printing
    trim_caps: dict[str, float]     # bridge, middle-node total and bit capacitors (F), for printing


def build(flat: Flat, values: dict[str, float], vref: float, counts: dict[str, int] | None = None) -> Array:
    """The two halves and the trim table from the run's capacitances (see the module text).
    counts: MIMs expected in each group (port name -> count), checked when given."""
    arrays = flat.instances.get(ARRAY, [])
    if len(arrays) != 1:
        raise BenchError(f"{len(arrays)} instances of {ARRAY} in the top level, 1 expected")
    amap = arrays[0].nets
    alias = lambda n: flat.aliases.get(n, n)             # noqa: E731
    tops = {"p": alias(amap["topp"]), "n": alias(amap["topn"])}
    has_trim = all(f"t{s}m" in amap for s in "pn")
    middles = {alias(amap[f"t{s}m"]) for s in "pn"} if has_trim else set()
    relevant = [c for c in flat.caps
                if {alias(c.a), alias(c.b)} & (set(tops.values()) | middles)]
    missing = [c.device for c in relevant if c.device not in values]
    if missing:
        raise BenchError(f"{len(missing)} capacitor values missing from the run, e.g. {missing[:3]}")
    # bottom nets of each half: group name -> net
    groups: dict[str, dict[str, str]] = {"p": {}, "n": {}}
    for port, net in amap.items():
        m = re.fullmatch(r"(b|k)([pn])(\d|d)([abc]?)", port)
        if m:
            groups[m.group(2)][m.group(1) + m.group(3) + m.group(4)] = alias(net)
    halves = {}
    units: dict[str, float] = {}
    seen: dict[str, int] = {}
    for s, o in (("p", "n"), ("n", "p")):
        h = Half.nominal(unit=0.0)
        own = {net: g for g, net in groups[s].items()}
        other = {net: g for g, net in groups[o].items()}
        top = tops[s]
        for c in relevant:
            a, b = alias(c.a), alias(c.b)
            if top not in (a, b):
                continue
            far = b if a == top else a
            v = values[c.device]
            if far in middles:
                continue                      # the trim array: its series load is added below
            if far in own:
                g = own[far]
                _add(h, g, v)
                key = f"{s}:{g}"
                units[key] = units.get(key, 0.0) + v
                if c.device.endswith(".c1"):
                    seen[key] = seen.get(key, 0) + 1
            elif far in other:
                _add(h, other[far], -v)
                h.top += 2 * v
            else:
                h.top += v
        halves[s] = h
    for s in "pn":
        for g in groups[s]:
            if units.get(f"{s}:{g}", 0.0) <= 0:
                raise BenchError(f"capacitor group {g.upper()} of the {s} half has no capacitance in the run")
        if counts:
            for g in groups[s]:
                port = _port(g, s)
                if seen.get(f"{s}:{g}", 0) < counts.get(port, 0):
                    raise BenchError(f"group {port}: {seen.get(f'{s}:{g}', 0)} MIMs read, {counts[port]} expected")
    # trim arrays
    trim_v = None
    trim_caps: dict[str, float] = {}
    if has_trim:
        per_side = {}
        for side, s in (("u", "n"), ("d", "p")):    # TU on INP = top plate n, TD on INN = top plate p
            mnet = alias(amap[f"t{s}m"])
            topnet = tops[s]
            cm = cb = 0.0
            bits = np.zeros(TRIM_BITS)
            bitnets = {alias(amap[f"t{s}{k}"]): k for k in range(TRIM_BITS)}
            for c in relevant:
                a, b = alias(c.a), alias(c.b)
                if mnet not in (a, b):
                    continue
                far = b if a == mnet else a
                v = values[c.device]
                cm += v
                if far == topnet:
                    cb += v
                elif far in bitnets:
                    bits[bitnets[far]] += v
            if cb <= 0 or (bits <= 0).any():
                raise BenchError(f"trim array side {side.upper()}: bridge or bit capacitors missing")
            halves[s].top += cb * (cm - cb) / cm
            per_side[side] = (s, cb, cm, bits)
            trim_caps.update({f"{side}_bridge": cb, f"{side}_middle": cm,
                              **{f"{side}_bit{k}": bits[k] for k in range(TRIM_BITS)}})
        trim_v = np.zeros(TRIM_MAX + 1)
        for T in range(TRIM_MAX + 1):
            code = trim_code(T)
            side = "u" if code >> 6 else "d"
            s, cb, cm, bits = per_side[side]
            sel = sum(bits[k] for k in range(TRIM_BITS) if (code >> k) & 1)
            sign = 1.0 if s == "n" else -1.0            # the model's input is V(top_n) - V(top_p)
            trim_v[T] = sign * vref * cb * sel / cm / halves[s].total
    return Array(halves["p"], halves["n"], trim_v, units, trim_caps)


def _add(h: Half, g: str, v: float) -> None:
    if g[0] == "b":
        h.main[0 if g[1] == "d" else int(g[1])] += v
    else:
        h.bank[int(g[1]), BANK_BITS.index(g[2])] += v


def _port(g: str, s: str) -> str:
    return f"{g[0].upper()}{s.upper()}{g[1:].upper()}"


# ---- the model against the run ------------------------------------------------------------------------
class TableComparator(Comparator):
    """The model's comparator with the run's own trim voltages: DLAT = (input + offset + V(T) > 0)."""

    def __init__(self, offset: float, trim_v: np.ndarray):
        super().__init__(offset=offset)
        self.trim_v = trim_v

    def decide(self, v_in: float, trim: int) -> int:
        return int(v_in + self.offset + self.trim_v[trim] > 0)


NOMINAL_TRIM_STEP = 0.28e-3   # the plan's nominal trim step, used only when the top level has no trim array


@dataclass
class Result:
    dev: int
    model: dict[int, tuple[int, int, int]]       # k -> (a, b, code), searched with the run's codes below
    free: dict[int, int]                          # the model's own calibration
    model_trim: int
    offset: float                                 # the comparator offset the run's trim implies
    trim_step: float                              # mean step of the trim table
    trim_from_caps: bool


def compare(arr: Array, seq: CalSeq, vref: float) -> Result:
    T = seq.trim
    if arr.trim_v is not None:
        trim_v, from_caps = arr.trim_v, True
    else:
        trim_v = np.array([(max(t, 1) - 64) * NOMINAL_TRIM_STEP for t in range(TRIM_MAX + 1)])
        from_caps = False
    step = float(np.mean(np.diff(trim_v[1:])))
    nxt = trim_v[T + 1] if T < TRIM_MAX else trim_v[T] + step
    offset = -(trim_v[T] + nxt) / 2
    comp = TableComparator(offset, trim_v)
    model_trim = trim_search(comp)
    model: dict[int, tuple[int, int, int]] = {}
    dev = 0
    for k in CALIBRATED:
        codes = nominal_codes()
        for j in CALIBRATED:
            if j < k:
                codes[j] = seq.banks[j][2]
        am = bank_search(arr.p, arr.n, k, codes, 0, comp, T, vref)
        bm = bank_search(arr.p, arr.n, k, codes, 1, comp, T, vref)
        cm = bank_code(am, bm)
        model[k] = (am, bm, cm)
        a, b, c, _ = seq.banks[k]
        dev = max(dev, abs(a - am), abs(b - bm), abs(c - cm))
    codes = nominal_codes()
    for k in CALIBRATED:
        am = bank_search(arr.p, arr.n, k, codes, 0, comp, model_trim, vref)
        bm = bank_search(arr.p, arr.n, k, codes, 1, comp, model_trim, vref)
        codes[k] = bank_code(am, bm)
    return Result(dev, model, codes, model_trim, offset, step, from_caps)


def evaluate(netlist_text: str, log_text: str, wave_text: str, vref: float, top: str,
             aliases: dict[str, str] | None = None, counts: dict[str, int] | None = None,
             vdd: float | None = None, out=print) -> Result:
    """The whole post-processing of one run; prints its lines through OUT and returns the result."""
    seq = calseq(log_text)
    w = read_wave(wave_text)
    t = w["time"]
    vdd_level = vdd if vdd is not None else float(np.max(w["v(xadc.clkc)"]))
    done = rises(t, w["v(cal_done)"], vdd_level / 2)
    if len(done) == 0:
        raise BenchError("CAL_DONE did not rise")
    cal_err_end = int(w["v(cal_err)"][-1] > vdd_level / 2)
    n_cmp = int(np.sum(rises(t, w["v(xadc.clkc)"], vdd_level / 2) < done[0]))
    flat = flatten(netlist_text, top, aliases=aliases)
    arr = build(flat, cap_values(log_text), vref, counts)
    res = compare(arr, seq, vref)
    out(f"cal_done_ns = {done[0] * 1e9:.1f}")
    out(f"cal_comparisons = {n_cmp}")
    out(f"cal_comparisons_expected = {expected_comparisons(seq)}")
    for s, h in (("p", arr.p), ("n", arr.n)):
        unit = h.main[1]
        out(f"caps of half {s} in units of its C1, C9..C1 and dummy: "
            + " ".join(f"{x / unit:.4f}" for x in h.main[9:0:-1]) + f" {h.main[0] / unit:.4f}")
        out(f"banks of half {s} (0.5/1/2), C9..C5: "
            + " ".join("/".join(f"{x / unit:.3f}" for x in h.bank[k]) for k in (9, 8, 7, 6, 5)))
        out(f"c1_{s}_ff = {unit * 1e15:.4f}")
        out(f"top_total_{s}_ff = {h.total * 1e15:.2f}")
    out(f"cal_trim = {seq.trim}")
    out(f"model_trim = {res.model_trim}")
    out(f"trim_sat = {seq.trim_sat}")
    out(f"trim_step_mv = {res.trim_step * 1e3:.4f}")
    out(f"trim_from_caps = {int(res.trim_from_caps)}"
        + ("" if res.trim_from_caps else "   (no trim array in the top level: the plan's nominal step)"))
    out(f"offset_mv = {res.offset * 1e3:.3f}")
    for k in sorted(CALIBRATED, reverse=True):
        a, b, c, e = seq.banks[k]
        am, bm, cm = res.model[k]
        out(f"bank {k}: trim {seq.trim}, run a {a} b {b} code {c:03b} err {e}; model a {am} b {bm} code {cm:03b};"
            f" model alone {res.free[k]:03b}")
    out("run codes C9..C5: " + " ".join(f"{seq.banks[k][2]:03b}" for k in (9, 8, 7, 6, 5)))
    out("model codes C9..C5: " + " ".join(f"{res.model[k][2]:03b}" for k in (9, 8, 7, 6, 5)))
    out(f"cal_err = {max(cal_err_end, seq.done_err)}")
    if seq.done_err or cal_err_end:
        raise BenchError(f"CAL_ERR high at the end of calibration (sequencer {seq.done_err}, pin {cal_err_end})")
    if res.model_trim != seq.trim:
        out(f"note: the model's trim search ends on {res.model_trim}, the run's on {seq.trim}")
    out(f"code_dev_steps = {res.dev}")
    return res
