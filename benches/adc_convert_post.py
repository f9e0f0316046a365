"""Post-processing of the adc_convert and adc_fast benches (runs after ngspice, in $SIGNOFF_DIR).

Reads the waveforms the deck wrote (DRDY, DOUT9..DOUT0, CAL_DONE, CAL_ERR, supply currents), takes the
codes of the first 32 conversions counted from the first DRDY pulse (design review DR4), and prints:
  code_err_lsb  largest distance of a code from the three-parameter least-squares sine fit
                (IEEE 1241, section 4.1.4.1), with the known frequency of the test (31/64 fs)
  power_uw      mean power from VDD, VREF and VCM over the 32 conversion periods
and, for the record, the 32 codes, CAL_DONE's time and CAL_ERR. Exits non-zero when anything is missing.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from model.sinefit import code_err_lsb  # noqa: E402

NAMES = ["drdy"] + [f"d{b}" for b in range(9, -1, -1)] + ["cal_done", "cal_err", "i_vdd", "i_vref", "i_vcm", "clk"]
N_CODES = 32
CYCLES_PER_RECORD = 32 * 31 / 64   # 15.5 cycles of the 31/64 fs sine in 32 samples


def fail(msg: str) -> None:
    print(f"adc_convert_post: FAILED: {msg}")
    sys.exit(1)


def main() -> None:
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    stem = sys.argv[1] if len(sys.argv) > 1 else "adc_convert"
    path = os.path.join(run_dir, f"{stem}.txt")
    if not os.path.exists(path):
        fail(f"{path} not written by the deck")
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * len(NAMES):
        fail(f"unexpected column count in {path}")
    t = raw[:, 0]
    w = {n: raw[:, 2 * i + 1] for i, n in enumerate(NAMES)}
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.5"))
    if not np.isfinite(vdd):
        fail("SIGNOFF_VDD not set")
    half = vdd / 2
    drdy = w["drdy"] > half
    rises = np.where(~drdy[:-1] & drdy[1:])[0] + 1
    falls = np.where(drdy[:-1] & ~drdy[1:])[0] + 1
    done = np.where(w["cal_done"] > half)[0]
    if len(done) == 0:
        fail("CAL_DONE never rose")
    t_done = t[done[0]]
    print(f"cal_done_ns = {t_done * 1e9:.1f}")
    print(f"cal_err = {int(w['cal_err'][-1] > half)}")
    rises = rises[t[rises] > t_done]
    falls = falls[t[falls] > t_done]
    if len(rises) < N_CODES or len(falls) < N_CODES:
        fail(f"only {min(len(rises), len(falls))} DRDY pulses after CAL_DONE, {N_CODES} needed")
    codes = []
    for r in rises[:N_CODES]:
        f = falls[falls > r][0]
        k = min(f + 2, len(t) - 1)  # the output latch holds once DRDY has fallen
        bits = [int(w[f"d{b}"][k] > half) for b in range(9, -1, -1)]
        codes.append(sum(bit << (9 - i) for i, bit in enumerate(bits)))
    codes = np.array(codes)
    print("codes = " + " ".join(str(c) for c in codes))
    err = code_err_lsb(codes, CYCLES_PER_RECORD, N_CODES)
    print(f"code_err_lsb = {err:.3f}")
    # power over the 32 conversion periods that end with the 32 codes
    t0 = t[rises[0]]
    t1 = t[rises[N_CODES - 1]]
    sel = (t >= t0) & (t <= t1)
    p = -(vdd * w["i_vdd"] + vref * w["i_vref"] + vcm * w["i_vcm"])
    power = np.trapezoid(p[sel], t[sel]) / (t1 - t0)
    print(f"power_uw = {power * 1e6:.1f}")
    print(f"conversions_counted = {len(codes)}")


if __name__ == "__main__":
    main()
