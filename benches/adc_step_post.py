# ----------------------------------------------------------------------------------------------------
# adc_step_post.py: adc_step's figures from the waveforms it wrote
# ----------------------------------------------------------------------------------------------------
"""Post script of adc_step (runs after ngspice, in $SIGNOFF_DIR).

  track_err_lsb  largest |held(step) - held(settled)| / gain / LSB over conversions 2 (against 3) and 4
                 (against 5); gain = held(settled) / input, with the input +-0.99 FS (+-0.99 V)
  conv_ns        largest time from the sampling CLK edge to the tenth decision (T0 of the loop)
  code_k, expected_code_k   each conversion's code, and 512 + held / (gain LSB) of its held charge
  code_vs_held_lsb          largest |code + 0.5 - expected| (a code covers [c, c + 1) LSB of input)
  conversions_completed     DRDY pulses after CAL_DONE
"""
import numpy as np

from adc_post import LSB, BenchError, at, comparisons, conversions_after_cal_done, corner, crossings, load, need, run

N_CONV = 5
VIN = 0.99                       # V differential: 2 x 0.495


def main() -> None:
    vdd, temp = corner()
    w = load("adc_step")
    need(w, "v(clk)", "v(xadc.xloop.t0)", "v(cal_done)")
    t = w["time"]
    t_done, rises, codes = conversions_after_cal_done(w, vdd)
    if len(codes) < N_CONV:
        raise BenchError(f"{len(codes)} conversions completed, {N_CONV} needed")
    comps = comparisons(w, vdd)
    if len(comps) < 10 * N_CONV:
        raise BenchError(f"{len(comps)} comparisons, {10 * N_CONV} needed")
    held = np.array([comps[10 * k][1] for k in range(N_CONV)])
    gain3 = abs(held[2]) / VIN
    gain5 = abs(held[4]) / VIN
    err = max(abs(held[1] - held[2]) / gain3, abs(held[3] - held[4]) / gain5) / LSB
    # the sampling edges: the CLK rise that starts each conversion is the last one before its first CLKC
    clk = crossings(t, w["v(clk)"], vdd / 2)
    t0 = crossings(t, w["v(xadc.xloop.t0)"], vdd / 2)
    conv = []
    for k in range(N_CONV):
        first = comps[10 * k][0]
        edge = clk[clk < first][-1]
        conv.append((t0[t0 > first][0] - edge) * 1e9)
    gain = 0.5 * (gain3 + gain5)
    expected = 512 + held / (gain * LSB)
    dev = np.abs(codes[:N_CONV] + 0.5 - expected)
    for k in range(N_CONV):
        print(f"step_held{k + 1}_mv = {held[k] * 1e3:.4f}")
        print(f"code_{k + 1} = {codes[k]}")
        print(f"expected_code_{k + 1} = {expected[k]:.2f}")
    print(f"step_gain = {gain:.5f}")
    print(f"code_vs_held_lsb = {dev.max():.3f}")
    print(f"track_err_lsb = {err:.4f}")
    print(f"conv_ns = {max(conv):.2f}")
    print(f"adc_step_vdd_v = {vdd}")
    print(f"adc_step_temp_c = {temp}")


if __name__ == "__main__":
    run(main)
