adc_decide: whole Leotrim ADC with CAL_SKIP: every decision against the residue it was given
* ----------------------------------------------------------------------------------------------------
* Design review R10. CAL_SKIP high (bank codes 100, zero trim); DC inputs 0.25 LSB either side of the
* transitions 511/512, 255/256 and 767/768, and +-0.99 FS, one conversion each (the input changes 20 ns
* after each sampling edge, when the samplers are open, and settles for 80 ns before the next).
* benches/adc_decide_post.py prints each comparison's residue (V(top_n) - V(top_p) just before CLKC) and
* decision, each code against the input's ideal code, and
*   wrong_decisions    decisions that disagree with a residue of at least 0.25 LSB (limit 0)
*   worst_residue_lsb  the largest residue decided the wrong way (0 when none)
*   kick_mv            the largest differential move of the top plates from CLKC's rise to the latch's
*                      take-over, over the comparisons with a residue under 8 LSB; kick_valid_mv the
*                      same until VALID (the latch's own kick once it has decided)
* Sources as the plan's bench rules: VIN 50 ohm per side, CLK 50 ohm with 100 ps edges.
.include $ROOT/ip/leotrim_adc.sp
.model cal_seq_rtl d_cosim simulation="$ROOT/build/rtl/cal_sequencer.so" delay=300p
.param fs=10e6
.param lsb={2/1024}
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
* differential input x (V): -0.99 V (first conversion, 250 ns), then +0.25, -0.25, -255.75, -256.25,
* +256.25, +255.75 LSB, +0.99 V, -0.99 V; each level from 20 ns after a sampling edge
Vx x 0 pwl(0 -0.99 270n -0.99 271n {0.25*lsb} 370n {0.25*lsb} 371n {-0.25*lsb} 470n {-0.25*lsb}
+ 471n {-255.75*lsb} 570n {-255.75*lsb} 571n {-256.25*lsb} 670n {-256.25*lsb} 671n {256.25*lsb}
+ 770n {256.25*lsb} 771n {255.75*lsb} 870n {255.75*lsb} 871n 0.99 970n 0.99 971n -0.99)
Bip vip_s 0 v = {vcm} + 0.5*v(x)
Rip vip_s vinp 50
Bin vin_s 0 v = {vcm} - 0.5*v(x)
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
save v(x) v(drdy) v(clk) v(xadc.clkc) v(xadc.topp) v(xadc.topn) v(xadc.valid) v(xadc.outp) v(xadc.xcmp.xa) v(xadc.xcmp.xb) v(cal_done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
* largest step 0.05 ns: a 0.1 ns step across CLKC's edge can leave Newton diverged, and with 0.07 ns
* this bench stopped at tt at 864.75 ns the same way; it judges the closest decisions of any bench
* (0.25 LSB residues), so it takes the finer regeneration too (design notes)
tran 0.5n 1.15u 0 0.05n uic
wrdata adc_decide.txt v(x) v(drdy) v(clk) v(xadc.clkc) v(xadc.topp) v(xadc.topn) v(xadc.valid) v(xadc.outp) v(xadc.xcmp.xa) v(xadc.xcmp.xb) v(cal_done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
rusage all
.endc
.end
