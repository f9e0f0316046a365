# Leotrim — design review table

The findings DR1..DR10 of the design review of the plan (see the project's architecture plan and its
design review), and the cases of the second review of the plan (filed as an issue: C1, C2), each with the
test or run that covers it in this project, its latest result, or what it waits for. A result names the
run that made it; "not built yet" means no test exists yet and the item stands in signoff/pending.

| finding | what must hold | test or run here | latest result |
|---|---|---|---|
| DR1 comparator offset vs. the bank window | 6-bit trim, step <= 0.4 mV, range >= +-12 mV; the trim and both raw search codes printed; calibration with an 8 mV source in series with one comparator input ends within one step of the model | comp_trim bench (trim range and step against the offset sigma); the sequencer prints `CALSEQ trim=` and `CALSEQ bank=K a= b= code=` in every whole-ADC run | comp_trim (signoff run of this commit): step 0.39 / 0.19 / 0.68 mV and range -12.4..+12.0 / -5.96..+5.76 / -21.7..+21.0 mV at tt / ss / ff: met at tt only (pending `trim_step`, `trim_range_*`); offset sigma of the design about 2.6 mV (8 fixed-seed samples at tt, an earlier revision). The 8 mV calibration run is not built yet (pending `dr1_offset_8mv`) |
| DR2 search rule bias | bank = round((a + b - 1)/2), tie towards 100, in RTL, model and bench alike; perfect array ends on 100 | tests/test_calibration.py (exact balance and a perfect array give 100); tests/test_sequencer.py (RTL against the model, Icarus); seq_cosim bench (d_cosim, three corners) | pytest: 39 passed; seq_cosim codes match the model at three corners. The whole ADC at tt without mismatch: a local adc_convert run at tt_1p20V_27C (signoff/leotrim-whole.toml, started on the netlist before the top switch's reset change, not in CI) ended its calibration with trim 31 and every bank on 100 (a = 4, b = 5), CAL_ERR 0; its conversions had not finished when this session ended |
| DR3 STEP-only clock, no handshake | async reset, one STEP at RST_N release, CAL_SKIP read on it, ACK toggle with the outputs, comparison only after ACK plus a settling delay | tests/test_sequencer.py (reset with STEP idle, CAL_SKIP both ways, ACK order); seq_cosim (reset_ok, skip_ok, STEP-to-ACK delay); adc_step runs with CAL_SKIP | test_sequencer and seq_cosim pass (STEP to ACK 0.39 to 0.45 ns over the corners); adc_step with CAL_SKIP converts at every corner: track_err 0.018 / 0.009 LSB, conv 45.6 / 67.6 ns at tt / ss (adc_step runs, design notes), in CI at three corners |
| DR4 calibration-to-conversion change, CLK edges while busy | tracking starts at CAL_DONE, EN through two flops on CLK's falling edge, edges while busy ignored, conversions counted from the first DRDY | sar_loop (EN1/EN2, CONV with D = EN); adc_convert_post.py counts from the first DRDY after CAL_DONE | the mode bench (CAL_DONE just before a CLK edge, an edge mid-conversion) is not built yet (pending `dr4_mode_bench`) |
| DR5 sampling instant unknown to the model | the front-end bench from the CLK pin through the loop, top switch and samplers | waits for the model (third issue) | pending (`model_agrees`, model rows) |
| DR6 VCM paths without headroom at ss | MSB plate settles 0.5 V to 0.5 mV in 4 ns at ss_1p08V_m40C, from 0 V and from 1.0 V | drv_settle bench (project rows drv_vcm_from_gnd, drv_vcm_from_vref, drv_vref_settle, drv_gnd_settle) | met: to VCM 1.28 ns from 0 V and 2.50 ns from 1.0 V at ss (budget 4 ns) |
| DR7 boosted nodes overstress at ff | every \|Vgs\|, \|Vgd\|, \|Vds\| <= VDD and forward bias <= 0.3 V, VIN up to 1.05 V | samp_stress bench (all 316 MOS of two samplers, bootstraps and top switches; project rows sampler_stress, sampler_forward_bias) | not met: 1.025 / 1.030 / 1.030 x VDD at tt / ss / ff (logic nodes kicked past a rail by their input edges; the boosted switches are within VDD); forward bias 0.14 / 0.13 / 0.16 V met |
| DR8 MSB bank range vs. systematic coupling | coupling <= 40 aF per bottom net outside the MIM; every draw's needed code in 001..110 | waits for the drawn array (second issue) | not built yet (pending) |
| DR9 simulation time | whole ADC at most 1.0 s per simulated ns at tt; CI within 100 minutes | wall time per simulated ns measured on the whole ADC (README; speed study in the design notes) | not met: 3.9 to 4.1 s/ns with the default solver, 1.2 to 1.7 s/ns with KLU; whole-ADC runs also stop with 'timestep too small' with a 0.2 ns largest step (design notes) |
| DR10 comparator noise vs. the search | full VREF swing in the bank test (1.7 mV per step) | sar_loop applies the full swing (pre-state, then POST); comp_noise bench for the noise | full swing built; the model's 200 draws wait for the third issue |
| C1 cal_mismatch only ever needs code 100 | known capacitor errors per seed so the model's codes reach 001 and 110; CAL_ERR low | not built yet | pending (`cal_mismatch_known_errors`) |
| C2 shared bootstrap overstresses the switches after a large input change | gate raised to VDD first, boosted once the plates approach VIN; stress reported at ff | sampler (pre-phase with auxiliary transmission gates, delayed boost); samp_stress with plates at 0 V and VIN stepping to 1.0/1.05 V | still open (listed as `sampler_stress`): the pre-phase took the boosted switches within VDD; see DR7 |
