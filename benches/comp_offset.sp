* comp_offset: input offset of the comparator at zero trim (for fixed-seed mismatch samples)
* The offset (the V(INP)-V(INN) at which the decision flips) is found by bisection of a DC input over
* single comparisons from reset: 13 halvings of +-48 mV, resolution 0.012 mV.
* Decision of one comparison: sign of V(XB) - V(XA) at the end of the window (XA falls for OUTP).
VDD vdd 0 {vdd}
VSS vss 0 0
VCK clkc 0 PULSE(0 {vdd} 0.2n 30p 30p 10n 20n)
VCM cm 0 {vcm}
VIP inp cm dc 0
VIN cm inn dc 0
VLO lo 0 dc 0
VHI hi 0 dc {vdd}
VRF vref 0 dc {vref}
XD inp inn clkc lo hi lo lo lo lo lo lo op on va u5 u4 u3 u2 u1 u0 d5 d4 d3 d2 d1 d0 vref vdd vss comparator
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
echo "vdd_v = $&vd"
set vd_s = "$&vd"
destroy
let vd = $vd_s
let lo = -48m
let hi = 48m
let undec = 0
let k = 0
while k lt 13
  let mid = (lo + hi)/2
  let half = mid/2
  alter VIP dc = $&half
  alter VIN dc = $&half
  tran 5p 3.5n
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
let search_ok = (hi lt 47.9m) & (lo gt -47.9m)
let comp_vos_mv = (lo + hi)/2*1e3
echo "comp_vos_mv = $&comp_vos_mv"
echo "search_ok = $&search_ok"
echo "undecided_comparisons = $&undec"
.endc
.end
