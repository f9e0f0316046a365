trim_loop: the offset trim in the calibration loop's timing, and the 8 mV trim search
* ----------------------------------------------------------------------------------------------------
* Design review DR1, R6, P1, P2. The comparator and its trim capacitors on the drawn array's top plates
* (every plate on VCM, banks at code 100, as in the trim search), both top switches, the trim code
* through the sequencer's output buffers (sg13g2_buf_1 from 50 ps edges, as its bridge gives) and TMV
* from the loop's a21o_1 (POST in, ACT and CAL_DONE low). A 0 V source VOS in series with the
* comparator's INP (top n) carries the search's offset. Sources: VREF and VCM 5 ohm, VDD 1 ohm.
*
* The loop's timing: one calibration step after a comparison, from that comparison's CLKC fall, as
* the whole ADC's trim search runs it (adc_convert's deck to 300 ns, development runs on commit 9009095
* at the three corners; the step of comparisons 1 to 7 with the shortest CLKC fall to CLKC rise):
*   corner          CLKC high  TMV falls  top sw. closes  code  top sw. opens  TMV rises  next CLKC
*   tt_1p20V_27C      1.69      -0.13        +0.22        +1.10     +7.07        +8.47      +14.24
*   ss_1p08V_m40C     3.38      -0.31        +0.42        +1.56     +9.89       +12.07      +20.10
*   ff_1p32V_125C     1.15      -0.13        +0.09        +0.90     +5.86        +6.98      +11.82
* (ns; the code changes with ACK, STEP + 0.3 ns; TMV 2.2 ns (ss) after the top switches open and
* 8.0 ns (ss) before CLKC). Another supply or temperature takes the shortest of the three.
* A run is two comparisons, A (reset, TMV, CLKC) and then B in this timing, or B alone after the
* same reset (the search's first comparison, as after RST_N). A reference holds TMV low through A: the
* same reset, top-switch and comparator history, without A's trim. Decision: sign of V(XB) - V(XA) at
* the end (XA falls for OUTP, DLAT = 1); a comparison undecided by then is decided 0, as the loop's
* timeout decides.
*
* 1. A code right after another: the reference of B (dref = V(top n) - V(top p) 4 ns after B's CLKC
*    time), then A -> B with B's CLKC held low, for A -> B = 63 -> 64 and back (every bit of
*    the offset-binary code flips), 0 -> 127 and back (sign-magnitude 0111111 <-> 1111111: both sides'
*    whole arrays), 1 -> 64 and back (0111111 <-> 1000000), 95 -> 96 and back, 33 -> 32 and back
*    (magnitude 011111 <-> 100000 on each side). step = (dref(127) - dref(1)) / 126. Residual =
*    |V(top n) - V(top p) - dref| at B's CLKC, in steps; margin = B's CLKC less the last time it
*    was over 0.1 step since the top switches opened (negative: not settled by CLKC).
* 2. The search: VOS = +8 mV, then -8 mV; the sequencer's rule (model/calibration.py, trim_search):
*    bit 6 to 0 set tentatively, cleared when DLAT = 1; each comparison after the previous tentative
*    code in the loop's timing (the first one after reset alone). Its end T_e: then VOS + x with x
*    bisected (7 halvings of +-4 steps, as references) for the flip at T_e; the cancelling code is
*    T_e + x / step, so the end lies |x| / step from it. Saturated: T_e = 0 or 127.
* Code mapping as the RTL: TRIM6 = T >= 64, magnitude M = TRIM6 ? T - 64 : min(64 - T, 63).
VDD vdd_s 0 {vdd}
RDD vdd_s vdd 1
VRF vref_s 0 {vref}
RRF vref_s vref 5
VCM vcm_s 0 {vcm}
RCM vcm_s vcm 5
VCK clkc 0 PWL(0 0 1n 0)
VPO post 0 PWL(0 0 1n 0)
VSW topsw 0 PWL(0 0 1n 0)
VB6 b6 0 PWL(0 0 1n 0)
VB5 b5 0 PWL(0 0 1n 0)
VB4 b4 0 PWL(0 0 1n 0)
VB3 b3 0 PWL(0 0 1n 0)
VB2 b2 0 PWL(0 0 1n 0)
VB1 b1 0 PWL(0 0 1n 0)
VB0 b0 0 PWL(0 0 1n 0)
* the sequencer's trim buffers and the loop's TMV gate
XB6 t6 b6 vdd 0 sg13g2_buf_1
XB5 t5 b5 vdd 0 sg13g2_buf_1
XB4 t4 b4 vdd 0 sg13g2_buf_1
XB3 t3 b3 vdd 0 sg13g2_buf_1
XB2 t2 b2 vdd 0 sg13g2_buf_1
XB1 t1 b1 vdd 0 sg13g2_buf_1
XB0 t0 b0 vdd 0 sg13g2_buf_1
XTMV tmv 0 0 post vdd 0 sg13g2_a21o_1
* top plates: the drawn array with its trim capacitors, both top switches
XCA topp topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 0 vcm 0 0 vcm 0 0 vcm 0 0 vcm 0 0 vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 0 vcm 0 0 vcm 0 0 vcm 0 0 vcm 0 0 vcm
+ td5 td4 td3 td2 td1 td0 mp tu5 tu4 tu3 tu2 tu1 tu0 mn 0 cdac_array
* the trim bridges' middle nodes touch no junction: 1 TOhm gives them a DC path in simulation only
RMP mp 0 1T
RMN mn 0 1T
XTP topp vcm vref topsw offp vdd 0 top_switch
XTN topn vcm vref topsw offn vdd 0 top_switch
VOS inp topn dc 0
XD inp topp clkc tmv t6 t5 t4 t3 t2 t1 t0 op on va tu5 tu4 tu3 tu2 tu1 tu0 td5 td4 td3 td2 td1 td0 vref vdd 0 comparator
Xw1 op 0 cparasitic c=10f
Xw2 on 0 cparasitic c=10f
Xw3 va 0 cparasitic c=10f
* rshunt: 1 pS on every node (50 ms with 50 fF): with the drawn array's trim at ss_1p08V_m40C nine of
* the runs' operating points failed without it (gmin and source stepping and the transient fallback)
.option method=gear reltol=1e-4 rshunt=1e12
.csparam vddc={vdd}
.save v(xd.xa) v(xd.xb) v(topn) v(topp) v(tmv)
.control
set num_threads=1
let vd = vddc
let tc = $temp
echo "trim_loop_vdd_v = $&vd"
echo "trim_loop_temp_c = $&tc"
* ---- the loop's intervals (see the header), from the comparison's CLKC fall; the shortest by default
let ckh = 1.15n
let dtf = -0.13n
let dsc = 0.09n
let dcd = 0.90n
let dso = 5.86n
let dtr = 6.98n
let dck = 11.82n
let known = 0
if (abs(vd - 1.32) lt 0.005) & (abs(tc - 125) lt 0.5)
  let known = 1
end
if (abs(vd - 1.2) lt 0.005) & (abs(tc - 27) lt 0.5)
  let ckh = 1.69n
  let dtf = -0.13n
  let dsc = 0.22n
  let dcd = 1.10n
  let dso = 7.07n
  let dtr = 8.47n
  let dck = 14.24n
  let known = 1
end
if (abs(vd - 1.08) lt 0.005) & (abs(tc + 40) lt 0.5)
  let ckh = 3.38n
  let dtf = -0.31n
  let dsc = 0.42n
  let dcd = 1.56n
  let dso = 9.89n
  let dtr = 12.07n
  let dck = 20.10n
  let known = 1
end
echo "loop_timing_of_corner = $&known"
let tmeas = 4n
let hv = vd/2
let vm = 0
* ---- run lists. Phase 0: references (TMV low through A); 1: pairs; 2: the search; 3: the bisection
compose refs values 64 63 127 1 96 95 32 33
compose pa values 63 64 0 127 1 64 95 96 33 32
compose pb values 64 63 127 0 64 1 96 95 32 33
let dref = vector(128)*0
let step = 0
let tol = 0
let resmax = 0
let marmin = 1e3
let ok = 1
let undec = 0
let edge = 0
let sat = 0
let errmax = 0
let tmv2ck = 1
let phase = 0
let ir = 0
let sg = 1
let trim = 0
let wgt = 64
let prev = -1
let lo = 0
let hi = 0
let kb = 0
while phase lt 4
* -- this run's codes (A, B), whether A runs first, whether B's CLKC rises, and VOS
  let two = 1
  let mv0 = 0
  let ckb = 1
  let vos = 0
  if phase eq 0
    let ca = refs[ir]
    let cb = refs[ir]
    let ckb = 0
  end
  if phase eq 1
    let ca = pa[ir]
    let cb = pb[ir]
    let mv0 = 1
    let ckb = 0
  end
  if phase eq 2
    let cb = trim + wgt
    let ca = (prev ge 0) ? prev : cb
    let two = prev ge 0
    let mv0 = 1
    let vos = sg*8m
  end
  if phase eq 3
    let ca = trim
    let cb = trim
    let vos = sg*8m + (lo + hi)/2
  end
  alter VOS dc = $&vos
* -- sign-magnitude bits of A and B (as the RTL maps them)
  let s = ca ge 64
  let m = s ? ca - 64 : 64 - ca
  let m = m gt 63 ? 63 : m
  let a6 = s*vd
  let a5 = floor(m/32)*vd
  let a4 = (floor(m/16) - 2*floor(m/32))*vd
  let a3 = (floor(m/8) - 2*floor(m/16))*vd
  let a2 = (floor(m/4) - 2*floor(m/8))*vd
  let a1 = (floor(m/2) - 2*floor(m/4))*vd
  let a0 = (m - 2*floor(m/2))*vd
  let s = cb ge 64
  let m = s ? cb - 64 : 64 - cb
  let m = m gt 63 ? 63 : m
  let c6 = s*vd
  let c5 = floor(m/32)*vd
  let c4 = (floor(m/16) - 2*floor(m/32))*vd
  let c3 = (floor(m/8) - 2*floor(m/16))*vd
  let c2 = (floor(m/4) - 2*floor(m/8))*vd
  let c1 = (floor(m/2) - 2*floor(m/4))*vd
  let c0 = (m - 2*floor(m/2))*vd
* -- timeline: A from 0.2 ns (reset, TMV unless a reference, CLKC), then B from A's CLKC fall; B alone:
* its reset at 0.2 ns
  let tsc0 = 0.2n
  let tso0 = tsc0 + dso - dsc
  let ttr0 = tso0 + dtr - dso
  let tck0 = ttr0 + dck - dtr
  let tcf0 = two ? tck0 + ckh : tsc0 - dsc
  let ttf = tcf0 + dtf
  let tsc1 = tcf0 + dsc
  let tcd = tcf0 + dcd
  let tso1 = tcf0 + dso
  let ttr1 = tcf0 + dtr
  let tck1 = tcf0 + dck
  let tend = tck1 + tmeas
  let cbv = ckb*vd
  let pv = mv0*vd
  let p1 = tcd - 25p
  let p2 = tcd + 25p
  alter @VB6[pwl] = [ 0 $&a6 $&p1 $&a6 $&p2 $&c6 $&tend $&c6 ]
  alter @VB5[pwl] = [ 0 $&a5 $&p1 $&a5 $&p2 $&c5 $&tend $&c5 ]
  alter @VB4[pwl] = [ 0 $&a4 $&p1 $&a4 $&p2 $&c4 $&tend $&c4 ]
  alter @VB3[pwl] = [ 0 $&a3 $&p1 $&a3 $&p2 $&c3 $&tend $&c3 ]
  alter @VB2[pwl] = [ 0 $&a2 $&p1 $&a2 $&p2 $&c2 $&tend $&c2 ]
  alter @VB1[pwl] = [ 0 $&a1 $&p1 $&a1 $&p2 $&c1 $&tend $&c1 ]
  alter @VB0[pwl] = [ 0 $&a0 $&p1 $&a0 $&p2 $&c0 $&tend $&c0 ]
  let w1 = tsc1 - 25p
  let w2 = tsc1 + 25p
  let w3 = tso1 - 25p
  let w4 = tso1 + 25p
  let q1 = ttr1 - 25p
  let q2 = ttr1 + 25p
  let k1 = tck1 - 15p
  let k2 = tck1 + 15p
  if two
    let w5 = tsc0 - 25p
    let w6 = tsc0 + 25p
    let w7 = tso0 - 25p
    let w8 = tso0 + 25p
    let q3 = ttr0 - 25p
    let q4 = ttr0 + 25p
    let q5 = ttf - 25p
    let q6 = ttf + 25p
    let k3 = tck0 - 15p
    let k4 = tck0 + 15p
    let k5 = tcf0 - 15p
    let k6 = tcf0 + 15p
    alter @VSW[pwl] = [ 0 0 $&w5 0 $&w6 $&vd $&w7 $&vd $&w8 0 $&w1 0 $&w2 $&vd $&w3 $&vd $&w4 0 $&tend 0 ]
    alter @VPO[pwl] = [ 0 0 $&q3 0 $&q4 $&pv $&q5 $&pv $&q6 0 $&q1 0 $&q2 $&vd $&tend $&vd ]
    alter @VCK[pwl] = [ 0 0 $&k3 0 $&k4 $&vd $&k5 $&vd $&k6 0 $&k1 0 $&k2 $&cbv $&tend $&cbv ]
  else
    alter @VSW[pwl] = [ 0 0 $&w1 0 $&w2 $&vd $&w3 $&vd $&w4 0 $&tend 0 ]
    alter @VPO[pwl] = [ 0 0 $&q1 0 $&q2 $&vd $&tend $&vd ]
    alter @VCK[pwl] = [ 0 0 $&k1 0 $&k2 $&cbv $&tend $&cbv ]
  end
  tran 10p $&tend 0 50p
  let n = length(v(xd.xa))
  let dv = v(xd.xb)[n-1] - v(xd.xa)[n-1]
  let dl = dv gt vd/2
  if ckb & (abs(dv) lt vd/2)
    let undec = undec + 1
  end
  let dtop = v(topn) - v(topp)
  let dfin = dtop[n-1]
* TMV's rise to B's CLKC time, as simulated (the a21o's delay included)
  let th = -1
  meas tran th when v(tmv)=$&hv rise=last
  if th gt 0
    let tmv2ck = ((tck1 - th) lt tmv2ck) ? tck1 - th : tmv2ck
  else
    let ok = 0
  end
* -- phase 0: the clean reference of each code
  if phase eq 0
    let dref[cb] = dfin
    let dm = dfin*1e3
    echo "reference code $&cb dtop_mv = $&dm"
    let ir = ir + 1
    if ir ge length(refs)
      let dref[0] = dref[1]
      let step = (dref[127] - dref[1])/126
      let tol = 0.1*step
      let stmv = step*1e3
      echo "trim_loop_step_mv = $&stmv"
      if step le 0
        let ok = 0
        let step = 1
      end
      let phase = 1
      let ir = 0
    end
  else
* -- phase 1: the residual at B's CLKC and the settling margin
  if phase eq 1
    let e = abs(dtop - dref[cb])
    meas tran eck find e at=$&tck1
    meas tran eop find e at=$&tso1
    let ts = -1
    meas tran ts when e=$&tol fall=last from=$&tso1 to=$&tend
    if ts lt 0
      let ts = (eop lt tol) ? tso1 : tend
    end
    if abs(dfin - dref[cb]) ge tol
      let ts = tend
    end
    let res = eck/step
    let mar = (tck1 - ts)*1e9
    echo "pair $&ca -> $&cb residual_steps = $&res margin_ns = $&mar"
    let resmax = (res gt resmax) ? res : resmax
    let marmin = (mar lt marmin) ? mar : marmin
    let ir = ir + 1
    if ir ge length(pa)
      let phase = 2
    end
  else
* -- phase 2: one comparison of the search
  if phase eq 2
    let vm = sg*8
    if two
      echo "search vos_mv = $&vm code $&cb after $&ca dlat = $&dl"
    else
      echo "search vos_mv = $&vm code $&cb after reset dlat = $&dl"
    end
    let trim = dl ? trim : cb
    let prev = cb
    let wgt = wgt/2
    if wgt lt 1
      let sat = sat + ((trim eq 0) | (trim eq 127))
      echo "search vos_mv = $&vm end_code = $&trim"
      let phase = 3
      let lo = -4*step
      let hi = 4*step
      let kb = 0
    end
  else
* -- phase 3: the flip at the search's end, x bisected
    if dl
      let hi = (lo + hi)/2
    else
      let lo = (lo + hi)/2
    end
    let kb = kb + 1
    if kb ge 7
      let x = (lo + hi)/2
      if (lo eq -4*step) | (hi eq 4*step)
        let edge = edge + 1
      end
      let err = abs(x)/step
      let xm = x*1e3
      let vm = sg*8
      echo "search vos_mv = $&vm end_code = $&trim flip_x_mv = $&xm error_steps = $&err"
      let errmax = (err gt errmax) ? err : errmax
      if sg gt 0
        echo "trim_search_code_pos = $&trim"
        let sg = -1
        let trim = 0
        let wgt = 64
        let prev = -1
        let phase = 2
      else
        echo "trim_search_code_neg = $&trim"
        let phase = 4
      end
    end
  end
  end
  end
  destroy
end
let trim_loop_residual_steps = resmax
let trim_loop_margin_ns = marmin
let trim_loop_tmv_to_clkc_ns = tmv2ck*1e9
let trim_search_err_steps = errmax
let trim_search_saturated = sat
let trim_loop_ok = ok & (edge eq 0)
echo "trim_loop_residual_steps = $&trim_loop_residual_steps"
echo "trim_loop_margin_ns = $&trim_loop_margin_ns"
echo "trim_loop_tmv_to_clkc_ns = $&trim_loop_tmv_to_clkc_ns"
echo "trim_search_err_steps = $&trim_search_err_steps"
echo "trim_search_saturated = $&trim_search_saturated"
echo "undecided_comparisons = $&undec"
echo "window_edge_results = $&edge"
echo "trim_loop_ok = $&trim_loop_ok"
.endc
.end
