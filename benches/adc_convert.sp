adc_convert: whole Leotrim ADC in transistors; reset, calibration, then 32 conversions of a 1.8 Vpp sine at 31/64 fs
* Sources as the plan's bench rules: VIN 50 ohm per side, CLK 50 ohm with 100 ps edges, VREF and VCM 5 ohm,
* VDD 1 ohm. The sine runs from t = 0; conversions are counted from the first DRDY (design review DR4).
* The figures code_err_lsb and power_uw come from benches/adc_convert_post.py, which reads the DRDY
* pulses, the output bits and the supply currents that this deck writes (adc_convert.txt).
.include $ROOT/ip/leotrim_adc.sp
.model cal_seq_rtl d_cosim simulation="$ROOT/build/rtl/cal_sequencer.so" delay=300p
.param fs=10e6
.param fin={31/64*fs}
.param tstop=5.2u
.csparam tstop={tstop}
.option method=trap itl4=60 klu rshunt=1e12
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 1
Vref vref_s 0 {vref}
Rref vref_s vref 5
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 5
Vip vip_s 0 sin({vcm} 0.45 {fin})
Rip vip_s vinp 50
Vin vin_s 0 sin({vcm} -0.45 {fin})
Rin vin_s vinn 50
Vclk clk_s 0 pulse(0 {vdd} 50n 0.1n 0.1n {0.5/fs-0.1n} {1/fs})
Rclk clk_s clk 50
Vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
Vskip cal_skip 0 0
XADC vinp vinn vref vcm clk rst_n cal_skip d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy cal_done cal_err vdd 0 leotrim_adc
.csparam vddc={vdd}
.control
set num_threads=1
save v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(cal_done) v(cal_err) i(vdd) i(vref) i(vcm) v(clk)
tran 0.5n $&tstop 0 0.1n
wrdata adc_convert.txt v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(cal_done) v(cal_err) i(vdd) i(vref) i(vcm) v(clk)
* the corner this run is at (signoff sets .temp and the vdd parameter)
echo "adc_convert_vdd_v = $&vddc"
echo "adc_convert_temp_c = $temp"
.endc
.end
