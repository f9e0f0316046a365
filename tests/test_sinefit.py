# ----------------------------------------------------------------------------------------------------
# test_sinefit.py: tests of the sine fit and code error
# ----------------------------------------------------------------------------------------------------
"""Three-parameter sine fit (IEEE 1241, section 4.1.4.1) and the code error figure."""
import numpy as np
import pytest

from model.sinefit import bits_from_codes, code_err_lsb, codes_from_bits, sine_fit

N = 32
CYCLES = 31 / 64 * N          # 31/64 of the sample rate over 32 samples: 15.5 cycles
LSB_V = 2.0 / 1024            # differential full scale 2 VREF = 2.0 V


def ideal_codes(phase=0.3):
    """Codes of an ideal 10-bit converter for a 1.8 Vpp differential sine (mid-scale 512)."""
    n = np.arange(N)
    v = 0.9 * np.sin(2 * np.pi * CYCLES / N * n + phase)          # V, differential
    exact = 512 + v / LSB_V
    return np.round(exact).astype(int), exact


def test_fit_recovers_the_sine():
    codes, exact = ideal_codes()
    fit = sine_fit(exact, CYCLES, N)
    assert fit.amplitude == pytest.approx(0.9 / LSB_V, rel=1e-9)
    assert fit.c == pytest.approx(512, abs=1e-9)
    assert np.max(np.abs(fit.residuals)) < 1e-9


def test_ideal_codes_err_is_quantisation_only():
    codes, _ = ideal_codes()
    assert code_err_lsb(codes, CYCLES, N) < 0.6


def test_one_code_off_by_three():
    codes, exact = ideal_codes()
    # A sample whose rounding error is positive (about +0.37 LSB) so that the bump, less what the fit
    # absorbs (its leverage, about 3/32), lands near 3.
    j = 10
    assert codes[j] - exact[j] > 0.3
    bumped = codes.copy()
    bumped[j] += 3
    err = code_err_lsb(bumped, CYCLES, N)
    assert err == pytest.approx(3.0, abs=0.3)
    # The residual at j is the unbumped residual plus 3 (1 - leverage): least squares is linear.
    n = np.arange(N)
    w = 2 * np.pi * CYCLES / N
    d = np.column_stack([np.cos(w * n), np.sin(w * n), np.ones(N)])
    leverage = (d @ np.linalg.pinv(d))[j, j]
    r0 = sine_fit(codes, CYCLES, N).residuals[j]
    assert sine_fit(bumped, CYCLES, N).residuals[j] == pytest.approx(r0 + 3 * (1 - leverage), abs=1e-9)


def test_bits_read_against_hand_written_words():
    """Known words, not a round trip: a swap made in both functions alike cannot pass."""
    word = [1, 1, 0, 0, 0, 0, 0, 1, 0, 0]            # as read from the pins, DOUT9 first
    assert codes_from_bits([word], "msb_first")[0] == 512 + 256 + 4
    assert codes_from_bits([word], "lsb_first")[0] == 1 + 2 + 128
    assert bits_from_codes([772], "msb_first") == [word]
    assert bits_from_codes([131], "lsb_first") == [word]


def test_bit_orders_agree():
    codes, _ = ideal_codes()
    codes[5] += 3
    msb = codes_from_bits(bits_from_codes(codes, "msb_first"), "msb_first")
    lsb = codes_from_bits(bits_from_codes(codes, "lsb_first"), "lsb_first")
    assert np.array_equal(msb, codes) and np.array_equal(lsb, codes)
    assert code_err_lsb(msb, CYCLES, N) == code_err_lsb(lsb, CYCLES, N)
    # The same bit lists read in the wrong order give other codes.
    assert not np.array_equal(codes_from_bits(bits_from_codes(codes, "msb_first"), "lsb_first"), codes)


def test_empty_record_raises():
    with pytest.raises(ValueError):
        code_err_lsb([], CYCLES, N)
    with pytest.raises(ValueError):
        codes_from_bits([], "msb_first")


def test_truncated_record_raises():
    codes, _ = ideal_codes()
    with pytest.raises(ValueError):
        code_err_lsb(codes[:20], CYCLES, N)


def test_nan_codes_raise():
    codes, _ = ideal_codes()
    bad = codes.astype(float)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        code_err_lsb(bad, CYCLES, N)
    with pytest.raises(ValueError):
        sine_fit(bad, CYCLES, N)


def test_bad_bits_raise():
    with pytest.raises(ValueError):
        codes_from_bits([[0, 1, 2, 0, 0, 0, 0, 0, 0, 0]])
    with pytest.raises(ValueError):
        codes_from_bits([[0, 1, 0]])
