#!/usr/bin/env python3
"""Generate benches/samp_stress.sp (design review DR7 and the second review's case).

Run from the project root, with PDK_ROOT set: python3 benches/gen_samp_stress.py
The device list is not written by hand: the generator flattens sampler, top_switch and bootstrap (from
ip/) and the kit's standard cells inside them (from the kit's sg13g2_stdcell SPICE), and checks every
MOS of every copy, so no device can be left out. Rerun it whenever one of those cells changes.
"""
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IP = ["ip/sampler.sp", "ip/bootstrap.sp", "ip/top_switch.sp"]
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
PASSIVE = {"cap_cmim", "cparasitic"}

# --- timing of the bench (ns), as the lead's SAR loop orders the edges
T_REL = 3.9      # drivers and the top plate's reset switch let go (plates at 0 V, top at VCM)
T_TSW = 4.2      # TOPSW rises
T_TRK = 5.0      # TRK rises 0.8 ns after TOPSW; VIN steps here with a 1 ns edge (bench rules)
T_TSWF = 29.8    # TOPSW falls (sampling edge)
T_TRKF = 30.0    # TRK falls 0.2 ns later
T_MID = 30.4     # the plates go to VCM 0.4 ns after that (the SAR loop's CONVDD delay cell)
T_STOP = 40.0
EDGE = 0.05      # logic edge
VEDGE = 1.0      # VIN edge
MEAS_AT = T_TRK + 19.0


def read_subckts(text: str) -> dict:
    """name -> (ports, [element lines]) from a SPICE text (continuation lines joined)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subs, cur = {}, None
    for line in lines:
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            ports = [p for p in t[2:] if "=" not in p and p.lower() != "params:"]
            cur = t[1].lower()
            subs[cur] = ([p.lower() for p in ports], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur and t[0][0].lower() == "x":
            subs[cur][1].append(t)
    return subs


def flatten(subs: dict, cell: str, path: str, netmap: dict, out: list, std: bool = False) -> None:
    """Append (device path, type, d, g, s, b) for every MOS under instance path of cell."""
    ports, elems = subs[cell]
    for t in elems:
        name = t[0].lower()
        args = [a for a in t[1:] if "=" not in a and a.lower() != "params:"]
        model = args[-1].lower()
        nets = []
        for n in args[:-1]:
            n = n.lower()
            nets.append(netmap.get(n, f"{path}.{n}" if path else n))
        if model in MOS:
            out.append((f"{path}.{name}", MOS[model], *nets[:4], std))
        elif model in subs:
            sub_ports = subs[model][0]
            flatten(subs, model, f"{path}.{name}", dict(zip(sub_ports, nets)), out, std or model.startswith("sg13g2_"))
        elif model not in PASSIVE:
            raise SystemExit(f"unknown cell {model} in {cell}")


def v(n: str) -> str:
    return "0" if n == "0" else f"v({n})"


def main() -> None:
    subs = {}
    for f in IP:
        subs.update(read_subckts((ROOT / f).read_text()))
    std = read_subckts((Path(os.environ["PDK_ROOT"]) / STDCELL).read_text())
    used = {}
    for name, (ports, elems) in list(subs.items()):
        for t in elems:
            m = [a for a in t[1:] if "=" not in a and a.lower() != "params:"][-1].lower()
            if m.startswith("sg13g2_"):
                used[m] = std[m]
    subs.update(used)
    devs = []
    for p in "ab":
        top = {"vin": f"{p}vin", "trk": "trk", "vdd": "vdd", "vss": "0"}
        for b in ["b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "bd"]:
            top[b] = f"{p}{b}"
        flatten(subs, "sampler", f"x{p}s", top, devs)
        flatten(subs, "top_switch", f"x{p}t",
                {"top": f"{p}top", "vcm": "vcm", "topsw": "topsw", "vdd": "vdd", "vss": "0"}, devs)

    # unique node pairs per figure; the first device that has the pair names it
    checks = {"vgs": {}, "vgd": {}, "vds": {}, "vgb": {}, "fwd": {}}
    cell_checks = {"vgs": {}, "vgd": {}, "vds": {}, "vgb": {}, "fwd": {}}
    nodes = set()
    for name, typ, d, g, s, b, instd in devs:
        chk = cell_checks if instd else checks
        nodes.update(x for x in (d, g, s, b) if x != "0")
        for fig, (x, y) in (("vgs", (g, s)), ("vgd", (g, d)), ("vds", (d, s)), ("vgb", (g, b))):
            key = tuple(sorted((x, y)))
            if x != y:
                chk[fig].setdefault(key, f"{name} {fig[1:]}")
        # forward bias of the drain and source junctions
        for x, lab in ((d, "d"), (s, "s")):
            key = (b, x) if typ == "n" else (x, b)
            if key[0] != key[1]:
                chk["fwd"].setdefault(key, f"{name} {lab}b")

    out = [
        "* samp_stress (design review DR7 and the second review's case): sampler + top_switch on one cdac_half,",
        "* banks unselected (plates on GND).",
        "* GENERATED by benches/gen_samp_stress.py -- change the generator and rerun it.",
        f"* The bottom plates are left at 0 V from a conversion (ideal switches let go at {T_REL} ns) and the top",
        f"* plate at VCM. TOPSW rises at {T_TSW} ns, TRK at {T_TRK} ns (0.8 ns later, as the SAR loop does); as TRK",
        f"* rises VIN steps from 0 to 1.0 V (copy a) and to 1.05 V (copy b) through 50 ohm with a {VEDGE:g} ns edge",
        f"* (bench rules). TOPSW falls at {T_TSWF} ns, TRK at {T_TRKF} ns, the plates go to VCM at {T_MID} ns.",
        f"* Every MOS of both copies of sampler, top_switch and their bootstraps ({len(devs)} devices, standard",
        "* cells flattened) is checked over the whole run:",
        "* samp_vgs_max_v, samp_vgd_max_v, samp_vds_max_v: largest |Vgs|, |Vgd|, |Vds| of any device;",
        "* samp_vgb_max_v: largest |Vgb| (gate to bulk; NMOS bulk is the substrate at VSS);",
        "* samp_fwd_max_v: largest forward bias of a drain or source junction;",
        "* the same figures split: samp_dev_* over the hand-drawn devices, samp_cell_* over the devices",
        "* inside the kit's standard cells (their internal nodes included);",
        "* samp_track_err_mv: largest |plate - VIN source| 19 ns after TRK rises; samp_top_err_mv: |TOP - VCM|",
        "* at the same instant; samp_meas_ok = 1 when every measurement ran.",
        "* The device and instant of each worst case are echoed as 'samp_worst_<dev|cell>_<figure>: ...'.",
        "Vdd vdd 0 {vdd}",
        "Vref vref 0 {vref}",
        "Vcm vcm 0 {vcm}",
        f"Vtrk trk 0 PWL(0 0 {T_TRK}n 0 {T_TRK + EDGE}n {{vdd}} {T_TRKF}n {{vdd}} {T_TRKF + EDGE}n 0)",
        f"Vtsw topsw 0 PWL(0 0 {T_TSW}n 0 {T_TSW + EDGE}n {{vdd}} {T_TSWF}n {{vdd}} {T_TSWF + EDGE}n 0)",
        f"Vsa asrc 0 PWL(0 0 {T_TRK}n 0 {T_TRK + VEDGE}n 1.0)",
        f"Vsb bsrc 0 PWL(0 0 {T_TRK}n 0 {T_TRK + VEDGE}n 1.05)",
        "Ra asrc avin 50",
        "Rb bsrc bvin 50",
        ".model swm sw vt=0.5 vh=0.1 ron=10 roff=1e12",
        "* the plates go to VCM through 300 ohm (about a cdac_driver)",
        ".model swv sw vt=0.5 vh=0.1 ron=300 roff=1e12",
        f"Vc0 c0 0 PWL(0 1 {T_REL}n 1 {T_REL + 0.01}n 0)",
        f"Vc1 c1 0 PWL(0 1 {T_REL}n 1 {T_REL + 0.01}n 0)",
        f"Vc2 c2 0 PWL(0 0 {T_MID}n 0 {T_MID + 0.01}n 1)",
    ]
    plates = ["b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "bd"]
    for p in "ab":
        out += [f"X{p}s {p}vin trk " + " ".join(p + b for b in plates) + " vdd 0 sampler",
                f"X{p}t {p}top vcm topsw vdd 0 top_switch",
                f"X{p}dac {p}top " + " ".join(p + b for b in plates) + " 0" * 15 + " 0 cdac_half"]
        for b in plates:
            out += [f"S{p}{b}0 {p}{b} 0 c0 0 swm", f"S{p}{b}m {p}{b} vcm c2 0 swv"]
        out.append(f"S{p}top {p}top vcm c1 0 swm")
    save = sorted(nodes | {"asrc", "bsrc", "avin", "bvin", "vcm", "vdd", "atop", "btop"})
    out += [".option method=gear reltol=1e-4", ".csparam vddc={vdd}", ".control", "set num_threads=1"]
    for i in range(0, len(save), 12):
        out.append("save " + " ".join(f"v({n})" for n in save[i:i + 12]))
    out.append(f"tran 0.1n {T_STOP:g}n")
    figs = ["vgs", "vgd", "vds", "vgb", "fwd"]
    for grp, chk in (("dev", checks), ("cell", cell_checks)):
        for fig in figs:
            var = f"samp_{grp}_{fig}_max_v"
            out += [f"let {var} = 0", f"let at_{grp}_{fig} = 0", f"set w_{grp}_{fig} = none"]
            for (x, y), dev in chk[fig].items():
                expr = f"{v(x)}-{v(y)}" if fig == "fwd" else f"abs({v(x)}-{v(y)})"
                out += [
                    f"let w = {expr}",
                    "let t = vecmax(w)",
                    f"if t gt {var}",
                    f"  let {var} = t",
                    f"  set w_{grp}_{fig} = \"{dev} ({x}, {y})\"",
                    f"  meas tran at_{grp}_{fig} max_at w",
                    "end",
                ]
            out += [f"let at_{grp}_{fig}_ns = at_{grp}_{fig}*1e9",
                    f"echo \"samp_worst_{grp}_{fig}: $w_{grp}_{fig} at $&at_{grp}_{fig}_ns ns\""]
    for fig in figs:
        out += [f"let samp_{fig}_max_v = samp_dev_{fig}_max_v",
                f"if samp_cell_{fig}_max_v gt samp_{fig}_max_v",
                f"  let samp_{fig}_max_v = samp_cell_{fig}_max_v",
                "end"]
    out += ["let samp_track_err_mv = 0", "let samp_top_err_mv = 0", "let nok = 0"]
    for p in "ab":
        for b in plates:
            n = f"e{p}{b}"
            out += [
                f"meas tran {n} find v({p}{b}) at={MEAS_AT}n",
                f"meas tran s{n} find v({p}src) at={MEAS_AT}n",
                f"if {n} = {n}",
                "  let nok = nok + 1",
                "end",
                f"let t = 1000*abs({n}-s{n})",
                "if t gt samp_track_err_mv",
                "  let samp_track_err_mv = t",
                "end",
            ]
        out += [
            f"meas tran et{p} find v({p}top) at={MEAS_AT}n",
            f"meas tran ec{p} find v(vcm) at={MEAS_AT}n",
            f"if et{p} = et{p}",
            "  let nok = nok + 1",
            "end",
            f"let t = 1000*abs(et{p}-ec{p})",
            "if t gt samp_top_err_mv",
            "  let samp_top_err_mv = t",
            "end",
        ]
    out += [
        "let samp_meas_ok = 0",
        "if nok = 22",
        "  let samp_meas_ok = 1",
        "end",
        "print samp_vgs_max_v samp_vgd_max_v samp_vds_max_v samp_vgb_max_v samp_fwd_max_v samp_track_err_mv"
        " samp_top_err_mv samp_meas_ok",
        "print " + " ".join(f"samp_{g}_{f}_max_v" for g in ("dev", "cell") for f in figs),
        "* the project's row: the largest |Vgs|, |Vgd|, |Vds| of any device at any instant, over VDD",
        "let samp_v_ratio = samp_vgs_max_v",
        "if samp_vgd_max_v gt samp_v_ratio",
        "  let samp_v_ratio = samp_vgd_max_v",
        "end",
        "if samp_vds_max_v gt samp_v_ratio",
        "  let samp_v_ratio = samp_vds_max_v",
        "end",
        "let vdd_top = vecmax(v(vdd))",
        "let samp_v_ratio = samp_v_ratio / vdd_top",
        "print samp_v_ratio",
        '* the corner this run is at (signoff sets .temp and the vdd parameter)',
        'echo "samp_stress_vdd_v = $&vddc"',
        'echo "samp_stress_temp_c = $temp"',
        ".endc",
        ".end",
    ]
    (ROOT / "benches/samp_stress.sp").write_text("\n".join(out) + "\n")
    print(f"{len(devs)} devices, {sum(len(c) for c in checks.values())} checks")


if __name__ == "__main__":
    main()
