* ----------------------------------------------------------------------------------------------------
* sar_loop: asynchronous SAR loop, timeout, SAR register, calibration steps
* ----------------------------------------------------------------------------------------------------
* Built of sg13g2_stdcell cells (simulated as transistors), three loop_timer delays and the front end's
* sequencing cell track_ctl. Drive strengths: _1 unless a cell drives a long line or many gates (said
* beside it).
*
* Conversion. CLK rising with EN set and the loop idle sets CONV (the sampling instant): track_ctl opens
* the top switches, waits until both are sensed off (OFFP, OFFN), ends tracking (TRK) and, once the
* samplers are off, raises ACT (every undecided bottom plate to VCM through MIDj). The DAC timer TDAC
* then raises CLKC; each comparator decision (VALID, or the timeout TO) clocks the thermometer T9..T0
* one place on, the new T_j clocks the decision into B_j, and the capacitor pair j moves (DEC_j = T_j
* delayed, DIR_j = B_j). T0 (the tenth decision) ends the conversion: CONV is cleared, T resets, DRDY
* pulses and tracking starts again. CLK edges while CONV is set are ignored (CONV's D input is EN).
* B9..B0 is the SAR register and the output: DOUT9..DOUT0 are valid from DRDY's rise until the next
* conversion's first decision (at least the tracking time); B is cleared only while CAL_DONE is low.
*
* Calibration (CAL_DONE low). The sequencer answers each STEP with new codes and a toggled ACK; GO =
* ACK xor STEPT marks a pending comparison. With GO high the drivers take the pattern's pre-state while
* the top switches stay closed; TSET later the top switches open (CALOPEN), and once both are sensed off
* (OFF) and a short delay has passed, POST swaps the pattern's plates and moves the offset trim (TMV);
* TCAL later CLKC rises; the decision is latched in DLAT, STEPT toggles, GO falls, and STEP rises for the
* sequencer once the loop is back at rest. STEP also rises once when RST_N is released (the sequencer
* reads CAL_SKIP on it) and stays low once CAL_DONE is high.
*
* Driver controls, per capacitor j (9..1, D = dummy): UPj = p side to VREF and n side to GND;
* DNj = p side to GND and n side to VREF; MIDj = both sides to VCM. All low while tracking.
* TMV: the offset trim's plates leave VCM (with ACT in a conversion, with POST in calibration).
* Comparator polarity: OUTP = 1 when V(top_n) > V(top_p), i.e. when the sampled VINP - VINN is above
* the DAC level, so a 1 sends the p side of capacitor j to VREF.
.subckt sar_loop CLK RST_N CAL_DONE VALID OUTP ACK TK9 TK8 TK7 TK6 TK5 OK9 OK8 OK7 OK6 OK5 SIDE
+ OFFP OFFN TRK TOPSW CLKC TMV
+ UP9 DN9 MID9 UP8 DN8 MID8 UP7 DN7 MID7 UP6 DN6 MID6 UP5 DN5 MID5
+ UP4 DN4 MID4 UP3 DN3 MID3 UP2 DN2 MID2 UP1 DN1 MID1 UPD DND MIDD
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY STEP DLAT VDD VSS

* enable
* CAL_DONE through two flops on CLK's falling edge (design review DR4)
XICK CLKB CLK VDD VSS sg13g2_inv_1
XEN1 EN1 CLKB CAL_DONE RST_N VDD VSS sg13g2_dfrbpq_1
XEN2 EN CLKB EN1 RST_N VDD VSS sg13g2_dfrbpq_1

* conversion flag
* a CLK edge while idle sets it (D = EN), the tenth decision T0 clears it; CONVRB = RST_N & !T0
XCONV CONV CLK EN CONVRB VDD VSS sg13g2_dfrbpq_1
XCRB CONVRB T0 RST_N VDD VSS sg13g2_nor2b_1
* CONVD: CONV one delay cell later; it holds the thermometer in reset while low, so T0's clearing pulse
* lasts long enough to reset CONV. CONVD3: two more; DRDY is high from CONVD's fall to CONVD3's (about
* 1 ns), after B0 has settled.
XDC1 CONVD CONV VDD VSS sg13g2_dlygate4sd1_1
XDC2 CONVD2 CONVD VDD VSS sg13g2_dlygate4sd3_1
XDC3 CONVD3 CONVD2 VDD VSS sg13g2_dlygate4sd3_1
XDRDY0 DRDYI CONVD CONVD3 VDD VSS sg13g2_nor2b_1
* buf_2: DRDY leaves the block
XDRDY1 DRDY DRDYI VDD VSS sg13g2_buf_2

* front end
* TOPSW, TRK, ACT and OFF (both top switches sensed off) in the order the front end needs
XTC CONV CALOPEN RSTD CAL_DONE OFFP OFFN TOPSW TRK ACT OFF VDD VSS track_ctl
* the offset trim moves with the first move of a conversion, or with POST in calibration
XTMV TMV ACT CAL_DONE POST VDD VSS sg13g2_a21o_1

* comparator clock
* TDAC after each decision has cleared (conversion), TCAL after POST (calibration)
XVL0 VLI VALID TO VDD VSS sg13g2_or2_1
* buf_4: VL clocks the ten thermometer flops, STEPT and DLAT
XVL1 VL VLI VDD VSS sg13g2_buf_4
* VLD: decision seen 0.4 ns ago; CLKC falls only then, so every flop has taken DIN before the comparator resets
XVLD VLD VL VDD VSS sg13g2_dlygate4sd3_1
XCNA CONVA CONV ACT VDD VSS sg13g2_and2_1
XRUN RUNC T0 CONVA VDD VSS sg13g2_nor2b_1
XTIC TINC VLD RUNC VDD VSS sg13g2_nor2b_1
XTIK TINK VLD POST VDD VSS sg13g2_nor2b_1
* TDAC about 2 ns at tt (2.8 ns at ss): the bit cycle's DAC settling; TCAL: the pattern's full-swing settling
XTDAC TINC CKC1 VDD VSS loop_timer cx=22f
XTCAL TINK CKC2 VDD VSS loop_timer cx=80f
XCKC0 CKCI CKC1 CKC2 VDD VSS sg13g2_or2_1
* buf_2: CLKC drives the comparator's clock buffer and the timeout timer
XCKC1 CLKC CKCI VDD VSS sg13g2_buf_2
* timeout: CLKC high for about 10 ns at tt (14 ns at ss) forces VALID and the decision 0
XTTO CLKC TO VDD VSS loop_timer cx=40f lp=4u
* DIN = OUTP and not TO, straight from a nor2b_2 into the ten decision flops and DLAT: two stages from
* OUTP against the clocks' four (VALID's or2, VL's or2 and buf_4) plus T_j's flop or VLK's and2. Through
* an extra buf_2, DIN reached the D pins with VL and the flops took a late 1 as 0 at ff_1p32V_125C
* (adc_decide, design notes)
XDIN0 DIN TO OUTP VDD VSS sg13g2_nor2b_2

* thermometer and SAR register
* T9..T0 clocked by each decision; B9..B0 (the SAR register) clocked by their T
XT9 T9 VL VDD CONVD VDD VSS sg13g2_dfrbpq_1
XB9 B9 T9 DIN CAL_DONE VDD VSS sg13g2_dfrbpq_1
XT8 T8 VL T9 CONVD VDD VSS sg13g2_dfrbpq_1
XB8 B8 T8 DIN CAL_DONE VDD VSS sg13g2_dfrbpq_1
XT7 T7 VL T8 CONVD VDD VSS sg13g2_dfrbpq_1
XB7 B7 T7 DIN CAL_DONE VDD VSS sg13g2_dfrbpq_1
XT6 T6 VL T7 CONVD VDD VSS sg13g2_dfrbpq_1
XB6 B6 T6 DIN CAL_DONE VDD VSS sg13g2_dfrbpq_1
XT5 T5 VL T6 CONVD VDD VSS sg13g2_dfrbpq_1
XB5 B5 T5 DIN CAL_DONE VDD VSS sg13g2_dfrbpq_1
XT4 T4 VL T5 CONVD VDD VSS sg13g2_dfrbpq_1
XB4 B4 T4 DIN CAL_DONE VDD VSS sg13g2_dfrbpq_1
XT3 T3 VL T4 CONVD VDD VSS sg13g2_dfrbpq_1
XB3 B3 T3 DIN CAL_DONE VDD VSS sg13g2_dfrbpq_1
XT2 T2 VL T3 CONVD VDD VSS sg13g2_dfrbpq_1
XB2 B2 T2 DIN CAL_DONE VDD VSS sg13g2_dfrbpq_1
XT1 T1 VL T2 CONVD VDD VSS sg13g2_dfrbpq_1
XB1 B1 T1 DIN CAL_DONE VDD VSS sg13g2_dfrbpq_1
XT0 T0 VL T1 CONVD VDD VSS sg13g2_dfrbpq_1
XB0 B0 T0 DIN CAL_DONE VDD VSS sg13g2_dfrbpq_1
* outputs: buf_1 each, so the pins' loads do not slow the SAR register
XO9 DOUT9 B9 VDD VSS sg13g2_buf_1
XO8 DOUT8 B8 VDD VSS sg13g2_buf_1
XO7 DOUT7 B7 VDD VSS sg13g2_buf_1
XO6 DOUT6 B6 VDD VSS sg13g2_buf_1
XO5 DOUT5 B5 VDD VSS sg13g2_buf_1
XO4 DOUT4 B4 VDD VSS sg13g2_buf_1
XO3 DOUT3 B3 VDD VSS sg13g2_buf_1
XO2 DOUT2 B2 VDD VSS sg13g2_buf_1
XO1 DOUT1 B1 VDD VSS sg13g2_buf_1
XO0 DOUT0 B0 VDD VSS sg13g2_buf_1

* calibration step
* GO = ACK xor STEPT while calibrating
XGX GOX ACK STEPT VDD VSS sg13g2_xor2_1
XGO GO CAL_DONE GOX VDD VSS sg13g2_nor2b_1
* RSTD: RST_N about 1 ns later (the front end opens the top switches until then; STEP's first edge)
XRD1 RSTD1 RST_N VDD VSS sg13g2_dlygate4sd3_1
XRD2 RSTD RSTD1 VDD VSS sg13g2_dlygate4sd3_1
* STEP rises only once the loop has come back to rest (no decision pending, POST's delay line clear), so
* the sequencer's next ACK can never meet a late edge of the previous comparison; it stays low once
* CAL_DONE is high, so no event reaches the sequencer while converting
XSTP0 IDLE GO VL PD VDD VSS sg13g2_nor3_1
XCDB CALDB CAL_DONE VDD VSS sg13g2_inv_1
XSTP STEP IDLE RSTD CALDB VDD VSS sg13g2_and3_1
* TSET: the pre-state settles with the top plates on VCM
XTSET GO CALOPEN VDD VSS loop_timer cx=80f
* PD: CALOPEN one delay cell later; POST waits for it and for both top switches sensed off
XPD PD CALOPEN VDD VSS sg13g2_dlygate4sd3_1
XPOST POST GO PD OFF VDD VSS sg13g2_and3_1
XVLK VLK VL POST VDD VSS sg13g2_and2_1
XSTT STEPT STEPTN VLK DSTT RST_N VDD VSS sg13g2_dfrbp_1
XSTTD DSTT STEPTN VDD VSS sg13g2_buf_1
XDLAT DLAT VLK DIN RST_N VDD VSS sg13g2_dfrbpq_1

* driver controls
* X = SIDE xor POST: the capacitor under test goes to VREF on the p side when X, everything below it
* (and the dummy) when !X; the n side takes the complement through UP/DN
XXS XS SIDE POST VDD VSS sg13g2_xor2_1
XLDIR LDIR XS TK5 VDD VSS sg13g2_nor2b_1
* capacitor 9 (and2_2, nor2b_2 on UP/DN/MID: each drives the two MSB drivers and two banks)
XTD9 TD9 T9 VDD VSS sg13g2_dlygate4sd1_1
XKX9 KX9 OK9 XS VDD VSS sg13g2_xnor2_1
XKD9 CDIR9 TK9 KX9 VDD VSS sg13g2_and2_1
XDEC9 DEC9 TD9 TK9 VDD VSS sg13g2_or2_1
XDIR9 DIR9 B9 CDIR9 VDD VSS sg13g2_or2_1
XUP9 UP9 DEC9 DIR9 VDD VSS sg13g2_and2_2
XDN9 DN9 DIR9 DEC9 VDD VSS sg13g2_nor2b_2
XMID9 MID9 DEC9 ACT VDD VSS sg13g2_nor2b_2
* capacitor 8
XTD8 TD8 T8 VDD VSS sg13g2_dlygate4sd1_1
XKX8 KX8 OK8 XS VDD VSS sg13g2_xnor2_1
XKD8 CDIR8 TK8 KX8 VDD VSS sg13g2_and2_1
XDEC8 DEC8 TD8 TK8 VDD VSS sg13g2_or2_1
XDIR8 DIR8 B8 CDIR8 VDD VSS sg13g2_or2_1
XUP8 UP8 DEC8 DIR8 VDD VSS sg13g2_and2_2
XDN8 DN8 DIR8 DEC8 VDD VSS sg13g2_nor2b_2
XMID8 MID8 DEC8 ACT VDD VSS sg13g2_nor2b_2
* capacitor 7
XTD7 TD7 T7 VDD VSS sg13g2_dlygate4sd1_1
XKX7 KX7 OK7 XS VDD VSS sg13g2_xnor2_1
XKD7 CDIR7 TK7 KX7 VDD VSS sg13g2_and2_1
XDEC7 DEC7 TD7 TK7 VDD VSS sg13g2_or2_1
XDIR7 DIR7 B7 CDIR7 VDD VSS sg13g2_or2_1
XUP7 UP7 DEC7 DIR7 VDD VSS sg13g2_and2_2
XDN7 DN7 DIR7 DEC7 VDD VSS sg13g2_nor2b_2
XMID7 MID7 DEC7 ACT VDD VSS sg13g2_nor2b_2
* capacitor 6
XTD6 TD6 T6 VDD VSS sg13g2_dlygate4sd1_1
XKX6 KX6 OK6 XS VDD VSS sg13g2_xnor2_1
XKD6 CDIR6 TK6 KX6 VDD VSS sg13g2_and2_1
XDEC6 DEC6 TD6 TK6 VDD VSS sg13g2_or2_1
XDIR6 DIR6 B6 CDIR6 VDD VSS sg13g2_or2_1
XUP6 UP6 DEC6 DIR6 VDD VSS sg13g2_and2_2
XDN6 DN6 DIR6 DEC6 VDD VSS sg13g2_nor2b_2
XMID6 MID6 DEC6 ACT VDD VSS sg13g2_nor2b_2
* capacitor 5
XTD5 TD5 T5 VDD VSS sg13g2_dlygate4sd1_1
XKX5 KX5 OK5 XS VDD VSS sg13g2_xnor2_1
XKD5 CDIR5 TK5 KX5 VDD VSS sg13g2_and2_1
XDEC5 DEC5 TD5 TK5 VDD VSS sg13g2_or2_1
XDIR5 DIR5 B5 CDIR5 VDD VSS sg13g2_or2_1
XUP5 UP5 DEC5 DIR5 VDD VSS sg13g2_and2_2
XDN5 DN5 DIR5 DEC5 VDD VSS sg13g2_nor2b_2
XMID5 MID5 DEC5 ACT VDD VSS sg13g2_nor2b_2
* capacitor 4
XTD4 TD4 T4 VDD VSS sg13g2_dlygate4sd1_1
XDEC4 DEC4 TD4 TK5 VDD VSS sg13g2_or2_1
XDIR4 DIR4 B4 LDIR VDD VSS sg13g2_or2_1
XUP4 UP4 DEC4 DIR4 VDD VSS sg13g2_and2_2
XDN4 DN4 DIR4 DEC4 VDD VSS sg13g2_nor2b_2
XMID4 MID4 DEC4 ACT VDD VSS sg13g2_nor2b_2
* capacitor 3
XTD3 TD3 T3 VDD VSS sg13g2_dlygate4sd1_1
XDEC3 DEC3 TD3 TK5 VDD VSS sg13g2_or2_1
XDIR3 DIR3 B3 LDIR VDD VSS sg13g2_or2_1
XUP3 UP3 DEC3 DIR3 VDD VSS sg13g2_and2_2
XDN3 DN3 DIR3 DEC3 VDD VSS sg13g2_nor2b_2
XMID3 MID3 DEC3 ACT VDD VSS sg13g2_nor2b_2
* capacitor 2
XTD2 TD2 T2 VDD VSS sg13g2_dlygate4sd1_1
XDEC2 DEC2 TD2 TK5 VDD VSS sg13g2_or2_1
XDIR2 DIR2 B2 LDIR VDD VSS sg13g2_or2_1
XUP2 UP2 DEC2 DIR2 VDD VSS sg13g2_and2_2
XDN2 DN2 DIR2 DEC2 VDD VSS sg13g2_nor2b_2
XMID2 MID2 DEC2 ACT VDD VSS sg13g2_nor2b_2
* capacitor 1
XTD1 TD1 T1 VDD VSS sg13g2_dlygate4sd1_1
XDEC1 DEC1 TD1 TK5 VDD VSS sg13g2_or2_1
XDIR1 DIR1 B1 LDIR VDD VSS sg13g2_or2_1
XUP1 UP1 DEC1 DIR1 VDD VSS sg13g2_and2_2
XDN1 DN1 DIR1 DEC1 VDD VSS sg13g2_nor2b_2
XMID1 MID1 DEC1 ACT VDD VSS sg13g2_nor2b_2
* dummy: on VCM while converting; with the capacitors below the one under test in calibration
XUPD UPD TK5 LDIR VDD VSS sg13g2_and2_1
XDND DND LDIR TK5 VDD VSS sg13g2_nor2b_1
XMIDD MIDD TK5 ACT VDD VSS sg13g2_nor2b_1
.ends sar_loop
