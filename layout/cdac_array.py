# ------------------------------------------------------------------------------------------------
# cdac_array.py: both CDAC halves with banks, common centroid, drawn
# ------------------------------------------------------------------------------------------------
"""Draws cdac_array: the two CDAC halves of Leotrim as one cell, with klayout.db.

Build (from the project root; the GDS is never committed):
    klayout -zz -r layout/cdac_array.py
writes build/layout/cdac_array.gds (CDAC_GDS overrides the path). Every unit is an instance of the
kit's cmim PCell (library SG13_dev, loaded from $PDK_ROOT when KLAYOUT_PATH did not load it); where
that library cannot be loaded the same layers are drawn as the PCell draws them.

Each half: a grid of ROWS x COLS cells at one pitch, a ring of dummy units round it, the top plate in
one TopMetal1 strap a row joined by a spine on the inner side, and under each row up to seven
bottom-plate lines (big nets on Metal3, small nets on Metal2) running to a channel on the outer side,
where Metal1 trunks take them down to the ports. Cross-section, bottom up:
    M1 trunks, M2/M3 lines | M4 VSS shield over all of them, windows only under the plates round each
    unit's Via4 island | M5 bottom plates | MIM | TopMetal1 straps over the MIM rows.
Every bottom line lies under the M4 shield or under a bottom plate, none under a top-plate strap
(design review DR8). The ring's units have both plates on VSS; the fillers that complete the grid
carry the top plate over a VSS bottom plate.

Placement (common centroid: cells (r, c) and (R-1-r, C-1-c) always hold the same net or two single
units): the whole perimeter of the grid is MSB, so that the edge cells' extra coupling falls on the
one capacitor that all the others are compared against as a sum; the small nets (B4..BD, banks, any
trim group) take symmetric pairs nearest the centre in even rows, at most SMALL_A_ROW a row; B9 then
fills the odd columns of odd rows and spread cells of even rows, B8 the rest of the even rows, and
B7, B6, B5 share the rest of the odd rows. Even rows so carry B9, B8 and small nets, odd rows B9, B7,
B6, B5: at most seven lines a row, two slots (0.62 um) apart on each layer.

Trim rows (the comparator's offset trim, ip/trim_design.py, one bridged array a half), above the
grid inside the ring, bottom up:
    S0      dummies on VSS (the former top ring row: the grid keeps its edge as before)
    BR      the bridge (12 units and a half, top plate on TOP, bottom plates on the middle node TM)
            at the spine end, under a TopMetal1 strap joined to the spine; dummies on the channel side
    S1      dummies on VSS
    BT0..2  the bits T5..T0 (63 units, a 3 x 21 common-centroid block, bit 0 at its centre): bottom
            plates on the bit nets, top plates on TM in a TopMetal1 strap a row, the three straps joined
            at the channel end over a tap cell (a Metal5 pad without MIM: TopVia1 down to TM's line);
            dummies on VSS at both ends
No bit plate lies beside a TOP strap: its rows see only TM straps, VSS straps and the ring, so a bit
net's coupling to the top plate outside the bridge is what the extraction finds through the shield.
The trim nets' lines run under the trim rows only, to trunks of their own at the inner end of the
channel, above the grid nets' trunks.

Every group of the grid comes from groups() in ip/gen_cdac_array.py (the schematic's generator, which
reads ip/gen_cdac_half.py), the trim's from trim_groups() there (which reads ip/trim_design.py).
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "ip"))
import gen_cdac_array as sch  # noqa: E402  (groups, port names)

# ---- geometry, um (IHP SG13G2 layout rules; kit cmim PCell)
UNIT = 1.65          # unit MIM side (schematic w = l = 1.65u)
ENC = 0.60           # Metal5 enclosure of MIM (MIM.c)
EXT = 1.30           # Metal5 below the MIM for the Via4 (Via4 kept 0.81 from the MIM, Magic's MIM.i)
SP = 0.60            # plate to plate: 0.24 would do (Mn.e); 0.6 keeps the plates' sidewall coupling low
PX = 2.85 + SP       # column pitch: plate 2.85 wide
PY = 3.55 + SP       # row pitch: plate 3.55 high
TM1W = 1.64          # TopMetal1 width and space (TM1.a, TM1.b)
TRACKS = 7           # line slots a row that a via island under the plate can reach
TRACK0 = -0.70       # centre of track 0 relative to the row's MIM bottom
TPITCH = 0.41        # slot pitch: lines 0.20 wide, 0.21 apart (Mn.a, Mn.b); one layer every other slot
TRUNK = 1.00         # M1 trunk pitch in the channel (0.20 wide, 0.80 apart against coupling)
GAP_L = ENC + SP / 2 + TM1W + 0.01   # MIM gap to the ring, channel side: strap end, 1.64, ring
GAP_R = 3 * TM1W     # MIM gap to the ring on the spine side: space, spine, space
ROWS, COLS = 21, 25  # grid of one half (525 cells for 522 units and fillers)
BIG = ["B9", "B8", "B7", "B6", "B5"]
SMALL_A_ROW = 3      # small nets on one row at first (more only if they do not fit)
GDS = os.environ.get("CDAC_GDS", str(ROOT / "build" / "layout" / "cdac_array.gds"))

LAYERS = {  # name: (layer, datatype), sg13g2.lyp
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
}


# ---- placement (pure Python: the schematic's generator reads it too)
def grid_shape(groups=None):
    """(rows, cols) of one half's grid: ROWS x COLS, two columns wider while a group more needs it."""
    groups = sch.groups() if groups is None else groups
    cols = COLS
    while ROWS * cols - sum(g.count for g in groups) < 1:
        cols += 2
    return ROWS, cols


def plan(rows=None, cols=None, groups=None):
    """Net of every grid cell of one half: {(r, c): name or 'FILL'}; names as in cdac_half."""
    groups = sch.groups() if groups is None else groups
    rows, cols = grid_shape(groups) if rows is None else (rows, cols)
    count = {g.name: g.count for g in groups}
    small = [g for g in groups if g.name not in BIG]
    nfill = rows * cols - sum(count.values())
    assert nfill >= 1 and rows % 2 == 1 and cols % 2 == 1 and (rows // 2) % 2 == 0, "grid shape"
    assert all(g.count == 1 for g in small if g.count % 2), "odd groups above one unit"
    mir = lambda rc: (rows - 1 - rc[0], cols - 1 - rc[1])
    cr, cc = (rows - 1) // 2, (cols - 1) // 2
    dist = lambda rc: ((rc[0] - cr) * PY) ** 2 + ((rc[1] - cc) * PX) ** 2
    edge = lambda rc: rc[0] in (0, rows - 1) or rc[1] in (0, cols - 1)
    grid = {rc: "B9" for rc in ((r, c) for r in range(rows) for c in range(cols)) if edge(rc)}
    grid[(cr, cc)] = "FILL"
    # small nets and fillers: symmetric pairs of cells in even rows, nearest the centre, at most
    # `cap` of them a row; a group of 2k units is k pairs of itself, single units pair with each other
    units = [(g.name, g.name) for g in sorted(small, key=lambda g: -g.count) if g.count % 2 == 0
             for _ in range(g.count // 2)]
    loose = [g.name for g in small if g.count == 1] + ["FILL"] * (nfill - 1)
    units += list(zip(loose[0::2], loose[1::2]))
    on_row = {r: set() for r in range(rows)}
    order = sorted(range(2, cr + 1, 2), key=lambda r: (cr - r))

    def place(cap):
        for a, b in units:
            for r in order:
                m = rows - 1 - r
                new = lambda rr, nets: len({n for n in nets if n != "FILL"} - on_row[rr])
                if (new(r, {a, b}) if r == m else max(new(r, {a}), new(m, {b}))) + len(on_row[r]) > cap:
                    continue
                free = [(r, c) for c in range(1, cols - 1) if (r, c) not in grid and (r, c) != (cr, cc)]
                if not free:
                    continue
                rc = min(free, key=lambda rc: (abs(rc[1] - cc), rc[1]))
                grid[rc], grid[mir(rc)] = a, b
                on_row[r] |= {a} - {"FILL"}
                on_row[m] |= {b} - {"FILL"}
                break
            else:
                return False
        return True

    base = dict(grid)
    for cap in range(SMALL_A_ROW, TRACKS - 1):
        grid.clear()
        grid.update(base)
        for r in on_row:
            on_row[r].clear()
        if place(cap):
            break
    else:
        raise AssertionError("no room near the centre for the small nets")

    def take(name, cells, n):
        """Symmetric pairs from cells, in order, until name has n cells."""
        have = sum(1 for v in grid.values() if v == name)
        for rc in cells:
            if have >= n:
                break
            if rc in grid or mir(rc) in grid or rc == mir(rc):
                continue
            grid[rc], grid[mir(rc)] = name, name
            have += 2
        assert have == n, f"{name}: {have} of {n} cells"

    inner = [(r, c) for r in range(1, rows - 1) for c in range(1, cols - 1)]
    odd = [rc for rc in inner if rc[0] % 2 == 1]
    even = [rc for rc in inner if rc[0] % 2 == 0]
    n_odd_rest = sum(count[n] for n in BIG[2:])          # B7, B6, B5 fill what B9 leaves of odd rows
    b9_odd = len(odd) - n_odd_rest
    # B9: the odd rows' odd columns, then even columns spread out; then even rows, spread out
    spread = lambda rc: ((rc[0] // 2 + rc[1] // 2) % 2, dist(rc), rc)
    take("B9", sorted(odd, key=lambda rc: (rc[1] % 2 == 0,) + spread(rc)),
         sum(1 for v in grid.values() if v == "B9") + b9_odd)
    take("B9", sorted(even, key=lambda rc: (rc[1] % 2 == 1,) + spread(rc)), count["B9"])
    take("B8", even, count["B8"])
    # B7, B6, B5 share the rest of the odd rows by a checkerboard of their own lattice
    rest = sorted((rc for rc in odd if rc not in grid), key=spread)
    for n in BIG[2:]:
        take(n, rest, count[n])
    assert len(grid) == rows * cols
    for g in groups:
        assert sum(1 for v in grid.values() if v == g.name) == g.count, g.name
    return grid


TRIM_ROWS = ["S0", "BR", "S1", "BT0", "BT1", "BT2"]   # above the grid, bottom up
BIT_COLS = 21          # the bit block: 3 rows x 21 columns = 63 units


def net_of(name):
    """Bottom net of a cell's name: the tap is the middle node's, dummies, fillers and gaps have none."""
    return {"TAP": "TM", "FILL": None, "DUMMY": None, None: None}.get(name, name)


def trim_plan(cols, tgroups=None):
    """Cells of the trim rows: ({(r, c): name}, {(r, c) drawn at the half size}); r counts from the
    first trim row (0 = S0); names T5..T0 (bits), TM (bridge), TAP, DUMMY, or None (no cell)."""
    tgroups = sch.trim_groups() if tgroups is None else tgroups
    bits = [g for g in tgroups if g.top != "TOP"]
    bridge = next(g for g in tgroups if g.top == "TOP")
    assert sum(g.count for g in bits) == 3 * BIT_COLS and bridge.count <= cols - 1, "trim block shape"
    cells, halves = {}, set()
    for c in range(cols):
        cells[(0, c)] = cells[(2, c)] = "DUMMY"
    cb0 = cols - bridge.count                       # the bridge at the spine end
    for c in range(cols):
        cells[(1, c)] = "TM" if c >= cb0 else "DUMMY"
    halves |= {(1, cb0 + bridge.count // 2 + k) for k in range(bridge.half)}
    c0 = (cols - BIT_COLS) // 2
    assert c0 >= 1, "no room for the tap"
    for r in (3, 4, 5):
        for c in range(cols):
            cells[(r, c)] = "DUMMY"
        cells[(r, c0 - 1)] = "TAP" if r == 4 else None
    # bits: point-symmetric pairs about the block's centre (bit 0 there). The middle row's cells lie
    # between two TM straps and carry more capacitance to TM than the outer rows' (one TM strap, one VSS),
    # so each bit takes about a third of its units in the middle row (weights stay binary); in each row
    # the smaller bits nearest the centre and the two largest interleaved over the rest
    cr, cc = 1, BIT_COLS // 2
    mir = lambda tc: (2 - tc[0], BIT_COLS - 1 - tc[1])
    near = lambda tc: (abs(tc[1] - cc), tc)
    one = [g for g in bits if g.count == 1]
    assert len(one) == 1, "one single-unit bit at the centre"
    order = sorted((g for g in bits if g.count > 1), key=lambda g: g.count)
    mid_pairs = (BIT_COLS - 1) // 2
    want = {g.name: g.count / 3 for g in order}
    mid = {g.name: 0 for g in order}
    for _ in range(mid_pairs):                   # the middle row's pairs, largest shortfall first
        g = max(order, key=lambda g: (want[g.name] - 2 * mid[g.name], g.count))
        mid[g.name] += 1
    place = {(cr, cc): one[0].name}
    for t, counts in ((1, {g.name: mid[g.name] for g in order}),
                      (0, {g.name: g.count // 2 - mid[g.name] for g in order})):
        reps = sorted((tc for tc in ((t, c) for c in range(BIT_COLS)) if tc < mir(tc) and tc != (cr, cc)),
                      key=near)
        names = [g.name for g in order[:-2] for _ in range(counts[g.name])]
        g4, g5 = order[-2].name, order[-1].name
        rest = reps[len(names):]
        n4 = counts[g4]
        pick = {rest[int((i + 0.5) * len(rest) / n4)] for i in range(n4)} if n4 else set()
        names += [g4 if tc in pick else g5 for tc in rest]
        assert len(names) == len(reps), "trim row count"
        for tc, name in zip(reps, names):
            place[tc] = place[mir(tc)] = name
    for (t, c), name in place.items():
        cells[(3 + t, c0 + c)] = name
    for g in bits:
        assert sum(1 for v in place.values() if v == g.name) == g.count, g.name
    return cells, halves


def dummy_count(cols, rows=ROWS):
    """Dummy units of one half (both plates on VSS): the ring and the trim rows' dummies."""
    cells, _ = trim_plan(cols)
    return 2 * (cols + 2) + 2 * (rows + len(TRIM_ROWS)) + sum(1 for v in cells.values() if v == "DUMMY")


def row_tracks(grid, r):
    """{net: (layer, slot)} of row r's bottom lines: the big nets on Metal3 at the even slots, the small
    ones on Metal2 at the odd slots, so that lines on one layer stay two slots (0.62 um) apart."""
    nets = {net_of(n) for (rr, _), n in grid.items() if rr == r} - {None}
    big = [n for n in BIG if n in nets]
    small = sorted(nets - set(big), key=lambda n: (-sum(1 for v in grid.values() if v == n), n))
    m3 = [0, TRACKS - 1] + list(range(2, TRACKS - 1, 2))
    m2 = list(range(1, TRACKS, 2))
    assert len(nets) <= TRACKS and len(big) <= len(m3), f"row {r}: {len(nets)} bottom lines"
    out = {n: ("Metal3", m3.pop(0)) for n in big}
    for n in small:
        out[n] = ("Metal2", m2.pop(0)) if m2 else ("Metal3", m3.pop(0))
    return out


# ---- drawing
def kit_library(pya):
    """Loads the kit's PCell library SG13_dev as KLayout's autorun macro does, when KLAYOUT_PATH did not."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not kit.is_dir():
        return None
    sys.path += [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    except Exception as err:      # the layers are then drawn as the PCell draws them
        print(f"cdac_array: kit PCell library not loaded ({err}); drawing its layers")
        return None
    return pya.Library.library_by_name("SG13_dev", "sg13g2")


def draw(path=GDS, groups=None):
    """Draws both halves into a new layout, writes the GDS and returns the layout."""
    try:
        import pya
    except ImportError:
        import klayout.db as pya
    groups = sch.groups() if groups is None else groups
    rows, cols = grid_shape(groups)
    grid = plan(rows, cols, groups)
    size = {g.name: g.side for g in groups}
    HALF_W = sch.HALF_UM
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(sch.CELL)
    L = {k: ly.layer(*v) for k, v in LAYERS.items()}
    lib = pya.Library.library_by_name("SG13_dev", "sg13g2") or kit_library(pya)
    mimcells = {}
    shield, windows, islands = pya.Region(), pya.Region(), pya.Region()

    def dbox(x1, y1, x2, y2):
        return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def box(layer, x1, y1, x2, y2):
        top.shapes(L[layer]).insert(dbox(x1, y1, x2, y2))

    def mim_cell(w):
        """The kit's cmim PCell, or the same four layers as its code draws them."""
        if w in mimcells:
            return mimcells[w]
        c = ly.create_cell("cmim", "SG13_dev", {"w": w * 1e-6, "l": w * 1e-6}) if lib else None
        if c is None:
            c = ly.create_cell(f"cmim_{int(round(w * 1000))}")
            n = int((w - 0.72 + 0.84) / 1.26 + 1e-9)
            off = round((w - (n * 1.26 - 0.84 + 0.72)) / 2 / 0.005) * 0.005
            for i in range(n):
                for j in range(n):
                    x, y = off + 0.36 + i * 1.26, off + 0.36 + j * 1.26
                    c.shapes(L["Vmim"]).insert(pya.DBox(x, y, x + 0.42, y + 0.42))
            c.shapes(L["MIM"]).insert(pya.DBox(0, 0, w, w))
            c.shapes(L["Metal5"]).insert(pya.DBox(-ENC, -ENC, w + ENC, w + ENC))
            e = off + 0.36 - 0.42
            c.shapes(L["TopMetal1"]).insert(pya.DBox(e, e, w - e, w - e))
        mimcells[w] = c
        return c

    def unit(x, y, w):
        """One unit at MIM lower-left (x, y) of a UNIT cell; a smaller MIM sits at the cell's centre."""
        o = (UNIT - w) / 2
        top.insert(pya.DCellInstArray(mim_cell(w).cell_index(), pya.DTrans(x + o, y + o)))
        box("Metal5", x - ENC, y - EXT, x + UNIT + ENC, y + UNIT + ENC)       # plate, with the Via4 room
        box("Via4", x + 0.73, y - 1.01, x + 0.92, y - 0.82)   # Magic grows it 5 nm

    tgroups = sch.trim_groups()
    tcells, thalves = trim_plan(cols, tgroups)
    nt = len(TRIM_ROWS)
    allrows = rows + nt                       # rows inside the ring
    cells = dict(grid)
    cells.update({(rows + r, c): v for (r, c), v in tcells.items()})
    size.update({g.name: g.side for g in tgroups})
    halfcells = {(rows + r, c) for r, c in thalves}
    nets = [g.name for g in groups] + [g.name for g in tgroups]
    W_CH = TRUNK * (len(nets) + 1)            # channel of one half
    x_mim0 = W_CH + 1.0 + ENC + UNIT + GAP_L   # MIM left of grid column 0, half P (x grows inward)
    y_mim0 = 2.0 + EXT + PY                    # MIM bottom of grid row 0 (ring row below)
    xR = x_mim0 + (cols - 1) * PX + UNIT       # MIM right of the last column
    x_spine = xR + TM1W
    x_ringR = xR + GAP_R                       # MIM left of the ring column on the spine side
    half_w = x_ringR + UNIT + ENC + 0.6        # the mirror line between the halves
    y_top = y_mim0 + allrows * PY + UNIT + ENC + 2.0
    width = 2 * half_w
    ymim = lambda r: y_mim0 + r * PY
    xmim = lambda c: x_mim0 + c * PX
    x_ringL = x_mim0 - GAP_L - UNIT
    s = (UNIT - TM1W) / 2
    labels = []
    r_br, r_bt = rows + TRIM_ROWS.index("BR"), [rows + TRIM_ROWS.index(f"BT{k}") for k in range(3)]
    cb0 = min(c for (r, c), v in cells.items() if r == r_br and v == "TM")
    c_tap = min(c for (r, c), v in cells.items() if r == r_bt[1] and v == "TAP")
    c_bit1 = max(c for (r, c), v in cells.items() if r in r_bt and v not in ("DUMMY", None))

    for side in ("P", "N"):
        mx = (lambda x: x) if side == "P" else (lambda x: width - x)

        def bx(layer, x1, y1, x2, y2):
            box(layer, mx(x1), y1, mx(x2), y2)

        def ux(x, y, w):                      # a unit whose MIM spans [x, x + UNIT] before mirroring
            unit(x if side == "P" else width - x - UNIT, y, w)

        def rg(x1, y1, x2, y2):
            return pya.Region(dbox(mx(x1), y1, mx(x2), y2).to_itype(ly.dbu))

        # ring of dummies, shorted to VSS: a U-shaped TopMetal1 strap open at the spine, two TopVia1
        for x in [x_ringL] + [xmim(c) for c in range(cols)] + [x_ringR]:
            ux(x, ymim(-1), UNIT)
            ux(x, ymim(allrows), UNIT)
        for r in range(allrows):
            ux(x_ringL, ymim(r), UNIT)
            ux(x_ringR, ymim(r), UNIT)
        bx("TopMetal1", x_ringL + s, ymim(-1) + s, x_ringR + UNIT - s, ymim(-1) + UNIT - s)
        bx("TopMetal1", x_ringL + s, ymim(-1) - 2.42, x_ringL + UNIT - s, ymim(allrows) + UNIT - s)
        bx("TopMetal1", x_ringR + s, ymim(-1) - 2.42, x_ringR + UNIT - s, ymim(allrows) + UNIT - s)
        bx("TopMetal1", x_ringL + s, ymim(allrows) + s, xR - s, ymim(allrows) + UNIT - s)
        for x in (x_ringL, x_ringR):          # TopVia1 onto the ring's plate, 1.17 from any Vmim
            bx("Metal5", x - ENC, ymim(-1) - 2.10, x + UNIT + ENC, ymim(-1) - EXT)
            bx("TopVia1", x + 0.615, ymim(-1) - 2.00, x + 1.035, ymim(-1) - 1.58)
        # top plate: one strap a grid row, from over column 0's plate edge to the spine; the spine up to
        # the bridge row, whose strap starts at the bridge
        for r in range(rows):
            bx("TopMetal1", x_mim0 - ENC - SP / 2, ymim(r) + s, x_spine + TM1W, ymim(r) + UNIT - s)
        bx("TopMetal1", xmim(cb0) + s, ymim(r_br) + s, x_spine + TM1W, ymim(r_br) + UNIT - s)
        bx("TopMetal1", x_spine, ymim(0) + s, x_spine + TM1W, ymim(r_br) + UNIT - s)
        labels.append(("TopMetal1", mx(x_spine + TM1W / 2), ymim(r_br) + UNIT / 2, sch.port("TOP", side)))
        # trim rows' other straps: VSS over the dummies (joined to a ring column), TM over the bits
        for k in (0, 2):
            r = rows + TRIM_ROWS.index(f"S{k // 2}")
            bx("TopMetal1", x_ringL + s, ymim(r) + s, xR - s, ymim(r) + UNIT - s)
        bx("TopMetal1", x_ringL + s, ymim(r_br) + s, xmim(cb0 - 1) + UNIT - s, ymim(r_br) + UNIT - s)
        for r in r_bt:
            if c_tap >= 1:
                bx("TopMetal1", x_ringL + s, ymim(r) + s, xmim(c_tap - 1) + UNIT - s, ymim(r) + UNIT - s)
            bx("TopMetal1", xmim(c_tap) + s, ymim(r) + s, xmim(c_bit1) + UNIT - s, ymim(r) + UNIT - s)
            bx("TopMetal1", xmim(c_bit1 + 1) + s, ymim(r) + s, x_ringR + UNIT - s, ymim(r) + UNIT - s)
        bx("TopMetal1", xmim(c_tap) + s, ymim(r_bt[0]) + s, xmim(c_tap) + UNIT - s, ymim(r_bt[-1]) + UNIT - s)
        # cells: unit, its Via4 island in M4 down to its net's line (M3, or M2 through an M3 pad);
        # the lines run to the channel, where M1 trunks take them to the ports
        x_trunk = {n: 0.6 + TRUNK * i for i, n in enumerate(nets)}
        top_of, bot_of = {}, {}
        for r in range(allrows):
            tr = row_tracks(cells, r)
            yt = {n: ymim(r) + TRACK0 + TPITCH * k for n, (_, k) in tr.items()}
            last = {}
            for c in range(cols):
                name = cells[(r, c)]
                x = xmim(c)
                if name is None:
                    continue
                if name == "TAP":                 # Metal5 pad without MIM, TopVia1 from the TM strap
                    bx("Metal5", x - ENC, ymim(r) - EXT, x + UNIT + ENC, ymim(r) + UNIT + ENC)
                    bx("Via4", x + 0.73, ymim(r) - 1.01, x + 0.92, ymim(r) - 0.82)
                    bx("TopVia1", x + 0.615, ymim(r) + 0.615, x + 1.035, ymim(r) + 1.035)
                else:
                    ux(x, ymim(r), HALF_W if (r, c) in halfcells else size.get(name, UNIT))
                net = net_of(name)
                if net is None:                   # VSS plate: its Via4 lands on the shield
                    continue
                y = yt[net]
                island = (x + 0.725, ymim(r) - 1.06, x + 0.925, max(y + 0.145, ymim(r) - 0.30))
                if name == "TAP":                 # only round the island: the row's lines stay shielded
                    windows.insert(rg(island[0] - 0.3, island[1] - 0.3, island[2] + 0.3, island[3] + 0.3))
                else:                             # under the plate, 0.1 in
                    windows.insert(rg(x - ENC + 0.1, ymim(r) - EXT, x + UNIT + ENC - 0.1, ymim(r) + UNIT + ENC - 0.1))
                islands.insert(rg(*island))
                bx("Via3", x + 0.73, y - 0.095, x + 0.92, y + 0.095)
                if tr[net][0] == "Metal2":        # M3 pad 0.2 x 0.77 (Mn.d), Via2 beside the Via3
                    bx("Metal3", x + 0.68, y - 0.10, x + 1.45, y + 0.10)
                    bx("Via2", x + 1.205, y - 0.095, x + 1.395, y + 0.095)
                last[net] = x + (1.45 if tr[net][0] == "Metal2" else 0.975)
            for n, (layer, _) in tr.items():
                xt, y = x_trunk[n], yt[n]
                bx("Via1", xt + 0.035, y - 0.095, xt + 0.225, y + 0.095)
                if layer == "Metal3":             # M2 pad on the trunk, Via2 beside the Via1
                    bx("Metal2", xt - 0.05, y - 0.10, xt + 0.72, y + 0.10)
                    bx("Via2", xt + 0.475, y - 0.095, xt + 0.665, y + 0.095)
                    bx("Metal3", xt + 0.425, y - 0.10, last[n], y + 0.10)
                else:
                    bx("Metal2", xt - 0.05, y - 0.10, last[n], y + 0.10)
                top_of[n] = max(top_of.get(n, 0.0), y + 0.145)
                bot_of[n] = min(bot_of.get(n, y_top), y - 0.145)
        trim_nets = {g.name for g in tgroups}
        for n, xt in x_trunk.items():             # grid nets from the bottom edge, trim nets at their rows
            y0 = min(bot_of[n], top_of[n] - 1.2) if n in trim_nets else 0.0   # at least 1.2 um (M1.d, pin)
            bx("Metal1", xt, y0, xt + 0.26, top_of[n])
            labels.append(("Metal1", mx(xt + 0.13), y0 + 0.30, sch.port(n, side)))
        shield.insert(rg(0.0, 0.0, half_w, y_top))   # M4 over the whole half
        windows.insert(rg(W_CH / 2 - 0.5, 1.0, W_CH / 2 + 0.5, y_top - 1.0))   # Slt.c: no 30 um of M4
    # M4: the VSS shield with windows round the islands under the grid's plates
    top.shapes(L["Metal4"]).insert((shield.merged() - windows) + islands)
    labels.append(("Metal4", 1.0, y_top - 1.0, "VSS"))
    for layer, x, y, text in labels:
        top.shapes(L[layer + ".text"]).insert(pya.DText(text, pya.DTrans(x, y)))
        top.shapes(L[layer + ".pin"]).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    opt = pya.SaveLayoutOptions()
    opt.gds2_max_vertex_count = 4000          # GDS records under 32 kB (the shield has many holes)
    ly.write(path, opt)
    return ly


if __name__ == "__main__":
    draw()
    print(f"cdac_array: wrote {GDS}")
