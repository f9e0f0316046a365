# ------------------------------------------------------------------------------------------------
# fe_margin_post.py: sampling order of the front end, from its waveforms
# ------------------------------------------------------------------------------------------------
"""Post script of the fe_margin bench (benches/fe_margin.sp). Reads $SIGNOFF_DIR/fe_margin.raw.

Off thresholds: each test device of the deck is at its off threshold where it carries 100 nA * W/L
with 50 mV across; its gate ramps slowly, so the gate level at that current is read from the run:
  top switch: VCM + Vt of its 1-um finger (source VCM)
  bottom plates: VIN + Vt of the narrowest NMOS (0.15 um, the highest threshold: it stops conducting
  first as its gate falls) and VIN - |Vt| of the narrowest PMOS (0.3 um), at the run's VIN levels.
A bottom-plate gate is counted at a sampling edge only when its device conducted before the edge.
Bottom-plate gates: each sampler's boosted gate G and its auxiliary gates TRKP (NMOS) and TRKB (PMOS),
and each selected bank plate's gates (TRKNi, TRKBi), against both sides' VIN levels.
Prints, all in ns unless named otherwise (min over both sampling edges unless said):
  fe_top_first_ns       from the later top switch's gate crossing VCM + Vt for good (its last falling
                        crossing within 8 ns of the edge) to the first
                        bottom-plate gate crossing its threshold (row: the top plates open first)
  fe_margin_need_ns     the margin that threshold mismatch and the slopes at the crossings take:
                        4 sigma of each device's Vt (the kit's A_VT: NMOS 3.9, PMOS 2.2 mV um) over its
                        gate's slope, bottom plus top (the top gate's slope at its last crossing), the
                        worst gate
  fe_order_slack_ns     least of (bottom gate's crossing - top crossing - that gate's need): the margin
                        left once mismatch has taken its share (row)
  fe_sense_ns           from the later top gate's crossing to OFF rising (OFF never comes early)
  fe_act_after_off_ns   from OFF rising to ACT rising
  fe_act_after_samp_ns  from the last bottom-plate gate's crossing to ACT rising (the drivers move
                        the plates only once every sampler switch is off)
  fe_bbm_ns             from ACT falling to TRK rising, every tracking start (break before make)
  fe_boost_before_trk_ns  from both top gates reaching 90 % of their boosted level to TRK rising
  fe_topsw_to_trk_ns    TOPSW rising to TRK rising (printed)
  fe_conv_to_top_off_ns CONV rising to the later top gate's crossing: the sampling instant (printed)
  fe_conv_to_act_ns     CONV rising to ACT rising: the front end's share of the conversion (printed)
  fe_early_bank_err_lsb held charge error that the selected bank plates would leave if their gates
                        opened before the top switches: each plate's jump as its gate opens (its
                        channel charge) times its units, summed per side, differential, over the
                        sampled 504 units, in LSB (1.953 mV); the worse edge
  fe_meas_ok            1 when every threshold and crossing was found
Exits non-zero when the raw file, a vector or a crossing is missing.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from samp_stress_post import Nodes, cross, read_raw  # noqa: E402

LSB = 2.0 / 1024
SAMPLED_UNITS = 502 + 2
A_VT = {"n": 3.9e-3, "p": 2.2e-3}            # V um, the kit's mismatch parameters
EDGES = [(27e-9, 1.0, 0.0), (73e-9, 0.55, 0.45)]   # CONV rises, (VINP, VINN) held
STARTS = [4e-9, 50e-9, 96e-9]                 # CONV falls: tracking starts
LEVELS = {0.0: 0, 0.45: 1, 0.55: 2, 1.0: 3}   # test devices' source levels
# selected bank capacitors: (instance, NMOS gate, PMOS gate, p plate, n plate, units)
BANKS = [("xk9", "trkn2", "trkb2", "kp9c", "kn9c", 2.0), ("xk8", "trkn2", "trkb2", "kp8c", "kn8c", 2.0),
         ("xk7", "trkn2", "trkb2", "kp7c", "kn7c", 2.0), ("xk6", "trkn2", "trkb2", "kp6c", "kn6c", 2.0),
         ("xk5", "trkn0", "trkb0", "kp5a", "kn5a", 0.5), ("xk5", "trkn1", "trkb1", "kp5b", "kn5b", 1.0)]


def fail(msg: str) -> None:
    print(f"fe_margin_post: FAILED: {msg}")
    print("fe_meas_ok = 0")
    sys.exit(1)


def need(x, what):
    if x is None:
        fail(f"no crossing: {what}")
    return x


def threshold(v, gate, branch, w_um, pmos):
    """Gate level at which the test device carries 100 nA * W/L (NMOS: gate rising; PMOS: falling)."""
    i = np.abs(v(branch))
    g = v(gate)
    target = 100e-9 * w_um / 0.13
    t = need(cross(v.t, i, target, True, 1e-9), f"{branch} reaching {target * 1e9:.0f} nA")
    return float(np.interp(t, v.t, g))


def cross_last(t, y, level, t0, t1):
    """Last falling crossing of level in [t0, t1] (the gate may dip below and come back before it falls
    for good: at ss the top gate sits near VDD ~ VCM + Vt until the bootstrap's discharge starts)."""
    m = np.nonzero((t >= t0) & (t <= t1))[0]
    if len(m) < 2:
        return None
    yy = y[m]
    hit = np.nonzero((yy[1:] <= level) & (yy[:-1] > level))[0]
    if len(hit) == 0:
        return None
    i = m[hit[-1]]
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def slope(t, y, at):
    """|dy/dt| in V/ns at time at, over 20 ps either side."""
    y0, y1 = np.interp([at - 20e-12, at + 20e-12], t, y)
    return abs(y1 - y0) / 40e-3


def main() -> None:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, vec = read_raw(run / "fe_margin.raw")
    v = Nodes(t, vec)
    vdd = float(np.median(v("vdd_s")))
    th_top = threshold(v, "gn", "vdt#branch", 1.0, False)
    th_n = {s: threshold(v, "gn", f"vdn{k}#branch", 0.15, False) for s, k in LEVELS.items()}
    th_p = {s: threshold(v, "gp", f"vdp{k}#branch", 0.3, True) for s, k in LEVELS.items()}
    print(f"fe_top_off_level_v = {th_top:.4f}")
    print("fe_nmos_off_level_v: " + " ".join(f"{s:g}V:{th_n[s]:.3f}" for s in LEVELS))
    print("fe_pmos_off_level_v: " + " ".join(f"{s:g}V:{th_p[s]:.3f}" for s in LEVELS))
    sig = {"n": A_VT["n"] / np.sqrt(0.15 * 0.13), "p": A_VT["p"] / np.sqrt(0.3 * 0.13)}
    sig_top = A_VT["n"] / np.sqrt(4.0 * 0.13)

    first, margin_need, slack, sense, act_off, act_samp, early, c2top, c2act = [], [], [], [], [], [], [], [], []
    for e, vp, vn in EDGES:
        tops = [need(cross_last(t, v(g), th_top, e, e + 8e-9), f"{g} below VCM + Vt") for g in ("xtp.g", "xtn.g")]
        t_top = max(tops)
        s_top = min(slope(t, v(g), x) for g, x in zip(("xtp.g", "xtn.g"), tops))
        gates = []   # (name, node, kind, VIN level)
        for side, lvl in (("p", vp), ("n", vn)):
            gates += [(f"sampler {side} G", f"xs{side}.g", "n", lvl),
                      (f"sampler {side} TRKP", f"xs{side}.trkp", "n", lvl),
                      (f"sampler {side} TRKB", f"xs{side}.trkb", "p", lvl)]
            for inst, gn, gp, _, _, _ in BANKS:
                gates += [(f"bank {inst}.{gn} ({side})", f"{inst}.{gn}", "n", lvl),
                          (f"bank {inst}.{gp} ({side})", f"{inst}.{gp}", "p", lvl)]
        i0 = int(np.searchsorted(t, e))
        hits = {}
        for name, node, kind, lvl in gates:
            y = v(node)
            th = th_n[lvl] if kind == "n" else th_p[lvl]
            on = y[i0] > th if kind == "n" else y[i0] < th
            if not on:
                continue
            tc = need(cross(t, y, th, kind == "p", e), f"{name} crossing its threshold")
            hits[name] = tc
            need_ns = 4 * sig[kind] / max(slope(t, y, tc), 1e-3) + 4 * sig_top / max(s_top, 1e-3)
            margin_need.append(need_ns * 1e-9)
            slack.append(tc - t_top - need_ns * 1e-9)
        if not hits:
            fail(f"no bottom-plate gate was conducting at {e * 1e9:.0f} ns")
        worst = min(hits, key=hits.get)
        t_off = need(cross(t, v("off"), vdd / 2, True, e), "OFF rising")
        t_act = need(cross(t, v("act"), vdd / 2, True, e), "ACT rising")
        first.append(hits[worst] - t_top)
        sense.append(t_off - t_top)
        act_off.append(t_act - t_off)
        act_samp.append(t_act - max(hits.values()))
        c2top.append(t_top - e)
        c2act.append(t_act - e)
        # early-bank error: each selected plate's jump from TRK's fall until both halves of its gate
        # have reached 5 % of a rail
        t_trk = need(cross(t, v("trk"), 0.95 * vdd, False, e), "TRK falling")
        q = {"p": 0.0, "n": 0.0}
        for inst, gn, gp, pp, pn, units in BANKS:
            t_done = max(need(cross(t, v(f"{inst}.{gn}"), 0.05 * vdd, False, e), f"{inst}.{gn} low"),
                         need(cross(t, v(f"{inst}.{gp}"), 0.95 * vdd, True, e), f"{inst}.{gp} high"))
            for side, plate in (("p", pp), ("n", pn)):
                jump = np.interp(t_done, t, v(plate)) - np.interp(t_trk, t, v(plate))
                q[side] += units * jump
        early.append(abs(q["p"] - q["n"]) / SAMPLED_UNITS / LSB)
        print(f"fe_edge_{e * 1e9:.0f}ns: top gates below VCM+Vt at +{(t_top - e) * 1e9:.3f} ns, OFF at "
              f"+{(t_off - e) * 1e9:.3f}, TRK at +{(t_trk - e) * 1e9:.3f}, first bottom gate ({worst}) at "
              f"+{(hits[worst] - e) * 1e9:.3f}, last at +{(max(hits.values()) - e) * 1e9:.3f}, "
              f"ACT at +{(t_act - e) * 1e9:.3f}")

    bbm, boost, tsw_trk = [], [], []
    for s in STARTS:
        t_tsw = need(cross(t, v("topsw"), vdd / 2, True, s), "TOPSW rising")
        t_trk = need(cross(t, v("trk"), vdd / 2, True, s), "TRK rising")
        t_actf = cross(t, v("act"), vdd / 2, False, s - 0.5e-9, t_trk)
        if t_actf is None:
            if v("act")[int(np.searchsorted(t, s))] > vdd / 2:
                fail("ACT still high when TRK rose")
            t_actf = s
        t90 = []
        for g in ("xtp.g", "xtn.g"):
            g0 = np.interp(t_tsw, t, v(g))
            g1 = float(np.max(v(g)[(t >= t_trk) & (t <= t_trk + 5e-9)]))
            t90.append(need(cross(t, v(g), g0 + 0.9 * (g1 - g0), True, t_tsw), f"{g} boosted"))
        bbm.append(t_trk - t_actf)
        boost.append(t_trk - max(t90))
        tsw_trk.append(t_trk - t_tsw)
        print(f"fe_start_{s * 1e9:.0f}ns: TOPSW up at +{(t_tsw - s) * 1e9:.3f} ns, top gates at 90 % at "
              f"+{(max(t90) - s) * 1e9:.3f}, ACT down at +{(t_actf - s) * 1e9:.3f}, TRK up at "
              f"+{(t_trk - s) * 1e9:.3f}")

    ns = lambda x: min(x) * 1e9
    print(f"fe_top_first_ns = {ns(first):.4f}")
    print(f"fe_margin_need_ns = {max(margin_need) * 1e9:.4f}")
    print(f"fe_order_slack_ns = {ns(slack):.4f}")
    print(f"fe_sense_ns = {ns(sense):.4f}")
    print(f"fe_act_after_off_ns = {ns(act_off):.4f}")
    print(f"fe_act_after_samp_ns = {ns(act_samp):.4f}")
    print(f"fe_bbm_ns = {ns(bbm):.4f}")
    print(f"fe_boost_before_trk_ns = {ns(boost):.4f}")
    print(f"fe_topsw_to_trk_ns = {ns(tsw_trk):.4f}")
    print(f"fe_conv_to_top_off_ns = {max(c2top) * 1e9:.4f}")
    print(f"fe_conv_to_act_ns = {max(c2act) * 1e9:.4f}")
    print(f"fe_early_bank_err_lsb = {max(early):.4f}")
    print("fe_meas_ok = 1")


if __name__ == "__main__":
    main()
