# ------------------------------------------------------------------------------------------------
# test_layout_rules.py: small layouts that break each measured rule, and one that passes
# ------------------------------------------------------------------------------------------------
"""layout/check_rules.py against drawn cases: one case breaking each rule (LU.b, M1.e, M1.f, Mn.e,
Mn.f, TM2.bR) and one clean case that sits just inside every rule."""
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import check_rules  # noqa: E402


def layout_of(shapes):
    """A layout with one cell; shapes: [(layer name, x1, y1, x2, y2)] in um."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("T")
    for name, x1, y1, x2, y2 in shapes:
        top.shapes(ly.layer(*check_rules.LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    return ly


def tie_and_nplus(length):
    """A substrate tie at x = 0..1 and an N+ area from 2 um to `length` um."""
    return [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2), ("Activ", 2, 0, length, 1)]


CLEAN = (tie_and_nplus(20.5)                                         # every part within 20 um
         + [("Metal1", 0, 10, 0.4, 15), ("Metal1", 0.62, 10, 0.82, 15)]   # 0.22 beside 0.4 wide
         + [("Metal1", 2, 10, 2.4, 10.9), ("Metal1", 2.6, 10, 2.8, 10.9)]  # 0.20, run 0.9 um only
         + [("Metal1", 5, 10, 16, 22), ("Metal1", 16.6, 10, 16.8, 22)]      # 0.60 beside 11 wide
         + [("Metal3", 0, 30, 0.5, 35), ("Metal3", 0.74, 30, 0.94, 35)]     # 0.24 beside 0.5 wide
         + [("Metal5", 0, 40, 12, 52), ("Metal5", 12.6, 40, 12.8, 52)]      # 0.60 beside 12 wide
         + [("TopMetal2", 0, 60, 6, 120), ("TopMetal2", 11, 60, 13, 120)]   # 5.0 beside 6 wide
         + [("TopMetal2", 20, 60, 26, 120), ("TopMetal2", 28, 60, 30, 120),  # 2.0, but in IND
            ("IND", 19, 59, 31, 121)])


def counts(shapes):
    return check_rules.check(layout_of(shapes))[0]


def test_clean_case_passes():
    assert sum(counts(CLEAN).values()) == 0


@pytest.mark.parametrize("rule, shapes", [
    ("LU.b", tie_and_nplus(30)),                                     # its far end is 28 um away
    ("M1.e", [("Metal1", 0, 0, 0.4, 5), ("Metal1", 0.6, 0, 0.8, 5)]),
    ("M1.f", [("Metal1", 0, 0, 11, 12), ("Metal1", 11.5, 0, 11.7, 12)]),
    ("M3.e", [("Metal3", 0, 0, 0.5, 5), ("Metal3", 0.72, 0, 0.92, 5)]),
    ("M5.f", [("Metal5", 0, 0, 12, 12), ("Metal5", 12.5, 0, 12.7, 12)]),
    ("TM2.bR", [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 10, 0, 12, 60)]),
])
def test_each_rule_is_caught(rule, shapes):
    found = counts(shapes)
    assert found[rule] > 0
    assert sum(found.values()) == found[rule], found                 # and no other rule


def test_lu_b_measures_every_part():
    """An N+ area one of whose ends is near a tie still fails where its other end is beyond 20 um."""
    ly = layout_of(tie_and_nplus(30))
    far, nplus = check_rules.latchup(check_rules.regions(ly, ly.top_cell()), ly.dbu)
    assert nplus.count() == 1 and far.count() == 1
    assert far.bbox().left >= 20900 and far.bbox().right == 30000
