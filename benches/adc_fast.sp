adc_fast: whole Leotrim ADC at 20 MS/s (stretch): reset, calibration, 32 conversions of a 1.8 Vpp sine at 31/64 fs
* ----------------------------------------------------------------------------------------------------
* Sources as the plan's bench rules: VIN 50 ohm per side, CLK 50 ohm with 100 ps edges, VREF and VCM 5 ohm,
* VDD 1 ohm. The sine runs from t = 0; conversions are counted from the first DRDY after CAL_DONE (design
* review DR4). benches/adc_convert_post.py adc_fast prints code_err_lsb, power_uw, the 32 codes, the calibration
* codes and CAL_ERR, the shortest ACK-to-comparison time (design review DR3) and the conversions counted.
* The run ends by count (run_stop.sp); tstop (3.0 us) bounds it, leaving calibration and the 32 conversions margin (adc_fast runs at
* typical only); the post script fails if fewer than 32 conversions completed.
.include $ROOT/ip/leotrim_adc.sp
.include $ROOT/benches/run_stop.sp
.model cal_seq_rtl d_cosim simulation="$ROOT/build/rtl/cal_sequencer.so" delay=300p
.param fs=20e6
.param fin={31/64*fs}
.param tstop=3.0u
.csparam tstop={tstop}
.option method=trap xmu=0.4 xtrtol=7 reltol=2e-3 itl4=60 klu rshunt=1e12
* Start state: a power-up under reset, not an operating point: every node starts at 0 V (uic) and VDD,
* VREF and VCM ramp up in 2 ns while RST_N is low (at ff_1p32V_125C ngspice found an operating point only
* through its transient fallback; the power-up gives the same comparisons: design notes).
Vdd vdd_s 0 pwl(0 0 2n {vdd})
Rdd vdd_s vdd 1
Vref vref_s 0 pwl(0 0 2n {vref})
Rref vref_s vref 5
Vcm vcm_s 0 pwl(0 0 2n {vcm})
Rcm vcm_s vcm 5
Vip vip_s 0 sin({vcm} 0.45 {fin} 0 0 90)
Rip vip_s vinp 50
Vin vin_s 0 sin({vcm} -0.45 {fin} 0 0 90)
Rin vin_s vinn 50
Vclk clk_s 0 pulse(0 {vdd} 50n 0.1n 0.1n {0.5/fs-0.1n} {1/fs})
Rclk clk_s clk 50
Vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
Vskip cal_skip 0 0
XADC vinp vinn vref vcm clk rst_n cal_skip d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy cal_done cal_err vdd 0 leotrim_adc
* the run ends about 14 ns after the 32nd DRDY after CAL_DONE (benches/run_stop.sp); tstop only bounds it
XSTOP drdy cal_done run_done conv_stop
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(cal_done) v(cal_err) i(vdd) i(vref) i(vcm) v(clk) v(xadc.ack) v(xadc.clkc) v(run_done)
stop when v(run_done) > 0.5
* largest step 0.07 ns: a 0.1 ns step across CLKC's edge can leave Newton diverged (design notes)
tran 0.5n $&tstop 0 0.07n uic
* the time the run ended (by count, run_stop.sp), for the README's simulation-time table
let run_end_ns = time[length(time)-1]*1e9
echo "run_end_ns = $&run_end_ns"
wrdata adc_fast.txt v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(cal_done) v(cal_err) i(vdd) i(vref) i(vcm) v(clk) v(xadc.ack) v(xadc.clkc)
rusage all
.endc
.end
