# ----------------------------------------------------------------------------------------------------
# cal_order_post.py: the sampling order in calibration, from the whole ADC
# ----------------------------------------------------------------------------------------------------
"""Reads cal_order.txt (ngspice wrdata, one time column, vector names in the first line) that
benches/cal_mismatch.py writes, and prints the front end's order in every calibration step.

A calibration step opens the top switches (TOPSW falls), waits until both are sensed off (OFF), and
only then moves the pattern (POST: the capacitor under test, those below it and their banks) and the
trim (design review R5, P3). For each fall of TOPSW after RST_N rises and before CAL_DONE rises:
  t_gate  the later of the two top switches' boosted gates falling below G_OFF
  t_move  the first time a bottom plate (twenty), a bank plate (thirty) or a trim line (twelve) leaves
          its value at TOPSW's fall by more than MOVE_V, before TOPSW rises again
  margin  t_move - t_gate
G_OFF = 0.7 V is VCM + 0.2 V, below the top switch's off level at every sign-off corner (fe_margin prints
0.889 V at ff_1p32V_125C, the lowest: a 1-um finger with its source on VCM carrying 100 nA). MOVE_V =
10 mV is five times the plates' largest kick from TOPSW's edge while every plate is driven (1.3 to 1.9 mV
from TOPSW's fall to 0.3 ns after the gates fall, read from cal_mismatch's development runs at three
corners).
Printed: cal_order_steps (steps with a move), cal_order_unchecked (the comparisons, i.e. CLKC's rises
before CAL_DONE, beyond the steps, plus the steps after the first that moved nothing: the first step,
at trim code 0 with every plate on VCM, may move nothing, though at ss the smallest plates still settle
from the power-up by about 13 mV in it; 0 when every comparison's step was checked),
cal_move_after_gates_ns (the smallest margin, with the
step's time and the node), cal_post_after_off_ns (the smallest POST rise - OFF rise) and cal_trk_high_ns
(the time TRK spends above VDD/2 from RST_N's rise to CAL_DONE's: the samplers must stay off).
"""
from __future__ import annotations

import numpy as np

G_OFF = 0.7
MOVE_V = 0.010
GATES = ("v(xadc.xtp.g)", "v(xadc.xtn.g)")
CONTROLS = ("v(xadc.clkc)", "v(xadc.topsw)", "v(xadc.trk)", "v(xadc.xloop.post)", "v(xadc.xloop.off)", "v(cal_done)",
            "v(rst_n)")


class OrderError(Exception):
    pass


def save_list() -> list[str]:
    """The vectors cal_mismatch.py saves and writes for this check."""
    plates = [f"v(xadc.b{s}{c})" for s in "pn" for c in "98765432" + "1d"]
    banks = [f"v(xadc.k{s}{c}{k})" for s in "pn" for c in "98765" for k in "abc"]
    trims = [f"v(xadc.t{d}{k})" for k in "543210" for d in "ud"]
    return list(GATES) + list(CONTROLS) + plates + banks + trims


def crossings(t: np.ndarray, x: np.ndarray, level: float, rising: bool) -> np.ndarray:
    above = x > level
    i = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    return t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])


def evaluate(text: str, vdd: float) -> dict[str, float]:
    lines = text.splitlines()
    if len(lines) < 3:
        raise OrderError("cal_order.txt holds no data")
    names = lines[0].split()
    want = save_list()
    missing = [n for n in want if n not in names]
    if missing:
        raise OrderError(f"cal_order.txt lacks {', '.join(missing[:4])}")
    data = np.loadtxt(lines[1:])
    t = data[:, 0] * 1e9
    col = {n: data[:, names.index(n)] for n in want}
    half = vdd / 2
    rst = crossings(t, col["v(rst_n)"], half, True)
    done = crossings(t, col["v(cal_done)"], half, True)
    if not len(rst) or not len(done):
        raise OrderError("RST_N or CAL_DONE does not rise in cal_order.txt")
    t0, t1 = rst[0], done[0]
    falls = [f for f in crossings(t, col["v(xadc.topsw)"], half, False) if t0 < f < t1]
    rises = crossings(t, col["v(xadc.topsw)"], half, True)
    gate = np.maximum(col[GATES[0]], col[GATES[1]])
    moving = [n for n in want if n not in GATES and n not in CONTROLS]
    worst, steps, idle = (np.inf, 0.0, ""), 0, 0
    for n_step, f in enumerate(falls):
        later = rises[rises > f]
        end = later[0] if len(later) else t[-1]
        i0, i1 = np.searchsorted(t, [f, end])
        below = crossings(t[i0:i1 + 1], gate[i0:i1 + 1], G_OFF, False)
        first = (np.inf, "")
        for n in moving:
            x = col[n][i0:i1 + 1]
            j = np.nonzero(np.abs(x - x[0]) > MOVE_V)[0]
            if len(j) and t[i0 + j[0]] < first[0]:
                first = (t[i0 + j[0]], n)
        if first[1] == "":
            idle += n_step > 0          # the first step (trim code 0) may move nothing
            continue
        steps += 1
        # a move before the gates fall below G_OFF (or with the gates never below it) is a negative margin
        margin = first[0] - below[0] if len(below) else -np.inf
        if margin < worst[0]:
            worst = (margin, f, first[1])
    if steps == 0:
        raise OrderError("no calibration step moved a plate")
    posts = crossings(t, col["v(xadc.xloop.post)"], half, True)
    offs = crossings(t, col["v(xadc.xloop.off)"], half, True)
    gaps = [p - offs[offs < p][-1] if np.any(offs < p) else -np.inf for p in posts if t0 < p < t1]
    high = col["v(xadc.trk)"] > half
    inside = (t > t0) & (t < t1)
    dt = np.diff(t, append=t[-1])
    trk_high = float(np.sum(dt[high & inside]))
    clkc = crossings(t, col["v(xadc.clkc)"], half, True)
    comparisons = int(np.sum((clkc > t0) & (clkc < t1)))
    # comparisons without a step of their own, and steps after the first that moved nothing
    fig = {"cal_order_steps": steps, "cal_order_unchecked": max(0, comparisons - len(falls)) + idle,
           "cal_move_after_gates_ns": worst[0],
           "cal_post_after_off_ns": min(gaps) if gaps else -np.inf, "cal_trk_high_ns": trk_high}
    print(f"cal_order: {steps} steps from {t0:.2f} to {t1:.2f} ns; smallest margin in the step whose "
          f"TOPSW falls at {worst[1]:.2f} ns, first move {worst[2]}")
    for k, v in fig.items():
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.4f}")
    return fig
