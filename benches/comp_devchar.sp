* comp_devchar: NMOS vs PMOS input device at the 0.5 V input common mode (drain currents; run at ss_1p08V_m40C)
.param wi=4u li=1u
VDD vdd 0 {vdd}
VG g 0 0.5
* NMOS input: source at ~0.05 V (tail switch drop), drain at 0.6 V
VSN sn 0 0.05
XMN dn g sn 0 sg13_lv_nmos w={wi} l={li} ng=2 ad=0.6p as=0.6p pd=5u ps=5u
VDN dn 0 0.6
* PMOS input: source at VDD-0.05, drain at 0.3 V
VSP sp 0 {vdd-0.05}
XMP dp g sp vdd sg13_lv_pmos w={wi} l={li} ng=2 ad=0.6p as=0.6p pd=5u ps=5u
VDP dp 0 0.3
.control
set num_threads=1
op
echo "temp_c = $temp"
print -i(VDN) i(VDP)
dc VG 0.2 1.0 0.1
print -i(VDN) i(VDP)
.endc
.end
