Leotrim design review table
===========================

Every finding of the design reviews: the review of the plan (DR1 to DR10), the second review of the
plan (C1, C2), the review of the first cut (R1 to R10) and the review of the repairs (P1 to P4), with
its failing case, its severity, the fix (or why there is none yet), the test or run that covers it here
and its latest result. A result names the run that made it: "CI" is ``signoff run
signoff/leotrim.toml`` in the fresh-clone CI run named in the README's table of results; "local" is one
``signoff sim`` of the named bench and corner. Corners: tt = tt_1p20V_27C, ss = ss_1p08V_m40C,
ff = ff_1p32V_125C. An item whose test is not built yet stands in signoff/pending under the key named.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 18 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Latest result
   * - DR1
     - Comparator offset (sigma about 2.8 mV) pushes a bank search out of its window
     - serious
     - Offset trim found first by a binary search; now 7 bits on the top plates (P1, R6); a saturated
       trim search sets CAL_ERR
     - comp_trim (step, range, monotonic); cal_mismatch prints trim, a, b and code of every bank and has
       an 8 mV sample; trim_loop: the trim search with 8 mV in series with INP (+8 and -8 mV) in the
       loop's timing (rows trim_search_8mv, trim_search_8mv_unsaturated)
     - comp_trim met at three corners on the drawn array's extraction with its trim: largest step
       0.280 / 0.285 / 0.277 mV, range at least 16.17 / 16.42 / 15.89 mV, linearity 0.127 / 0.141 /
       0.148 steps (tt / ss / ff, development runs; 0.286 mV and -17.4..+17.4 mV on the schematic
       before); cal_mismatch's 8 mV sample (sample 3) on the drawn trim: trim 16 / 17 / 13, the model's,
       every bank within 1 step, CAL_ERR low (tt / ss / ff, development runs; pending
       ``dr1_offset_8mv``); trim_loop on the drawn trim met at three corners: the 8 mV searches end
       0.72 / 0.66 / 0.59 step from the cancelling code, unsaturated, the trim settled within 0.0012 /
       0.0017 / 0.0020 step 4.46 / 6.09 / 3.58 ns before the next CLKC (development runs); at the
       crossing corners the offset's sigma reaches 3.92 mV at ff 1.08 V 125 C, over the 3.5 mV that the
       drawn trim's range (15.89 mV) covers at 4.5 sigma (doc/crossings.md, run on the drawn trim;
       pending ``crossing_comp_offset_*``)
   * - DR2
     - Search rule biases every bank upward; a perfect array ends on 101
     - serious
     - bank = round((a + b - 1)/2), tie towards 100, in RTL, model and bench alike
     - tests/test_calibration.py, tests/test_sequencer.py, seq_cosim (three corners), adc_convert's
       CALSEQ lines
     - pytest passes; seq_cosim matches the model at three corners (CI); adc_convert at tt prints every
       bank's a, b and code (README)
   * - DR3
     - STEP is the sequencer's only clock, no handshake: CAL_SKIP never converts, reset never acts
     - serious
     - Asynchronous reset, one STEP at reset release reading CAL_SKIP, ACK toggle registered with the
       outputs, comparison only after ACK plus a replica delay
     - tests/test_sequencer.py; seq_cosim rows reset_ok, skip_ok; adc_step with CAL_SKIP; adc_convert
       prints ack_to_clkc_min_ns
     - Met: seq_cosim at three corners (CI); adc_step converts with CAL_SKIP at every corner (CI)
   * - DR4
     - CAL_DONE at any phase of CLK leaves 0 to 3 ns of tracking; edges while busy sample driven plates
     - serious
     - Tracking starts at CAL_DONE; CAL_DONE reaches the loop through two flops on CLK's falling edge;
       edges while busy ignored; conversions counted from the first DRDY
     - adc_mode (CAL_DONE 1 ns before CLK's falling edge, a CLK fall and rise inside every conversion);
       adc_convert counts from the first DRDY
     - Met at tt, ss and ff with a 0.07 ns largest step: three conversions, codes 665, no conversion
       started by a mid-conversion edge, first held charge within 0.004 LSB (CI runs of df40636 and 2f71dca)
   * - DR5
     - The model cannot know the sampling instant: model and transistors disagree near zero crossings
     - serious
     - The front-end bench from the CLK pin through loop, top switch and samplers; the model takes its
       transfer
     - Waits for the converter model
     - Not built yet (pending ``dr5_front_end_bench``, ``leotrim:spec:model_agrees``)
   * - DR6
     - VCM paths without headroom at ss; series bank switches
     - serious
     - No switch in series with any capacitor; VCM paths sized for ss
     - drv_settle (rows drv_vcm_from_gnd, drv_vcm_from_vref, drv_vref_settle, drv_gnd_settle)
     - Met: to VCM 1.27 ns from 0 V and 2.48 ns from 1.0 V at ss (drv_settle, local run)
   * - DR7
     - Boosted nodes overstress devices at ff
     - serious
     - Boost PMOS bulk on the boosted node; discharge through an NMOS cascode; pre-phase before the boost
     - samp_stress (every MOS of the front end; rows sampler_stress, sampler_forward_bias,
       front_end_rated)
     - sampler_stress not met: 1.0625 / 1.067 / 1.059 x VDD at tt / ss / ff, four recorded attempts
       (design notes), pending; forward bias 0.19 V and the rated 1.65 V (1.553 V at ff) met (samp_stress,
       local runs)
   * - DR8
     - Systematic bottom-to-top coupling narrows the MSB bank's range
     - serious
     - At most 40 aF per bottom net outside the MIM; bottom lines under a grounded shield
     - signoff/cdac_array.toml row dr8_coupling (from the extraction)
     - Met: 9.6 aF (signoff run of signoff/cdac_array.toml, CI); the model's needed codes per draw wait
       for the converter model (pending ``dr8_model_draws``); cdac_ratio's largest needed code over 30
       MIM samples, 6.27 against 6 (doc/crossings.md), takes every lower bank at its unrounded need,
       which the calibration's whole codes never set, so it overstates the spread (pending
       ``crossing_needed_code_high_mismatch``)
   * - DR9
     - Simulation time: the main bench times out, CI overruns
     - serious
     - KLU, rshunt, xtrtol = 7, reltol = 2e-3 (design notes, second speed study); a 0.07 ns largest
       step in every whole-ADC bench (0.05 ns in adc_decide); runs end by count (benches/run_stop.sp);
       lean loop and banks
     - README simulation-time table; every bench's minutes 1.5 x its measured time
     - 0.5 s/ns not met (README's simulation-time table); adc_convert runs through at tt and ss and
       stops with 'timestep too small' at ff after 18 conversions; adc_fast runs through at tt; one of
       nine cal_mismatch runs stops (pending ``whole_adc_time_step``)
   * - DR10
     - Comparator noise breaks the search at the planned test swing
     - serious
     - Full VREF swing in the bank test (1.7 mV per step)
     - sar_loop's pre-state and POST; comp_noise; the model's 200 draws
     - Full swing built and used by every calibration; the 200 draws wait for the converter model
       (pending ``leotrim:spec:dnl_calibrated`` and the model rows)
   * - C1
     - cal_mismatch only ever needs code 100, so it tests nothing
     - serious
     - Known capacitor errors per sample so that the model's codes reach 001 and 110; CAL_ERR low
     - cal_mismatch (command bench)
     - Built (cal_mismatch, known errors per sample, model codes 001 and 110 reached); with 0.07 ns, the
       power-up start and the drawn trim eight of nine runs within 1 step with CAL_ERR low (tt 0, 1, 1;
       ss samples 2 and 3: 0, 0; ff 1, 1, 1), ss sample 1 stopped with 'timestep too small' at
       1.287 us (development runs; pending ``leotrim:spec:cal_vs_model``)
   * - C2
     - A shared bootstrap overstresses the switches after a large input change
     - serious
     - Gate raised to VDD first, boosted once the plates approach VIN
     - samp_stress with plates at 0 V and VIN stepping to 1.0 and 1.05 V
     - Within the kit's rated 1.65 V; above 1.0 x VDD (see DR7)
   * - R1
     - 1.74 s per simulated ns; adc_step's operating point fragile
     - serious
     - Cause of 'timestep too small' found (a step across CLKC's rise leaves Newton diverged and
       ngspice 45 does not recover, design notes); a 0.07 ns largest step; tolerances from a
       convergence study; STEP quiet after CAL_DONE
     - README simulation-time table; whole-ADC benches in CI at three corners
     - See DR9; the whole-ADC benches start from a power-up under reset (every node at 0 V, VDD, VREF
       and VCM ramped up in 2 ns while RST_N is low) instead of an operating point, which at ff only
       ngspice's transient fallback found; the power-up gives the same comparisons as the fallback's
       start (copies of adc_convert's ff deck, design notes)
   * - R2
     - cal_vs_model cannot fail
     - serious
     - The model takes the run's own capacitances and residual offset; a, b, code compared; CAL_ERR
       low; known errors per sample; an 8 mV sample
     - cal_mismatch at every corner
     - See C1
   * - R3
     - No judged check fails on a wrong comparator decision
     - serious
     - Rows on the losing output's peak and on VALID's minimum at every corner; dec_ok and op_ok rows;
       adc_step compares its codes with its held inputs
     - comp_delay rows; adc_step code_vs_held_lsb; adc_decide wrong_decisions
     - comp_delay at three corners: 0.5 LSB in 1.78 ns at ss, losing output's peak 0.011 to 0.069 x
       VDD, VALID's minimum 0.955 to 0.999 x VDD, no extra VALID rise (local runs); adc_step prints
       code_vs_held_lsb
   * - R4
     - The stress bench tests rising plates only
     - serious
     - samp_stress adds plates preset to VREF with VIN stepping to 0 and -0.05 V; a row on the kit's
       rated 1.65 V
     - samp_stress
     - See DR7
   * - R5
     - Bank plates may sample after the top plate has opened
     - serious
     - TRK's fall, ACT, POST and the trim's move wait for a replica sense of both top switches' gates
       (track_ctl, top_switch OFF)
     - fe_margin at three corners (conversion); cal_mismatch in every calibration step of its nine
       runs (rows cal_order_*: the first move of a plate or trim line after the top gates fall below
       VCM + 0.2 V, TRK low throughout)
     - Met at three corners: top plates open first by 0.72 / 0.98 / 1.20 ns (ff / tt / ss), OFF after
       the top gates by 0.58 ns or more (fe_margin, local runs); in calibration the first move comes
       0.78 ns or more after the top gates, TRK low throughout (eight of nine cal_mismatch runs, CI;
       ss sample 1 stops before CAL_DONE, pending ``leotrim:spec:cal_order_*``)
   * - R6
     - The capacitive trim on the integrating nodes follows I/gm: 3.6 times over the corners
     - serious
     - A 7-bit trim array on the top plates (capacitor ratio times VREF), reviewed before it was built
     - comp_trim at three corners; trim_loop (a code right after its complement and the largest flips,
       in the loop's timing, rows trim_loop_settled and trim_loop_margin)
     - See DR1; trim_loop on the drawn trim met at three corners: top plates within 0.0012 / 0.0017 /
       0.0020 step of the code's level at the next CLKC, settled 4.46 / 6.09 / 3.58 ns before it (tt /
       ss / ff, development runs)
   * - R7
     - Benches stop too close to their work; STEP pulses after CAL_DONE
     - serious
     - Stops from the slowest corner with margin; STEP gated by CAL_DONE; conversions completed printed
     - Every whole-ADC bench prints conversions_completed and fails short of its count
     - Every whole-ADC bench prints conversions_completed; adc_convert and adc_fast end 14 ns after the
       32nd DRDY after CAL_DONE and cal_mismatch 22 ns after CAL_DONE (benches/run_stop.sp), bounded by
       stops from the slowest corner (adc_convert 5.4 us, adc_fast 3.0 us, cal_mismatch 2.3 us)
   * - R8
     - Bit-order test a round trip; tracking row against 0.98 mV; step not triggered from DRDY; no wire
       loads; noise columns; DR3's time not printed
     - lesser
     - Hand-written-word bit-order test; 0.49 mV; DRDY-triggered step; estimated wire loads; columns
       at 125 C; ack_to_clkc_min_ns printed
     - tests/test_sinefit.py; bank_track; adc_step; adc_convert
     - pytest passes; the rest in the README's table
   * - R9
     - Files speak of a lead and issues; one configuration never run
     - lesser
     - Project's own terms; this table in doc/; the whole-ADC benches in signoff/leotrim.toml
     - Reading each file; CI runs every configuration in signoff/
     - Done in this revision
   * - R10
     - Comparator kickback moves the threshold with the DAC state: wrong decisions near full scale
     - serious
     - 8 um input pair, charge-cancelling dummies on CK, drivers with equal VREF and GND paths
       (comparator design notes)
     - comp_kick (row kickback_window and a planted fault); adc_decide (wrong_decisions,
       worst_residue_lsb, kick_mv)
     - comp_kick 0.062 / 0.078 / 0.086 mV at tt / ss / ff (row 0.15 mV), the planted fault caught at
       0.499 mV at ff; adc_decide with a 0.07 ns largest step: no wrong decision at tt, ss and ff, every
       code on its ideal at tt and ff (ss: two codes 1 LSB off with CAL_SKIP, each decision agreeing with
       its residue), kick_mv 0.199 / 0.417 / 0.140 mV (CI runs of df40636 and 2f71dca)
   * - P1
     - A 6-bit trim cannot hold both its step and range rows
     - serious
     - 7-bit signed trim, nominal step about 0.28 mV; TRIM 7 bits in sequencer, tests and model
     - comp_trim; trim_loop (step on the drawn array); tests/test_calibration.py, tests/test_sequencer.py
     - See DR1 and R6; trim_loop's step on the drawn trim 0.257 / 0.260 / 0.252 mV (tt / ss / ff,
       development runs)
   * - P2
     - A top-plate trim acts only if it moves after the top switch opens, in both modes
     - serious
     - The trim moves with TMV = (ACT and CAL_DONE) or POST, both after the top switches are sensed off
     - cal_mismatch's 8 mV sample; adc_convert prints the trim code; trim_loop (TMV from POST after the
       top switches open, in the loop's timing, with the 8 mV search)
     - POST = GO and PD and OFF, so in calibration TMV also waits for both top switches sensed off
       (reading of the loop); the 8 mV sample is pending (see DR1); trim_loop: with TMV 2.2 ns after
       the top switches open (ss) the trim acts and both 8 mV searches end within one step of the
       cancelling code at three corners (development runs on the drawn trim)
   * - P3
     - The interlock must sense the switch's gate at every corner and hold every first move
     - serious
     - Replica sense per side (top_switch OFF), TRK = request or (TRK and not OFF), ACT, POST, TMV wait
       for OFF
     - fe_margin at three corners, ff at 125 C first
     - See R5
   * - P4
     - 0.75 s/ns does not fit CI's budget
     - serious
     - 0.5 s/ns target; the long runs first; planted faults on short block benches
     - README simulation-time table; CI's own time
     - CI (bash .ci/run, fresh clone, empty HOME) took 91 min 22 s on 8 cores with every configuration
       (commit 2f71dca, adc_convert at 0.07 ns the longest run); 0.5 s/ns not met (see DR9)
