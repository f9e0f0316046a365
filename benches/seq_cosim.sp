* seq_cosim: the calibration sequencer (cal_seq, Verilator model under d_cosim) with a behavioural
* stand-in for the SAR loop: STEP every 10 ns, and DLAT computed from the sequencer's own outputs
* for a fixed capacitor mismatch and comparator offset.
* Three parts: reset with STEP idle (0-5 ns), the CAL_SKIP path (5-25 ns), a full calibration
* (reset 25-38 ns, first STEP at 40 ns).
* The expected trim and codes below come from model/calibration.py with the same stand-in values:
*   python3 -c "from model.calibration import *; p=Half.nominal(top=52.0); [p.main.__setitem__(k, p.main[k]+e)
*   for k, e in zip(CALIBRATED, (0.62, -0.45, 0.7, -0.35, 0.1))]; r=calibrate(p, p.copy(), 7.3e-3, 0.3e-3);
*   print(r.trim, trim_steps(r.trim), r.codes, r.err, len(r.trace))"
*   -> search code 39 (-25 trim steps, sign-magnitude output 0 011001), codes {5: 3, 6: 5, 7: 3, 8: 5, 9: 4},
*   no CAL_ERR, 64 comparisons.

* ---- Stand-in values: unit-capacitor errors of the upper capacitors (units), both halves alike,
* top-plate parasitic (units), comparator offset and trim step (V).
.param e5=0.62 e6=-0.45 e7=0.7 e8=-0.35 e9=0.1 ctop=52
.param voff=7.3m tstep=0.3m
* C_tot of one half: 501 main + 1 dummy + 5 x 3.5 bank units + parasitic + errors.
.param ctot={519.5 + ctop + e5 + e6 + e7 + e8 + e9}

* ---- The sequencer's d_cosim library, built by `make sequencer`. The card lives in the deck because
* signoff substitutes $ROOT (the project root) in a deck and not in a cell file.
.model cal_seq_rtl d_cosim simulation="$ROOT/build/rtl/cal_sequencer.so" delay=300p
VDD VDD 0 {vdd}

* ---- Loop stand-in: RST_N, CAL_SKIP, STEP.
VRST RST_N 0 PWL(0 0 5n 0 5.05n {vdd} 25n {vdd} 25.05n 0 38n 0 38.05n {vdd})
VSKIP CAL_SKIP 0 PWL(0 {vdd} 30n {vdd} 30.05n 0)
VSTEP STEP 0 PULSE(0 {vdd} 10n 50p 50p 3n 10n)

* Logic level of a buffered output: 1 above half VDD (smooth over 20 mV, so the solver sees no step).
.func lv(x) {0.5*(1 + tanh((x - 0.5*vdd)/0.02))}
* Bank codes and trim as the sequencer drives them.
BC5 c5 0 V = 4*lv(v(CAL5_2)) + 2*lv(v(CAL5_1)) + lv(v(CAL5_0))
BC6 c6 0 V = 4*lv(v(CAL6_2)) + 2*lv(v(CAL6_1)) + lv(v(CAL6_0))
BC7 c7 0 V = 4*lv(v(CAL7_2)) + 2*lv(v(CAL7_1)) + lv(v(CAL7_0))
BC8 c8 0 V = 4*lv(v(CAL8_2)) + 2*lv(v(CAL8_1)) + lv(v(CAL8_0))
BC9 c9 0 V = 4*lv(v(CAL9_2)) + 2*lv(v(CAL9_1)) + lv(v(CAL9_0))
* trim in steps from the sign-magnitude code: TRIM6 = sign (1 = positive), TRIM5..TRIM0 = magnitude
BTR trim 0 V = (2*lv(v(TRIM6)) - 1)*(32*lv(v(TRIM5)) + 16*lv(v(TRIM4)) + 8*lv(v(TRIM3)) + 4*lv(v(TRIM2)) + 2*lv(v(TRIM1)) + lv(v(TRIM0)))
* S_k = C_k + bank_k(code) and B_k = dummy + everything below, in units (bank bit i = 0.5 * 2^i units).
BS5 s5 0 V = 14 + e5 + 0.5*v(c5)
BS6 s6 0 V = 30 + e6 + 0.5*v(c6)
BS7 s7 0 V = 62 + e7 + 0.5*v(c7)
BS8 s8 0 V = 126 + e8 + 0.5*v(c8)
BS9 s9 0 V = 254 + e9 + 0.5*v(c9)
* m = S_k - B_k of the capacitor under test (OK one-hot), 0 in the trim phase.
BM m 0 V = lv(v(OK5))*(v(s5) - 16)
+ + lv(v(OK6))*(v(s6) - 16 - v(s5))
+ + lv(v(OK7))*(v(s7) - 16 - v(s5) - v(s6))
+ + lv(v(OK8))*(v(s8) - 16 - v(s5) - v(s6) - v(s7))
+ + lv(v(OK9))*(v(s9) - 16 - v(s5) - v(s6) - v(s7) - v(s8))
* Differential step V(top_n) - V(top_p) = 2 VREF (B_k - S_k) / C_tot for SIDE = 0, negated for SIDE = 1;
* DLAT = (step + offset + trim * trim_step > 0), trim in steps.
* The decision is smooth over 10 uV (every decision of this stand-in is 0.2 mV or more from zero) and
* settles through 1 kOhm / 10 fF (10 ps).
BDEC dec 0 V = vdd*0.5*(1 + tanh(((1 - 2*lv(v(SIDE)))*2*vref*(-v(m))/ctot + voff + v(trim)*tstep)/10u))
RDLAT dec DLAT 1k
CDLAT DLAT 0 10f

XSEQ RST_N CAL_SKIP STEP DLAT
+ CAL9_2 CAL9_1 CAL9_0 CAL8_2 CAL8_1 CAL8_0 CAL7_2 CAL7_1 CAL7_0 CAL6_2 CAL6_1 CAL6_0 CAL5_2 CAL5_1 CAL5_0
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TK9 TK8 TK7 TK6 TK5 OK9 OK8 OK7 OK6 OK5
+ SIDE CAL_DONE CAL_ERR ACK VDD 0 cal_seq
* ACK load: the loop's handshake gate input and its wire.
CACK ACK 0 5f

.csparam vddc={vdd}
.control
set num_threads=1
save VDD STEP ACK CAL_DONE CAL_ERR c5 c6 c7 c8 c9 trim TK9 TK8 TK7 TK6 TK5 OK9 OK8 OK7 OK6 OK5 SIDE
* Time step 20 ps, largest step 50 ps: with the default largest step, tran 10p stopped with
* "Timestep too small" at 480.345 ns (design notes, section Sequencer, d_cosim cell and model).
tran 20p 760n 0 50p
* Expected results (see the header) and the supply, as vectors for the checks below.
let exp_trim = -25
let exp_c5 = 3
let exp_c6 = 5
let exp_c7 = 3
let exp_c8 = 5
let exp_c9 = 4
let exp_comparisons = 64
meas tran vdd_v find v(VDD) at=1n
let h = 0.5*vdd_v
* ---- Reset with STEP idle (t = 4 ns): codes 100, trim 0 steps, TK = OK = 0, SIDE, ACK, DONE, ERR low.
meas tran r_c5 find v(c5) at=4n
meas tran r_c9 find v(c9) at=4n
meas tran r_trim find v(trim) at=4n
meas tran r_done find v(CAL_DONE) at=4n
meas tran r_ack find v(ACK) at=4n
let r_tkok = 0
foreach n TK9 TK8 TK7 TK6 TK5 OK9 OK8 OK7 OK6 OK5 SIDE CAL_ERR
  meas tran r_x find v($n) at=4n
  let r_tkok = r_tkok + (r_x gt h)
end
meas tran r_c6 find v(c6) at=4n
meas tran r_c7 find v(c7) at=4n
meas tran r_c8 find v(c8) at=4n
let seq_cosim_reset_ok = (abs(r_c5 - 4) lt 0.1) & (abs(r_c6 - 4) lt 0.1) & (abs(r_c7 - 4) lt 0.1) & (abs(r_c8 - 4) lt 0.1) & (abs(r_c9 - 4) lt 0.1) & (abs(r_trim) lt 0.1) & (r_done lt 0.1*vdd_v) & (r_ack lt 0.1*vdd_v) & (r_tkok eq 0)
* ---- CAL_SKIP path: DONE after the first STEP (10 ns), no ACK toggle, codes 100, trim 0 steps.
meas tran s_done find v(CAL_DONE) at=22n
meas tran s_ack_max max v(ACK) from=5n to=25n
meas tran s_c9 find v(c9) at=22n
meas tran s_trim find v(trim) at=22n
let seq_cosim_skip_ok = (s_done gt 0.9*vdd_v) & (s_ack_max lt 0.1*vdd_v) & (abs(s_c9 - 4) lt 0.1) & (abs(s_trim) lt 0.1)
* ---- Full calibration from 40 ns: final state at 750 ns.
meas tran f_done find v(CAL_DONE) at=750n
meas tran f_err find v(CAL_ERR) at=750n
meas tran f_trim find v(trim) at=750n
meas tran f_c5 find v(c5) at=750n
meas tran f_c6 find v(c6) at=750n
meas tran f_c7 find v(c7) at=750n
meas tran f_c8 find v(c8) at=750n
meas tran f_c9 find v(c9) at=750n
let seq_cosim_done = (f_done gt 0.9*vdd_v)
let seq_cosim_err = (f_err gt 0.5*vdd_v)
let seq_cosim_trim = f_trim
let seq_cosim_codes_match = (abs(f_trim - exp_trim) lt 0.1) & (abs(f_c5 - exp_c5) lt 0.1) & (abs(f_c6 - exp_c6) lt 0.1) & (abs(f_c7 - exp_c7) lt 0.1) & (abs(f_c8 - exp_c8) lt 0.1) & (abs(f_c9 - exp_c9) lt 0.1)
* ACK toggles counted as changes of its logic level between time points.
let ackl = v(ACK) gt h
let npts = length(ackl)
let dack = ackl[1,npts-1] - ackl[0,npts-2]
let seq_cosim_steps = mean(abs(dack))*length(dack)
* ---- STEP to ACK through adc_bridge, model (300 ps), dac_bridge and buffer: the first STEP of the
* calibration (40 ns, ACK rises) and the second (50 ns, ACK falls), at half VDD.
let t_ack_r = -1
let t_ack_f = -1
meas tran t_ack_r trig v(STEP) val=h rise=1 td=39n targ v(ACK) val=h rise=1 td=39n
meas tran t_ack_f trig v(STEP) val=h rise=1 td=49n targ v(ACK) val=h fall=1 td=49n
* A failed measure leaves -1 above: meas_ok = 0 then, and the delays print negative.
let meas_ok = (t_ack_r gt 0) & (t_ack_f gt 0)
echo "seq_cosim_reset_ok = $&seq_cosim_reset_ok"
echo "seq_cosim_skip_ok = $&seq_cosim_skip_ok"
echo "seq_cosim_done = $&seq_cosim_done"
echo "seq_cosim_err = $&seq_cosim_err"
echo "seq_cosim_trim = $&seq_cosim_trim"
echo "seq_cosim_code5 = $&f_c5"
echo "seq_cosim_code6 = $&f_c6"
echo "seq_cosim_code7 = $&f_c7"
echo "seq_cosim_code8 = $&f_c8"
echo "seq_cosim_code9 = $&f_c9"
echo "seq_cosim_codes_match = $&seq_cosim_codes_match"
echo "seq_cosim_steps = $&seq_cosim_steps"
let seq_cosim_steps_match = (seq_cosim_steps eq exp_comparisons)
echo "seq_cosim_steps_match = $&seq_cosim_steps_match"
let step_to_ack_rise_ps = t_ack_r*1e12
let step_to_ack_fall_ps = t_ack_f*1e12
echo "seq_cosim_step_to_ack_rise_ps = $&step_to_ack_rise_ps"
echo "seq_cosim_step_to_ack_fall_ps = $&step_to_ack_fall_ps"
echo "seq_cosim_meas_ok = $&meas_ok"
* the corner this run is at (signoff sets .temp and the vdd parameter)
echo "seq_cosim_vdd_v = $&vddc"
echo "seq_cosim_temp_c = $temp"
.endc
.end
