adc_mode: whole Leotrim ADC: CAL_DONE just before a CLK edge, CLK edges mid-conversion
* ----------------------------------------------------------------------------------------------------
* Design review DR4. CAL_SKIP high: CAL_DONE rises at the first STEP after reset (11.5 ns at
* tt_1p20V_27C, adc_step), just before CLK's falling edge at 12.5 ns, the edge that clocks CAL_DONE into
* the loop's enable (two flops on CLK's falling edge); tracking starts at CAL_DONE and the first sampling
* edge is the first rising edge with the enable set (162.5 or 262.5 ns). CLK is pulled low for 3 ns at
* 15 ns after the rising edges at 162.5, 262.5 and 362.5 ns: a falling and a rising edge inside every
* conversion, which the loop must ignore. VIN is a constant +0.3 V differential (code 665.6).
* benches/adc_mode_post.py prints the conversions completed, each code, the comparisons of each, the
* conversions started by a mid-conversion edge, and the first conversion's held charge against the last.
* Sources as the plan's bench rules: VIN 50 ohm per side, CLK 50 ohm with 100 ps edges, VREF and VCM 5 ohm,
* VDD 1 ohm. The run starts from a power-up under reset (below); reset then defines every flop.
.include $ROOT/ip/leotrim_adc.sp
.model cal_seq_rtl d_cosim simulation="$ROOT/build/rtl/cal_sequencer.so" delay=300p
.param fs=10e6
.param vdiff=0.3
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
Vip vip_s 0 {vcm + vdiff/2}
Rip vip_s vinp 50
Vin vin_s 0 {vcm - vdiff/2}
Rin vin_s vinn 50
* CLK high from 0, falling at 12.5 ns, period 100 ns; the glitch source in series pulls it to 0 V for 3 ns
Vclk clk_a 0 pulse({vdd} 0 12.5n 0.1n 0.1n {0.5/fs-0.1n} {1/fs})
Vgl clk_s clk_a pwl(0 0 177.5n 0 177.6n {-vdd} 180.5n {-vdd} 180.6n 0
+ 277.5n 0 277.6n {-vdd} 280.5n {-vdd} 280.6n 0 377.5n 0 377.6n {-vdd} 380.5n {-vdd} 380.6n 0)
Rclk clk_s clk 50
Vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
Vskip cal_skip 0 {vdd}
XADC vinp vinn vref vcm clk rst_n cal_skip d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy cal_done cal_err vdd 0 leotrim_adc
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(drdy) v(clk) v(xadc.clkc) v(xadc.topp) v(xadc.topn) v(xadc.valid) v(xadc.outp) v(cal_done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
* largest step 0.07 ns: a 0.1 ns step across CLKC's edge can leave Newton diverged (design notes)
tran 0.5n 460n 0 0.07n uic
wrdata adc_mode.txt v(drdy) v(clk) v(xadc.clkc) v(xadc.topp) v(xadc.topn) v(xadc.valid) v(xadc.outp) v(cal_done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
rusage all
.endc
.end
