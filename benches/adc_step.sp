adc_step: whole Leotrim ADC in transistors with CAL_SKIP; tracking of a full-scale step and conversion time
* CAL_SKIP high: bank codes 100 and trim mid at once; the ADC converts at 10 MS/s (design review DR3).
* The differential input steps from -0.99 FS to +0.99 FS after conversion 1, stays there through
* conversion 3, and steps back after conversion 3. The held charge
* (top-plate difference just before each conversion's first comparison) of conversion 2 (after a step) is
* compared with that of conversion 3 (the same level, settled), and conversion 4 with conversion 5:
*   track_err_lsb = largest |held(step) - held(settled)| / gain / LSB, gain = held(settled) / input
*   conv_ns       = largest time from the sampling CLK edge to the tenth decision (T0 of the loop)
* Sources as the plan's bench rules: VIN 50 ohm per side with 1 ns edges, CLK 50 ohm, 100 ps edges.
.include $ROOT/ip/leotrim_adc.sp
.model cal_seq_rtl d_cosim simulation="$ROOT/build/rtl/cal_sequencer.so" delay=300p
.param fs=10e6
.param vstep=0.495
.option method=trap itl4=60 klu rshunt=1e12
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 1
Vref vref_s 0 {vref}
Rref vref_s vref 5
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 5
* input: s = -1, then +1 from 320 ns (70 ns after the sampling edge of conversion 1, after its tenth bit
* at every corner, so tracking has at most 30 ns for the step: no easier than a step as tracking begins),
* then -1 again from 520 ns; 1 ns edges
Vs s 0 pwl(0 -1 320n -1 321n 1 520n 1 521n -1)
Bip vip_s 0 v = {vcm} + {vstep}*v(s)
Rip vip_s vinp 50
Bin vin_s 0 v = {vcm} - {vstep}*v(s)
Rin vin_s vinn 50
Vclk clk_s 0 pulse(0 {vdd} 50n 0.1n 0.1n {0.5/fs-0.1n} {1/fs})
Rclk clk_s clk 50
Vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
Vskip cal_skip 0 {vdd}
XADC vinp vinn vref vcm clk rst_n cal_skip d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy cal_done cal_err vdd 0 leotrim_adc
.csparam vddc={vdd}
.control
set num_threads=1
save v(drdy) v(clk) v(xadc.clkc) v(xadc.topp) v(xadc.topn) v(xadc.xloop.t0) v(cal_done)
tran 0.5n 760n 0 0.1n
* held difference just before the first comparison of conversions 1..5 (CLKC rises 1, 11, 21, 31, 41);
* a measurement that fails leaves its vector undefined, and the use below stops the run with an error
let dtop = v(xadc.topn) - v(xadc.topp)
meas tran h1 find dtop when v(xadc.clkc)=0.6 rise=1
meas tran h2 find dtop when v(xadc.clkc)=0.6 rise=11
meas tran h3 find dtop when v(xadc.clkc)=0.6 rise=21
meas tran h4 find dtop when v(xadc.clkc)=0.6 rise=31
meas tran h5 find dtop when v(xadc.clkc)=0.6 rise=41
* sampling edge to the tenth decision, conversions 1..5 (CLK edges from 250 ns)
meas tran tc1 trig v(clk) val=0.6 rise=3 targ v(xadc.xloop.t0) val=0.6 rise=1
meas tran tc2 trig v(clk) val=0.6 rise=4 targ v(xadc.xloop.t0) val=0.6 rise=2
meas tran tc3 trig v(clk) val=0.6 rise=5 targ v(xadc.xloop.t0) val=0.6 rise=3
meas tran tc4 trig v(clk) val=0.6 rise=6 targ v(xadc.xloop.t0) val=0.6 rise=4
meas tran tc5 trig v(clk) val=0.6 rise=7 targ v(xadc.xloop.t0) val=0.6 rise=5
let lsb = 2/1024
let g3 = abs(h3) / (2*0.495)
let g5 = abs(h5) / (2*0.495)
let e2 = abs(h2 - h3) / g3 / lsb
let e4 = abs(h4 - h5) / g5 / lsb
let terr = e2
if e4 gt e2
  let terr = e4
end
let cns = tc1
if tc2 gt cns
  let cns = tc2
end
if tc3 gt cns
  let cns = tc3
end
if tc4 gt cns
  let cns = tc4
end
if tc5 gt cns
  let cns = tc5
end
let cns = cns*1e9
let hm1 = h1*1000
let hm2 = h2*1000
let hm3 = h3*1000
let hm4 = h4*1000
let hm5 = h5*1000
echo "step_held1_mv = $&hm1"
echo "step_held2_mv = $&hm2"
echo "step_held3_mv = $&hm3"
echo "step_held4_mv = $&hm4"
echo "step_held5_mv = $&hm5"
echo "step_gain = $&g3"
echo "track_err_lsb = $&terr"
echo "conv_ns = $&cns"
* the corner this run is at (signoff sets .temp and the vdd parameter)
echo "adc_step_vdd_v = $&vddc"
echo "adc_step_temp_c = $temp"
.endc
.end
