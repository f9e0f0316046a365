* comp_trim: the comparator's offset trim on the top plates (design review DR1, R6, P1)
* The drawn array (cdac_array, extracted once the layout is built) with every plate on VCM (selected
* bank plates on VCM, the others on GND) and its trim capacitors: half P (topp, the comparator's INN)
* carries the TD array, half N (topn, INP) the TU array; the bridges' middle nodes mp, mn float
* (1 TOhm DC path). One comparison: top plates held at VCM +- VIN/2 by ideal switches
* until 0.5 ns, TMV rises at 0.6 ns (the trim moves), CLKC rises at 2.1 ns; decision = sign of
* V(XB) - V(XA) at 6 ns (XA falls for OUTP).
* Codes: the sequencer's offset-binary T, mapped as the RTL does: TRIM6 = T >= 64, magnitude
* M = TRIM6 ? T - 64 : min(64 - T, 63). Measured at T = 64, at both sides of every magnitude carry
* (M = 0/1, 1/2, 3/4, 7/8, 15/16, 31/32, 62/63) on each sign, and at T = 0 (the clamped rail, same as
* T = 1). For each code the threshold VTH(T) (the V(INP) - V(INN) at which the decision flips) comes
* from a bisection of the held input: 11 halvings of +-16 mV at T = 64, then 7 halvings of a 2 mV
* window about the threshold predicted from the codes already measured (a result on a window edge
* is flagged). shift(T) = -(VTH(T) - VTH(64)): raising T acts as a positive V(INP) - V(INN).
* Step rows: adjacent measured codes (T, T+1), T >= 1; linearity: shift(T) against (T - 64) x the
* mean step. Settling: with CLKC held low, TMV rises at 1 ns and falls at 7 ns at T = 127, 95, 33, 1;
* trim_move_ns = TMV's rise until V(INP) - V(INN) stays within 0.1 step of its moved value,
* trim_return_ns = TMV's fall until it stays within 0.1 step of its value before the move.
VDD vdd 0 {vdd}
VSS vss 0 0
VRF vref 0 {vref}
VCM vcm 0 {vcm}
VCK clkc 0 PULSE(0 {vdd} 2.1n 30p 30p 10n 20n)
VTM tmv 0 PULSE(0 {vdd} 0.6n 30p 30p 10n 20n)
VT6 t6 0 dc 0
VT5 t5 0 dc 0
VT4 t4 0 dc 0
VT3 t3 0 dc 0
VT2 t2 0 dc 0
VT1 t1 0 dc 0
VT0 t0 0 dc 0
* held input and ideal top switches
VIP rp vcm dc 0
VIN vcm rn dc 0
VSW sw 0 PWL(0 1 0.5n 1 0.52n 0)
SP topn rp sw 0 swm
SN topp rn sw 0 swm
.model swm sw vt=0.5 vh=0.1 ron=1 roff=1e13
XCA topp topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 0 vcm 0 0 vcm 0 0 vcm 0 0 vcm 0 0 vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 0 vcm 0 0 vcm 0 0 vcm 0 0 vcm 0 0 vcm
+ td5 td4 td3 td2 td1 td0 mp tu5 tu4 tu3 tu2 tu1 tu0 mn 0 cdac_array
RMP mp 0 1T
RMN mn 0 1T
XD topn topp clkc tmv t6 t5 t4 t3 t2 t1 t0 op on va tu5 tu4 tu3 tu2 tu1 tu0 td5 td4 td3 td2 td1 td0 vref vdd 0 comparator
Xw1 op vss cparasitic c=10f
Xw2 on vss cparasitic c=10f
Xw3 va vss cparasitic c=10f
.option method=gear reltol=1e-4
.csparam vddc={vdd}
.save v(xd.xa) v(xd.xb) v(topn) v(topp)
.control
set num_threads=1
let vd = vddc
echo "comp_trim_vdd_v = $&vd"
echo "comp_trim_temp_c = $temp"
* codes in measuring order (each predicted from those before it)
compose codes values 64 65 66 67 68 71 72 79 80 95 96 126 127 63 62 61 60 57 56 49 48 33 32 2 1 0
let nc = length(codes)
let vth = vector(128)
let have = vector(128)*0
let undec = 0
let edge = 0
let ic = 0
while ic lt nc
  let c = codes[ic]
  let sg = c ge 64
  let m = sg ? c - 64 : 64 - c
  let m = m gt 63 ? 63 : m
  let v6 = sg*vd
  let v5 = floor(m/32)*vd
  let v4 = (floor(m/16) - 2*floor(m/32))*vd
  let v3 = (floor(m/8) - 2*floor(m/16))*vd
  let v2 = (floor(m/4) - 2*floor(m/8))*vd
  let v1 = (floor(m/2) - 2*floor(m/4))*vd
  let v0 = (m - 2*floor(m/2))*vd
  alter VT6 dc = $&v6
  alter VT5 dc = $&v5
  alter VT4 dc = $&v4
  alter VT3 dc = $&v3
  alter VT2 dc = $&v2
  alter VT1 dc = $&v1
  alter VT0 dc = $&v0
  if ic eq 0
    let lo = -16m
    let hi = 16m
    let nit = 11
  else
* prediction: the nearest code measured before (on this sign, or T = 64) and the mean step so far
    let cp = codes[ic - 1]
    if (c eq 63) | (c eq 0)
      let cp = (c eq 63) ? 64 : 2
    end
* (from T = 64 the slope is the first step; a slope is never divided by cp - 64 = 0)
    let sl = 0.27m
    if cp ne 64
      let sl = (vth[64] - vth[cp])/(cp - 64)
    end
    if (cp eq 64) & (ic gt 1)
      let sl = vth[64] - vth[65]
    end
    let pred = vth[cp] - (c - cp)*sl
    if c eq 0
      let pred = vth[1]
    end
    let lo = pred - 1m
    let hi = pred + 1m
    let nit = 7
  end
  let lo0 = lo
  let hi0 = hi
  let k = 0
  while k lt nit
    let mid = (lo + hi)/2
    let half = mid/2
    alter VIP dc = $&half
    alter VIN dc = $&half
    tran 5p 6n
    let n = length(v(xd.xa))
    let dv = v(xd.xb)[n-1] - v(xd.xa)[n-1]
    if dv gt 0
      let hi = mid
    else
      let lo = mid
    end
    if abs(dv) lt vd/2
      let undec = undec + 1
    end
    destroy
    let k = k + 1
  end
  if (hi eq hi0) | (lo eq lo0)
    let edge = edge + 1
  end
  let vth[c] = (lo + hi)/2
  let have[c] = 1
  let vt = vth[c]*1e3
  let sh = -(vth[c] - vth[64])*1e3
  echo "code $&c trim6 $&sg magnitude $&m vth_mv = $&vt shift_mv = $&sh"
  let ic = ic + 1
end
let shift = -(vth - vth[64])*1e3
* adjacent measured pairs (T, T+1) with T >= 1
let smax = -1
let smin = 1
let np = 0
let j = 1
while j lt 127
  if have[j] & have[j + 1]
    let st = shift[j + 1] - shift[j]
    let np = np + 1
    if st gt smax
      let smax = st
    end
    if st lt smin
      let smin = st
    end
  end
  let j = j + 1
end
* every measured code rises with T (T >= 1), and linearity against (T - 64) x the mean step
let smean = (shift[127] - shift[1])/126
let mono = 1
let prev = -1e3
let inl = 0
let j = 1
while j le 127
  if have[j]
    if shift[j] le prev
      let mono = 0
    end
    let prev = shift[j]
    let e = abs(shift[j] - (j - 64)*smean)/smean
    if e gt inl
      let inl = e
    end
  end
  let j = j + 1
end
let trim_range_neg_mv = abs(shift[1])
let trim_range_pos_mv = shift[127]
let trim_step_max_mv = smax
let trim_step_min_mv = smin
let trim_step_mean_mv = smean
let trim_monotonic = mono & (smin gt 0)
let trim_inl_steps = inl
let trim_rail_mv = abs(shift[0] - shift[1])
let comp_vos_mv = vth[64]*1e3
let search_ok = (edge eq 0) & (np eq 16)
echo "trim_range_neg_mv = $&trim_range_neg_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_step_mean_mv = $&trim_step_mean_mv"
echo "trim_monotonic = $&trim_monotonic"
echo "trim_inl_steps = $&trim_inl_steps"
echo "trim_rail_mv = $&trim_rail_mv"
echo "comp_vos_mv = $&comp_vos_mv"
echo "search_ok = $&search_ok"
echo "undecided_comparisons = $&undec"
echo "window_edge_results = $&edge"
echo "adjacent_pairs = $&np"
* settling of the move and of the return, CLKC held low, at T = 127, 95, 33 and 1 (M = 63 and 31: in
* M = 31 the resting bit 5 must hold its net while the others lift the bridge's middle node)
alter @VCK[pulse] = [ 0 0 0 30p 30p 10n 20n ]
alter @VTM[pulse] = [ 0 $&vd 1n 30p 30p 6n 20n ]
alter VIP dc = 0
alter VIN dc = 0
let tmove = 0
let tret = 0
let sok = 1
foreach c 127 95 33 1
  let cc = $c
  let sg = cc ge 64
  let m = sg ? cc - 64 : 64 - cc
  let m = m gt 63 ? 63 : m
  let v6 = sg*vd
  let v5 = floor(m/32)*vd
  let v4 = (floor(m/16) - 2*floor(m/32))*vd
  let v3 = (floor(m/8) - 2*floor(m/16))*vd
  let v2 = (floor(m/4) - 2*floor(m/8))*vd
  let v1 = (floor(m/2) - 2*floor(m/4))*vd
  let v0 = (m - 2*floor(m/2))*vd
  alter VT6 dc = $&v6
  alter VT5 dc = $&v5
  alter VT4 dc = $&v4
  alter VT3 dc = $&v3
  alter VT2 dc = $&v2
  alter VT1 dc = $&v1
  alter VT0 dc = $&v0
  tran 5p 15n
  let dtop = v(topn) - v(topp)
  meas tran d0 find dtop at=0.95n
  meas tran d1 find dtop at=6.95n
  meas tran d2 find dtop at=15n
  let tol = 0.1*smean*1e-3
  let e1 = abs(dtop - d1)
  let e2 = abs(dtop - d0)
  let tm = -1
  let tr = -1
  meas tran tm when e1=$&tol fall=last from=1n to=6.95n
  meas tran tr when e2=$&tol fall=last from=7n to=15n
  let tm = tm - 1n
  let tr = tr - 7n
  let tmns = tm*1e9
  let trns = tr*1e9
  echo "settle code $&cc trim_move_ns = $&tmns trim_return_ns = $&trns"
  let tmove = (tm gt tmove) ? tm : tmove
  let tret = (tr gt tret) ? tr : tret
  let sok = sok & (tm gt 0) & (tr gt 0) & (abs(d2 - d0) lt tol)
  destroy
end
let trim_move_ns = tmove*1e9
let trim_return_ns = tret*1e9
let trim_settle_ok = sok
echo "trim_move_ns = $&trim_move_ns"
echo "trim_return_ns = $&trim_return_ns"
echo "trim_settle_ok = $&trim_settle_ok"
.endc
.end
