# ----------------------------------------------------------------------------------------------------
# cal_mismatch.py: calibration with mismatch against the model's search
# ----------------------------------------------------------------------------------------------------
"""Command bench of the row cal_vs_model (figure cal_mismatch.code_dev_steps, at most 1 step).

One run is one mismatch sample ($SIGNOFF_SEED, the kit's MIM and transistor mismatch) at one corner:
the whole ADC from reset through its calibration (CAL_SKIP low) to CAL_DONE, at the plan's bench
sources (VIN through 50 ohm a side, at VCM from 8 ns: it starts 0.9 V apart because the operating
point with VIN at VCM fails at ff_1p32V_125C; VREF and VCM 5 ohm, VDD 1 ohm, CLK 50 ohm with 100 ps
edges). The bench writes, in $SIGNOFF_DIR:
  leotrim_adc_cal.sp  a copy of the top level (ip/leotrim_adc.sp) with this sample's known errors:
                      extra capacitors of known size beside chosen capacitors (design review C1) and,
                      in the third sample, an 8 mV source in series with the comparator's INP input
                      (design review DR1). The product's top level has neither.
  cal_mismatch.sp     the deck: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, the copy, the sources, one
                      transient; it writes CAL_DONE, CAL_ERR and CLKC (cal_wave.txt) and echoes every
                      capacitor on a top plate or a trim array's middle node (the array's ports TPM,
                      TNM) as "CAP device farad".
and runs ngspice there; benches/cal_mismatch_post.py then gives the model the run's capacitances and
trim and compares every bank's a, b and code. Exits non-zero when the simulation fails, CAL_DONE does
not rise, CAL_ERR is high, or a CALSEQ line, a capacitor group or a value is missing.

Known errors (units of 4.348 fF, the typical unit; the kit's cparasitic, which follows the corner's
capacitance as the MIMs do, so each error is the same number of units at every corner). A
capacitor "heavy" by e: e between its top plate and its own bottom net. "Light" by e: e between its top
plate and the other half's net of the same capacitor, whose plate always moves the opposite way
(a negative weight in every differential move). Both halves alike, so the search sees both.
  sample 1: C5 (14 units) heavy by 1.6, C8 (126) light by 0.9   -> model codes 100 101 100 100 001
  sample 2: C6 (30) light by 1.15, C9 (254) heavy by 1.6         -> model codes 001 100 100 110 100
  sample 3: C7 (62) heavy by 1.0, and the 8 mV source at INP     -> model codes 100 100 011 100 100
Model codes are C9 C8 C7 C6 C5 for the nominal extracted array with these errors, the same at typical,
high and low capacitance, none of their searches near a rail; in 100 draws of the kit's MIM matching
no search saturated (python3 benches/cal_mismatch_choose.py EXTRACTED_NETLIST prints the nominal
case). Figures and flags printed: the corner (cal_mismatch_vdd_v, cal_mismatch_temp_c), the
comparisons counted (CLKC rises before CAL_DONE) and those the CALSEQ lines imply, CAL_DONE's time,
every bank's trim, a, b, code and the model's a, b, code, the trim code and step, cal_err and
code_dev_steps.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "ip"))
import cal_mismatch_post as post  # noqa: E402
import cal_order_post as order  # noqa: E402
import gen_cdac_array as sch  # noqa: E402

TOP = "leotrim_adc"
COPY = "leotrim_adc_cal"
UNIT_F = 4.348e-15          # typical cap_cmim unit, 1.65 um square
# (top plate side, net side, capacitor, units): net side == top side is heavy, the other side light
KNOWN_ERRORS = {
    1: [("p", "p", "5", 1.6), ("n", "n", "5", 1.6), ("p", "n", "8", 0.9), ("n", "p", "8", 0.9)],
    2: [("p", "n", "6", 1.15), ("n", "p", "6", 1.15), ("p", "p", "9", 1.6), ("n", "n", "9", 1.6)],
    3: [("p", "p", "7", 1.0), ("n", "n", "7", 1.0)],
}
DR1_SAMPLE = 3
DR1_OFFSET_V = 8e-3         # in series with the comparator's INP (top plate n): +8 mV of offset
# The run ends about 22 ns after CAL_DONE (cal_stop of benches/run_stop.sp). TSTOP only bounds it: the
# slowest corner's CAL_DONE (ss) plus a margin; the post-processing fails if CAL_DONE has not risen.
# CAL_DONE at tt: 955 ns (this bench at tt_1p20V_27C, sample 1); at ss later than 1.32 us (this bench at
# ss_1p08V_m40C, sample 3, stopped there by a failed time step in the MSB's search).
TSTOP = 2.3e-6
OPTIONS = "method=trap xmu=0.4 xtrtol=7 reltol=2e-3 itl4=60 klu rshunt=1e12"


def sample_of(seed: str | None) -> int:
    """Samples 1, 2, 3 are seeds 1, 2, 3 (signoff's fixed seeds); a run without a seed is sample 1."""
    return (int(seed) - 1) % 3 + 1 if seed else 1


def top_copy(text: str, sample: int) -> tuple[str, dict[str, str], list[str]]:
    """The bench's copy of the top level for one sample: the subcircuit renamed, the extra capacitors
    added, and for DR1_SAMPLE the source at the comparator's first input. Returns the text, the net
    aliases (a net behind the ideal source moves with its plate) and the lines added."""
    lines = text.splitlines()
    out, added, aliases = [], [], {}
    cmp_done = False
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".subckt") and low.split()[1] == TOP:
            line = re.sub(rf"(?i)^(\s*\.subckt\s+){TOP}\b", rf"\g<1>{COPY}", line)
        elif low.startswith(".ends"):
            for j, (ts, ns, cap, units) in enumerate(KNOWN_ERRORS[sample]):
                added.append(f"XCE{j} TOP{ts.upper()} B{ns.upper()}{cap} cparasitic c={units * UNIT_F * 1e15:.4f}f")
            if sample == DR1_SAMPLE:
                if not cmp_done:
                    raise post.BenchError("no comparator instance found in the top level")
            out.extend(["* ---- cal_mismatch: known errors of this sample (bench stimulus)"] + added)
            line = re.sub(rf"(?i)^(\s*\.ends)\s+{TOP}\b", rf"\g<1> {COPY}", line)
        elif sample == DR1_SAMPLE and not cmp_done and low.startswith("x") and _instance_of(lines, i) == "comparator":
            f = line.split()
            node = f[1]
            f[1] = f"{node}_DR1"
            line = " ".join(f)
            src = f"VDR1 {node}_DR1 {node} dc {DR1_OFFSET_V * 1e3:g}m"
            added.append(src)
            aliases[f"{node.lower()}_dr1"] = node.lower()
            cmp_done = True
        out.append(line)
    return "\n".join(out) + "\n", aliases, added


def _instance_of(lines: list[str], i: int) -> str:
    """The subcircuit of the instance that starts on line i (its continuation lines joined)."""
    f = lines[i].split()
    j = i + 1
    while j < len(lines) and lines[j].lstrip().startswith("+"):
        f += lines[j].lstrip()[1:].split()
        j += 1
    pos = [t for t in f if "=" not in t]
    return pos[-1].lower()


# the front end's order in calibration (benches/cal_order_post.py): gates, controls, plates, trim lines
ORDER = " ".join(order.save_list())


def deck(header: str, netlist: str, caps: list[str], vref: str) -> str:
    chunks = [caps[i:i + 40] for i in range(0, len(caps), 40)]
    reads = "\n".join("foreach d " + " ".join(c) + "\n  let cv = @$d[capacitance]\n  echo \"CAP $d $&cv\"\nend"
                      for c in chunks)
    return f"""cal_mismatch: whole Leotrim ADC, calibration from reset with the kit's mismatch (one sample)
.include {header}
.include {netlist}
.include leotrim_adc_cal.sp
.include {ROOT}/benches/run_stop.sp
.model cal_seq_rtl d_cosim simulation="{ROOT}/build/rtl/cal_sequencer.so" delay=300p
.option {OPTIONS}
* Start state: a power-up under reset, not an operating point: every node starts at 0 V (uic) and VDD,
* VREF and VCM ramp up in 2 ns while RST_N is low (at ff_1p32V_125C ngspice found an operating point only
* through its transient fallback; the power-up gives the same comparisons: design notes).
Vdd vdd_s 0 pwl(0 0 2n {{vdd}})
Rdd vdd_s vdd 1
Vref vref_s 0 pwl(0 0 2n {{vref}})
Rref vref_s vref 5
Vcm vcm_s 0 pwl(0 0 2n {{vcm}})
Rcm vcm_s vcm 5
* inputs: +0.9 V differential at t = 0 (chosen when the run began from an operating point, which ngspice
* did not find at ff_1p32V_125C with VIN at VCM),
* at VCM from 8 ns, before RST_N rises at 10 ns; calibration does not sample them
Vip vip_s 0 pwl(0 {{vcm+0.45}} 2n {{vcm+0.45}} 8n {{vcm}})
Rip vip_s vinp 50
Vin vin_s 0 pwl(0 {{vcm-0.45}} 2n {{vcm-0.45}} 8n {{vcm}})
Rin vin_s vinn 50
Vclk clk_s 0 pulse(0 {{vdd}} 50n 0.1n 0.1n 49.9n 100n)
Rclk clk_s clk 50
Vrst rst_n 0 pwl(0 0 10n 0 10.1n {{vdd}})
Vskip cal_skip 0 0
XADC vinp vinn vref vcm clk rst_n cal_skip d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy cal_done cal_err vdd 0 {COPY}
* the run ends about 22 ns after CAL_DONE rises (benches/run_stop.sp); TSTOP only bounds it
XSTOP cal_done run_done cal_stop
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(cal_err) v(run_done) {ORDER}
stop when v(run_done) > 0.5
* largest step 0.07 ns: with 0.1 ns the comparator's regeneration is integrated too coarsely to trust a
* close decision, and a step across CLKC's edge can leave Newton diverged (design notes)
tran 0.5n {TSTOP:g} 0 0.07n uic
* the time the run ended (by count, run_stop.sp), for the README's simulation-time table
let run_end_ns = time[length(time)-1]*1e9
echo "run_end_ns = $&run_end_ns"
wrdata cal_wave.txt v(cal_done) v(cal_err) v(xadc.clkc)
wrdata cal_order.txt {ORDER}
{reads}
echo CAPS_DONE
rusage all
.endc
.end
"""


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""


def main() -> None:
    env = os.environ
    run = Path(env.get("SIGNOFF_DIR", "."))
    header, netlist = env.get("SIGNOFF_HEADER", ""), env.get("SIGNOFF_NETLIST", "")
    if not (header and Path(header).is_file() and netlist and Path(netlist).is_file()):
        raise post.BenchError("no $SIGNOFF_HEADER or $SIGNOFF_NETLIST")
    vdd, temp = env.get("SIGNOFF_VDD"), env.get("SIGNOFF_TEMP")
    if vdd is None or temp is None:
        raise post.BenchError("corner not in the environment (SIGNOFF_VDD, SIGNOFF_TEMP)")
    vref = float(env.get("SIGNOFF_VREF", "1.0"))
    sample = sample_of(env.get("SIGNOFF_SEED"))
    print(f"cal_mismatch at corner {env.get('SIGNOFF_CORNER', '?')}, seed {env.get('SIGNOFF_SEED', 'none')}: "
          f"sample {sample}")
    print(f"cal_mismatch_vdd_v = {float(vdd):g}")
    print(f"cal_mismatch_temp_c = {float(temp):g}")
    text, aliases, added = top_copy((ROOT / "ip" / f"{TOP}.sp").read_text(), sample)
    for a in added:
        print(f"known error: {a}")
    (run / f"{COPY}.sp").write_text(text)
    full = Path(netlist).read_text() + "\n" + text
    flat = post.flatten(full, COPY, aliases=aliases)
    arr_inst = flat.instances.get(post.ARRAY, [])
    if len(arr_inst) != 1:
        raise post.BenchError(f"{len(arr_inst)} instances of {post.ARRAY}")
    amap = arr_inst[0].nets
    tops = {aliases.get(amap["topp"], amap["topp"]), aliases.get(amap["topn"], amap["topn"])}
    middles = {aliases.get(amap[f"t{s}m"], amap[f"t{s}m"]) for s in "pn" if f"t{s}m" in amap}
    keep = tops | middles
    caps = sorted({c.device for c in flat.caps
                   if {aliases.get(c.a, c.a), aliases.get(c.b, c.b)} & keep})
    (run / "cal_mismatch.sp").write_text(deck(header, netlist, caps, str(vref)))
    if not env.get("PDK_ROOT"):
        raise post.BenchError("PDK_ROOT is not set: the kit's OSDI models cannot be found")
    osdi = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (run / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    t0 = time.time()
    with open(run / "cal_mismatch.log", "w") as log, open(run / "cal_mismatch.err", "w") as err:
        rc = subprocess.run(["ngspice", "-b", "cal_mismatch.sp"], cwd=run, stdout=log, stderr=err).returncode
    wall = time.time() - t0
    log_text = (run / "cal_mismatch.log").read_text(errors="replace")
    wave = run / "cal_wave.txt"
    t_end = float(wave.read_text().rsplit("\n", 2)[-2].split()[0]) if wave.exists() else 0.0
    print(f"cal_mismatch_wall_s = {wall:.0f}")
    print(f"cal_mismatch_simulated_ns = {t_end * 1e9:.0f}")
    if t_end > 0:
        print(f"cal_mismatch_s_per_ns = {wall / (t_end * 1e9):.3f}")
    if rc != 0 or "CAPS_DONE" not in log_text:
        err_text = (run / "cal_mismatch.err").read_text(errors="replace")
        tail = "\n".join((log_text + err_text).splitlines()[-15:])
        raise post.BenchError(f"ngspice failed (exit {rc}); end of cal_mismatch.log:\n{tail}")
    if not (run / "cal_wave.txt").exists():
        raise post.BenchError("cal_wave.txt not written")
    counts = {sch.port(g.name, s): g.count for g in sch.groups() for s in "PN"}
    post.evaluate(full, log_text, (run / "cal_wave.txt").read_text(), vref, COPY,
                  aliases=aliases, counts=counts, vdd=float(vdd))
    if not (run / "cal_order.txt").exists():
        raise post.BenchError("cal_order.txt not written")
    try:
        order.evaluate((run / "cal_order.txt").read_text(), float(vdd))
    except order.OrderError as e:
        raise post.BenchError(f"calibration order: {e}") from e


if __name__ == "__main__":
    try:
        main()
    except (post.BenchError, ValueError, KeyError) as e:
        print(f"cal_mismatch: FAILED: {e}")
        sys.exit(1)
