* loop_timer: resettable delay of the asynchronous SAR loop.
* IN high: node X charges from a weak long-channel PMOS current into CX, and OUT rises once X crosses
* the first inverter's threshold (delay about CX * VDD/2 / Ip). IN low: X is discharged at once by MR,
* so OUT falls within about three gate delays and the timer is ready for the next cycle.
* The delay grows at ss, -40 C, 1.08 V (less PMOS current), the corner at which the CDAC drivers are
* slowest too, so a delay sized for the settling at ss keeps its margin at the other corners.
.subckt loop_timer IN OUT VDD VSS params: cx=20f wp=0.3u lp=1u
XI0 INB IN VDD VSS sg13g2_inv_1
* reset: 20 fF discharged in well under 0.1 ns by a 0.5 um NMOS
XMR X INB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* charge current: long channel so the current, and so the delay, follows process and supply slowly
XMP X INB VDD VDD sg13_lv_pmos w={wp} l={lp} ad=0.1p as=0.1p pd=1.3u ps=1.3u
* timing capacitor (a MIM, linear and without a threshold)
XCX X VSS cap_cmim w={sqrt(cx/1.5e-15)*1e-6} l={sqrt(cx/1.5e-15)*1e-6}
XI1 Y X VDD VSS sg13g2_inv_1
XI2 OUT Y VDD VSS sg13g2_inv_1
.ends loop_timer
