"""Post-processing of the cal_mismatch bench (benches/cal_mismatch_post.py) and its top-level copy
(benches/cal_mismatch.py), on the hand-written fixture in tests/fixtures/cal_mismatch: an ideal
small array (1 fF a unit), a trim array of 12.5 fF bridge and 1..32 fF bits, and CALSEQ lines of a
run that agrees, one that is one step off, and one with CAL_ERR high."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cal_mismatch as bench  # noqa: E402
import cal_mismatch_post as post  # noqa: E402

FIX = ROOT / "tests" / "fixtures" / "cal_mismatch"
TOP = "leotrim_adc_cal"


def run(calseq: str, wave: str | None = None, caps: str | None = None) -> post.Result:
    lines: list[str] = []
    log = (caps if caps is not None else (FIX / "caps.log").read_text()) + (FIX / calseq).read_text()
    return post.evaluate((FIX / "netlist.sp").read_text(), log,
                         wave if wave is not None else (FIX / "wave.txt").read_text(),
                         1.0, TOP, vdd=1.2, out=lines.append)


def test_agreeing_run_gives_zero():
    res = run("agree.log")
    assert res.dev == 0
    assert res.model_trim == 64
    assert all(res.model[k] == (4, 5, 4) for k in (5, 6, 7, 8, 9))
    assert res.free == {k: 4 for k in (5, 6, 7, 8, 9)}


def test_one_step_off_gives_one():
    assert run("one_step_off.log").dev == 1


def test_cal_err_high_fails():
    with pytest.raises(post.BenchError, match="CAL_ERR"):
        run("cal_err.log")
    # the pin alone, with the sequencer's lines clean
    wave = (FIX / "wave.txt").read_text().splitlines()
    wave = [wave[0]] + [" ".join(ln.split()[:2] + ["1.2"] + ln.split()[3:]) for ln in wave[1:]]
    with pytest.raises(post.BenchError, match="CAL_ERR"):
        run("agree.log", wave="\n".join(wave))


def test_missing_calseq_line_fails():
    log = (FIX / "agree.log").read_text().replace("CALSEQ bank=7 a=4 b=5 code=4 err=0\n", "")
    with pytest.raises(post.BenchError, match="CALSEQ"):
        post.calseq(log)


def test_missing_value_fails():
    caps = (FIX / "caps.log").read_text().replace("CAP c.xadc.xca.c6n 3E-14\n", "")
    with pytest.raises(post.BenchError, match="values missing"):
        run("agree.log", caps=caps)


def test_cal_done_not_risen_fails():
    wave = (FIX / "wave.txt").read_text().replace("8e-08 1.2", "8e-08 0").replace("9e-08 1.2", "9e-08 0")
    with pytest.raises(post.BenchError, match="CAL_DONE"):
        run("agree.log", wave=wave)


def test_halves_and_trim_from_the_capacitances():
    flat = post.flatten((FIX / "netlist.sp").read_text(), TOP)
    arr = post.build(flat, post.cap_values((FIX / "caps.log").read_text()), 1.0)
    assert arr.p.main[9] == pytest.approx(254e-15) and arr.n.main[0] == pytest.approx(1e-15)
    assert arr.p.bank[7, 2] == pytest.approx(2e-15)
    # plate rest: 20 fF of wiring plus the trim array's series load 12.5 x 68 / 80.5 fF
    load = 12.5e-15 * 68e-15 / 80.5e-15
    assert arr.p.top == pytest.approx(20e-15 + load)
    total = 502e-15 + 3.5e-15 * 5 + 20e-15 + load       # main and dummy, five banks, rest
    assert arr.n.total == pytest.approx(total)
    # code 65 moves TU0 (1 fF behind the bridge, on the n plate): +V; code 63 moves TD0 on the p plate
    step = 12.5e-15 * 1e-15 / 80.5e-15 / total
    assert arr.trim_v[65] == pytest.approx(step)
    assert arr.trim_v[63] == pytest.approx(-step)
    assert arr.trim_v[127] == pytest.approx(63 * step)
    assert arr.trim_v[0] == pytest.approx(arr.trim_v[1])


def test_cross_capacitor_counts_negative():
    text = (FIX / "netlist.sp").read_text().replace("CBB BP9 BN9 3f", "CBB BP9 BN9 3f\nCX TOPP BN5 0.5f")
    flat = post.flatten(text, TOP)
    values = post.cap_values((FIX / "caps.log").read_text() + "CAP c.xadc.xca.cx 5E-16\n")
    arr = post.build(flat, values, 1.0)
    assert arr.p.main[5] == pytest.approx(13.5e-15)
    assert arr.p.total == pytest.approx(arr.n.total + 0.5e-15)


def test_top_copy_adds_the_known_errors_and_the_source():
    text = (ROOT / "ip" / "leotrim_adc.sp").read_text()
    for sample in (1, 2, 3):
        copy, aliases, added = bench.top_copy(text, sample)
        assert f".subckt {bench.COPY}" in copy.lower() and f".ends {bench.COPY}" in copy.lower()
        assert len([a for a in added if a.startswith("XCE")]) == len(bench.KNOWN_ERRORS[sample])
        assert ("VDR1" in copy) == (sample == bench.DR1_SAMPLE)
        assert bool(aliases) == (sample == bench.DR1_SAMPLE)
    assert bench.sample_of("1") == 1 and bench.sample_of("3") == 3 and bench.sample_of(None) == 1


def test_comparisons_implied_by_calseq():
    seq = post.calseq((FIX / "agree.log").read_text())
    assert post.expected_comparisons(seq) == 7 + 5 * (5 + 6)
    assert np.allclose(post.rises(np.array([0, 1, 2, 3.0]), np.array([0, 1, 0, 1.0]), 0.5), [0.5, 2.5])
