* drv_settle (design review DR6): the MSB plate of one cdac_half driven by cdac_driver (s=254).
* Other main plates and the banks sit on VCM; the top plate floats (as during conversion) after it was
* held at VCM by an ideal switch while the MSB plate was preset.
* Run 1 (t=0..20n): MSB preset to 0 V (DN), then MID at 10 ns: drv_settle_ns_from0.
* Run 2 (t=20..40n): preset to 1.0 V (UP), MID at 30 ns: drv_settle_ns_from1.
* Run 3: from VCM, UP at 50 ns (to VREF) and DN at 70 ns (to GND): drv_vref_settle_ns, drv_gnd_settle_ns.
* Settling is measured on the plate voltage to within 0.5 mV of its final target.
.param tr=50p
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vcm vcm 0 {vcm}
* controls (break-before-make gaps of 0.2 ns)
Vdn dn 0 PWL(0 {vdd} 9.8n {vdd} {9.8n+tr} 0  60n 0 {60n+tr} 0 69.8n 0 {69.8n+tr} {vdd})
Vup up 0 PWL(0 0 19.8n 0 {19.8n+tr} {vdd} 29.8n {vdd} {29.8n+tr} 0 49.8n 0 {49.8n+tr} {vdd} 59.8n {vdd} {59.8n+tr} 0)
Vmid mid 0 PWL(0 0 10n 0 {10n+tr} {vdd} 19.6n {vdd} {19.6n+tr} 0 30n 0 {30n+tr} {vdd} 49.6n {vdd} {49.6n+tr} 0)
* ideal top-plate switch: closed while the plate is preset (0..9.7n, 19.9..29.7n), open otherwise
Stop top vcm tsw 0 swm
Vtsw tsw 0 PWL(0 1 9.7n 1 9.75n 0 19.9n 0 19.95n 1 29.7n 1 29.75n 0)
.model swm sw vt=0.5 vh=0.1 ron=10 roff=1e12
XDRV b9 up dn mid vref vcm vdd 0 cdac_driver s=254
XDAC top b9 vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac_half
.option method=gear reltol=1e-4
.csparam vddc={vdd}
.control
set num_threads=1
save v(b9) v(top) v(vcm) v(vref)
tran 5p 80n
let e0 = abs(v(b9)-v(vcm))
meas tran drv_settle_t0 when e0=0.5m fall=last from=10n to=19.5n
meas tran drv_settle_t1 when e0=0.5m fall=last from=30n to=49.5n
let eu = abs(v(b9)-v(vref))
let ed = abs(v(b9))
meas tran drv_vref_t when eu=0.5m fall=last from=50n to=59.5n
meas tran drv_gnd_t when ed=0.5m fall=last from=70n to=80n
meas tran e0_end find e0 at=19.5n
meas tran e1_end find e0 at=49.5n
meas tran eu_end find eu at=59.5n
meas tran ed_end find ed at=80n
let ok = 1
if e0_end > 0.5m
  let ok = 0
end
if e1_end > 0.5m
  let ok = 0
end
if eu_end > 0.5m
  let ok = 0
end
if ed_end > 0.5m
  let ok = 0
end
let drv_settle_ns_from0 = (drv_settle_t0 - 10n)*1e9
let drv_settle_ns_from1 = (drv_settle_t1 - 30n)*1e9
let drv_vref_settle_ns = (drv_vref_t - 49.8n)*1e9
let drv_gnd_settle_ns = (drv_gnd_t - 69.8n)*1e9
let drv_meas_ok = ok
print drv_settle_ns_from0 drv_settle_ns_from1 drv_vref_settle_ns drv_gnd_settle_ns drv_meas_ok
* the corner this run is at (signoff sets .temp and the vdd parameter)
echo "drv_settle_vdd_v = $&vddc"
echo "drv_settle_temp_c = $temp"
.endc
.end
