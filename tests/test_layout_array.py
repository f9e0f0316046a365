# ------------------------------------------------------------------------------------------------
# test_layout_array.py: the CDAC array's placement, schematic and drawing agree
# ------------------------------------------------------------------------------------------------
"""layout/cdac_array.py and ip/gen_cdac_array.py: common centroid, track budget, the committed
schematic is the generator's, the drawing is clean in layout/check_rules.py, and a trim group
added through the hook is placed and drawn."""
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "ip"))
import cdac_array as lay  # noqa: E402
import check_rules  # noqa: E402
import gen_cdac_array as sch  # noqa: E402


def test_common_centroid_and_counts():
    grid = lay.plan()
    R, C = lay.ROWS, lay.COLS
    count = Counter(grid.values())
    for g in sch.groups():
        assert count[g.name] == g.count
        if g.count % 2 == 0:                          # every even group is point-symmetric
            assert all(grid[(R - 1 - r, C - 1 - c)] == g.name for (r, c), n in grid.items() if n == g.name)
    assert all(grid[(r, c)] == "B9" for r in range(R) for c in range(C) if r in (0, R - 1) or c in (0, C - 1))


def test_every_row_within_its_tracks():
    grid = lay.plan()
    for r in range(lay.ROWS):
        tracks = lay.row_tracks(grid, r)
        slots = [k for _, k in tracks.values()]
        assert len(slots) == len(set(slots)) and max(slots) < lay.TRACKS


def test_committed_schematic_is_generated():
    assert (ROOT / "ip" / "cdac_array.sp").read_text() == sch.netlist()


def test_drawn_array_meets_measured_rules(tmp_path):
    gds = tmp_path / "cdac_array.gds"
    lay.draw(str(gds))
    ly = db.Layout()
    ly.read(str(gds))
    counts, _ = check_rules.check(ly)
    assert sum(counts.values()) == 0, counts
    mims = db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(36, 0)))
    units = sum(g.count for g in sch.groups())
    ring = 2 * (lay.COLS + 2) + 2 * lay.ROWS
    assert mims.count() == 2 * (lay.ROWS * lay.COLS + ring) and units <= lay.ROWS * lay.COLS


def test_trim_hook_places_a_new_group(tmp_path):
    groups = sch.groups() + [sch.Group("T0", 1, sch.HALF_UM), sch.Group("T1", 2, sch.UNIT_UM)]
    rows, cols = lay.grid_shape(groups)
    grid = lay.plan(groups=groups)
    assert cols == lay.COLS + 2 and Counter(grid.values())["T1"] == 2 and Counter(grid.values())["T0"] == 1
    assert sch.port("T0", "N") == "TN0"
    lay.draw(str(tmp_path / "trim.gds"), groups=groups)
