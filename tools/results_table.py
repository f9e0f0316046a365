# ----------------------------------------------------------------------------------------------------
# results_table.py: the README's table of results from a signoff run
# ----------------------------------------------------------------------------------------------------
"""Writes the README's table of results from a signoff run (generator of the README's results section).

Reads build/signoff/leotrim/spec/values.csv (every row's value at every corner) and report.json (each
row's status), and signoff/pending, and replaces the text between the README's RESULTS markers with one
table: every row of the configuration, its limit, its figure at each corner run, and met / not met /
pending. A row that one run of one corner left without a value has no line in values.csv at all; its
figures at the other corners are then read from what the bench printed in that run (post.log, run.log or
command.log of each corner's folder; the worst sample against the row's limit), marked with a dagger.
Usage: python3 tools/results_table.py RUN_NAME   (RUN_NAME names the run in the README).
"""
import csv
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/signoff/leotrim"
CORNERS = ["tt_1p20V_27C", "ss_1p08V_m40C", "ff_1p32V_125C"]
BEGIN, END = "<!-- RESULTS BEGIN (tools/results_table.py) -->", "<!-- RESULTS END -->"


def limits() -> dict[str, tuple[str, str, bool, str, str]]:
    """Row name -> (limit text, unit, stretch, figure, worst direction) from the [[spec]] rows of the
    configuration and its includes."""
    import tomllib
    rows = {}
    files, seen = ["signoff/leotrim.toml"], []
    while files:                                   # the configuration and every file it includes
        f = files.pop(0)
        if f in seen:
            continue
        seen.append(f)
        conf = tomllib.loads((ROOT / f).read_text())
        inc = conf.get("include", [])
        files += [inc] if isinstance(inc, str) else list(inc)
        for r in conf.get("spec", []):
            lim = []
            if "min" in r:
                lim.append(f">= {r['min']:g}")
            if "max" in r:
                lim.append(f"<= {r['max']:g}")
            rows[r["name"]] = (" and ".join(lim) or "printed", r.get("unit", ""), bool(r.get("stretch")),
                               r.get("figure", ""), "max" if "max" in r else "min")
    return rows


def printed(figure: str, worst: str) -> dict[str, str]:
    """Corner -> the figure as the bench printed it in each run folder of this run (worst sample)."""
    bench, _, name = figure.partition(".")
    found: dict[str, list[float]] = {}
    pat = re.compile(rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$", re.M)
    for run in sorted((OUT / "spec" / bench).glob("*")):
        corner = next((c for c in CORNERS if run.name == c or run.name.startswith(c + "_")), None)
        for log in ("post.log", "command.log", "run.log"):
            f = run / log
            if corner and f.exists():
                vals = [float(v) for v in pat.findall(f.read_text(errors="replace"))]
                if vals:
                    found.setdefault(corner, []).append(vals[-1])
                    break
    pick = max if worst == "max" else min
    return {c: f"{pick(v):.4g} \u2020" for c, v in found.items()}


def main() -> None:
    run = sys.argv[1] if len(sys.argv) > 1 else "the last signoff run"
    report = json.loads((OUT / "report.json").read_text())
    items = {it["name"]: it for it in report["checks"]["spec"]["items"]}
    values: dict[str, dict[str, str]] = {}
    with open(OUT / "spec/values.csv") as f:
        for row in csv.DictReader(f):
            corner = row["where"].split()[0]
            values.setdefault(row["row"], {})[corner] = f"{float(row['value']):.4g}"
    pending = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    lines = [f"Run: {run}. Figures per corner from `signoff run signoff/leotrim.toml`; a row with no figure",
             "was not simulated in that run (see its pending reason); \u2020: read from the bench's own logs of",
             "that run (the worst of the samples that printed it) where a run left the row without a value",
             "in values.csv.", "",
             "| row | limit | unit | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_125C | status |",
             "|---|---|---|---|---|---|---|"]
    for name, (lim, unit, stretch, figure, worst) in limits().items():
        v = values.get(name, {})
        if not v and figure and "." in figure:
            v = printed(figure, worst)
        status = items.get(name, {}).get("status", "")
        key = f"leotrim:spec:{name}"
        if key in pending:
            state = "pending: " + pending[key]
        elif status == "pass":
            state = "met"
        elif f"row_{name}" in pending:
            state = "pending: " + pending[f"row_{name}"]
        elif stretch:
            state = "stretch, not measured" if not v else "stretch"
        else:
            state = status or "not run"
        cells = [v.get(c, "") for c in CORNERS]
        lines.append(f"| {name} | {lim} | {unit} | " + " | ".join(cells) + f" | {state} |")
    table = "\n".join(lines)
    readme = (ROOT / "README.md").read_text()
    a, b = readme.index(BEGIN) + len(BEGIN), readme.index(END)
    (ROOT / "README.md").write_text(readme[:a] + "\n" + table + "\n" + readme[b:])


if __name__ == "__main__":
    main()
