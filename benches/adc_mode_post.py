# ----------------------------------------------------------------------------------------------------
# adc_mode_post.py: adc_mode's figures from the waveforms it wrote
# ----------------------------------------------------------------------------------------------------
"""Post script of adc_mode (design review DR4; runs after ngspice, in $SIGNOFF_DIR).

  conversions_completed      DRDY pulses after CAL_DONE (at least 2 needed)
  mode_cal_done_ns           CAL_DONE's rise, and mode_cal_done_lead_ns its lead on CLK's next fall
  code_k, comparisons_k      each conversion's code and the comparisons between its DRDY and the last
  mode_glitch_starts         conversions whose sampling edge is one of the mid-conversion CLK rises
  mode_code_err_lsb          largest |code + 0.5 - 512 - VIN / LSB| (VIN = +0.3 V differential)
  mode_first_held_dev_lsb    |held(first) - held(last)| / LSB, held referred to the input by the last one
  mode_faults                glitch starts + conversions without 10 comparisons + codes off by > 1 LSB
"""
import numpy as np

from adc_post import LSB, BenchError, comparisons, conversions_after_cal_done, corner, crossings, load, need, run

VIN = 0.3
GLITCH_RISES = np.array([180.5e-9, 280.5e-9, 380.5e-9])   # the series source's return to CLK high


def main() -> None:
    vdd, temp = corner()
    w = load("adc_mode")
    need(w, "v(clk)", "v(cal_done)")
    t = w["time"]
    t_done, rises, codes = conversions_after_cal_done(w, vdd)
    falls = crossings(t, w["v(clk)"], vdd / 2, rising=False)
    nxt = falls[falls > t_done]
    if len(nxt) == 0:
        raise BenchError("no CLK fall after CAL_DONE")
    if len(codes) < 2:
        raise BenchError(f"{len(codes)} conversions completed, 2 needed")
    comps = comparisons(w, vdd)
    clk = crossings(t, w["v(clk)"], vdd / 2)
    glitch_starts, short, held = 0, 0, []
    prev = t_done
    for k, r in enumerate(rises):
        mine = [c for c in comps if prev < c[0] < r]
        prev = r
        print(f"code_{k + 1} = {codes[k]}")
        print(f"comparisons_{k + 1} = {len(mine)}")
        if len(mine) != 10:
            short += 1
            continue
        edge = clk[clk < mine[0][0]][-1]
        print(f"sampling_edge_{k + 1}_ns = {edge * 1e9:.2f}")
        if np.min(np.abs(GLITCH_RISES - edge)) < 2e-9:
            glitch_starts += 1
        held.append(mine[0][1])
    if len(held) < 2:
        raise BenchError("fewer than two conversions with 10 comparisons")
    err = np.abs(codes + 0.5 - (512 + VIN / LSB))
    gain = abs(held[-1]) / VIN
    print(f"mode_cal_done_ns = {t_done * 1e9:.2f}")
    print(f"mode_cal_done_lead_ns = {(nxt[0] - t_done) * 1e9:.2f}")
    print(f"mode_glitch_starts = {glitch_starts}")
    print(f"mode_code_err_lsb = {err.max():.3f}")
    print(f"mode_first_held_dev_lsb = {abs(held[0] - held[-1]) / gain / LSB:.4f}")
    print(f"mode_faults = {glitch_starts + short + int(np.sum(err > 1.0))}")
    print(f"adc_mode_vdd_v = {vdd}")
    print(f"adc_mode_temp_c = {temp}")


if __name__ == "__main__":
    run(main)
