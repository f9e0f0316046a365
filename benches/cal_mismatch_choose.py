# ----------------------------------------------------------------------------------------------------
# cal_mismatch_choose.py: the model's codes for cal_mismatch's known errors
# ----------------------------------------------------------------------------------------------------
"""The check behind cal_mismatch's known errors (design review C1): the model's calibration of the
nominal array (no mismatch, half a trim step of residual offset) with each sample's extra capacitors, at the kit's
typical, high (wcs, +10 %) and low (bcs, -10 %) capacitance; the extras are fixed capacitors.
    python3 benches/cal_mismatch_choose.py [NETLIST ...]
NETLIST: the array's netlist (default ip/cdac_array.sp; give the extracted one to match sign-off) and
any other cells; the top level is added (the trim capacitors are the array's). Prints each sample's codes C9..C5 and
its a and b, and fails if the three samples do not reach both 001 and 110 at typical or a search
saturates at any of the three.
"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cal_mismatch as bench  # noqa: E402
import cal_mismatch_post as post  # noqa: E402
from model.calibration import CALIBRATED, Comparator, bank_code, bank_search, nominal_codes  # noqa: E402

CAP_SCALE = {"typical": 1.0, "wcs": 1.1, "bcs": 0.9}


def codes_for(netlist: str, sample: int, scale: float, vref: float = 1.0):
    text, aliases, _ = bench.top_copy((ROOT / "ip" / f"{bench.TOP}.sp").read_text(), sample)
    flat = post.flatten(netlist + "\n" + text, bench.COPY, aliases=aliases)
    values = {c.device: (c.nominal or 0.0) * (scale if c.kit else 1.0) for c in flat.caps}
    arr = post.build(flat, values, vref)
    comp = Comparator(offset=-post.NOMINAL_TRIM_STEP / 2)   # the trim's mean residue
    codes, ab = nominal_codes(), {}
    for k in CALIBRATED:
        a = bank_search(arr.p, arr.n, k, codes, 0, comp, 64, vref)
        b = bank_search(arr.p, arr.n, k, codes, 1, comp, 64, vref)
        codes[k] = bank_code(a, b)
        ab[k] = (a, b)
    return codes, ab


def main() -> int:
    files = sys.argv[1:] or [str(ROOT / "ip" / "cdac_array.sp")]
    netlist = "\n".join(Path(f).read_text() for f in files)
    reached, ok = set(), True
    for sample in sorted(bench.KNOWN_ERRORS):
        for corner, scale in CAP_SCALE.items():
            codes, ab = codes_for(netlist, sample, scale)
            line = " ".join(f"{codes[k]:03b}" for k in (9, 8, 7, 6, 5))
            abs_ = " ".join(f"{ab[k][0]}/{ab[k][1]}" for k in (9, 8, 7, 6, 5))
            print(f"sample {sample} cap {corner:7s}: codes {line}   a/b {abs_}")
            if corner == "typical":
                reached |= set(codes.values())
            if any(a in (0, 8) or b in (0, 8) for a, b in ab.values()):
                ok = False
                print("  a search saturates")
    if not {1, 6} <= reached:
        ok = False
        print("the samples do not reach both 001 and 110")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
