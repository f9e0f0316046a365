# ----------------------------------------------------------------------------------------------------
# adc_decide_post.py: adc_decide's decisions against their residues
# ----------------------------------------------------------------------------------------------------
"""Post script of adc_decide (runs after ngspice, in $SIGNOFF_DIR).

For every comparison: the residue held before CLKC (V(top_n) - V(top_p)) and the decision (OUTP = 1
means V(top_n) > V(top_p)). The top plates carry the input times the gain g of the array, so a residue r
is r / (g LSB) in LSB of the input; g comes from the +-0.99 V conversions' first residues. Prints
  wrong_decisions    decisions that disagree with a residue of at least 0.25 LSB
  worst_residue_lsb  the largest residue (in LSB) decided the wrong way, 0 when none
  kick_mv            the largest |move| of V(top_n) - V(top_p) from CLKC's rise to the latch's take-over
                     (the mean of XA and XB 10 % of VDD below VDD), over the comparisons whose residue
                     is under 8 LSB (large residues unbalance the input pair fully and decide anyway)
  kick_valid_mv      the same until VALID's rise: it includes the latch's kick after the decision
and each conversion's code against the ideal code of its input (floor(x / LSB) + 512).
"""
import numpy as np

from adc_post import LSB, BenchError, at, comparisons, conversions_after_cal_done, corner, crossings, load, need, run

N_CONV = 9
FS = 0.99


def main() -> None:
    vdd, temp = corner()
    w = load("adc_decide")
    need(w, "v(x)", "v(clk)", "v(cal_done)", "v(xadc.valid)", "v(xadc.xcmp.xa)", "v(xadc.xcmp.xb)")
    t = w["time"]
    t_done, rises, codes = conversions_after_cal_done(w, vdd)
    comps = comparisons(w, vdd)
    if len(codes) < N_CONV or len(comps) < 10 * N_CONV:
        raise BenchError(f"{len(codes)} conversions and {len(comps)} comparisons, {N_CONV} and "
                         f"{10 * N_CONV} needed")
    gain = 0.5 * (abs(comps[0][1]) + abs(comps[10 * 7][1])) / FS
    print(f"decide_gain = {gain:.5f}")
    d = w["v(xadc.topn)"] - w["v(xadc.topp)"]
    valid = crossings(t, w["v(xadc.valid)"], vdd / 2)
    xm = 0.5 * (w["v(xadc.xcmp.xa)"] + w["v(xadc.xcmp.xb)"])
    takeover = crossings(t, xm, 0.9 * vdd, rising=False)
    wrong, worst, kick, kick_valid = 0, 0.0, 0.0, 0.0
    code_err = 0
    clk = crossings(t, w["v(clk)"], vdd / 2)
    for k in range(N_CONV):
        edge = clk[clk < comps[10 * k][0]][-1]
        x = float(at(t, w["v(x)"], edge))
        ideal = int(np.floor(x / LSB)) + 512
        code_err = max(code_err, abs(int(codes[k]) - ideal))
        line = []
        for i in range(10):
            tc, r, dec = comps[10 * k + i]
            r_lsb = r / (gain * LSB)
            bad = abs(r_lsb) >= 0.25 and dec != int(r > 0)
            if bad:
                wrong += 1
                worst = max(worst, abs(r_lsb))
            tv = valid[valid > tc][0]
            tx = takeover[takeover > tc]
            if len(tx) == 0 or tx[0] > tv:
                raise BenchError(f"no latch take-over between CLKC's rise at {tc * 1e9:.2f} ns and VALID")
            if abs(r_lsb) < 8:
                for stop, which in ((tx[0], "x"), (tv, "v")):
                    sel = (t >= tc) & (t <= stop)
                    m = float(np.max(np.abs(np.interp(np.r_[tc, t[sel], stop], t, d) - r))) * 1e3
                    if which == "x":
                        kick = max(kick, m)
                    else:
                        kick_valid = max(kick_valid, m)
            line.append(f"{r_lsb:+.2f}:{dec}{'!' if bad else ''}")
        print(f"# conversion {k + 1}: input {x / LSB:+.2f} LSB, code {codes[k]}, ideal {ideal}; "
              f"residue (LSB):decision " + " ".join(line))
        print(f"decide_code_{k + 1} = {codes[k]}")
        print(f"decide_ideal_{k + 1} = {ideal}")
    print(f"decide_code_err_max = {code_err}")
    print(f"wrong_decisions = {wrong}")
    print(f"worst_residue_lsb = {worst:.3f}")
    print(f"kick_mv = {kick:.3f}")
    print(f"kick_valid_mv = {kick_valid:.3f}")
    print(f"adc_decide_vdd_v = {vdd}")
    print(f"adc_decide_temp_c = {temp}")


if __name__ == "__main__":
    run(main)
