* comp_trim: design review DR1, offset trim of the comparator
* For each trim code T = 0..63 the input offset (the V(INP)-V(INN) at which the decision flips) is
* found by bisection of a DC input over single comparisons from reset, 11 halvings of +-16 mV
* (resolution 0.016 mV). shift(T) = -(Vth(T) - Vth(32)): raising T acts as a positive input.
* Decision of one comparison: sign of V(XB) - V(XA) at the end of the window (XA falls for OUTP).
VDD vdd 0 {vdd}
VSS vss 0 0
VCK clkc 0 PULSE(0 {vdd} 0.2n 30p 30p 10n 20n)
VCM cm 0 {vcm}
VIP inp cm dc 0
VIN cm inn dc 0
VT0 t0 0 dc 0
VT1 t1 0 dc 0
VT2 t2 0 dc 0
VT3 t3 0 dc 0
VT4 t4 0 dc 0
VT5 t5 0 dc 0
XD inp inn clkc t5 t4 t3 t2 t1 t0 op on va vdd vss comparator
Xw1 op vss cparasitic c=10f
Xw2 on vss cparasitic c=10f
Xw3 va vss cparasitic c=10f
.option method=gear reltol=1e-4
.save v(xd.xa) v(xd.xb) v(vdd)
.control
set num_threads=1
echo "temp_c = $temp"
op
let vd = v(vdd)
set vd_s = "$&vd"
destroy
let vd = $vd_s
let vth = vector(64)
let undec = 0
let edge = 0
set tstop = 3.5n
* codes 32 and up, then 31 down: each search is a window of +-1.2 mV around the threshold
* predicted from the previous code (first: +-16 mV at T = 32); a result on a window edge is flagged
set codes = ( 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 )
foreach code $codes
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32)
  let v0 = b0*vd
  let v1 = b1*vd
  let v2 = b2*vd
  let v3 = b3*vd
  let v4 = b4*vd
  let v5 = b5*vd
  alter VT0 dc = $&v0
  alter VT1 dc = $&v1
  alter VT2 dc = $&v2
  alter VT3 dc = $&v3
  alter VT4 dc = $&v4
  alter VT5 dc = $&v5
  if c eq 32
    let lo = -16m
    let hi = 16m
    let nit = 11
  end
  if c gt 32
    let lo = vth[c - 1] - 1.2m
    let hi = vth[c - 1] + 0.4m
    let nit = 7
  end
  if c eq 31
    let lo = vth[32] - 0.4m
    let hi = vth[32] + 1.2m
  end
  if c lt 31
    let lo = vth[c + 1] - 0.4m
    let hi = vth[c + 1] + 1.2m
  end
  let lo0 = lo
  let hi0 = hi
  let k = 0
  while k lt nit
    let mid = (lo + hi)/2
    let half = mid/2
    alter VIP dc = $&half
    alter VIN dc = $&half
    tran 5p $tstop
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
  let vt = vth[c]*1e3
  echo "code $code vth_mv = $&vt"
end
let shift = -(vth - vth[32])*1e3
let st = vector(63)
let j = 0
while j lt 63
  let st[j] = shift[j + 1] - shift[j]
  let j = j + 1
end
let trim_range_neg_mv = abs(shift[0])
let trim_range_pos_mv = shift[63]
let trim_step_max_mv = vecmax(st)
let trim_step_min_mv = vecmin(st)
let trim_step_mean_mv = (shift[63] - shift[0])/63
let comp_vos_mv = vth[32]*1e3
let trim_monotonic = trim_step_min_mv gt 0
let search_ok = (edge eq 0)
echo "trim_range_neg_mv = $&trim_range_neg_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_step_mean_mv = $&trim_step_mean_mv"
echo "trim_monotonic = $&trim_monotonic"
echo "comp_vos_mv = $&comp_vos_mv"
echo "search_ok = $&search_ok"
echo "undecided_comparisons = $&undec"
* offset sigma from device areas and the kit's mismatch data (sg13g2_lv_nmos_delvto_mm = 3.9 mV.um per
* device): input pair W=16u L=0.5u, sqrt(2)*3.9/sqrt(8) mV; the latch pair (2u x 0.13u) divided by the
* integration gain is not in this figure (fixed-seed samples of this bench give the whole offset)
let comp_vos_sigma_pair_mv = sqrt(2)*3.9/sqrt(16*0.5)
echo "comp_vos_sigma_pair_mv = $&comp_vos_sigma_pair_mv"
.endc
.end
