"""Three-parameter least-squares sine fit at a known frequency (IEEE Std 1241, section 4.1.4.1), and
the ADC's code error: the largest distance of a code from that fit, in LSB (1 code = 1 LSB).

For samples n = 0 .. N-1 at the known normalised frequency w = 2 pi cycles / N (cycles per record),
    code[n] ~ A cos(w n) + B sin(w n) + C,
and [A, B, C] minimises the sum of squared residuals: x = (D^T D)^-1 D^T y with D = [cos, sin, 1].
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Iterable, Sequence

import numpy as np

N_BITS = 10
FULL_SCALE_CODES = 1 << N_BITS


@dataclass
class SineFit:
    a: float            # cosine amplitude
    b: float            # sine amplitude
    c: float            # offset
    omega: float        # rad per sample
    fit: np.ndarray     # A cos(w n) + B sin(w n) + C
    residuals: np.ndarray   # code - fit

    @property
    def amplitude(self) -> float:
        return float(np.hypot(self.a, self.b))


def _checked_record(codes: Iterable[float], n: int) -> np.ndarray:
    """The record as floats; an empty, truncated (or over-long) record, or a NaN, raises ValueError."""
    y = np.asarray(list(codes) if not isinstance(codes, np.ndarray) else codes, dtype=float)
    if y.ndim != 1:
        raise ValueError(f"a record is one-dimensional, got shape {y.shape}")
    if y.size == 0:
        raise ValueError("empty record")
    if n <= 0:
        raise ValueError(f"record length must be positive, got {n}")
    if y.size < n:
        raise ValueError(f"truncated record: {y.size} of {n} samples")
    if y.size > n:
        raise ValueError(f"record longer than stated: {y.size} samples, {n} stated")
    if not np.all(np.isfinite(y)):
        raise ValueError("record holds NaN or infinite codes")
    return y


def sine_fit(codes: Iterable[float], cycles: float, n: int) -> SineFit:
    """IEEE 1241 4.1.4.1: fit A cos(w n) + B sin(w n) + C with w = 2 pi cycles / n."""
    y = _checked_record(codes, n)
    if not np.isfinite(cycles) or cycles <= 0:
        raise ValueError(f"cycles must be positive, got {cycles}")
    omega = 2.0 * np.pi * cycles / n
    k = np.arange(n)
    d = np.column_stack([np.cos(omega * k), np.sin(omega * k), np.ones(n)])
    x, *_ = np.linalg.lstsq(d, y, rcond=None)
    fit = d @ x
    return SineFit(a=float(x[0]), b=float(x[1]), c=float(x[2]), omega=omega, fit=fit,
                   residuals=y - fit)


def code_err_lsb(codes: Iterable[float], cycles: float, n: int) -> float:
    """max |code - fit| in LSB. Codes must be integers 0..1023."""
    y = _checked_record(codes, n)
    if np.any(y != np.round(y)):
        raise ValueError("codes must be integers")
    if np.any((y < 0) | (y > FULL_SCALE_CODES - 1)):
        raise ValueError(f"codes must lie in 0..{FULL_SCALE_CODES - 1}")
    return float(np.max(np.abs(sine_fit(y, cycles, n).residuals)))


def codes_from_bits(bits: Sequence[Sequence[int]], order: str = "msb_first",
                    n_bits: int = N_BITS) -> np.ndarray:
    """Codes from per-sample bit lists. order = "msb_first" (bits[i][0] is the MSB) or "lsb_first"."""
    if order not in ("msb_first", "lsb_first"):
        raise ValueError(f"order must be 'msb_first' or 'lsb_first', got {order!r}")
    if len(bits) == 0:
        raise ValueError("empty record")
    codes = np.empty(len(bits), dtype=np.int64)
    weights = 1 << np.arange(n_bits)[::-1] if order == "msb_first" else 1 << np.arange(n_bits)
    for i, word in enumerate(bits):
        w = np.asarray(word, dtype=float)
        if w.shape != (n_bits,):
            raise ValueError(f"sample {i}: {w.size} bits, expected {n_bits}")
        if not np.all((w == 0) | (w == 1)):
            raise ValueError(f"sample {i}: bits must be 0 or 1 (no NaN or unknown)")
        codes[i] = int(np.dot(w.astype(np.int64), weights))
    return codes


def bits_from_codes(codes: Iterable[int], order: str = "msb_first", n_bits: int = N_BITS) -> list[list[int]]:
    """The inverse of codes_from_bits (for benches and tests)."""
    if order not in ("msb_first", "lsb_first"):
        raise ValueError(f"order must be 'msb_first' or 'lsb_first', got {order!r}")
    out = []
    for c in codes:
        word = [(int(c) >> i) & 1 for i in range(n_bits)]          # LSB first
        out.append(word[::-1] if order == "msb_first" else word)
    return out
