* comp_noise: comparator input-referred noise, estimate from .noise (schematic)
* Method (integrating-phase estimate of a StrongARM):
* 1. A transient of the whole comparator (0.98 mV input, trim at zero) gives the integration time
*    t_int from the tail turning on (internal CK at 50%) to latch take-over, taken as the instant the
*    latch nodes XA/XB (mean) have fallen 10% of VDD, and the voltages of DP/DN/XA/XB/TAIL/CKD there.
* 2. A second comp_core, frozen at that instant: CK at VDD, CKD, DP/DN/XA/XB held by DC sources at the
*    transient's values; output = differential current into DP/DN (noiseless CCVS, 1 V/mA).
* 3. The charge integrated on DP-DN over t_int has the window |H(f)|^2 = t_int^2 sinc^2(pi f t_int),
*    the signal charge is Gm Vin t_int, so the input-referred variance is
*    vn^2 = integral of inoise(f)^2 sinc^2(pi f t_int) df (10 kHz .. 100 GHz; below 10 kHz flicker
*    drifts slower than 1000 conversions and is taken out by the start-up trim, like offset).
* Latch-phase noise is not in this estimate (it is divided by the integration gain).
VDD vdd 0 {vdd}
VSS vss 0 0
VCK clkc 0 PULSE(0 {vdd} 1n 50p 50p 5n 10n)
VHI hi 0 {vdd}
VLO lo 0 0
VR vref 0 {vref}
EP inp 0 vol='vcm + 0.49m'
EN inn 0 vol='vcm - 0.49m'
XD inp inn clkc lo hi lo lo lo lo lo lo op on va u5 u4 u3 u2 u1 u0 d5 d4 d3 d2 d1 d0 vref vdd vss comparator
Xw1 op vss cparasitic c=10f
Xw2 on vss cparasitic c=10f
Xw3 va vss cparasitic c=10f
* frozen core
.param vdpf=0.8 vxf=1.0 vckdf=0.8
VINF inpf 0 dc {vcm} ac 1
VINN innf 0 dc {vcm}
VCKF ckf 0 {vdd}
VCKDF ckdf 0 {vckdf}
VDPF dpf_s 0 {vdpf}
VDNF dnf_s 0 {vdpf}
VDPA dpf_s dpf 0
VDNA dnf_s dnf 0
VXAF xaf 0 {vxf}
VXBF xbf 0 {vxf}
XF inpf innf ckf ckdf dpf dnf xaf xbf vdd vss comp_core
H1 n1 0 VDPA 1k
H2 nout n1 VDNA -1k
.option method=gear reltol=1e-4
.save v(nout) inoise_spectrum onoise_spectrum inoise_total onoise_total v(xf.tail) i(VDPA) i(VDNA) v(clkc) v(xd.ck) v(xd.dp) v(xd.dn) v(xd.xa) v(xd.xb) v(xd.xc.tail) v(xd.ckd)
.control
set num_threads=1
echo "temp_c = $temp"
tran 1p 4n
let vdd0 = v(xd.xa)[0]
echo "vdd_v = $&vdd0"
let vck = vdd0/2
let vxt = 0.9*vdd0
let xm = (v(xd.xa)+v(xd.xb))/2
let dm = (v(xd.dp)+v(xd.dn))/2
let tck = -1
let tx = -1
meas tran tck when v(xd.ck)=$&vck rise=1
meas tran tx when xm=$&vxt fall=1
let tint = tx - tck
meas tran vdp find dm at=$&tx
meas tran vtl find v(xd.xc.tail) at=$&tx
meas tran vkd find v(xd.ckd) at=$&tx
let tint_ps = tint*1e12
echo "t_int_ps = $&tint_ps"
echo "vdp_freeze = $&vdp"
echo "vtail_tran = $&vtl"
set tint_s = "$&tint"
set vtl_s = "$&vtl"
alterparam vdpf = $&vdp
alterparam vxf = $&vxt
alterparam vckdf = $&vkd
reset
op
let vtf = v(xf.tail)
let idp = -i(VDPA)
let idn = -i(VDNA)
echo "vtail_frozen = $&vtf"
print idp idn
* checks: the frozen point is the transient's (tail within 20 mV), currents balanced to 1%,
* t_int positive and shorter than the 5 ns evaluation
let tint = $tint_s
let vtl = $vtl_s
let op_ok = (abs(vtf - vtl) lt 0.02) & (abs(idp - idn) lt 0.01*abs(idp)) & (tint gt 0) & (tint lt 5e-9)
echo "op_ok = $&op_ok"
set opok_s = "$&op_ok"
noise v(nout) VINF dec 20 1e4 1e11
setplot noise1
let tint = $tint_s
let f = frequency
let x = pi*f*tint
let w = (sin(x)/x)^2
let s = inoise_spectrum^2 * w
let vi = integ(s)
let n = length(vi)
let vn_mv = sqrt(vi[n-1])*1e3
* white (thermal) part alone: the input-referred density at 1 GHz over a bandwidth 1/(2 t_int)
let vn_white_mv = inoise_spectrum[100]*sqrt(1/(2*tint))*1e3
echo "vn_white_mv = $&vn_white_mv"
echo "vn_mv = $&vn_mv"
.endc
.end
