# ----------------------------------------------------------------------------------------------------
# sim_time_table.py: the README's simulation-time table from ngspice's logs
# ----------------------------------------------------------------------------------------------------
"""Writes the README's simulation-time table (generator of the README's simulation-time section).

Reads every run of the whole-ADC benches under the given folders (DIR/**/spec/BENCH/CORNER/run.log and
the run.sp beside it, as `signoff run` and `signoff sim` leave them; cal_mismatch.log and cal_mismatch.sp
for that command bench): the transient's end (run_end_ns for a run ended by count, the deck's tran stop
otherwise), ngspice's transient analysis time, iterations and accepted time points, and prints one
row a run with the wall time per simulated ns (a run stopped by 'timestep too small' counts the
time it reached). adc_step (CAL_SKIP: conversions only) and cal_mismatch
(reset to CAL_DONE: calibration only) give the two apart; adc_convert holds both.
Usage: python3 tools/sim_time_table.py RUN_NAME DIR [DIR ...]   (replaces the README's section)
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["adc_convert", "cal_mismatch", "adc_step", "adc_fast", "adc_decide", "adc_mode"]
BEGIN, END = "<!-- SIMTIME BEGIN (tools/sim_time_table.py) -->", "<!-- SIMTIME END -->"
UNITS = {"": 1.0, "n": 1e-9, "u": 1e-6, "m": 1e-3, "p": 1e-12}


def stop_ns(deck: str) -> float:
    """The tran line's stop time in ns (a .csparam tstop when the line names $&tstop)."""
    m = re.search(r"^\s*tran\s+\S+\s+(\S+)", deck, re.M)
    if not m:
        raise SystemExit("no tran line in a deck")
    stop = m.group(1)
    if stop.startswith("$&"):
        p = re.search(r"^\.param\s+" + re.escape(stop[2:]) + r"\s*=\s*([0-9.eE+-]+)([a-z]?)", deck, re.M)
        if not p:
            raise SystemExit(f"tran stop {stop}: no .param for it")
        return float(p.group(1)) * UNITS[p.group(2)] * 1e9
    v = re.fullmatch(r"([0-9.eE+-]+)([a-z]?)", stop)
    return float(v.group(1)) * UNITS[v.group(2)] * 1e9


def row(log: Path) -> list[str]:
    text = log.read_text(errors="replace")
    err = log.with_suffix(".err")                  # cal_mismatch writes ngspice's stderr apart
    if err.exists():
        text += "\n" + err.read_text(errors="replace")
    deck = log.with_suffix(".sp").read_text(errors="replace")
    got = {}
    for key, name in (("Transient analysis time", "s"), ("Transient iterations", "it"),
                      ("Accepted timepoints", "pts")):
        m = re.search(rf"^{key}\s*=\s*([0-9.]+)", text, re.M)
        if not m:
            raise SystemExit(f"{log}: '{key}' not in the log (the run did not finish)")
        got[name] = float(m.group(1))
    total = re.search(r"^Total elapsed time \(seconds\)\s*=\s*([0-9.]+)", text, re.M)
    if not total:
        raise SystemExit(f"{log}: 'Total elapsed time' not in the log")
    # a run that ngspice aborted counts its transient's time twice (its analysis time then exceeds
    # the whole run's elapsed time): the elapsed time is taken there
    got["s"] = min(got["s"], float(total.group(1)))
    ns = stop_ns(deck)
    stopped = re.search(r"Timestep too small; time = ([0-9.eE+-]+)", text)
    ended = re.search(r"^run_end_ns\s*=\s*([0-9.eE+-]+)", text, re.M)
    if stopped:                                    # a run that stopped: the time it reached
        ns = float(stopped.group(1)) * 1e9
    elif ended:                                    # a run ended by count (benches/run_stop.sp)
        ns = float(ended.group(1))
    elif "condition met: stop" in text:
        raise SystemExit(f"{log}: the run ended by count but printed no run_end_ns")
    bench, corner = log.parent.parent.name, log.parent.name
    return [bench, corner, f"{ns:.0f}" + (" (stopped)" if stopped else ""), f"{got['s'] / 60:.1f}",
            f"{got['s'] / ns:.2f}", f"{int(got['it']):,}", f"{int(got['pts']):,}"]


def mos_counts(netlist: str) -> dict[str, int]:
    """MOS in each subcircuit, its children's included (kit devices are sg13_lv_nmos / _pmos)."""
    subs, cur = {}, None
    for line in netlist.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            cur = w[1].lower()
            subs[cur] = []
        elif w[0].lower() == ".ends":
            cur = None
        elif cur and w[0][0] in "xX":
            cell = [t for t in w[1:] if "=" not in t][-1].lower()
            subs[cur].append(cell)
    memo = {}

    def count(name: str) -> int:
        if name in ("sg13_lv_nmos", "sg13_lv_pmos"):
            return 1
        if name not in subs:
            return 0
        if name not in memo:
            memo[name] = sum(count(c) for c in subs[name])
        return memo[name]
    return {n: count(n) for n in subs}


def block_table(cells: Path) -> list[str]:
    """MOS of each block instance of the top level, from a run's netlist and ip/leotrim_adc.sp."""
    text = cells.read_text(errors="replace") + (ROOT / "ip/leotrim_adc.sp").read_text()
    n = mos_counts(text)
    top = {}
    body = re.sub(r"\n\+", " ", (ROOT / "ip/leotrim_adc.sp").read_text())
    for line in body.splitlines():
        w = line.split()
        if w and w[0][0] in "xX":
            cell = [t for t in w[1:] if "=" not in t][-1].lower()
            top[cell] = top.get(cell, 0) + n.get(cell, 0)
    rows = ["| block | MOS |", "|---|---|"]
    rows += [f"| {c} | {m:,} |" for c, m in sorted(top.items(), key=lambda x: -x[1]) if m]
    rows.append(f"| whole ADC | {sum(top.values()):,} |")
    return rows


def main() -> None:
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    run, dirs = sys.argv[1], [Path(d) for d in sys.argv[2:]]
    rows = []
    for d in dirs:
        for log in sorted(d.glob("**/spec/*/*/run.log")) + sorted(d.glob("**/spec/cal_mismatch/*/cal_mismatch.log")):
            if log.parent.parent.name in BENCHES and log.with_suffix(".sp").exists():
                rows.append(row(log))
    if not rows:
        raise SystemExit("no whole-ADC run found")
    rows.sort(key=lambda r: (BENCHES.index(r[0]), r[1]))
    lines = [BEGIN, f"Run: {run}. Transient analysis time from each run's ngspice log, one thread a run.", "",
             "| bench | corner | simulated ns | minutes | s per ns | iterations | time points |",
             "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    cells = sorted(dirs[0].glob("**/spec/adc_step/*/cells.spice"))
    if cells:
        lines += ["", "MOS count of each block of the top level (from adc_step's netlist):", ""]
        lines += block_table(cells[0])
    lines.append(END)
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("README.md has no simulation-time markers")
    a, b = text.index(BEGIN), text.index(END) + len(END)
    readme.write_text(text[:a] + "\n".join(lines) + text[b:])


if __name__ == "__main__":
    main()
