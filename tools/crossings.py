# ----------------------------------------------------------------------------------------------------
# crossings.py: each block's shortest bench at the crossing corners
# ----------------------------------------------------------------------------------------------------
"""make crossings: runs each block's shortest bench at the crossing corners, outside CI.

The crossing corners are in benches/crossings.corners.toml (ss transistors at -40 C and 1.32 V, ff at
125 C and 1.08 V, and the kit's res, cap and hbt corners against the transistors': ss with bcs, ff
with wcs). For each block bench and corner it runs
    signoff sim CONFIG BENCH --corner C --samples N --out build/crossings/BENCH/C
two at a time (one ngspice thread each), keeps signoff's printed figures and row lines in
build/crossings/BENCH/C/sim.out, and gathers every row's figure, limit and met or missed into
build/crossings/results.md, misses as printed. N is 0 (nominal only) except where the plan names
mismatch samples. The rows are judged by signoff sim alone; this script only runs it and records what
it printed. Exits 1 when a run printed no row (a run that can't run fails), not when a row is missed:
each miss is listed in signoff/pending.

Usage:
    python3 tools/crossings.py [--jobs N]   run the plan (N simulations at a time, default 2), then gather
    python3 tools/crossings.py --gather     gather the runs already in build/crossings
    python3 tools/crossings.py --doc RUN    gather, and write the tables into doc/crossings.md
                                            between its CROSSINGS markers, naming RUN
"""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/crossings"
DOC = ROOT / "doc/crossings.md"
BEGIN, END = "<!-- CROSSINGS BEGIN (tools/crossings.py) -->", "<!-- CROSSINGS END -->"
JOBS = 2
# seconds of one run (development runs at a crossing), to start the longest jobs first
EST = {"comp_trim": 280, "samp_stress": 150, "bank_track": 150, "fe_margin": 100, "drv_settle": 60,
       "comp_delay": 60, "comp_offset": 10, "cdac_ratio": 4, "top_leak": 1, "comp_kick": 220,
       "comp_noise": 10, "bank_weights": 150, "seq_cosim": 25}
LEO, ARR = "benches/crossings.toml", "benches/crossings_array.toml"
CORNERS = ["ss_1p32V_m40C", "ff_1p08V_125C", "ss_1p08V_m40C_bcs", "ff_1p32V_125C_wcs"]

# block, its bench, configuration, {corner: mismatch samples} (0 or absent: nominal), and the sentence
# that introduces the block's table in doc/crossings.md
PLAN = [
    ("Comparator", "comp_delay", LEO, {},
     "The comparator's decision time for 0.5 LSB and its decisions from 0.1 mV to 1 V (comp_delay) at "
     "each crossing, against the rows of signoff/comparator.toml."),
    ("Comparator offset", "comp_offset", LEO, {c: 30 for c in CORNERS},
     "The comparator's offset at zero trim over 30 fixed-seed mismatch samples at each crossing "
     "(comp_offset), against the sigma that the trim's range must cover."),
    ("Offset trim", "comp_trim", LEO, {"ss_1p32V_m40C": 5},
     "The offset trim's step, range, linearity and settling on the top plates (comp_trim) at each "
     "crossing, with five mismatch samples at ss_1p32V_m40C (rows named _mismatch)."),
    ("Sampler and bootstrap", "samp_stress", LEO, {},
     "Device stress, junction bias and step tracking of the samplers, bootstraps and top switches on "
     "the drawn array (samp_stress) at each crossing."),
    ("Top switch", "top_leak", LEO, {},
     "Leakage off a top plate through the top switch held off (top_leak) at each crossing."),
    ("Track control", "fe_margin", LEO, {},
     "The sampling order from track_ctl through the top switches and samplers to the bottom plates "
     "(fe_margin) at each crossing."),
    ("CDAC driver", "drv_settle", LEO, {},
     "The MSB plate's settling through its driver to VCM, VREF and GND (drv_settle) at each crossing."),
    ("Banks", "bank_track", LEO, {},
     "The five bank pairs on the drawn array: tracking, settling and unselected plates (bank_track) at "
     "each crossing."),
    ("Comparator kickback", "comp_kick", LEO, {},
     "The comparator's kickback onto the top plates through the drivers' impedances (comp_kick) at each "
     "crossing."),
    ("Comparator noise", "comp_noise", LEO, {},
     "The comparator's input-referred noise and its frozen core (comp_noise) at each crossing."),
    ("Bank weights", "bank_weights", LEO, {},
     "Each bank select bit's weight on the top plates, on the drawn array (bank_weights) at each crossing."),
    ("Sequencer in the kit's cells", "seq_cosim", LEO, {},
     "The calibration sequencer through d_cosim with its bridges and sg13g2 buffers (seq_cosim) at each "
     "crossing."),
    ("Drawn array", "cdac_ratio", ARR, {c: 30 for c in CORNERS},
     "The extracted array's needed bank codes and coupling (cdac_ratio) at each crossing, with 30 "
     "samples of the kit's MIM mismatch (rows named _mismatch)."),
]
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
LIMIT = re.compile(r"^(.*?) \((at (?:most|least) [^)]*)\) at (\S+)(?:,? (.*))?$")


def run(bench: str, config: str, corner: str, samples: int) -> None:
    """One signoff sim of one bench at one corner; its printed output into sim.out."""
    out = OUT / bench / corner
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples), "-j", "1",
           "--out", str(out.relative_to(ROOT))]
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.out").write_text(f"$ {' '.join(cmd)}\n{res.stdout}{res.stderr}exit {res.returncode}\n")
    print(f"{bench} {corner}: exit {res.returncode}", flush=True)


def gather() -> tuple[list[tuple], int]:
    """Every row line of every run: (block, bench, corner, row, figure, limit, status, samples)."""
    rows, bad = [], 0   # bad: runs that printed no row
    for block, bench, _, samp, _ in PLAN:
        for corner in CORNERS:
            f = OUT / bench / corner / "sim.out"
            if not f.exists():
                rows.append((block, bench, corner, "(all rows)", "", "", "not run", ""))
                bad += 1
                continue
            found = 0
            for line in f.read_text().splitlines():
                m = ROW.match(line)
                if not m:
                    continue
                found += 1
                name, status, rest = m.groups()
                lm = LIMIT.match(rest)
                fig, lim, where = (lm.group(1), lm.group(2), lm.group(4) or "") if lm else (rest, "", "")
                met = status.startswith("met")
                rows.append((block, bench, corner, name, fig, lim,
                             "met" if met else ("missed" if status.startswith("missed") else status),
                             where))
            if not found:
                rows.append((block, bench, corner, "(all rows)", "", "", "no row printed, see sim.out", ""))
                bad += 1
    return rows, bad


def tables(rows: list[tuple]) -> list[str]:
    lines = []
    for block, bench, _, samp, sentence in PLAN:
        lines += [f"### {block} ({bench})", "", sentence, "",
                  "| block | bench | crossing | row | figure | limit | result |",
                  "|---|---|---|---|---|---|---|"]
        for r in rows:
            if r[1] == bench:
                fig = r[4] + (f" ({r[7]})" if r[7] else "")
                lines.append(f"| {r[0]} | {r[1]} | {r[2]} | {r[3]} | {fig} | {r[5]} | {r[6]} |")
        lines.append("")
    return lines


def main() -> int:
    args = sys.argv[1:]
    if not args or args[0] == "--jobs":
        width = int(args[1]) if args else JOBS
        args = []
        jobs = [(bench, config, c, samp.get(c, 0)) for _, bench, config, samp, _ in PLAN for c in CORNERS]
        jobs.sort(key=lambda j: -(j[3] + 1) * EST.get(j[0], 60))   # the longest first
        with ThreadPoolExecutor(width) as pool:
            list(pool.map(lambda j: run(*j), jobs))
    rows, bad = gather()
    text = tables(rows)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.md").write_text("\n".join(text) + "\n")
    if args[:1] == ["--doc"]:
        name = args[1] if len(args) > 1 else "development run"
        doc = DOC.read_text()
        a, b = doc.index(BEGIN) + len(BEGIN), doc.index(END)
        DOC.write_text(doc[:a] + f"\nRun: {name}.\n\n" + "\n".join(text) + doc[b:])
    for r in rows:
        if r[6] != "met":
            print(f"{r[1]} {r[2]} {r[3]}: {r[4]} {r[5]} {r[6]}")
    missed = sum(r[6] == "missed" for r in rows)
    print(f"crossings: {len(rows)} row lines, {missed} printed as missed, {bad} runs with no row; "
          "build/crossings/results.md")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
