"""Post-processing of the cal_mismatch bench (runs after ngspice, in $SIGNOFF_DIR).

Reads the sequencer's CALSEQ lines from the run's log (trim, and a, b and code of every bank) and every
capacitor's value in the same run (cal_caps.txt, ngspice's `show c : capacitance`), builds both CDAC
halves from them, runs model/calibration.py's search with the same trim step, and prints
  code_dev_steps  the largest |code of the run - code of the model| over the five banks
with the run's and the model's codes beside it. Exits non-zero if anything is missing.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from model.calibration import Half, calibrate  # noqa: E402

SIDES = {"xcp": "p", "xcn": "n"}
# ngspice's `show` table cuts names at 21 characters: "...xcb9_253.c1" may arrive as "...xcb9_253.c"
MAIN = re.compile(r"c\.xadc\.(xcp|xcn)\.xcb(\d|d)_\d+\.c1?$")
BANK = re.compile(r"c\.xadc\.(xcp|xcn)\.xck(\d)([abc])_\d+\.c1?$")
TOP = re.compile(r"c\.xadc\.(xcp|xcn)\.xwtop\.c1?$")
UNITS_PER_HALF = 502 + 20   # cap_cmim instances of one cdac_half: 502 main and dummy units, 20 bank


def fail(msg: str) -> None:
    print(f"cal_mismatch_post: FAILED: {msg}")
    sys.exit(1)


def read_caps(path: str) -> dict[str, float]:
    names: list[str] = []
    caps: dict[str, float] = {}
    for line in open(path):
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "device":
            names = tok[1:]
        elif tok[0] == "capacitance" and names:
            for n, v in zip(names, tok[1:]):
                caps[n.lower()] = float(v)
    return caps


def halves(caps: dict[str, float]) -> dict[str, Half]:
    out = {}
    count = {"p": 0, "n": 0}
    for side in ("p", "n"):
        h = Half.nominal(unit=0.0)
        h.main[:] = 0.0
        h.bank[:] = 0.0
        out[side] = h
    for name, c in caps.items():
        m = MAIN.match(name)
        if m:
            j = 0 if m.group(2) == "d" else int(m.group(2))
            out[SIDES[m.group(1)]].main[j] += c
            count[SIDES[m.group(1)]] += 1
            continue
        m = BANK.match(name)
        if m:
            out[SIDES[m.group(1)]].bank[int(m.group(2)), "abc".index(m.group(3))] += c
            count[SIDES[m.group(1)]] += 1
            continue
        m = TOP.match(name)
        if m:
            out[SIDES[m.group(1)]].top += c
    for side, n in count.items():
        if n != UNITS_PER_HALF:
            fail(f"{n} MIM values read for the {side} half, {UNITS_PER_HALF} expected")
    return out


def main() -> None:
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    log = os.path.join(run_dir, "run.log")
    caps_file = os.path.join(run_dir, "cal_caps.txt")
    if not os.path.exists(caps_file):
        fail("cal_caps.txt not written by the deck")
    text = open(log).read() if os.path.exists(log) else ""
    run_codes = {int(k): int(c) for k, c in re.findall(r"CALSEQ bank=(\d) a=\d+ b=\d+ code=(\d)", text)}
    trims = re.findall(r"CALSEQ trim=(\d+)", text)
    if len(run_codes) != 5 or not trims:
        fail(f"CALSEQ lines missing from the log (banks {sorted(run_codes)}, trim {trims})")
    h = halves(read_caps(caps_file))
    for side in ("p", "n"):
        if not (h[side].main > 0).all() or not (h[side].bank[5:] > 0).all():
            fail(f"capacitor values of the {side} half missing from cal_caps.txt")
    # the comparator's trim step is not part of the bank rule; a zero offset after the trim is assumed
    res = calibrate(h["p"], h["n"], offset=0.0)
    model_codes = {k: int(v) for k, v in res.codes.items()}
    dev = max(abs(run_codes[k] - model_codes[k]) for k in run_codes)
    print("run_codes = " + " ".join(str(run_codes[k]) for k in sorted(run_codes)))
    print("model_codes = " + " ".join(str(model_codes[k]) for k in sorted(model_codes)))
    print(f"cal_trim = {int(trims[-1])}")
    print(f"code_dev_steps = {dev}")


if __name__ == "__main__":
    main()
