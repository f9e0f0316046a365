# ----------------------------------------------------------------------------------------------------
# test_sequencer.py: the RTL sequencer in Icarus against the model
# ----------------------------------------------------------------------------------------------------
"""The RTL sequencer (rtl/cal_sequencer.sv) in Icarus Verilog against model/calibration.py.

The model runs each calibration and records every comparison (pattern and decision); the testbench
tests/tb_cal_sequencer.sv feeds the decisions to the RTL and checks its pattern at every STEP, the
final codes, CAL_ERR, ACK, reset with STEP idle and the CAL_SKIP path. A missing simulator fails.
"""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.calibration import CALIBRATED, Half, calibrate, trim_code

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "cal_sequencer.sv"
TB = ROOT / "tests" / "tb_cal_sequencer.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} (Icarus Verilog) not found: the RTL test cannot run")
    return path


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    out = tmp_path_factory.mktemp("iverilog") / "tb.vvp"
    res = subprocess.run([tool("iverilog"), "-g2012", "-o", str(out), str(RTL), str(TB)],
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    return out


def run_vectors(sim, tmp_path, result):
    vec = tmp_path / "vectors.txt"
    lines = [f"{len(result.trace)} {trim_code(result.trim)} "
             + " ".join(str(result.codes[k]) for k in CALIBRATED) + f" {int(result.err)}"]
    for c in result.trace:
        lines.append(f"{trim_code(c.trim)} " + " ".join(str(c.codes[k]) for k in CALIBRATED)
                     + f" {c.k or 0} {c.side} {c.dlat}")
    vec.write_text("\n".join(lines) + "\n")
    res = subprocess.run([tool("vvp"), "-n", str(sim), f"+vectors={vec}"],
                         capture_output=True, text=True, timeout=120)
    out = res.stdout + res.stderr
    m = re.search(r"TB failures=(\d+) comparisons=(\d+)", out)
    assert m, f"testbench did not finish:\n{out}"
    assert int(m.group(1)) == 0, out
    assert int(m.group(2)) == len(result.trace)
    return out


def random_pair(rng, sigma_units=0.08, offset_sigma=8e-3):
    """Two halves with independent unit mismatch (sigma per unit, scaling with sqrt(units))."""
    halves = []
    for _ in range(2):
        h = Half.nominal(top=52.0)
        h.main += rng.normal(0.0, sigma_units, h.main.shape) * np.sqrt(h.main)
        h.bank += rng.normal(0.0, sigma_units, h.bank.shape) * np.sqrt(h.bank) * (h.bank > 0)
        halves.append(h)
    return halves[0], halves[1], rng.normal(0.0, offset_sigma)


def check_calseq_lines(out, result):
    trims = re.findall(r"CALSEQ trim=(\d+)", out)
    banks = re.findall(r"CALSEQ bank=(\d+) a=(\d+) b=(\d+) code=(\d+) err=(\d+)", out)
    done = re.findall(r"CALSEQ done err=(\d+)", out)
    assert trims == [str(result.trim)]
    assert [(int(k), int(a), int(b), int(c)) for k, a, b, c, _ in banks] == \
        [(k, *result.banks[k]) for k in CALIBRATED]
    assert done == [str(int(result.err))]


def test_perfect_array(sim, tmp_path):
    p, n = Half.nominal(top=52.0), Half.nominal(top=52.0)
    r = calibrate(p, n, offset=4.1e-3, trim_step=0.6e-3)
    out = run_vectors(sim, tmp_path, r)
    check_calseq_lines(out, r)


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5, 6])
def test_random_arrays_match_model(sim, tmp_path, seed):
    rng = np.random.default_rng(seed)
    p, n, offset = random_pair(rng)
    noise = 0.2e-3 if seed % 2 else 0.0
    r = calibrate(p, n, offset=offset, trim_step=0.6e-3, noise=noise,
                  rng=np.random.default_rng(100 + seed))
    out = run_vectors(sim, tmp_path, r)
    check_calseq_lines(out, r)


def test_saturated_search_sets_err(sim, tmp_path):
    p, n = Half.nominal(top=52.0), Half.nominal(top=52.0)
    p.main[9] += 4.0
    n.main[9] += 4.0
    r = calibrate(p, n, offset=-2e-3, trim_step=0.6e-3)
    assert r.err
    out = run_vectors(sim, tmp_path, r)
    check_calseq_lines(out, r)


@pytest.mark.parametrize("offset", [+50e-3, -50e-3])
def test_saturated_trim_sets_err(sim, tmp_path, offset):
    """A trim search that ends on a rail sets CAL_ERR in the RTL as in the model."""
    p, n = Half.nominal(top=52.0), Half.nominal(top=52.0)
    r = calibrate(p, n, offset=offset, trim_step=0.3e-3)
    assert r.err and r.trim in (0, 127)
    out = run_vectors(sim, tmp_path, r)
    check_calseq_lines(out, r)
