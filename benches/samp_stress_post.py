# ------------------------------------------------------------------------------------------------
# samp_stress_post.py: device stress and tracking of the front end
# ------------------------------------------------------------------------------------------------
"""Post script of the samp_stress bench (benches/samp_stress.sp); also the netlist and raw-file reader
of fe_margin_post.py.

Reads $SIGNOFF_DIR/samp_stress.raw (every node of the run). The device list is not written by hand:
the deck's own X lines are flattened through the project's cells (ip/*.sp) and the kit's standard
cells, so every MOS of every instance is checked, the cells' internal nodes included. Prints:
  samp_v_ratio          largest |Vgs|, |Vgd|, |Vds| over VDD of any MOS of the samplers, their
                        bootstraps and the top switches, at any instant (row sampler_stress)
  samp_vgs_max_v, samp_vgd_max_v, samp_vds_max_v   the same three apart, in V
  samp_v_ratio_fs       the same over the first conversion and tracking phase alone (VIN 0 and 1.0 V;
                        the second takes VIN 0.05 V past the rails), printed
  samp_fwd_max_v        largest forward bias of a drain or source junction of those cells
  samp_rated_max_v      largest |Vgs|, |Vgd|, |Vds| of every MOS in the deck (track_ctl, MID gates,
                        drivers and banks too), against the kit's rated 1.65 V (SG13G2 Process
                        Specification, sections 2.1 NMOS and 2.2 PMOS: VGS <= 1.65 V at 125 C)
  samp_all_fwd_max_v    largest junction forward bias of every MOS in the deck
  samp_top_min_v, samp_top_max_v   the top plates' extremes while the top switches are closed
  samp_gtop_max_v       largest gate-to-top-plate voltage of the top switches' main NMOS
  samp_track_err_mv     19 ns after TRK rises, after the full-scale steps (VREF to 0 V, GND to 1.0 V):
                        the larger of the largest |plate - its VIN source| over the main plates and
                        the selected bank plates, and each side's held error (top plate - VCM, less
                        the unit-weighted plate error), single-ended (row: 0.49 mV, see
                        signoff/frontend.toml)
  samp_track_err_over_mv  the same after the over-range steps (to -0.05 and 1.05 V), printed
  samp_top_err_mv       largest |top plate - VCM| at the same instants
  samp_meas_ok          1 when every vector was found and every crossing measured
and, as text, the device, its nodes and the instant of each worst case.
Exits non-zero when the raw file, a vector or a crossing is missing.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
PASSIVE = {"cap_cmim", "cparasitic", "cdac_array"}
RATED_V = 1.65
SWITCH_CELLS = ("sampler", "top_switch")
UNITS = {"b9": 254, "b8": 126, "b7": 62, "b6": 30, "b5": 14, "b4": 8, "b3": 4, "b2": 2, "b1": 1, "bd": 1,
         "k9c": 2, "k8c": 2, "k7c": 2, "k6c": 2, "k5a": 0.5, "k5b": 1}   # with their bootstraps: the sampler_stress row's scope


def fail(msg: str, flag: str = "samp_meas_ok") -> None:
    print(f"post: FAILED: {msg}")
    print(f"{flag} = 0")
    sys.exit(1)


# ---- netlists
def logical_lines(text: str) -> list:
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return out


def nets_of(tokens: list) -> list:
    """Nets and model of an X line: everything up to the first parameter."""
    out = []
    for tok in tokens[1:]:
        if "=" in tok or tok.lower() == "params:":
            break
        out.append(tok.lower())
    return out


def read_subckts(text: str) -> dict:
    """name -> (ports, [X lines as token lists])."""
    subs, cur = {}, None
    for line in logical_lines(text):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1].lower()
            subs[cur] = (nets_of(t[1:]), [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur and t[0][0].lower() == "x":
            subs[cur][1].append(t)
    return subs


def library() -> dict:
    subs = read_subckts((Path(os.environ["PDK_ROOT"]) / STDCELL).read_text())
    for f in sorted((ROOT / "ip").glob("*.sp")):
        subs.update(read_subckts(f.read_text()))
    return subs


def flatten(subs: dict, deck: Path) -> list:
    """(instance path, type, d, g, s, b, top-level instance's cell) for every MOS the deck holds."""
    top = [t for t in (l.split() for l in logical_lines(deck.read_text())[1:])
           if t and t[0][0].lower() == "x"]
    out = []

    def walk(elems, path, netmap, cell):
        for t in elems:
            name = t[0].lower()
            args = nets_of(t)
            model, nets = args[-1], [netmap.get(n, f"{path}.{n}" if path else n) for n in args[:-1]]
            nets = ["0" if n in ("0", "gnd") else n for n in nets]
            inst = f"{path}.{name}" if path else name
            if model in MOS:
                out.append((inst, MOS[model], *nets[:4], cell))
            elif model in PASSIVE:
                continue
            elif model in subs:
                ports = subs[model][0]
                walk(subs[model][1], inst, dict(zip(ports, nets)), cell or model)
            else:
                fail(f"unknown cell {model} in {path or 'the deck'}")
    walk(top, "", {}, None)
    return out


# ---- raw files
def read_raw(path: Path) -> tuple:
    """(time, {name: vector}) from an ngspice binary raw file; names lower case, v() stripped."""
    if not path.exists():
        fail(f"{path.name} missing")
    data = path.read_bytes()
    k = data.find(b"Binary:\n")
    if k < 0:
        fail(f"{path.name} is not a binary raw file")
    head = data[:k].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    for i, line in enumerate(head):
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for v in head[i + 1:i + 1 + nvar]:
                names.append(v.split()[1].lower())
    body = np.frombuffer(data[k + 8:], dtype="<f8")
    npts = min(npts, body.size // nvar)
    arr = body[:npts * nvar].reshape(npts, nvar)
    vec = {}
    for j, n in enumerate(names):
        m = re.fullmatch(r"v\((.*)\)", n)
        vec[m.group(1) if m else n] = arr[:, j]
    return arr[:, 0], vec


class Nodes:
    """Node voltages by name; '0' is ground; a missing node stops the run."""

    def __init__(self, t, vec):
        self.t, self.vec, self.zero = t, vec, np.zeros_like(t)

    def __call__(self, n):
        if n == "0":
            return self.zero
        if n.endswith("#branch") and n not in self.vec and f"i({n[:-7]})" in self.vec:
            n = f"i({n[:-7]})"
        if n not in self.vec:
            fail(f"no vector for node {n}")
        return self.vec[n]


def cross(t, y, level, rising, t0, t1=None):
    """First time in [t0, t1] at which y crosses level in the given direction."""
    m = (t >= t0) if t1 is None else (t >= t0) & (t <= t1)
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        return None
    yy = y[idx]
    s = yy >= level if rising else yy <= level
    hit = np.nonzero(s[1:] & ~s[:-1])[0]
    if len(hit) == 0:
        return None
    i = idx[hit[0]]
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def stress(devs, v, scope=None, above=None, t1=None):
    """Largest |Vgs|, |Vgd|, |Vds| and junction forward bias over devs (scope: top-level cells);
    above: a list that takes (V, device, figure, time) of each device whose largest of the three
    terminal voltages is higher than the level in above[0]."""
    worst = {k: (0.0, "none", 0.0) for k in ("vgs", "vgd", "vds", "fwd")}
    m = slice(None) if t1 is None else slice(0, int(np.searchsorted(v.t, t1)))
    for name, typ, d, g, s, b, cell in devs:
        if scope and cell not in scope:
            continue
        vd, vg, vs, vb = v(d)[m], v(g)[m], v(s)[m], v(b)[m]
        pairs = {"vgs": (vg - vs, g, s), "vgd": (vg - vd, g, d), "vds": (vd - vs, d, s)}
        dev_max = (0.0, "", 0.0)
        for k, (x, p, q) in pairs.items():
            x = np.abs(x)
            i = int(np.argmax(x))
            if x[i] > worst[k][0]:
                worst[k] = (float(x[i]), f"{name} {k[1:]} ({p}, {q})", float(v.t[i]))
            if x[i] > dev_max[0]:
                dev_max = (float(x[i]), f"{name} {k[1:]} ({p}, {q})", float(v.t[i]))
        if above is not None and dev_max[0] > above[0]:
            above.append(dev_max)
        for x, lab, node in (((vb - vd) if typ == "n" else (vd - vb), "db", d),
                             ((vb - vs) if typ == "n" else (vs - vb), "sb", s)):
            i = int(np.argmax(x))
            if x[i] > worst["fwd"][0]:
                worst["fwd"] = (float(x[i]), f"{name} {lab} ({node}, {b})", float(v.t[i]))
    return worst


def main() -> None:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0") or 0)
    t, vec = read_raw(run / "samp_stress.raw")
    v = Nodes(t, vec)
    if vdd <= 0:
        vdd = float(np.median(v("vdd_s")))
    devs = flatten(library(), ROOT / "benches/samp_stress.sp")
    print(f"samp_devices = {len(devs)}")

    over, over_sw = [vdd], [vdd]
    sw = stress(devs, v, SWITCH_CELLS, over_sw)
    al = stress(devs, v, None, over)
    # the run until VIN steps to its over-range levels: VIN within 0..1.0 V (the second phase goes
    # 0.05 V past the rails, where any switch gated at a rail sees VDD + 0.05 V)
    moved = np.nonzero(np.abs(v("sn") - v("sn")[0]) > 1e-3)[0]
    if len(moved) == 0:
        fail("VIN never steps to its over-range level")
    t_second = float(v.t[moved[0]])
    fs_over = [vdd]
    fs = stress(devs, v, SWITCH_CELLS, fs_over, t_second)
    for k in ("vgs", "vgd", "vds"):
        print(f"samp_{k}_max_v = {sw[k][0]:.4f}")
    print(f"samp_fwd_max_v = {sw['fwd'][0]:.4f}")
    ratio = max(sw[k][0] for k in ("vgs", "vgd", "vds")) / vdd
    print(f"samp_v_ratio = {ratio:.4f}")
    print(f"samp_v_ratio_fs = {max(fs[k][0] for k in ('vgs', 'vgd', 'vds')) / vdd:.4f}")
    for x, dev, at in sorted(fs_over[1:], reverse=True)[:6]:
        print(f"samp_fs_over_vdd: {x / vdd:.4f} x VDD, {dev} at {at * 1e9:.3f} ns")
    rated = max(al[k][0] for k in ("vgs", "vgd", "vds"))
    print(f"samp_rated_max_v = {rated:.4f}")
    print(f"samp_all_fwd_max_v = {al['fwd'][0]:.4f}")
    for x, dev, at in sorted(over_sw[1:], reverse=True)[:12]:
        print(f"samp_switch_over_vdd: {x / vdd:.4f} x VDD, {dev} at {at * 1e9:.3f} ns")
    for x, dev, at in sorted(over[1:], reverse=True)[:12]:
        print(f"samp_over_vdd: {x / vdd:.4f} x VDD, {dev} at {at * 1e9:.3f} ns")
    for grp, w in (("switch", sw), ("all", al)):
        for k, (x, dev, at) in w.items():
            print(f"samp_worst_{grp}_{k}: {x:.4f} V, {dev} at {at * 1e9:.3f} ns")

    # tracking phases: CONV falls (top switches close) .. CONV rises (sampling)
    conv, trk = v("conv"), v("trk")
    phases = []
    t0 = 0.0
    for _ in range(2):
        tf = cross(t, conv, vdd / 2, False, t0)
        tr = cross(t, conv, vdd / 2, True, tf or t0)
        tk = cross(t, trk, vdd / 2, True, tf or t0)
        if None in (tf, tr, tk):
            fail("a CONV or TRK edge is missing")
        phases.append((tf, tk, tr))
        t0 = tr
    top_lo, top_hi, gtop = 9.0, -9.0, 0.0
    for side in "pn":
        top, g = v(f"top{side}"), v(f"xt{side}.g")
        for tf, tk, tr in phases:
            m = (t >= tf) & (t <= tr)
            top_lo, top_hi = min(top_lo, float(top[m].min())), max(top_hi, float(top[m].max()))
        gtop = max(gtop, float(np.max(g - top)))
    print(f"samp_top_min_v = {top_lo:.4f}")
    print(f"samp_top_max_v = {top_hi:.4f}")
    print(f"samp_gtop_max_v = {gtop:.4f}")

    plates = ["b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "bd"]
    banks = ["k9c", "k8c", "k7c", "k6c", "k5a", "k5b"]
    err = [0.0, 0.0]     # phase 1 (VIN 0 and 1.0 V: full scale), phase 2 (-0.05 and 1.05 V: over range)
    top_err = 0.0
    for k, (tf, tk, tr) in enumerate(phases):
        tm = tk + 19e-9
        if tm > tr:
            fail(f"tracking phase {k + 1} shorter than 19 ns ({(tr - tk) * 1e9:.2f} ns)")
        for side in "pn":
            src = np.interp(tm, t, v(f"s{side}"))
            for p in plates + banks:
                node = p[0] + side + p[1:]
                err[k] = max(err[k], abs(np.interp(tm, t, v(node)) - src) * 1e3)
            e_top = (np.interp(tm, t, v(f"top{side}")) - np.interp(tm, t, v("vcm"))) * 1e3
            top_err = max(top_err, abs(e_top))
            # held error of the side: top plate's error less the unit-weighted plate error (the sampled
            # charge is sum C_k (TOP - B_k); C_k from the schematic's units)
            e_b = sum(u * (np.interp(tm, t, v(p[0] + side + p[1:])) - src) for p, u in UNITS.items())
            held = abs(e_top - 1e3 * e_b / sum(UNITS.values()))
            err[k] = max(err[k], held)
        print(f"samp_phase{k + 1}: TRK rises {(tk - tf) * 1e9:.3f} ns after CONV falls, "
              f"tracks {(tr - tk) * 1e9:.2f} ns")
    print(f"samp_track_err_mv = {err[0]:.4f}")
    print(f"samp_track_err_over_mv = {err[1]:.4f}")
    print(f"samp_top_err_mv = {top_err:.4f}")
    print("samp_meas_ok = 1")


if __name__ == "__main__":
    main()
