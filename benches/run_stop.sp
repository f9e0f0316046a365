* ----------------------------------------------------------------------------------------------------
* run_stop.sp: ends a whole-ADC run when its conversions are done
* ----------------------------------------------------------------------------------------------------
* Bench instruments (XSPICE, event-driven; they draw no current from the nets they read). A deck puts
* `stop when v(STOP) > 0.5` before its tran, so a run ends by count, not at a fixed time that must
* cover the slowest corner. The bridges read DRDY and CAL_DONE at half of VDD.
*
* conv_stop: STOP rises about 14 ns after the 32nd DRDY rise after CAL_DONE (the conversions the post
* scripts count: design review DR4). A ripple counter of six toggling flops, held clear while CAL_DONE
* is low, so a DRDY already high when CAL_DONE rises is not counted; bit 5 rises on the 32nd rise.
.subckt conv_stop DRDY CAL_DONE STOP
ABR [DRDY CAL_DONE] [ddrdy ddone] rs_in
AINV ddone dclr rs_inv
A0 q0b ddrdy null dclr q0 q0b rs_ff
A1 q1b q0b null dclr q1 q1b rs_ff
A2 q2b q1b null dclr q2 q2b rs_ff
A3 q3b q2b null dclr q3 q3b rs_ff
A4 q4b q3b null dclr q4 q4b rs_ff
A5 q5b q4b null dclr q5 q5b rs_ff
ADB [q5] [STOP] rs_out
RL STOP 0 1k
.model rs_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model rs_inv d_inverter
.model rs_ff d_dff clk_delay=1n
.model rs_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.ends
* cal_stop: STOP rises about 22 ns after CAL_DONE rises (CAL_ERR and the sequencer's last lines are
* written with CAL_DONE).
.subckt cal_stop CAL_DONE STOP
ABR [CAL_DONE] [ddone] rs_in
ADLY ddone dstop rs_dly
ADB [dstop] [STOP] rs_out
RL STOP 0 1k
.model rs_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model rs_dly d_buffer rise_delay=20n fall_delay=1n
.model rs_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.ends
