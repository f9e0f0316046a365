cal_mismatch: whole Leotrim ADC in transistors with the kit's mismatch; calibration from reset
* Each run is one fixed-seed mismatch sample (capacitors and transistors). The deck runs reset and the
* calibration (CAL_SKIP low) until after CAL_DONE, writes the sequencer's lines (CALSEQ: trim code, both
* raw search codes a and b and the code of every bank, from the Verilator model's stdout in the log)
* and every capacitor's value in this run (cal_caps.txt). benches/cal_mismatch_post.py reads both, runs
* model/calibration.py's search on the same capacitances and prints
*   code_dev_steps = largest |bank code of the run - bank code of the model| over the five banks.
.include $ROOT/ip/leotrim_adc.sp
.model cal_seq_rtl d_cosim simulation="$ROOT/build/rtl/cal_sequencer.so" delay=300p
.param tstop=1.8u
.csparam tstop={tstop}
.option method=trap itl4=60 klu rshunt=1e12
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 1
Vref vref_s 0 {vref}
Rref vref_s vref 5
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 5
* inputs at the common mode: calibration does not sample them
Vip vip_s 0 {vcm}
Rip vip_s vinp 50
Vin vin_s 0 {vcm}
Rin vin_s vinn 50
Vclk clk_s 0 pulse(0 {vdd} 50n 0.1n 0.1n 49.9n 100n)
Rclk clk_s clk 50
Vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
Vskip cal_skip 0 0
XADC vinp vinn vref vcm clk rst_n cal_skip d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy cal_done cal_err vdd 0 leotrim_adc
.csparam vddc={vdd}
.control
set num_threads=1
save v(cal_done) v(cal_err)
tran 0.5n $&tstop 0 0.1n
meas tran t_cal_done when v(cal_done)=0.6 rise=1
let cal_done_ns = t_cal_done*1e9
echo "cal_done_ns = $&cal_done_ns"
show c : capacitance > cal_caps.txt
* the corner this run is at (signoff sets .temp and the vdd parameter)
echo "cal_mismatch_vdd_v = $&vddc"
echo "cal_mismatch_temp_c = $temp"
.endc
.end
