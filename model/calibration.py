# ----------------------------------------------------------------------------------------------------
# calibration.py: the start-up trim and bank searches, as the sequencer runs them
# ----------------------------------------------------------------------------------------------------
"""Leotrim start-up calibration: the comparator trim search and the bank searches, as the sequencer
(rtl/cal_sequencer.sv) runs them, on given CDAC capacitances.

Array of one half (units of the unit capacitor; any unit works, only ratios matter):
    main capacitors C_9 .. C_1 = 254, 126, 62, 30, 14, 8, 4, 2, 1, the dummy C_d = 1,
    a bank of three capacitors (0.5, 1, 2) on each upper capacitor k = 5..9, selected by the 3-bit
    bank code (bit i selects the capacitor BANK_UNITS[i]; nominal code 100 = 2 units),
    a top-plate parasitic C_top to ground.
Unselected bank capacitors hold their bottom plates at GND: they only load the top plate.

Trim search (zero input, every plate on VCM): a 7-step binary search, MSB first. Bit i is set
tentatively; if the comparator then decides DLAT = 1, the trim is too high and bit i is cleared.

Bank test of capacitor k (full VREF swing), SIDE = 0:
    p side: C_k + bank_k goes GND -> VREF, B_k = C_d + sum_{j<k} (C_j + bank_j) goes VREF -> GND;
    n side: the reverse.  Charge on each floating top plate is conserved, so
        dV_top_p = VREF (S_k,p - B_k,p) / C_tot,p,      dV_top_n = VREF (B_k,n - S_k,n) / C_tot,n
    with S_k = C_k + bank_k(code) and C_tot the whole top-plate capacitance of that half, and
        step = V(top_n) - V(top_p) = VREF [ (B_k,n - S_k,n) / C_tot,n + (B_k,p - S_k,p) / C_tot,p ].
    SIDE = 1 exchanges the roles of the halves, so its step is the negative of that.
    DLAT = (step + offset + trim_steps(trim) * trim_step + noise > 0), trim_steps(T) = T - 64 (T = 0 as 1).
The code of bank k rises from 000; the search result is the first code at which DLAT leaves the
polarity that it had at 000 by design (1 for SIDE = 0, 0 for SIDE = 1), 8 if it never does.
The bank keeps round((a + b - 1) / 2), a tie rounded towards 4, clipped to 0..7 (bank_code()).
"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

MAIN_UNITS = {9: 254.0, 8: 126.0, 7: 62.0, 6: 30.0, 5: 14.0, 4: 8.0, 3: 4.0, 2: 2.0, 1: 1.0}
DUMMY_UNITS = 1.0
BANK_UNITS = (0.5, 1.0, 2.0)          # bank capacitor selected by code bit 0, 1, 2
CALIBRATED = (5, 6, 7, 8, 9)          # search order: MSB-4 up to the MSB
BANK_NOMINAL = 4                      # code 100 = 2 units
TRIM_ZERO = 64                        # trim code 1000000 = no trim
TRIM_BITS = 7
TRIM_MAX = (1 << TRIM_BITS) - 1


@dataclass
class Half:
    """Capacitances of one CDAC half.

    main[j] is C_j for j = 1..9 and main[0] is the dummy C_d; bank[k, i] is the bank capacitor of
    capacitor k selected by code bit i (rows 5..9 used); top is the top-plate parasitic.
    """

    main: np.ndarray
    bank: np.ndarray
    top: float = 0.0

    @classmethod
    def nominal(cls, unit: float = 1.0, top: float = 0.0) -> "Half":
        main = np.zeros(10)
        main[0] = DUMMY_UNITS * unit
        for j, units in MAIN_UNITS.items():
            main[j] = units * unit
        bank = np.zeros((10, 3))
        for k in CALIBRATED:
            bank[k] = np.array(BANK_UNITS) * unit
        return cls(main=main, bank=bank, top=top)

    def copy(self) -> "Half":
        return Half(main=self.main.copy(), bank=self.bank.copy(), top=self.top)

    @property
    def total(self) -> float:
        """C_tot: every capacitor on the top plate, selected or not, plus the parasitic."""
        return float(self.main.sum() + self.bank[list(CALIBRATED)].sum() + self.top)

    def bank_selected(self, k: int, code: int) -> float:
        """bank_k(code): the bank capacitors of capacitor k that the code selects."""
        return float(sum(self.bank[k, i] for i in range(3) if (code >> i) & 1))

    def upper(self, k: int, codes: dict[int, int]) -> float:
        """S_k = C_k + bank_k(code_k)."""
        return float(self.main[k]) + self.bank_selected(k, codes[k])

    def below(self, k: int, codes: dict[int, int]) -> float:
        """B_k = C_d + sum over j < k of C_j + bank_j(code_j)."""
        b = float(self.main[0]) + float(self.main[1:k].sum())
        return b + sum(self.bank_selected(j, codes[j]) for j in CALIBRATED if j < k)


def trim_steps(trim: int) -> int:
    """The trim's offset in steps for the search code T: T - 64, with T = 0 acting as T = 1 (the
    comparator's sign-magnitude trim reaches -63 and +63 steps)."""
    return max(trim, 1) - TRIM_ZERO


def trim_code(trim: int) -> int:
    """The 7-bit sign-magnitude code that the sequencer puts out for the search code T: bit 6 = T[6],
    bits 5..0 = T[5:0] when T >= 64, else min(64 - T, 63)."""
    if trim >= TRIM_ZERO:
        return trim
    return min(TRIM_ZERO - trim, 63)


def nominal_codes() -> dict[int, int]:
    return {k: BANK_NOMINAL for k in CALIBRATED}


def bank_code(a: int, b: int) -> int:
    """The one rounding rule: round((a + b - 1) / 2), a tie (x.5) towards 4, clipped to 0..7."""
    twice = a + b - 1                  # twice the value to round
    if twice % 2 == 0:
        code = twice // 2
    else:
        lo, hi = (twice - 1) // 2, (twice + 1) // 2
        code = hi if abs(hi - BANK_NOMINAL) < abs(lo - BANK_NOMINAL) else lo
    return int(min(max(code, 0), 7))


def bank_test_step(p: Half, n: Half, k: int, codes: dict[int, int], side: int, vref: float) -> float:
    """V(top_n) - V(top_p) after the bank test's swing of capacitor k (see the module text)."""
    step = vref * ((n.below(k, codes) - n.upper(k, codes)) / n.total
                   + (p.below(k, codes) - p.upper(k, codes)) / p.total)
    return step if side == 0 else -step


@dataclass
class Comparator:
    """DLAT = (input + offset + trim_steps(trim) * trim_step + noise > 0); input = V(top_n) - V(top_p)."""

    offset: float = 0.0
    trim_step: float = 1e-3
    noise: float = 0.0
    rng: np.random.Generator | None = None

    def decide(self, v_in: float, trim: int) -> int:
        v = v_in + self.offset + trim_steps(trim) * self.trim_step
        if self.noise > 0:
            if self.rng is None:
                raise ValueError("comparator noise needs a seeded numpy Generator (rng)")
            v += self.noise * self.rng.standard_normal()
        return int(v > 0)


@dataclass
class Comparison:
    """One comparison as the sequencer sets it up, and its decision."""

    trim: int
    codes: dict[int, int]             # bank codes on the CAL outputs
    k: int | None                     # capacitor under test, None in the trim phase
    side: int
    dlat: int


@dataclass
class CalResult:
    trim: int
    banks: dict[int, tuple[int, int, int]]   # k -> (a, b, code)
    err: bool
    trace: list[Comparison] = field(default_factory=list)

    @property
    def codes(self) -> dict[int, int]:
        return {k: c for k, (_, _, c) in self.banks.items()}


def trim_search(comp: Comparator, trace: list[Comparison] | None = None) -> int:
    trim = 0
    for bit in reversed(range(TRIM_BITS)):
        tentative = trim | (1 << bit)
        dlat = comp.decide(0.0, tentative)
        if trace is not None:
            trace.append(Comparison(tentative, nominal_codes(), None, 0, dlat))
        trim = trim if dlat else tentative
    return trim


def bank_search(p: Half, n: Half, k: int, codes: dict[int, int], side: int, comp: Comparator,
                trim: int, vref: float, trace: list[Comparison] | None = None) -> int:
    expected = 1 if side == 0 else 0            # DLAT at code 000 by design
    for code in range(8):
        test = dict(codes)
        test[k] = code
        dlat = comp.decide(bank_test_step(p, n, k, test, side, vref), trim)
        if trace is not None:
            trace.append(Comparison(trim, test, k, side, dlat))
        if dlat != expected:
            return code
    return 8


def calibrate(p: Half, n: Half, offset: float = 0.0, trim_step: float = 1e-3, vref: float = 1.0,
              noise: float = 0.0, rng: np.random.Generator | None = None) -> CalResult:
    """The whole start-up calibration: trim, then banks 5..9, each searched twice."""
    comp = Comparator(offset=offset, trim_step=trim_step, noise=noise, rng=rng)
    trace: list[Comparison] = []
    trim = trim_search(comp, trace)
    codes = nominal_codes()
    banks: dict[int, tuple[int, int, int]] = {}
    err = trim in (0, TRIM_MAX)          # a saturated trim search sets CAL_ERR as the sequencer does
    for k in CALIBRATED:
        # Banks below k hold their final codes, k is searched, banks above hold 100.
        a = bank_search(p, n, k, codes, 0, comp, trim, vref, trace)
        b = bank_search(p, n, k, codes, 1, comp, trim, vref, trace)
        codes[k] = bank_code(a, b)
        err = err or a in (0, 8) or b in (0, 8)
        banks[k] = (a, b, codes[k])
    return CalResult(trim=trim, banks=banks, err=err, trace=trace)


def ideal_bank_code(p: Half, n: Half, k: int, codes: dict[int, int] | None = None) -> int:
    """The code whose bank best equalises S_k and B_k (each side's mismatch, averaged over the
    two sides); banks below k at the given codes (nominal if none)."""
    codes = dict(codes) if codes is not None else nominal_codes()
    mismatch = []
    for code in range(8):
        codes[k] = code
        m = 0.5 * ((p.upper(k, codes) - p.below(k, codes)) + (n.upper(k, codes) - n.below(k, codes)))
        mismatch.append(abs(m))
    return int(np.argmin(mismatch))


def ideal_codes(p: Half, n: Half) -> dict[int, int]:
    """Ideal codes bank by bank, each with the ideal codes of the banks below it."""
    codes = nominal_codes()
    for k in CALIBRATED:
        codes[k] = ideal_bank_code(p, n, k, codes)
    return codes
