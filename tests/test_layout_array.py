# ------------------------------------------------------------------------------------------------
# test_layout_array.py: the CDAC array's placement, schematic and drawing agree
# ------------------------------------------------------------------------------------------------
"""layout/cdac_array.py and ip/gen_cdac_array.py: common centroid, track budget, the committed
schematic is the generator's, the drawing is clean in layout/check_rules.py, and the offset trim's
rows hold its bridge and bits as planned."""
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
    trim = sum(g.count for g in sch.trim_groups())
    assert mims.count() == 2 * (lay.ROWS * lay.COLS + trim + lay.dummy_count(lay.COLS))
    assert units <= lay.ROWS * lay.COLS


def test_trim_rows_hold_bridge_and_bits():
    cells, halves = lay.trim_plan(lay.COLS)
    count = Counter(cells.values())
    for g in sch.trim_groups():
        assert count[g.name] == g.count, g.name
    assert count["TAP"] == 1 and len(halves) == 1
    rows = {name: lay.TRIM_ROWS.index(name) for name in lay.TRIM_ROWS}
    bit_rows = [rows[f"BT{k}"] for k in range(3)]
    bits = {g.name: g.count for g in sch.trim_groups() if g.top == "TM"}
    # bits only in the bit rows, point-symmetric about the block's centre, about a third in the middle row
    for (r, c), v in cells.items():
        if v in bits:
            assert r in bit_rows
            if bits[v] > 1:
                assert cells[(bit_rows[0] + bit_rows[2] - r, 2 * (lay.COLS // 2) - c)] == v
    for name, n in bits.items():
        middle = sum(1 for (r, _), v in cells.items() if v == name and r == bit_rows[1])
        assert abs(middle - n / 3) <= 1, (name, middle)
    # the bridge alone in its row; dummy rows between it, the grid and the bits
    assert {v for (r, _), v in cells.items() if r == rows["BR"]} == {"TM", "DUMMY"}
    assert {v for (r, _), v in cells.items() if r in (rows["S0"], rows["S1"])} == {"DUMMY"}
    for r in range(len(lay.TRIM_ROWS)):
        tracks = lay.row_tracks(cells, r)
        slots = [k for _, k in tracks.values()]
        assert len(slots) == len(set(slots)) and (not slots or max(slots) < lay.TRACKS)
    assert sch.port("TM", "N") == "TNM" and sch.port("T0", "P") == "TP0"
    assert sch.ports()[-15:] == [sch.port(g.name, s) for s in "PN" for g in sch.trim_groups()] + ["VSS"]
