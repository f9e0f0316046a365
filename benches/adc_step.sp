adc_step: whole Leotrim ADC with CAL_SKIP: tracking of a full-scale step, conversion time, codes
* ----------------------------------------------------------------------------------------------------
* CAL_SKIP high: bank codes 100 and zero trim at once; the ADC converts at 10 MS/s (design review DR3).
* The differential input sits at -0.99 FS through conversion 1; DRDY of conversion 1 steps it to
* +0.99 FS as tracking begins (1 ns edge), it stays through conversion 3, and DRDY of conversion 3 steps
* it back (a two-flop counter of DRDY's rises, so the step starts tracking at every corner). The held
* charge (top-plate difference just before each conversion's first comparison) of conversion 2 (after a
* step) is compared with that of conversion 3 (the same level, settled), and conversion 4 with 5.
* benches/adc_step_post.py prints track_err_lsb, conv_ns (sampling CLK edge to the tenth decision), the
* five codes against the codes their held charges call for, and the conversions completed.
* Sources as the plan's bench rules: VIN 50 ohm per side with 1 ns edges, CLK 50 ohm, 100 ps edges.
.include $ROOT/ip/leotrim_adc.sp
.model cal_seq_rtl d_cosim simulation="$ROOT/build/rtl/cal_sequencer.so" delay=300p
.param fs=10e6
.param vstep=0.495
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
* step control: DRDY's rises counted by two toggling flops; the input is +FS after the first and second
* rise, -FS otherwise (Q1 xor Q0). Bridges: thresholds inside the logic swing at every corner, 10 ps delays;
* the level reaches the input through a 1 ns ramp. The flops are cleared while RST_N is low: DRDY rises
* and falls once during the power-up, before reset has settled the loop.
Vlo lo 0 0
aDRDY [drdy lo rst_n] [ddrdy dlo drstn] step_in
.model step_in adc_bridge in_low=0.45 in_high=0.6 rise_delay=10p fall_delay=10p
aCLR drstn dclr step_inv
.model step_inv d_inverter rise_delay=10p fall_delay=10p
aQ0 nq0 ddrdy dlo dclr q0 nq0 step_ff
aQ1 nq1 nq0 dlo dclr q1 nq1 step_ff
.model step_ff d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
aX [q0 q1] sx step_xor
.model step_xor d_xor rise_delay=10p fall_delay=10p
aS [sx] [s01] step_out
.model step_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
Bip vip_s 0 v = {vcm} + {vstep}*(2*v(s01) - 1)
Rip vip_s vinp 50
Bin vin_s 0 v = {vcm} - {vstep}*(2*v(s01) - 1)
Rin vin_s vinn 50
Vclk clk_s 0 pulse(0 {vdd} 50n 0.1n 0.1n {0.5/fs-0.1n} {1/fs})
Rclk clk_s clk 50
Vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
Vskip cal_skip 0 {vdd}
XADC vinp vinn vref vcm clk rst_n cal_skip d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy cal_done cal_err vdd 0 leotrim_adc
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(drdy) v(clk) v(xadc.clkc) v(xadc.topp) v(xadc.topn) v(xadc.valid) v(xadc.outp) v(xadc.xloop.t0) v(cal_done) v(s01) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
* largest step 0.07 ns: a 0.1 ns step across CLKC's edge can leave Newton diverged (design notes)
tran 0.5n 760n 0 0.07n uic
wrdata adc_step.txt v(drdy) v(clk) v(xadc.clkc) v(xadc.topp) v(xadc.topn) v(xadc.valid) v(xadc.outp) v(xadc.xloop.t0) v(cal_done) v(s01) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
rusage all
.endc
.end
