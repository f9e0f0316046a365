# ------------------------------------------------------------------------------------------------
# check_rules.py: latch-up tie distance and wide-line spacing, measured
# ------------------------------------------------------------------------------------------------
"""Measures two kinds of rule of "SG13G2 Layout Rules" (IHP, Rev. 0.4) on a GDS, flattened:

LU.b  (section 7.2.2, Additional Rules for Substrate and NWell Ties): every part of an N+ active area
      outside a well (Activ not pSD, not nSD:block, not NWell, where PWell is allowed) lies within
      20 um of a substrate tie (Activ and pSD outside NWell). Measured part by part: the N+ area less
      the ties grown by 20 um (octagonal growth) must be empty.
Wide-line spacing, between a line and any part of another line (or notch) that is wider than W where
      the two face each other over a run longer than R:
      M1.e  0.22 um, W 0.3 um,  R 1 um       M1.f  0.60 um, W 10 um, R 10 um   (section 5.16, Metal1)
      Mn.e  0.24 um, W 0.39 um, R 1 um       Mn.f  0.60 um, W 10 um, R 10 um   (section 5.17, Metal2..5)
      TM2.bR 5.0 um, W 5 um,   R 50 um                                          (section 5.25, TopMetal2)
Usage: python3 layout/check_rules.py FILE.gds [CELL]   (prints each rule's count, exits 1 on any)
"""
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell.block": (46, 21),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0), "IND": (27, 0)}
LU_B = 20.0
# rule: (layer, space, wider than, run longer than)
WIDE = {"M1.e": ("Metal1", 0.22, 0.30, 1.0), "M1.f": ("Metal1", 0.60, 10.0, 10.0)}
for n in (2, 3, 4, 5):
    WIDE[f"M{n}.e"] = (f"Metal{n}", 0.24, 0.39, 1.0)
    WIDE[f"M{n}.f"] = (f"Metal{n}", 0.60, 10.0, 10.0)
WIDE["TM2.bR"] = ("TopMetal2", 5.0, 5.0, 50.0)


def regions(layout, cell):
    out = {}
    for name, (ln, dt) in LAYERS.items():
        li = layout.find_layer(ln, dt)
        out[name] = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out[name].merge()
    return out


def latchup(r, dbu):
    """N+ area outside a well beyond LU_B of every substrate tie (LU.b)."""
    well = r["NWell"] + r["PWell.block"]
    nplus = (r["Activ"] - r["pSD"] - r["nSD.block"]) - well
    ties = (r["Activ"] & r["pSD"]) - well
    reach = ties.sized(int(round(LU_B / dbu)), int(round(LU_B / dbu)), 2)
    return nplus - reach, nplus


def wide_spacing(r, dbu, rule):
    """Edge pairs closer than the rule's space between a line and another's part wider than W."""
    layer, space, width, run = WIDE[rule]
    metal = r[layer] - r["IND"] if rule == "TM2.bR" else r[layer]
    half = int(round(width / 2 / dbu)) + 1            # strictly wider than W
    wide = metal.sized(-half).sized(half) & metal
    return metal.separation_check(wide, int(round(space / dbu)), False, db.Metrics.Projection, None,
                                  int(round(run / dbu)) + 1, None)


def check(layout, cell=None):
    """{rule: violation count}, and the number of N+ areas that LU.b looked at."""
    cell = cell or layout.top_cell()
    r = regions(layout, cell)
    far, nplus = latchup(r, layout.dbu)
    out = {"LU.b": far.count()}
    for rule in WIDE:
        out[rule] = wide_spacing(r, layout.dbu, rule).count()
    return out, nplus.count()


def main(argv):
    layout = db.Layout()
    layout.read(argv[1])
    cell = layout.cell(argv[2]) if len(argv) > 2 else layout.top_cell()
    counts, n_nplus = check(layout, cell)
    print(f"check_rules: {argv[1]} cell {cell.name}")
    print(f"LU.b: {n_nplus} N+ areas outside a well, {counts['LU.b']} with a part beyond {LU_B:g} um of a tie")
    for rule, (layer, space, width, run) in WIDE.items():
        print(f"{rule}: {counts[rule]} places under {space:g} um on {layer} beside a line wider than "
              f"{width:g} um over more than {run:g} um")
    total = sum(counts.values())
    print(f"rule_violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
