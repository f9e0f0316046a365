* top_leak: leakage off one top plate through the top switch held off (TOPSW low), at every corner.
* The top plate is forced by an ideal source from 0 to 1.0 V in 50 mV steps (DC sweep); VCM at its
* bench value. The current into the top plate is the switch's channel and junction leakage (the MIM
* capacitors and the comparator gate leak far less).
* top_leak_na: largest |I| into the top plate over the sweep, in nA (budget 18 nA per top plate at
* ff_1p32V_125C); top_leak_at_v: the plate voltage where it occurs; top_leak_meas_ok: 1 when the sweep ran.
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vref vref 0 {vref}
Vtsw topsw 0 0
Vtop top 0 0
XTS top vcm vref topsw off vdd 0 top_switch
.csparam vddc={vdd}
.control
set num_threads=1
let top_leak_meas_ok = 0
dc Vtop 0 1.0 0.05
let il = abs(i(vtop))*1e9
let top_leak_na = vecmax(il)
meas dc top_leak_at_v max_at il
if top_leak_na = top_leak_na
  let top_leak_meas_ok = 1
end
print top_leak_na top_leak_at_v top_leak_meas_ok
* the corner this run is at (signoff sets .temp and the vdd parameter)
echo "top_leak_vdd_v = $&vddc"
echo "top_leak_temp_c = $temp"
.endc
.end
