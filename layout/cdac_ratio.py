# ------------------------------------------------------------------------------------------------
# cdac_ratio.py: needed bank codes and top-plate coupling of the extracted array
# ------------------------------------------------------------------------------------------------
"""Command bench of signoff/cdac_array.toml (cell cdac_array): reads the extracted netlist
($SIGNOFF_NETLIST) at the corner ($SIGNOFF_HEADER), in $SIGNOFF_DIR.

1. ngspice, one AC point (1 MHz) for each bottom net with every other net held at 0 V: the capacitance
   from that net to each top plate, cap_cmim models of the corner and extracted wiring together.
2. For each half, the calibration's view of each upper capacitor k (MSB-4 .. MSB): it must equal all
   those below it plus the dummy, the lower banks at their own needed values. The bank code each needs,
   unclipped, in half-unit steps of its own bank (step = (A + B + C) / 7):
       code_k = (C_below + C_D - C_k) / step_k          (nominal 4 = code 100)
3. The coupling of each bottom net to its top plate outside the MIMs: the extracted wiring capacitors
   between the two nets (not the cap_cmim devices). Most of it is each unit's own strap over its own
   plate edge, the same in every unit, so it scales with the units and leaves ratios alone; design
   review DR8's coupling p is the part that does not (a coupling p on every net makes the MSB need
   2 + 79p units). p is read back from each capacitor's needed code:
       p_k = (need_k / C_unit - 2) * C_unit / m_k, m = 4, 9, 19, 39, 79 for MSB-4 .. MSB
   with C_unit the mean of the single-unit nets (B1, BD, the banks' B) of that half.
4. The offset trim of each half (the bridged array of ip/trim_design.py): the bridge Cb (middle node
   to its top plate), each bit's capacitance C_k to the middle node, the middle node's total Cm, and
   each bit net's direct coupling d_k to the top plate outside the bridge (the middle node held at
   0 V). A bit's weight at the top plate is w_k = Cb C_k / Cm + d_k; the figures compare the weights
   with a binary code of the same mean step (trim_carry_err_steps, the largest error of any code
   M = 1..63 in steps) and the direct coupling with its budget of 0.1 fF a net (trim_direct_max_af).
Prints the corner, every capacitance, every code and coupling, and the figures
    code_min, code_max        over the ten codes (both halves; row: within 1..6 = 001..110)
    dr8_p_max_af              largest |p_k| (row: at most 40 aF)
    coupling_unit_af          mean extracted coupling of one unit (printed)
    trim_direct_max_af        largest |d_k| over both halves' bits
    trim_carry_err_steps      largest error of a trim code against the binary code of the mean step
    ratio_ok                  1 when every group was found and every simulation ran
Exits non-zero when the netlist, a group or a simulation is missing.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "ip"))
import gen_cdac_array as sch  # noqa: E402
from array_netlist import read_netlist  # noqa: E402  (shared with the cal_mismatch bench)

UPPER = ["B5", "B6", "B7", "B8", "B9"]
M_DR8 = {"B5": 4, "B6": 9, "B7": 19, "B8": 39, "B9": 79}
F_AC = 1e6


def fail(msg):
    print(f"ratio_ok = 0\ncdac_ratio: {msg}")
    sys.exit(1)


def simulate(header, netlist, ports, bottoms, run):
    vs = "\n".join(f"V{p} {p} 0 dc 0 ac 0" for p in bottoms)
    loop = "\n".join(
        f"alter V{p} acmag = 1\nac lin 1 {F_AC:g} {F_AC:g}\n"
        f"let ct = imag(vtopp#branch) / (2*pi*{F_AC:g})\nlet cn = imag(vtopn#branch) / (2*pi*{F_AC:g})\n"
        f"let cmp = imag(vtpm#branch) / (2*pi*{F_AC:g})\nlet cmn = imag(vtnm#branch) / (2*pi*{F_AC:g})\n"
        f"let cs = imag(v{p}#branch) / (2*pi*{F_AC:g})\n"
        f"echo CAP {p} $&ct $&cn $&cmp $&cmn $&cs\nalter V{p} acmag = 0\ndestroy all" for p in bottoms)
    deck = f"""* cdac_ratio: capacitance of each bottom net to the top plates of cdac_array
.include {header}
.include {netlist}
X1 {' '.join(ports)} cdac_array
VTOPP TOPP 0 dc 0
VTOPN TOPN 0 dc 0
VVSS VSS 0 dc 0
{vs}
.control
set num_threads=1
{loop}
echo CAPS_DONE
.endc
.end
"""
    (run / "cdac_ratio.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "cdac_ratio.sp"], cwd=run, capture_output=True, text=True)
    (run / "cdac_ratio.log").write_text(out.stdout + out.stderr)
    if out.returncode != 0 or "CAPS_DONE" not in out.stdout:
        fail(f"ngspice failed (exit {out.returncode}), see {run / 'cdac_ratio.log'}")
    caps = {}
    for m in re.finditer(r"^CAP (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)", out.stdout, re.M):
        caps[m.group(1).upper()] = tuple(abs(float(m.group(i))) for i in range(2, 7))
    return caps   # net -> (to TOPP, to TOPN, to TPM, to TNM, its own total)


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    header = os.environ.get("SIGNOFF_HEADER", "")
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"cdac_ratio at corner {os.environ.get('SIGNOFF_CORNER', '?')}: vdd {os.environ.get('SIGNOFF_VDD', '?')} V,"
          f" temp {os.environ.get('SIGNOFF_TEMP', '?')} C, cap {os.environ.get('SIGNOFF_CAP', 'typical')}")
    if not (netlist and Path(netlist).is_file() and header and Path(header).is_file()):
        fail("no netlist or header ($SIGNOFF_NETLIST, $SIGNOFF_HEADER)")
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{sch.CELL}\s+(.*)$", text, re.M | re.I)
    if not m:
        fail(f"the netlist has no subcircuit {sch.CELL}")
    ports = m.group(1).split()
    groups = sch.groups()
    wires, mims = read_netlist(netlist)
    for side in "PN":
        for g in groups:
            n = mims.get((sch.port("TOP", side), sch.port(g.name, side)), 0)
            if n != g.count:
                fail(f"group {sch.port(g.name, side)}: {n} cap_cmim to {sch.port('TOP', side)}, {g.count} expected")
    bottoms = [p for p in ports if p not in ("TOPP", "TOPN", "VSS")]
    if not {"TPM", "TNM"} <= set(bottoms):
        fail("the netlist's cdac_array has no trim middle nodes TPM, TNM")
    caps = simulate(header, netlist, ports, bottoms, run)
    if set(caps) != {b.upper() for b in bottoms}:
        fail("a simulation of a bottom net did not print")
    codes, ps, units = [], [], []
    for side in "PN":
        it = 0 if side == "P" else 1
        C = {g.name: caps[sch.port(g.name, side).upper()][it] for g in groups}
        cpl = {g.name: wires.get(tuple(sorted((sch.port("TOP", side), sch.port(g.name, side)))), 0.0)
               for g in groups}
        singles = [n for n in ["B1", "BD"] + [f"K{j}B" for j in (9, 8, 7, 6, 5)] if n in C]
        c_unit = sum(C[n] for n in singles) / len(singles)
        cpl_unit = sum(cpl[n] for n in singles) / len(singles)
        units.append(cpl_unit)
        for g in groups:
            print(f"C_{sch.port(g.name, side)}_ff = {C[g.name] * 1e15:.4f}   "
                  f"coupling_{sch.port(g.name, side)}_af = {cpl[g.name] * 1e18:.1f}")
        print(f"C_unit_{side}_ff = {c_unit * 1e15:.4f}")
        for g in groups:                          # coupling beyond each unit's own, main capacitors
            if g.name[0] == "B":
                print(f"coupling_excess_{sch.port(g.name, side)}_af = "
                      f"{abs(cpl[g.name] - g.count * cpl_unit) * 1e18:.1f}")
        below = sum(C[n] for n in ("B4", "B3", "B2", "B1", "BD"))
        for k in UPPER:
            j = k[1]
            step = (C[f"K{j}A"] + C[f"K{j}B"] + C[f"K{j}C"]) / 7
            need = below - C[k]
            code = need / step
            p = (need / c_unit - 2) * c_unit / M_DR8[k]
            codes.append(code)
            ps.append(p)
            print(f"code_{side}{j} = {code:.3f}   need_{side}{j}_units = {need / c_unit:.4f}   "
                  f"dr8_p_{side}{j}_af = {abs(p) * 1e18:.1f}")
            below += C[k] + need                  # the bank at its needed value
    direct, carry = [], []
    for side in "PN":
        it = 0 if side == "P" else 1
        m = sch.port("TM", side)
        bits = [g for g in sch.trim_groups() if g.top == "TM"]
        for g in bits:
            n = mims.get((m, sch.port(g.name, side)), 0)
            if n != g.count:
                fail(f"trim bit {sch.port(g.name, side)}: {n} cap_cmim to {m}, {g.count} expected")
        cb, cm = caps[m.upper()][it], caps[m.upper()][4]
        ck = {int(g.name[1]): caps[sch.port(g.name, side).upper()][2 + it] for g in bits}
        dk = {k: caps[sch.port(f"T{k}", side).upper()][it] for k in ck}
        w = {k: cb * ck[k] / cm + dk[k] for k in ck}
        mean = sum(w.values()) / (2 ** len(w) - 1)
        err = max(abs(sum(w[k] for k in w if (code >> k) & 1) / mean - code) for code in range(1, 2 ** len(w)))
        direct += list(dk.values())
        carry.append(err)
        print(f"trim_{side}: Cb_ff = {cb * 1e15:.3f}   Cm_ff = {cm * 1e15:.3f}   ratio = {cb / cm:.4f}   "
              f"step_ff = {mean * 1e15:.4f}   carry_err_steps = {err:.3f}")
        for k in sorted(ck, reverse=True):
            print(f"trim_{side}{k}: C_ff = {ck[k] * 1e15:.3f} ({ck[k] / ck[0]:.3f} x bit 0)   "
                  f"direct_af = {dk[k] * 1e18:.1f}   weight_steps = {w[k] / mean:.3f}")
    print(f"trim_direct_max_af = {max(direct) * 1e18:.1f}")
    print(f"trim_carry_err_steps = {max(carry):.3f}")
    print(f"code_min = {min(codes):.3f}")
    print(f"code_max = {max(codes):.3f}")
    print(f"dr8_p_max_af = {max(abs(p) for p in ps) * 1e18:.1f}")
    print(f"coupling_unit_af = {sum(units) / len(units) * 1e18:.1f}")
    print("ratio_ok = 1")


if __name__ == "__main__":
    main()
