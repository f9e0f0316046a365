# ----------------------------------------------------------------------------------------------------
# test_calibration.py: tests of the calibration search model
# ----------------------------------------------------------------------------------------------------
"""Python model of the start-up calibration (model/calibration.py)."""
import numpy as np
import pytest

from model.calibration import (CALIBRATED, Comparator, Half, bank_code, bank_test_step, calibrate,
                               ideal_bank_code, ideal_codes, nominal_codes, trim_code, trim_search,
                               trim_steps)


def perfect_pair(top=52.0):
    return Half.nominal(top=top), Half.nominal(top=top)


def test_bank_code_rule():
    assert bank_code(4, 5) == 4          # exact balance
    assert bank_code(4, 4) == 4          # 3.5: tie towards 4
    assert bank_code(5, 5) == 4          # 4.5: tie towards 4
    assert bank_code(3, 3) == 3          # 2.5 -> 3
    assert bank_code(6, 6) == 5          # 5.5 -> 5
    assert bank_code(0, 0) == 0          # -0.5 -> 0
    assert bank_code(8, 8) == 7          # 7.5 -> 7, clipped
    assert bank_code(0, 1) == 0 and bank_code(8, 1) == 4


def test_exact_balance_gives_100():
    """At exact balance (no offset) every search ends at a = 4, b = 5: code 100."""
    p, n = perfect_pair(top=0.0)
    r = calibrate(p, n, offset=0.0, trim_step=1e-3)
    assert r.trim == 64
    assert all(r.banks[k] == (4, 5, 4) for k in CALIBRATED)
    assert not r.err


@pytest.mark.parametrize("offset", [-12e-3, -3.1e-3, 0.0, 2.2e-3, 15e-3])
def test_perfect_array_gives_100_and_no_err(offset):
    p, n = perfect_pair()
    r = calibrate(p, n, offset=offset, trim_step=0.6e-3)
    assert r.codes == nominal_codes()
    assert not r.err
    residue = offset + trim_steps(r.trim) * 0.6e-3
    assert -0.6e-3 <= residue <= 0.6e-3


def test_trim_search_is_binary_msb_first():
    comp = Comparator(offset=5e-3, trim_step=1e-3)
    trace = []
    trim = trim_search(comp, trace)
    assert [c.trim for c in trace][:2] == [64, 32]
    assert trim == 59                    # 5 mV + (59 - 64) * 1 mV = 0: not > 0, kept
    assert len(trace) == 7


def test_large_error_saturates_and_sets_err():
    p, n = perfect_pair()
    p.main[7] += 3.0
    n.main[7] += 3.0                      # 3 units too big: no code of a 0..3.5 unit bank balances it
    r = calibrate(p, n, offset=0.0, trim_step=0.6e-3)
    a, b, code = r.banks[7]
    assert a == 0 and b == 0 and code == 0
    assert r.err
    p, n = perfect_pair()
    p.main[6] -= 3.0
    n.main[6] -= 3.0                      # 3 units too small
    r = calibrate(p, n, offset=0.0, trim_step=0.6e-3)
    assert r.banks[6][:2] == (8, 8) and r.banks[6][2] == 7 and r.err


@pytest.mark.parametrize("k", CALIBRATED)
@pytest.mark.parametrize("err_units, direction", [(+1.0, -1), (-1.0, +1)])
def test_capacitor_error_moves_its_code(k, err_units, direction):
    """C_k too big needs less bank (code falls by about 2 per unit); too small needs more."""
    p, n = perfect_pair()
    p.main[k] += err_units
    n.main[k] += err_units
    r = calibrate(p, n, offset=1.3e-3, trim_step=0.6e-3)
    code = r.codes[k]
    assert np.sign(code - 4) == direction
    assert abs(code - (4 - 2 * err_units)) <= 1
    assert abs(code - ideal_bank_code(p, n, k, r.codes)) <= 1
    assert not r.err


def test_one_side_error_is_averaged():
    """An error on one half only moves the code half as far as the same error on both."""
    p, n = perfect_pair()
    p.main[8] += 2.0
    r = calibrate(p, n, offset=0.0, trim_step=0.6e-3)
    assert r.codes[8] == pytest.approx(2, abs=1)
    assert ideal_bank_code(p, n, 8) == 2


def test_step_sign_and_exchange():
    p, n = perfect_pair()
    codes = nominal_codes()
    codes[5] = 0                          # S_5 below B_5: SIDE 0 step positive
    s0 = bank_test_step(p, n, 5, codes, 0, 1.0)
    s1 = bank_test_step(p, n, 5, codes, 1, 1.0)
    assert s0 > 0 and s1 == pytest.approx(-s0)
    assert s0 == pytest.approx(2 * 1.0 * 2.0 / p.total)       # 2 units short, both halves


def test_noise_needs_a_seeded_generator_and_is_repeatable():
    p, n = perfect_pair()
    with pytest.raises(ValueError):
        calibrate(p, n, offset=0.0, trim_step=0.6e-3, noise=0.3e-3)
    r1 = calibrate(p, n, 0.0, 0.6e-3, noise=0.3e-3, rng=np.random.default_rng(7))
    r2 = calibrate(p, n, 0.0, 0.6e-3, noise=0.3e-3, rng=np.random.default_rng(7))
    assert r1.codes == r2.codes and r1.trim == r2.trim
    assert all(abs(c - 4) <= 1 for c in r1.codes.values())


def test_ideal_codes_of_perfect_array():
    p, n = perfect_pair()
    assert ideal_codes(p, n) == nominal_codes()


@pytest.mark.parametrize("offset, rail", [(+50e-3, 0), (-50e-3, 127)])
def test_saturated_trim_sets_err(offset, rail):
    """An offset beyond the trim's range ends the search on a rail, and CAL_ERR is set."""
    p, n = perfect_pair()
    r = calibrate(p, n, offset=offset, trim_step=0.3e-3)
    assert r.trim == rail
    assert r.err


def test_trim_code_is_sign_magnitude_of_t_minus_64():
    """The sequencer's 7-bit output code and the trim's weight, at the rails, the carries and zero."""
    assert [trim_code(t) for t in (0, 1, 2, 32, 63, 64, 65, 96, 127)] == \
        [63, 63, 62, 32, 1, 64, 65, 96, 127]
    assert [trim_steps(t) for t in (0, 1, 63, 64, 65, 127)] == [-63, -63, -1, 0, 1, 63]
