* ----------------------------------------------------------------------------------------------------
* leotrim_adc: Leotrim 10-bit 10 MS/s asynchronous SAR ADC, top level
* ----------------------------------------------------------------------------------------------------
* Ports: VINP VINN VREF VCM CLK RST_N CAL_SKIP DOUT9..DOUT0 DRDY CAL_DONE CAL_ERR VDD VSS.
* The drawn CDAC array (both halves, cdac_array) with bottom-plate sampling and VCM-based switching; one
* StrongARM comparator (INP = top plate n, INN = top plate p, so OUTP = 1 when VINP - VINN is above the
* DAC level); the asynchronous SAR loop; the calibration sequencer (d_cosim, Verilator) whose bank codes
* drive both halves. Each upper capacitor j (9..5) has a bank per side driven with its parent's
* controls; its 3-bit code CALj_2..0 selects the 2-, 1- and 0.5-unit capacitors (code 100 = 2 units).
* Every deck that instantiates this cell holds the d_cosim .model card of the sequencer (see ip/cal_seq.sp).
.subckt leotrim_adc VINP VINN VREF VCM CLK RST_N CAL_SKIP
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY CAL_DONE CAL_ERR VDD VSS

* ---- front end: samplers (bootstrapped NMOS at every main bottom plate) and top-plate switches
XSP VINP TRK BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BPD VDD VSS sampler
XSN VINN TRK BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BND VDD VSS sampler
XTP TOPP VCM VREF TOPSW OFFP VDD VSS top_switch
XTN TOPN VCM VREF TOPSW OFFN VDD VSS top_switch
* ---- CDAC array, both halves as drawn (its extraction is simulated once the layout is built), with
* the comparator's offset trim drawn in it: half P (TOPP, the comparator's INN) carries the TD array
* (bits TD5..TD0, middle node MD), half N (TOPN, INP) the TU array (TU5..TU0, MU)
XCA TOPP TOPN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BPD KP9A KP9B KP9C KP8A KP8B KP8C KP7A KP7B KP7C KP6A KP6B KP6C KP5A KP5B KP5C
+ BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BND KN9A KN9B KN9C KN8A KN8B KN8C KN7A KN7B KN7C KN6A KN6B KN6C KN5A KN5B KN5C
+ TD5 TD4 TD3 TD2 TD1 TD0 MD TU5 TU4 TU3 TU2 TU1 TU0 MU VSS cdac_array
* the trim bridges' middle nodes touch no junction: 1 TOhm to VSS gives them a DC path (simulation only)
RMD MD VSS 1T
RMU MU VSS 1T
* ---- three-level drivers, sized with their capacitor (s = units); p side takes UPj/DNj, n side the complement
XDP9 BP9 UP9 DN9 MID9 VREF VCM VDD VSS cdac_driver s=254
XDN9 BN9 DN9 UP9 MID9 VREF VCM VDD VSS cdac_driver s=254
XDP8 BP8 UP8 DN8 MID8 VREF VCM VDD VSS cdac_driver s=126
XDN8 BN8 DN8 UP8 MID8 VREF VCM VDD VSS cdac_driver s=126
XDP7 BP7 UP7 DN7 MID7 VREF VCM VDD VSS cdac_driver s=62
XDN7 BN7 DN7 UP7 MID7 VREF VCM VDD VSS cdac_driver s=62
XDP6 BP6 UP6 DN6 MID6 VREF VCM VDD VSS cdac_driver s=30
XDN6 BN6 DN6 UP6 MID6 VREF VCM VDD VSS cdac_driver s=30
XDP5 BP5 UP5 DN5 MID5 VREF VCM VDD VSS cdac_driver s=14
XDN5 BN5 DN5 UP5 MID5 VREF VCM VDD VSS cdac_driver s=14
XDP4 BP4 UP4 DN4 MID4 VREF VCM VDD VSS cdac_driver s=8
XDN4 BN4 DN4 UP4 MID4 VREF VCM VDD VSS cdac_driver s=8
XDP3 BP3 UP3 DN3 MID3 VREF VCM VDD VSS cdac_driver s=4
XDN3 BN3 DN3 UP3 MID3 VREF VCM VDD VSS cdac_driver s=4
XDP2 BP2 UP2 DN2 MID2 VREF VCM VDD VSS cdac_driver s=2
XDN2 BN2 DN2 UP2 MID2 VREF VCM VDD VSS cdac_driver s=2
XDP1 BP1 UP1 DN1 MID1 VREF VCM VDD VSS cdac_driver s=1
XDN1 BN1 DN1 UP1 MID1 VREF VCM VDD VSS cdac_driver s=1
XDPD BPD UPD DND MIDD VREF VCM VDD VSS cdac_driver s=1
XDND BND DND UPD MIDD VREF VCM VDD VSS cdac_driver s=1
* ---- banks of the upper capacitors, both sides of one capacitor in one cell, with their parent's controls
XK9 KP9A KP9B KP9C KN9A KN9B KN9C VINP VINN UP9 DN9 MID9 TRK CAL9_0 CAL9_1 CAL9_2 VREF VCM VDD VSS cdac_bank
XK8 KP8A KP8B KP8C KN8A KN8B KN8C VINP VINN UP8 DN8 MID8 TRK CAL8_0 CAL8_1 CAL8_2 VREF VCM VDD VSS cdac_bank
XK7 KP7A KP7B KP7C KN7A KN7B KN7C VINP VINN UP7 DN7 MID7 TRK CAL7_0 CAL7_1 CAL7_2 VREF VCM VDD VSS cdac_bank
XK6 KP6A KP6B KP6C KN6A KN6B KN6C VINP VINN UP6 DN6 MID6 TRK CAL6_0 CAL6_1 CAL6_2 VREF VCM VDD VSS cdac_bank
XK5 KP5A KP5B KP5C KN5A KN5B KN5C VINP VINN UP5 DN5 MID5 TRK CAL5_0 CAL5_1 CAL5_2 VREF VCM VDD VSS cdac_bank
* ---- comparator with its 7-bit offset trim: the trim capacitors in the array (TU on INP = TOPN,
* TD on INN = TOPP), moved by the comparator's trim drivers only while TMV is high
XCMP TOPN TOPP CLKC TMV TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VALID
+ TU5 TU4 TU3 TU2 TU1 TU0 TD5 TD4 TD3 TD2 TD1 TD0 VREF VDD VSS comparator
* ---- asynchronous SAR loop
XLOOP CLK RST_N CAL_DONE VALID OUTP ACK TK9 TK8 TK7 TK6 TK5 OK9 OK8 OK7 OK6 OK5 SIDE
+ OFFP OFFN TRK TOPSW CLKC TMV
+ UP9 DN9 MID9 UP8 DN8 MID8 UP7 DN7 MID7 UP6 DN6 MID6 UP5 DN5 MID5 UP4 DN4 MID4 UP3 DN3 MID3 UP2 DN2 MID2 UP1 DN1 MID1 UPD DND MIDD
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY STEP DLAT VDD VSS sar_loop
* ---- calibration sequencer
XSEQ RST_N CAL_SKIP STEP DLAT
+ CAL9_2 CAL9_1 CAL9_0 CAL8_2 CAL8_1 CAL8_0 CAL7_2 CAL7_1 CAL7_0 CAL6_2 CAL6_1 CAL6_0 CAL5_2 CAL5_1 CAL5_0
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TK9 TK8 TK7 TK6 TK5 OK9 OK8 OK7 OK6 OK5
+ SIDE CAL_DONE CAL_ERR ACK VDD VSS cal_seq
.ends leotrim_adc
