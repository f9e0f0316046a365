"""The calibration order check (benches/cal_order_post.py) on synthetic waveforms: two calibration steps
whose plates move after the top gates have fallen, then the same with one plate moving early, a sampler
opening, and a record without the vectors it needs."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cal_order_post as order  # noqa: E402

VDD = 1.2


def record(early: float = 0.0, trk_pulse: bool = False, drop: str = "") -> str:
    """Steps at 20 and 40 ns: TOPSW falls, the gates fall 0.5 ns later (1 V/0.1 ns), plates move 2 ns
    after TOPSW (or `early` ns sooner in the second step), CLKC rises 4 ns after it."""
    t = np.arange(0, 60, 0.01)
    edge = lambda t0, v0, v1: np.clip((t - t0) / 0.1, 0, 1) * (v1 - v0) + v0
    topsw = VDD - edge(20, 0, VDD) + edge(30, 0, VDD) - edge(40, 0, VDD) + edge(50, 0, VDD)
    gate = 1.8 - edge(20.4, 0, 1.8) + edge(30, 0, 1.8) - edge(40.4, 0, 1.8) + edge(50, 0, 1.8)
    off = edge(21, 0, VDD) - edge(30.5, 0, VDD) + edge(41, 0, VDD) - edge(50.5, 0, VDD)
    post = edge(21.2, 0, VDD) - edge(29, 0, VDD) + edge(41.2, 0, VDD) - edge(49, 0, VDD)
    clkc = edge(24, 0, VDD) - edge(26, 0, VDD) + edge(44, 0, VDD) - edge(46, 0, VDD)
    clkc += edge(2, 0, VDD) - edge(3, 0, VDD)        # one before RST_N: not counted
    plate = 0.5 + edge(22, 0, 0.5) - edge(29.5, 0, 0.5) + edge(42 - early, 0, 0.5) - edge(49.5, 0, 0.5)
    cols = {n: np.full_like(t, 0.5) for n in order.save_list()}
    cols.update({"v(xadc.xtp.g)": gate, "v(xadc.xtn.g)": gate, "v(xadc.topsw)": topsw,
                 "v(xadc.xloop.off)": off, "v(xadc.xloop.post)": post, "v(xadc.clkc)": clkc,
                 "v(rst_n)": edge(5, 0, VDD), "v(cal_done)": edge(55, 0, VDD),
                 "v(xadc.trk)": edge(35, 0, VDD) - edge(36, 0, VDD) if trk_pulse else 0 * t,
                 "v(xadc.bp5)": plate})
    names = [n for n in cols if n != drop]
    rows = np.column_stack([t * 1e-9] + [cols[n] for n in names])
    return " time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in r) for r in rows)


def test_plates_after_gates():
    fig = order.evaluate(record(), VDD)
    assert fig["cal_order_steps"] == 2
    assert fig["cal_order_unchecked"] == 0
    assert fig["cal_move_after_gates_ns"] == pytest.approx(1.54, abs=0.02)   # 22.0 - 20.46
    assert fig["cal_post_after_off_ns"] == pytest.approx(0.2, abs=0.02)
    assert fig["cal_trk_high_ns"] == 0


def test_early_plate_gives_negative_margin():
    fig = order.evaluate(record(early=1.8), VDD)
    assert fig["cal_move_after_gates_ns"] < 0


def test_sampler_opening_is_counted():
    fig = order.evaluate(record(trk_pulse=True), VDD)
    assert fig["cal_trk_high_ns"] == pytest.approx(1.0, abs=0.05)


def test_missing_vector_fails():
    with pytest.raises(order.OrderError):
        order.evaluate(record(drop="v(xadc.xtn.g)"), VDD)


def test_empty_record_fails():
    with pytest.raises(order.OrderError):
        order.evaluate(" time\n", VDD)


def test_step_without_move_is_unchecked():
    rec = record().splitlines()
    names = rec[0].split()
    col = names.index("v(xadc.bp5)")
    rows = [r.split() for r in rec[1:]]
    for r in rows:                       # the second step's plate stays put
        if float(r[0]) > 35e-9:
            r[col] = "5.000000e-01"
    fig = order.evaluate("\n".join([rec[0]] + [" ".join(r) for r in rows]), VDD)
    assert fig["cal_order_unchecked"] == 1
