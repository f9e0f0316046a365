# ----------------------------------------------------------------------------------------------------
# adc_post.py: waveform reading shared by the whole-ADC benches' post scripts
# ----------------------------------------------------------------------------------------------------
"""Reading the waveforms a whole-ADC deck wrote (ngspice wrdata with wr_vecnames and wr_singlescale),
finding edges, the codes at each DRDY and the comparisons (CLKC rise, residue held before it, the
decision). Used by adc_step_post.py, adc_convert_post.py, adc_decide_post.py and adc_mode_post.py.
Every reader raises BenchError when what it needs is missing; the post scripts turn that into a
non-zero exit, so a bench whose measurement did not run fails.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from model.sinefit import codes_from_bits  # noqa: E402

LSB = 2.0 / 1024                      # differential LSB, V


class BenchError(Exception):
    pass


def corner() -> tuple[float, float]:
    """VDD and temperature of the run, from signoff's environment."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as e:
        raise BenchError(f"corner not in the environment ({e})")


def load(stem: str) -> dict[str, np.ndarray]:
    """The vectors of STEM.txt, by name (lower case; 'time' first)."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{stem}.txt")
    if not os.path.exists(path):
        raise BenchError(f"{path} not written by the deck")
    with open(path) as f:
        names = f.readline().split()
        data = np.loadtxt(f, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise BenchError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    w = {n.lower(): data[:, i] for i, n in enumerate(names)}
    if "time" not in w:
        raise BenchError(f"{path}: no time column")
    return w


def need(w: dict, *names: str) -> None:
    missing = [n for n in names if n not in w]
    if missing:
        raise BenchError(f"vectors missing from the deck's output: {missing}")


def crossings(t: np.ndarray, x: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Times at which x crosses level (linear interpolation), rising or falling."""
    above = x > level
    idx = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    a = (level - x[idx]) / (x[idx + 1] - x[idx])
    return t[idx] + a * (t[idx + 1] - t[idx])


def at(t: np.ndarray, x: np.ndarray, when) -> np.ndarray:
    return np.interp(when, t, x)


def codes_at_drdy(w: dict, vdd: float, after: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """DRDY rising times (after the given time) and the codes DOUT9..DOUT0 hold there. DOUT is the SAR
    register and settles before DRDY rises; each bit is read 0.2 ns after the rise."""
    need(w, "v(drdy)", *[f"v(d{b})" for b in range(10)])
    t = w["time"]
    rises = crossings(t, w["v(drdy)"], vdd / 2)
    rises = rises[rises > after]
    bits = []
    for r in rises:
        word = [int(at(t, w[f"v(d{b})"], r + 0.2e-9) > vdd / 2) for b in range(9, -1, -1)]
        bits.append(word)
    codes = codes_from_bits(bits, "msb_first") if bits else np.array([], dtype=int)
    return rises, codes


def conversions_after_cal_done(w: dict, vdd: float) -> tuple[float, np.ndarray, np.ndarray]:
    """CAL_DONE's rise, and the DRDY rises and codes after it (design review DR4: conversions are
    counted from the first DRDY after CAL_DONE); prints conversions_completed."""
    need(w, "v(cal_done)")
    done = crossings(w["time"], w["v(cal_done)"], vdd / 2)
    if len(done) == 0:
        raise BenchError("CAL_DONE never rose")
    rises, codes = codes_at_drdy(w, vdd, after=done[0])
    print(f"conversions_completed = {len(codes)}")
    return float(done[0]), rises, codes


def comparisons(w: dict, vdd: float) -> list[tuple[float, float, int]]:
    """Each comparison: CLKC's rise, the residue V(top_n) - V(top_p) held just before it (0.05 ns
    earlier), and the decision OUTP read when VALID has risen."""
    need(w, "v(xadc.clkc)", "v(xadc.topp)", "v(xadc.topn)", "v(xadc.valid)", "v(xadc.outp)")
    t = w["time"]
    d = w["v(xadc.topn)"] - w["v(xadc.topp)"]
    rises = crossings(t, w["v(xadc.clkc)"], vdd / 2)
    valid = crossings(t, w["v(xadc.valid)"], vdd / 2)
    out = []
    for r in rises:
        v = valid[valid > r]
        if len(v) == 0:
            break
        out.append((r, float(at(t, d, r - 0.05e-9)), int(at(t, w["v(xadc.outp)"], v[0] + 0.1e-9) > vdd / 2)))
    return out


def run(main) -> None:
    """Run a post script's main(), printing a failure and exiting non-zero on BenchError."""
    try:
        main()
    except (BenchError, ValueError) as e:
        print(f"{os.path.basename(sys.argv[0])}: FAILED: {e}")
        sys.exit(1)
