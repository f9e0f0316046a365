# ----------------------------------------------------------------------------------------------------
# adc_convert_post.py: adc_convert's and adc_fast's figures from their waveforms
# ----------------------------------------------------------------------------------------------------
"""Post script of adc_convert and adc_fast (runs after ngspice, in $SIGNOFF_DIR; argument: the stem).

Takes the first 32 codes after CAL_DONE, counted from the first DRDY (design review DR4), and prints
  code_err_lsb   largest distance of a code from the three-parameter least-squares sine fit
                 (IEEE 1241, section 4.1.4.1), with the test's known frequency (31/64 fs)
  power_uw       mean power from VDD, VREF and VCM over the 32 conversion periods
  ack_to_clkc_min_ns   shortest time from an ACK toggle to the comparison it starts (design review DR3)
and, for the record, the codes, CAL_DONE's time, CAL_ERR, the sequencer's CALSEQ lines (trim, a, b and
code of every bank) and the conversions completed after CAL_DONE. Fails when anything is missing.
"""
import os
import re
import sys

import numpy as np

from adc_post import BenchError, codes_at_drdy, corner, crossings, load, need, run

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from model.sinefit import code_err_lsb  # noqa: E402

N_CODES = 32
CYCLES_PER_RECORD = 32 * 31 / 64   # 15.5 cycles of the 31/64 fs sine in 32 samples


def main() -> None:
    stem = sys.argv[1] if len(sys.argv) > 1 else "adc_convert"
    vdd, temp = corner()
    vref = float(os.environ.get("SIGNOFF_VREF", "nan"))
    vcm = float(os.environ.get("SIGNOFF_VCM", "nan"))
    if not (np.isfinite(vref) and np.isfinite(vcm)):
        raise BenchError("SIGNOFF_VREF or SIGNOFF_VCM not set")
    w = load(stem)
    need(w, "v(cal_done)", "v(cal_err)", "i(vdd)", "i(vref)", "i(vcm)", "v(xadc.ack)", "v(xadc.clkc)")
    t = w["time"]
    done = crossings(t, w["v(cal_done)"], vdd / 2)
    if len(done) == 0:
        raise BenchError("CAL_DONE never rose")
    t_done = done[0]
    print(f"cal_done_ns = {t_done * 1e9:.1f}")
    print(f"cal_err = {int(w['v(cal_err)'][-1] > vdd / 2)}")
    log = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    calseq = re.findall(r"^CALSEQ .*$", open(log).read(), re.M) if os.path.exists(log) else []
    if not any(line.startswith("CALSEQ done") for line in calseq):
        raise BenchError("the sequencer's CALSEQ lines are missing from the log")
    for line in calseq:
        print("# " + line)
        m = re.match(r"CALSEQ trim=(\d+) sat=(\d+)", line)
        if m:
            print(f"trim_code = {m.group(1)}")
        m = re.match(r"CALSEQ bank=(\d+) a=(\d+) b=(\d+) code=(\d+)", line)
        if m:
            j, a, b, c = m.groups()
            print(f"bank{j}_a = {a}")
            print(f"bank{j}_b = {b}")
            print(f"bank{j}_code = {c}")
    # DR3: each ACK toggle during calibration starts one comparison (the next CLKC rise)
    ack = np.sort(np.concatenate([crossings(t, w["v(xadc.ack)"], vdd / 2, True),
                                  crossings(t, w["v(xadc.ack)"], vdd / 2, False)]))
    clkc = crossings(t, w["v(xadc.clkc)"], vdd / 2)
    gaps = [clkc[clkc > a][0] - a for a in ack if a < t_done and np.any(clkc > a)]
    if not gaps:
        raise BenchError("no ACK toggle before CAL_DONE")
    print(f"ack_to_clkc_min_ns = {min(gaps) * 1e9:.2f}")
    rises, codes = codes_at_drdy(w, vdd, after=t_done)
    print(f"conversions_completed = {len(codes)}")
    if len(codes) < N_CODES:
        raise BenchError(f"only {len(codes)} DRDY pulses after CAL_DONE, {N_CODES} needed")
    codes = codes[:N_CODES]
    for k, c in enumerate(codes):
        print(f"code_{k + 1} = {c}")
    print(f"code_err_lsb = {code_err_lsb(codes, CYCLES_PER_RECORD, N_CODES):.3f}")
    # power over the 32 conversion periods that end with the 32 codes
    period = np.median(np.diff(rises[:N_CODES]))
    t1 = rises[N_CODES - 1]
    t0 = t1 - N_CODES * period
    sel = (t >= t0) & (t <= t1)
    p = -(vdd * w["i(vdd)"] + vref * w["i(vref)"] + vcm * w["i(vcm)"])
    power = np.trapezoid(p[sel], t[sel]) / (t[sel][-1] - t[sel][0])
    print(f"power_uw = {power * 1e6:.1f}")
    print(f"{stem}_vdd_v = {vdd}")
    print(f"{stem}_temp_c = {temp}")


if __name__ == "__main__":
    run(main)
