* ----------------------------------------------------------------------------------------------------
* track_ctl: sequencing of top switches, samplers and drivers
* ----------------------------------------------------------------------------------------------------
* Inputs: CONV (high from the sampling CLK edge until the tenth decision is in), CALOPEN (calibration:
* high = top switches open for one comparison), RSTD (low while reset is held and about 1 ns after),
* CAL_DONE (high once calibration is over), OFFP, OFFN (the top switches' sense outputs: high when the
* switch's boosted gate is below its off threshold).
* Outputs: TOPSW (top switches closed while high), TRK (samplers and selected bank plates track VIN
* while high), ACT (bottom-plate drivers may move the plates), OFF (both top switches sensed off).
* Conversion: CONV rises -> TOPSW falls -> both OFF -> TRK falls -> the samplers' gates fall (TDRV) ->
* ACT rises. TRK = REQ or (TRK and not OFF): REQ drops once a top switch is sensed off, TRK holds until
* both are, so a late edge cannot reopen the samplers. ACT = not CAL_DONE, or CONV and OFF and DRV, where
* DRV is TRK inverted and delayed by TDRV on its rise only. End: CONV falls -> ACT falls and TOPSW rises
* -> both top switches' gates rise past their threshold (OFFP, OFFN fall) -> TRK rises:
* REQ = NOR(ACT, OFFP, OFFN), so TRK waits for ACT's fall (break before make) and for both top switches
* to be sensed on (their boost is done before the plates jump). In calibration and reset ACT is high and TRK
* low; the top switches are open during reset, so TOPSW rises once after it (their bootstraps need that
* edge). 40 MOS.
.subckt track_ctl CONV CALOPEN RSTD CAL_DONE OFFP OFFN TOPSW TRK ACT OFF VDD VSS
* top switches: nor3_2 (1.48 um NMOS) makes the sampling edge (TOPSW's fall) in about 40 ps into two
* top switches' inv_2 inputs (about 8 fF) and the wire between them
XRB RSTDB RSTD VDD VSS sg13g2_inv_1
XTSW TOPSW CONV CALOPEN RSTDB VDD VSS sg13g2_nor3_2
* both sensed off; inv_2: OFF goes to the loop (POST, the trim's move) as well
XOFB OFFB OFFP OFFN VDD VSS sg13g2_nand2_1
XOFF OFF OFFB VDD VSS sg13g2_inv_2
* tracking request REQ = NOR(ACT, OFFP, OFFN): both top switches sensed on and the drivers released
* (the senses report "on" only once the switches' gates are boosted, so no delay is added here). PMOS
* stack 0.3/0.13 um: ACT's device next to VDD, the senses' next to REQ; 2.2 fF MIMs on the two inner
* nodes, which float while their devices turn off (bare, a sense edge kicked them 0.33 V above VDD)
XPQ1 NQ1 ACT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XPQ2 NQ2 OFFP NQ1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XPQ3 REQ OFFN NQ2 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XNQ1 REQ ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XNQ2 REQ OFFP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XNQ3 REQ OFFN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XCQ1 NQ1 VSS cap_cmim w=1.2u l=1.2u
XCQ2 NQ2 VSS cap_cmim w=1.2u l=1.2u
* TRK latch: TRKB = NOT(REQ or (TRK and OFFB)); inv_4 drives TRK into two samplers' inv_4 inputs (about
* 10 fF), five bank pairs' gating NANDs (about 8 fF) and the wire across the array (about 40 fF)
XTL TRKB TRK OFFB REQ VDD VSS sg13g2_a21oi_1
XTRK TRK TRKB VDD VSS sg13g2_inv_4
* DRV = TRK inverted, rising TDRV after TRK falls (weak PMOS 0.15/0.5 um into 10 fF: about 1.1 ns at
* tt, longer than the samplers' gates take to fall below VIN + Vt), falling at once when TRK rises
XPD DRV TRK VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XND DRV TRK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XCD DRV VSS cap_cmim w=2.5u l=2.5u
* ACT = NOT CAL_DONE or (CONV and OFF and DRV); nand2_2 drives the loop's ten MID gates and their wire
XAX ACTX CONV OFF DRV VDD VSS sg13g2_nand3_1
XACT ACT CAL_DONE ACTX VDD VSS sg13g2_nand2_2
.ends track_ctl
