* ----------------------------------------------------------------------------------------------------
* cal_seq: the calibration sequencer as a d_cosim instance with buffers
* ----------------------------------------------------------------------------------------------------
* cal_seq: the Leotrim calibration sequencer (rtl/cal_sequencer.sv) as a d_cosim instance of its
* Verilator model, with bridges and transistor-level sg13g2 output buffers.
* The model is a shared library built by `make sequencer` into build/rtl/cal_sequencer.so (not committed).
* Port order of the d_cosim vectors: the Verilator shim maps the FIRST node of a vector port to its MSB,
* so in_vec = [RST_N CAL_SKIP STEP DLAT] and out_vec lists bit 37 first.
* The bridges use ground as their reference: VSS must be the deck's ground.
.subckt cal_seq RST_N CAL_SKIP STEP DLAT
+ CAL9_2 CAL9_1 CAL9_0 CAL8_2 CAL8_1 CAL8_0 CAL7_2 CAL7_1 CAL7_0 CAL6_2 CAL6_1 CAL6_0 CAL5_2 CAL5_1 CAL5_0
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TK9 TK8 TK7 TK6 TK5 OK9 OK8 OK7 OK6 OK5
+ SIDE CAL_DONE CAL_ERR ACK VDD VSS

* ---- Inputs: analog -> digital. Thresholds fixed at 0.45 / 0.6 V: inside the logic swing from 1.08 to
* 1.32 V, above the 0.35 V that an undriven low level may float to. 10 ps delays: a bridge is a
* sampler, not a gate; the sequencer's own delay is the d_cosim delay below.
aseq_in [RST_N CAL_SKIP STEP DLAT] [d_rst_n d_cal_skip d_step d_dlat] cal_seq_in
.model cal_seq_in adc_bridge in_low=0.45 in_high=0.6 rise_delay=10p fall_delay=10p

* ---- The sequencer. Its .model card cal_seq_rtl is NOT in this file: signoff substitutes $ROOT only in a
* bench deck, not in a cell file, and d_cosim needs the library's path from the run folder. Every deck
* that instantiates cal_seq holds this line (delay = 300 ps: clock-to-output of the synthesised register
* plus its output decode, an estimate until the sequencer is placed and routed):
*   .model cal_seq_rtl d_cosim simulation="$ROOT/build/rtl/cal_sequencer.so" delay=300p
aseq [d_rst_n d_cal_skip d_step d_dlat]
+ [d_phase1 d_phase0 d_ack d_cal_err d_cal_done d_side
+  d_ok9 d_ok8 d_ok7 d_ok6 d_ok5 d_tk9 d_tk8 d_tk7 d_tk6 d_tk5
+  d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+  d_cal9_2 d_cal9_1 d_cal9_0 d_cal8_2 d_cal8_1 d_cal8_0 d_cal7_2 d_cal7_1 d_cal7_0
+  d_cal6_2 d_cal6_1 d_cal6_0 d_cal5_2 d_cal5_1 d_cal5_0] cal_seq_rtl

* ---- Outputs: digital -> analog, 0 to VDD of the corner, 50 ps edges (the sequencer's own drive is
* the sg13g2 buffer that follows). out_undef at mid-rail: an unknown shows as such.
aseq_out [d_ack d_cal_err d_cal_done d_side
+  d_ok9 d_ok8 d_ok7 d_ok6 d_ok5 d_tk9 d_tk8 d_tk7 d_tk6 d_tk5
+  d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+  d_cal9_2 d_cal9_1 d_cal9_0 d_cal8_2 d_cal8_1 d_cal8_0 d_cal7_2 d_cal7_1 d_cal7_0
+  d_cal6_2 d_cal6_1 d_cal6_0 d_cal5_2 d_cal5_1 d_cal5_0]
+ [a_ack a_cal_err a_cal_done a_side
+  a_ok9 a_ok8 a_ok7 a_ok6 a_ok5 a_tk9 a_tk8 a_tk7 a_tk6 a_tk5
+  a_trim6 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+  a_cal9_2 a_cal9_1 a_cal9_0 a_cal8_2 a_cal8_1 a_cal8_0 a_cal7_2 a_cal7_1 a_cal7_0
+  a_cal6_2 a_cal6_1 a_cal6_0 a_cal5_2 a_cal5_1 a_cal5_0] cal_seq_out
.model cal_seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* ---- Output buffers at transistor level, from VDD/VSS.
* ACK: buf_2, it times the SAR loop's next comparison and drives the loop's handshake logic.
XBACK ACK a_ack VDD VSS sg13g2_buf_2
* Status lines: buf_1, static or slow.
XBERR CAL_ERR a_cal_err VDD VSS sg13g2_buf_1
XBDONE CAL_DONE a_cal_done VDD VSS sg13g2_buf_1
* SIDE, OK and TK steer the bank-test switch logic: buf_1, each drives a few gate inputs.
XBSIDE SIDE a_side VDD VSS sg13g2_buf_1
XBOK9 OK9 a_ok9 VDD VSS sg13g2_buf_1
XBOK8 OK8 a_ok8 VDD VSS sg13g2_buf_1
XBOK7 OK7 a_ok7 VDD VSS sg13g2_buf_1
XBOK6 OK6 a_ok6 VDD VSS sg13g2_buf_1
XBOK5 OK5 a_ok5 VDD VSS sg13g2_buf_1
XBTK9 TK9 a_tk9 VDD VSS sg13g2_buf_1
XBTK8 TK8 a_tk8 VDD VSS sg13g2_buf_1
XBTK7 TK7 a_tk7 VDD VSS sg13g2_buf_1
XBTK6 TK6 a_tk6 VDD VSS sg13g2_buf_1
XBTK5 TK5 a_tk5 VDD VSS sg13g2_buf_1
* TRIM and bank codes: buf_1, each drives one switch-driver input of the comparator trim or a bank.
XBTRIM6 TRIM6 a_trim6 VDD VSS sg13g2_buf_1
XBTRIM5 TRIM5 a_trim5 VDD VSS sg13g2_buf_1
XBTRIM4 TRIM4 a_trim4 VDD VSS sg13g2_buf_1
XBTRIM3 TRIM3 a_trim3 VDD VSS sg13g2_buf_1
XBTRIM2 TRIM2 a_trim2 VDD VSS sg13g2_buf_1
XBTRIM1 TRIM1 a_trim1 VDD VSS sg13g2_buf_1
XBTRIM0 TRIM0 a_trim0 VDD VSS sg13g2_buf_1
XBC92 CAL9_2 a_cal9_2 VDD VSS sg13g2_buf_1
XBC91 CAL9_1 a_cal9_1 VDD VSS sg13g2_buf_1
XBC90 CAL9_0 a_cal9_0 VDD VSS sg13g2_buf_1
XBC82 CAL8_2 a_cal8_2 VDD VSS sg13g2_buf_1
XBC81 CAL8_1 a_cal8_1 VDD VSS sg13g2_buf_1
XBC80 CAL8_0 a_cal8_0 VDD VSS sg13g2_buf_1
XBC72 CAL7_2 a_cal7_2 VDD VSS sg13g2_buf_1
XBC71 CAL7_1 a_cal7_1 VDD VSS sg13g2_buf_1
XBC70 CAL7_0 a_cal7_0 VDD VSS sg13g2_buf_1
XBC62 CAL6_2 a_cal6_2 VDD VSS sg13g2_buf_1
XBC61 CAL6_1 a_cal6_1 VDD VSS sg13g2_buf_1
XBC60 CAL6_0 a_cal6_0 VDD VSS sg13g2_buf_1
XBC52 CAL5_2 a_cal5_2 VDD VSS sg13g2_buf_1
XBC51 CAL5_1 a_cal5_1 VDD VSS sg13g2_buf_1
XBC50 CAL5_0 a_cal5_0 VDD VSS sg13g2_buf_1
.ends cal_seq
