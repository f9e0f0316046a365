# Leotrim — design notes

Every design failure met, with its cause, its fix and the run that showed it (bench and corner; runs
are `signoff sim` of the named bench unless said otherwise). Open items say so and stand in
signoff/pending. The sections after the first were written by the block's designer while building it.

## SAR loop, top level and whole-ADC benches

- **Two STEP pulses per calibration comparison.** The sequencer's ACK toggled twice per comparison and
  the trim search ended at 48 on an array without mismatch. Cause: after a decision, GO fell, the
  sequencer answered within about 0.6 ns, and GO rose again while POST's delay line (PD) was still
  high and VALID had not yet fallen; POST glitched high, VL AND POST gave STEPT a second clock edge.
  Fix: STEP rises only once the loop is at rest (IDLE = NOR(GO, VL, PD)), so the next ACK cannot meet
  a late edge of the last comparison. Run: the whole ADC (adc_convert deck cut to 200 ns) at
  tt_1p20V_27C, before and after (ACK toggling twice, then once per comparison; trim 31).
- **Sampler still on when MID moved the plates.** samp_stress at ss and tt found the boosted gate still
  high 0.2 ns after TRK fell, when the drivers' MID took the plates to VCM (1.385 V across a main
  switch at ss). Fix: the loop's CONVDD delay (TRK low to ACT high) is a dlygate4sd3 (about 0.4 ns)
  instead of a dlygate4sd2. Run: samp_stress at ss_1p08V_m40C and tt_1p20V_27C.
- **Timestep too small at comparator ties.** The whole ADC stopped with "timestep too small" during the
  trim search at zero input (an exact tie on a circuit without mismatch) with the largest time step
  left at the tran step (0.5 ns), with gear and with trap, and with the MIMs replaced by ideal
  capacitors too, so not the MIMs' 55 mOhm series resistors. Fix (benches): the largest step is 0.2 ns
  (`tran 0.5n T 0 0.2n`); the trim search then passed. Runs: adc_convert cut to 130 ns at
  tt_1p20V_27C (stopped at 23 ns and 47 ns; then ran through). With reltol 3e-3 it stopped again at
  84 ns even with the 0.2 ns step.
- **Whole-ADC simulation time over the budget (design review DR9, open).** The first cut has 3,729
  MOS and 1,058 MIMs; 130 ns of the whole ADC from reset took 633 s of analysis with gear and 519 s
  with trap (about 4 to 5 s per simulated ns, the budget is 1.0): 36 to 41 ms per Newton iteration and
  3 to 4 iterations per time point. The banks were the largest part (125 MOS each, 1,250 in all): a
  leaner bank with one NAND2 per switch (80 MOS) replaces them. Trtol 20 gave no gain. Runs:
  adc_convert cut to 130 ns at tt_1p20V_27C with `rusage all` (gear; trap; trtol 20; reltol 3e-3).
- **Bank settling target.** The bank's VCM switches sized for 0.1 mV in 2 ns at ss (bank drivers of
  16 units' drive per unit) made each bank 125 MOS. A bank plate carries at most 2 of 512 units, so
  10 mV of residue is 0.04 LSB at the comparator: the lean bank's transmission gates (1 to 4 um) leave
  4.9 mV after the settling window at ss (0.01 LSB). Run: bank_track at ss_1p08V_m40C.
- **adc_step stops with "timestep too small" (open).** With CAL_SKIP (no calibration traffic) the whole
  ADC stopped at 394 ns (gear, first sampler), 353 ns (gear, itl4 60) and 289 ns (trap, itl4 60; with
  the reworked sampler), and at 257 ns with STEP held low after CAL_DONE (so no bridge event during
  conversion) and with rshunt 1e9. The failure time moves with any change of the netlist; at 289 ns
  the step went from the 0.2 ns largest step straight to 2.5e-22 s, with "cause unrecorded", while the
  loop's TDAC timer output was switching; trap showed +-1 mV alternating ringing on many gate nodes
  before it. The speed study found that any XSPICE device forces trtol to 1 for the whole circuit
  (ngspice: "Reducing trtol to 1 for xspice 'A' devices"). Worked round in the benches by a 0.1 ns largest
  step (next entries); the cause is not known. Runs: adc_step at tt_1p20V_27C (gear; gear
  itl4 60; trap itl4 60), and copies of the trap deck run by hand (STEP gated; rshunt 1e9; largest
  step 0.1 ns).
- **First conversion after CAL_SKIP held 35% of the input at ss.** adc_step at ss_1p08V_m40C held
  -312 mV before conversion 1's first comparison where every later conversion held 878 mV, and
  conversion 1 was 2 ns shorter. Cause (as far as read from the run): TOPSW was high from time 0, so
  the top switch's bootstrap never saw the rising edge that boosts its gate; with CAL_SKIP no
  calibration step toggles it, and at ss the unboosted NMOS (gate at VDD, passing 0.5 V) left the top
  plates off VCM. Fix: TOPSW is held low during reset (NOR3 with the delayed reset) and rises about
  1 ns before TRK can. Run: adc_step at ss_1p08V_m40C (the run with a 0.1 ns largest step), then again
  after the change (README).
- **adc_step ran through with a 0.1 ns largest step.** With trap, itl4 60, KLU and rshunt 1e12 and
  `tran 0.5n 760n 0 0.1n`, adc_step ran to its end at tt_1p20V_27C and ff_1p32V_125C (conversion 5 of
  the 700 ns version ended after the stop at ss: the stop is now 760 ns). The largest step of 0.1 ns
  also carried the hand-run copy through 420 ns where 0.2 ns had stopped at 289 ns. Runs: adc_step at
  three corners (19 min for three corners on three cores).
- **adc_step's held-charge measurement did not run.** `meas ... find v(a)-v(b) when ...` is not
  accepted by ngspice's meas ("no such vector"). Fix: the difference is a vector first (`let dtop`),
  then `meas ... find dtop`. Found by the speed study's cut copy of adc_step at tt_1p20V_27C.
- **Simulator options (design notes, section Simulation speed of the whole ADC).** KLU with rshunt 1e12 cut the whole
  ADC's calibration traffic from 3.9 to 1.74 s/ns with every figure unchanged; KLU alone failed the
  operating point of the step deck. The whole-ADC benches with calibration now use `klu rshunt=1e12`;
  still over the 1.0 s/ns budget.

- **A largest step of 0.2 or 0.5 ns with 1 fF on every node.** In a reduced deck 1 fF on every node
  (`.option cshunt=1e-15`) let a 0.5 ns largest step through the flops' simultaneous switching; on the
  whole ADC it did not: 'timestep too small' at 256.0 ns (0.5 ns) and 285.5 ns (0.2 ns), both in the
  first conversion. Not used. Runs: copies of adc_step with the option at tt_1p20V_27C.
- **The lean loop and the integrated top level (7-bit trim, track_ctl, two-sided banks, drawn array).**
  adc_step at tt_1p20V_27C: codes 5 and 1018 for -0.99 and +0.99 FS against 5.12 and 1018.9 from their
  held charges, track_err 0.0024 LSB, conv 50.25 ns; 0.79 s per simulated ns, 2,755 MOS.
- **adc_step's codes near full scale at ff with CAL_SKIP.** At ff_1p32V_125C the +-0.99 FS levels
  convert to 6 and 1017 against 5.11 and 1018.9 from their held charges (1.39 LSB), at tt and ss within
  0.4 LSB. With CAL_SKIP the banks sit on 100 and the trim on zero, so the drawn array's ratio errors at
  the corner's cap bcs and the comparator's untrimmed offset are not taken out; adc_decide, which
  judges each decision against its residue, is the bench for wrong decisions. No row on adc_step's
  codes: the figure code_vs_held_lsb is printed. Run: adc_step at ff_1p32V_125C.
- **adc_decide's kick figure took the latch's own kick.** kick_mv, measured from CLKC's rise to VALID,
  read 6.3 mV at tt: at residues of 0.9 V the input pair is fully unbalanced, and at small residues
  the 0.5 to 0.87 mV at VALID have the decision's sign: the latch's regeneration kicking back once it
  has decided, which the next reset returns (every code was right). Fix: kick_mv ends at the latch's
  take-over (the mean of XA and XB 10 % below VDD) and takes the comparisons whose residue is under
  8 LSB; kick_valid_mv keeps the move until VALID. Run: adc_decide at tt_1p20V_27C.

- **The SAR register and DLAT took a late DIN as 0 at ff (setup race).** What failed: adc_decide at
  ff_1p32V_125C (with xmu 0.4, below) converted -0.25 LSB to 455 and +0.99 FS to 511; every comparator
  decision agreed with its residue, but the register kept 0 where the comparator said 1 (the DAC then
  moved the wrong way). Cause: DIN (OUTP through nor2b_1 and buf_2 into eleven D pins) reached the flops
  as late as VL (VALID through or2_1 and buf_4), so B_j's clock (T_j, one flop after VL) had about
  80 ps of setup and DLAT's (VL and POST) almost none; the same race explains a calibration at ff that
  ended with trim 96 and every bank search saturated (a = 8, b = 0, CAL_ERR; adc_convert at ff). Fix:
  DIN straight from a nor2b_2, without its buf_2 (entry below on the first form of the fix). Run: a copy
  of adc_decide at ff saving DIN, VL, T5 and B5 (T5 rose 0.1 ns after DIN reached 1.0 V and B5 stayed
  0).
- **The whole ADC's operating point with the input at mid-scale at ff.** adc_convert's sine starting at
  0 V differential: dynamic gmin stepping, true gmin stepping, source stepping and the transient
  fallback all failed at ff_1p32V_125C (review R1 reported the same for adc_step's deck at mid-scale).
  Change (benches): every whole-ADC bench seeks its operating point with RST_N low and the input near
  full scale (adc_convert's sine starts at its peak; cal_mismatch holds 0.9 V until 8 ns): at tt and ss
  dynamic gmin stepping then converges; at ff the final netlist still fails gmin and source stepping in
  adc_step and adc_convert and ngspice's transient fallback finds the start (CI run of this revision;
  singular matrix reported at the loop's RUNC and a top switch's cascode). Open, in signoff/pending
  (whole_adc_operating_point). Cause not found.
- **'Timestep too small' in conversions and comparisons (open).** With the chosen options (trap, a
  0.1 ns largest step) whole-ADC runs stop during comparisons: adc_convert at tt at 2.0555 us and
  2.1602 us (the ninth and eleventh conversions, 0.02 and 0.07 ns after CLKC's rise), at ff at
  1.8623 us; adc_decide at ff at 455 ns, in a comparison of a -0.45 mV residue, where CLKC's values
  alternate point to point between 1.42 and 1.24 V (trapezoidal ringing); adc_step at tt at 655.7 ns on
  the final cells. Attempts: (1) trap with xmu = 0.4 (damping): adc_decide at ff and adc_step at tt on
  the final cells ran through, but adc_step at tt on the earlier cells stopped at 356 ns where plain trap
  had run through; (2) gear: adc_decide at ff stopped at 754 ns; (3) 1 fF on every node with a 0.2 or
  0.5 ns largest step (above). The failures move with any change of the netlist or the options, as the
  study below found for the flops (a Newton divergence from which ngspice 45 does not recover, since
  each retry starts from the diverged iterate; the OSDI devices do not take the predictor's initial
  guess). The benches keep trap with xmu = 0.4; each bench that stops is listed in signoff/pending with
  the time it stopped. (4) A 0.05 ns largest step: adc_step at tt on the final netlist, which stopped at
  273.3 ns with 0.1 ns, ran through with plain trap and with xmu 0.4 (held charges -910.87 / 910.88 mV
  in both, track_err 0.0015 LSB, conv 49.7 / 48.5 ns), at 1.4 s per simulated ns (49,503 iterations,
  1,079 s for 760 ns): about 1.5 times the cost, past CI's budget, so not yet in the benches. Runs:
  copies of adc_step at tt_1p20V_27C.
- **'Timestep too small': a 0.07 ns largest step (fix).** Study on copies of adc_step at tt_1p20V_27C as
  signoff wrote them (trap, xmu 0.4, xtrtol 7, reltol 2e-3, KLU), which stop at 273.294 ns with a
  0.1 ns largest step, one option changed at a time: reltol 1e-3 stopped at 278.7 ns, xmu 0.2 at
  292.9 ns, gear at 355.4 ns, xmu 0.2 with reltol 1e-3 at 475.7 ns, gmin 1e-10 at 273.294 ns again.
  Every time point before the stop is a 0.1 ns step, and the last accepted one holds CLKC at 0.96 V
  halfway up its edge: the step that fails spans CLKC's rise (its clock buffers, the comparator's tail
  and the timeout's start). Breakpoints every 10 ps from 273.25 to 273.65 ns (a dummy PWL source) carried
  the run through that point and it stopped at 573.3 ns instead, at the next such edge; an XSPICE
  oscillator steered by CLKC (a breakpoint every 20 ps while CLKC is high) ran through with the same
  codes at twice the time points. 1 fF on every node was rejected earlier; 0.1 fF (`cshunt=1e-16`) ran
  through but held -892.37 mV against -910.87 mV (it adds 0.1 fF to every node, the array's too). Fix: a
  largest step of 0.07 ns in adc_step, adc_decide and adc_mode. adc_step ran through at all
  three corners: at tt 11,056 points, 37,967 iterations, 554 s (0.73 s per simulated ns, eight runs at
  once), held charges -910.873 and -910.870 mV (the 0.05 ns reference of attempt (4): -910.87 mV),
  codes 5 and 1018, conv 48.68 ns; at ss and ff 704 s each, codes 5 and 1018, conv 74.45 and 38.20 ns.
  A 0.07 ns step costs about what 0.1 ns did (3.4 to 3.9 iterations a point against 4.7 in the CI run of
  a5c821b). adc_decide ran through at three corners with every code on its ideal at tt and ff and no
  wrong decision anywhere (ss: 256 for 255 and 767 for 768, each decision agreeing with its residue; with
  CAL_SKIP the untrimmed offset and the uncalibrated MSB-1 weight move the 0.25 LSB residues to +0.26 and
  -0.24 LSB); adc_mode ran through at three corners with no fault. adc_convert, adc_fast and cal_mismatch
  keep 0.1 ns in this revision: their runs at 0.07 ns at three corners (about five hours of the machine)
  are not all made yet. Runs: the copies named, adc_step at ss_1p08V_m40C and ff_1p32V_125C, adc_decide
  and adc_mode at the three corners (0.07 ns).
- **The setup fix, first form, cost tracking at ss.** Clocking the flops from VL through a dlygate4sd1
  and a buf_4 (instead of speeding DIN) made a conversion 81.4 ns at ss and left 18.6 ns of tracking:
  adc_step's track_err 0.974 LSB at ss (row 0.5). Fix: DIN straight from a nor2b_2 (two stages from
  OUTP against the clocks' four), flops clocked from VL as before: 74.7 ns, track_err 0.024 LSB at ss,
  and +-0.99 FS converting to 5 and 1018 at ff (6 and 1017 before). Runs: adc_step at ss and ff.

- **Calibration at ff without mismatch ended off 100: the comparator decided wrongly with a 0.1 ns
  largest step (cause found; fix: 0.07 ns).** What failed: adc_convert at ff_1p32V_125C (CI run of
  a5c821b, 0.1 ns): trim 80 (+16 steps, about 4.4 mV), banks 5 to 7 at a = 7, b = 1, bank 8 at a = 6,
  b = 0 (CAL_ERR), while tt and ss ended on trim 63 and a = 4, b = 5 in every bank. Runs: copies of
  adc_convert's ff deck cut to 250 ns (the trim search and bank 5's two searches; development runs calff),
  one option changed at a time, every comparison printed with the top plates' difference held 0.05 ns
  before CLKC and the decision read 0.1 ns after VALID. With 0.1 ns the trim search ends on 80 and bank 5
  on a = 7, b = 1, as in CI: its second comparison decides a held -4.289 mV the way of a positive input,
  and the search then brackets a threshold near -4.4 mV (-4.557 mV decided one way, -4.289 mV the other).
  Every time point is a 0.1 ns step through the comparator's regeneration, so the latch's growth is
  integrated in two or three steps. With 0.07 ns and with a 0.02 ns reference (12,595 points against
  3,697) every one of the 18 comparisons on a held difference of 0.24 mV or more agrees with its sign, the held differences agree
  within 6 uV, and both end on trim 63 and a = 4, b = 5 (VALID 0.42 to 0.56 ns after CLKC, 1.00 ns for
  the first comparison at 0.1 ns). The input (the sine of adc_convert or VIN held at VCM) changes
  nothing. Tried and rejected: `chgtol=1e-16` with a 0.5 ns largest step (to let the truncation error
  shorten the step only in regeneration) stopped with 'timestep too small' at 69 ns; reltol 5e-4 failed
  the operating point's transient fallback. The 0.1 ns results of the whole-ADC benches are therefore
  not trusted where a comparison is close: adc_convert moves to 0.07 ns, and adc_fast and cal_mismatch
  follow once their runs at 0.07 ns are made.
- **A 0.07 ns largest step makes 'timestep too small' rarer, not gone (open).** What failed: adc_convert at
  ff_1p32V_125C with 0.07 ns (development run, signoff sim of adc_convert at that corner, eleven
  simulations at once): the calibration ended on trim 63 and code 100 in every bank with CAL_ERR low
  (bank 9 a = 4, b = 4), 15 conversions completed, and the run stopped at 2.562 us; the last accepted point
  holds CLKC at 0.77 V on its rise, as in the 0.1 ns stops. 37,506 time points, 322,364 iterations,
  4,021 s of analysis. Cause: the Newton divergence across CLKC's rise of the entry above, made less
  likely by the shorter step. Not fixed in this revision.
- **adc_convert with 0.07 ns: it runs through at tt and ss.** Runs: signoff sim of adc_convert at each
  corner (development runs, eleven simulations at once). tt_1p20V_27C: CAL_DONE at 1006.4 ns, trim 63 and
  a = 4, b = 5, code 100 in every bank, CAL_ERR low, 42 conversions, code error 0.69 LSB, 217.4 uW;
  78,523 time points, 330,505 iterations, 6,905 s (1.28 s per simulated ns). ss_1p08V_m40C: CAL_DONE at
  1464.7 ns, the same codes, 37 conversions, 1.115 LSB, 173.8 uW, 6,723 s. ff_1p32V_125C: stopped at
  2.562 us (entry above). adc_convert moves to 0.07 ns with minutes = 175 (1.5 x 115 min).
- **cal_mismatch with 0.07 ns, seven of nine runs (development runs, not yet the bench's step).** signoff
  sim of cal_mismatch with 0.07 ns at three corners, four runs at once; four runs at tt and ss ended before
  the rest were stopped to free the cores for CI, each reaching CAL_DONE with CAL_ERR low, the trim search
  on the model's trim, and code_dev_steps = 1 (a or b one step from the model's): tt sample 1 trim 64, codes
  C9..C5 100 101 100 100 001, all equal to the model's; tt sample 3 (8 mV at INP) trim 47 (the model's 47,
  offset 4.5 mV), codes 100 100 011 100 100 against the model's 101 100 011 100 100; ss sample 1 trim 66,
  codes equal to the model's; ss sample 2 trim 52, codes 001 100 100 110 100, equal to the model's. About
  2,250 to 2,350 s a run (2.3 us simulated). At ff_1p32V_125C with 0.07 ns (signoff sim on a clone, three
  runs at once) samples 1 and 3 stopped with 'timestep too small' at 230.8 and 562.3 ns, in the bank
  searches, and sample 2 reached CAL_DONE but stopped at 2.155 us, before the bench's end: its CALSEQ lines
  give trim 56, codes C9..C5 000 (a = b = 0, saturated: CAL_ERR) 011 100 101 100 against the model's 001 100
  100 110 100 for the nominal array, banks 9, 8 and 6 one step below the model's and bank 9 saturated: a
  calibration error at ff with mismatch, not yet explained (open). tt sample 2 and ss sample 3 were not run
  with 0.07 ns; cal_mismatch keeps 0.1 ns until every run is made. A run of adc_fast at tt with 0.07 ns was
  stopped the same way after about 47 minutes, with no result; a second one, on a clone, had not ended after
  55 minutes when this revision's runs closed.
- **Two cal_mismatch runs of a CI run ended by a stray signal.** What failed: in the CI run of 2f71dca
  cal_mismatch's tt samples 1 and 2 exited with -15 (SIGTERM) and no output, a minute after they started.
  Cause: development runs of cal_mismatch on the same machine were stopped with a process-name pattern
  (cal_mismatch.py) that also matched the CI run's processes. Fix: development runs are stopped by their
  process IDs or run folders only. The bench and its netlist are unchanged since df40636, whose CI run
  gave tt sample 1 one step and stopped tt sample 2 with 'timestep too small'. cal_mismatch at tt rerun on
  the CI clone of 2f71dca (signoff sim, three runs at once) gave the same: sample 1 within 1 step (bank 8
  a = 6, b = 7, code 110 against the model's 101; with 0.07 ns it ended on the model's 101), sample 2's
  operating point failed ('timestep too small' at the initial time point), sample 3 within 1 step.
- **Two more attempts at the stop itself (not adopted).** (a) The PSP103 model's noise node NOI carries
  V(NOI)/mig with mig = 1e-40 when a device is off and a bias-dependent value when on (induced gate noise,
  SWIGN = 1 in the kit's cards), and the operating point reports a singular matrix at one such node: with
  SWIGN = 0 in a copy of the kit's cards (mig then stays 1e-40) adc_step at tt with 0.1 ns stopped at 273.29
  ns as before (0.2 ns: 267.1 ns), so the noise node is not the cause. (b) Time points every 20 ps from
  CLKC's rise to VALID's (an XSPICE oscillator steered by CLKC x (1 - VALID), driving a dac_bridge, whose
  edges set the breakpoints; a digital output alone set none): adc_step at tt with 0.1 ns ran through with
  held charges of -910.89 mV (reference -910.87 mV), codes 5 and 1018, track_err 0.0009 LSB, but at 13,374
  time points against 11,015 for 0.07 ns alone; with 0.15 ns it stopped at 255.0 ns, at an edge with CLKC
  low (the sampling). A run of adc_convert at ff with the oscillator and 0.07 ns was stopped after about 20
  minutes to free the cores, with no result. Runs: development runs noi (sw0_0.1, sw0_0.2) and burst
  (burst_0.1, burst_0.15) on copies of adc_step at tt_1p20V_27C.

- **The whole ADC's operating point at ff: a power-up under reset instead (fix).** What failed: at
  ff_1p32V_125C dynamic gmin stepping, true gmin stepping and source stepping all failed on adc_convert's
  deck (singular matrix reported at a PSP103 noise node of the top switch's bootstrap and at the loop's
  RUNC), and ngspice reached a start only through its transient fallback; `.option nodedamping` on a copy
  of the deck failed the same three ways (100 s for the operating point alone). Cause: not found; the loop
  is a ring (CLKC, comparator, VALID, the timers, CLKC) that RST_N holds, and the solver meets it from
  nodes that start far from any state of that ring. Fix (benches): every whole-ADC bench starts from a
  power-up under reset, not from an operating point: every node at 0 V (`uic`), VDD, VREF and VCM ramping
  up in 2 ns while RST_N is low until 10 ns. Run: copies of adc_convert's deck at ff_1p32V_125C cut to
  200 ns (development runs opff/pu and opff/ref): the power-up and the transient fallback give the same
  14 comparisons, CLKC's rises within 1 ps and the held differences within 5 uV (-8.578, -4.289, -2.144 mV
  ...), except the first, an exact tie (zero input, trim at mid-code: +0.003 mV against -0.002 mV);
  2,976 time points against 2,959, and no operating point to seek (the fallback took about 80 s).
- **adc_step's input sequence shifted by the power-up.** What failed: adc_step at ff_1p32V_125C from the
  power-up start held +906 mV in conversion 1 (the -0.99 FS level was due) and printed track_err 1013.8 LSB
  (development run step_ff2). Cause: the bench's step control counts DRDY's rises in two XSPICE flops;
  during the power-up DRDY rises to 1.1 V at 1.7 ns and falls before reset has settled the loop, one rise
  more than from an operating point. Fix (bench): the two flops are cleared while RST_N is low. The post
  scripts count conversions from CAL_DONE's rise at VDD/2, which the power-up does not reach (CAL_DONE
  rises to 0.24 V at 0.8 ns, with VDD at 0.5 V, then falls: the copy of adc_convert's deck at ff).
- **trim_loop's operating points at ss on the array's drawn trim.** What failed: trim_loop at
  ss_1p08V_m40C with the trim capacitors taken from the drawn array's extraction (in place of their
  schematic) printed no figures: nine of its runs' operating points failed (dynamic and true gmin stepping,
  source stepping, then 'Transient op failed, timestep too small'; development run m_trim_loop_ss); tt and
  ff converged. Cause: not read further; the bench had no shunt on its nodes, where every whole-ADC bench
  and comp_kick have 1 pS (rshunt 1e12). Fix (bench): rshunt=1e12 (50 ms with 50 fF, far from the bench's
  nanoseconds); ss then met every row (residual 0.0017 step, margin 6.09 ns, 8 mV searches within 0.66
  step; development run tl_ss3).
- **adc_decide stopped at tt with 0.07 ns on the netlist with the drawn trim.** What failed: adc_decide at
  tt_1p20V_27C (power-up start, the array's drawn trim) stopped with 'timestep too small' at 864.752 ns
  (development run m_adc_decide_tt), where every earlier run of it at 0.07 ns had run through; at ss and
  ff it ran through (wrong_decisions 0, 9 conversions). Cause: the Newton divergence of 'timestep too
  small' (entries above), whose place moves with any change of the netlist. Change (bench): adc_decide
  takes a 0.05 ns largest step; it judges the closest decisions of any bench (residues of 0.25 LSB), so
  the finer regeneration serves it too; about 1.4 times the cost of 0.07 ns (study above: 1.4 s per
  simulated ns at 0.05 ns on adc_step).
- **Runs end by count (run_stop.sp).** adc_convert and adc_fast ran to a fixed stop set from the slowest
  corner (5.4 and 3.0 us), so tt and ff simulated conversions that no figure reads (42 at tt where 32 are
  read), and cal_mismatch ran 0.8 to 1.3 us past CAL_DONE. Change (benches): an XSPICE counter of DRDY's
  rises after CAL_DONE (conv_stop) and a 20 ns delay after CAL_DONE (cal_stop) drive `stop when`; the
  fixed stops stay as bounds. Checked on a deck of ideal sources (DRDY every 100 ns, CAL_DONE at 250 ns):
  the run ended at 3.4238 us, 13.8 ns after the 32nd DRDY rise after CAL_DONE, and 21.8 ns after
  CAL_DONE for cal_stop; a `stop when` needs its vector among the saved ones (the first adc_fast run with
  the counter printed 'no such node' and was stopped).
- **Two attempts at a longer step between conversions (not adopted).** The conversions and the
  calibration need the 0.07 ns largest step; the tracking time between conversions (about half of each
  period at tt, a quarter at ss) does not, but ngspice takes one largest step for the whole run. (a) An
  XSPICE square source switched on while the loop is busy, to cap the step: its edges act as breakpoints,
  after each of which ngspice restarts at a tenth of the step (7, 1, 2, 4, 8, 16, 32 ps: 9,602 points in
  96 ns against 1,371 at 0.07 ns). (b) A gated pair of 3 GHz currents in quadrature into a dummy
  capacitor, whose truncation error caps the step while the loop is busy: 0.049 to 0.065 ns (mean
  0.058 ns) while on, 0.5 ns while off; by the whole ADC's busy and quiet times that would save about
  30 % of the points at tt but about 11 % at ss, the slowest run in CI, and it changes every step of
  every bench. Runs: decks of ideal sources and an RC (development runs pace, paceq, sq).
- **The whole ADC on the netlist with the drawn trim, from the power-up, ending by count (development
  runs, signoff sim of each bench at each corner; the CI run of the same revision repeats them).**
  adc_convert: tt CAL_DONE at 1006.4 ns, trim 63 and code 100 in every bank, CAL_ERR low, 32 conversions,
  code error 0.577 LSB, 217.9 uW, 70 minutes with seven to nine simulations at once; ss CAL_DONE at
  1464.5 ns, 1.008 LSB, 174.6 uW, 75 minutes; ff CAL_DONE at 820.1 ns (bank 7 a = 5, bank 9 b = 4, every
  code 100, CAL_ERR low), then 'timestep too small' at 2.888 us after 18 conversions, 0.35 ns after a
  CLKC rise. adc_fast at tt ran through for the first time (0.07 ns): 32 conversions after CAL_DONE at
  1006.4 ns, but a code error of 79.0 LSB at 20 MS/s (the stretch row): the codes drift from 246 to
  about 312 instead of following the sine; a conversion takes 48.7 ns at tt, so about 1.3 ns of the
  50 ns period is left to track (read from the figures; the waveforms not yet examined). cal_mismatch:
  eight of nine runs reached CAL_DONE with CAL_ERR low and every bank within 1 step of the model (tt
  samples 1 to 3: 0, 1, 1; ss samples 2 and 3: 0, 0; ff samples 1 to 3: 1, 1, 1; sample 3's trim 16 / 17 /
  13 on the model's); ss sample 1 stopped with 'timestep too small' at 1.287 us, before CAL_DONE. The
  calibration error that one earlier development run of ff sample 2 ended with (bank 9 saturated, on the
  netlist before the trim was drawn, 0.07 ns) did not recur: ff sample 2 ended on trim 80 with every bank
  within 1 step. adc_step, adc_decide (0.05 ns) and adc_mode ran through at three corners (track_err
  0.0014 / 0.0192 / 0.0001 LSB, conv 48.67 / 74.45 / 38.24 ns; no wrong decision; no mode fault).
- **The simulation-time table overstated runs that ngspice stopped.** What failed: the table from the CI
  run of 875eafe gave adc_convert at ff (stopped at 2.888 us) 95.3 minutes of analysis, more than the
  whole CI run (88 min 20 s); its log's total elapsed time is 2,864 s (47.7 minutes, run.sp written at
  09:23:50, the log closed at 10:11:35), so ngspice counts an aborted transient's time twice. And
  cal_mismatch's stopped run (ss sample 1) read as ended by count, because its 'timestep too small' line is
  in cal_mismatch.err, not the log. Fix (tools/sim_time_table.py): a run's time is at most the log's total
  elapsed time, and cal_mismatch's .err is read with its log; the README's table was written again from
  the same CI run's logs.

## CDAC, drivers, banks, sampler and top switch
Each entry: what failed, its cause, its fix, and the run that showed it (bench, corner).

- Top-switch leakage estimate off by 3x at first. Cause: the first device sweep gave junction areas in
  um2 where m2 was meant, so the junction leakage dominated. Fix: correct ad/as; narrow 1-um fingers leak
  least (about 3.8 nA/um at ff, 125 C, Vgs = 0; longer L leaks more in this kit), so the top switch is
  4 um in four 1-um fingers (about 15 nA). Run: a scratch device sweep at ff_1p32V_125C.
- Bootstrap cascode saw 1.48 V (Vds) when tracking ended. Cause: G was discharged at the same moment as
  CBOT, while G was still at VIN + VDD. Fix: DIS waits one delay cell after BST falls, and M9 stays off
  until then, so XG stays on CBOT and G follows CTOP down to about VDD first. Run: samp_stress,
  ff_1p32V_125C.
- Sampler gate G floated up to 0.96 V before the boost. Cause: nothing held G during the pre-phase.
  Fix: PRE = TRK & TD3 keeps the discharge on until just before BST. Run: samp_stress, ff_1p32V_125C.
- Top plate kicked to 1.38 V at the start of tracking. Cause: with a delayed boost, the top switch was
  weak (gate at VDD - Vth) when the bottom plates jumped to VIN. Fix: short top pre-phase (one delay
  cell) and TOPSW must rise about 1 ns before TRK (a timing requirement on the SAR loop's sequencing).
  Run: samp_stress, ff_1p32V_125C.
- Top-switch pre-charge NMOS (Mpre) saw 1.53 V gate-to-source when TOPSW fell. Cause: its gate fell to 0
  while G was still boosted. Fix: its gate is the bootstrap's GD, which falls only after G is back near
  VDD. Run: samp_stress, ff_1p32V_125C.
- XG was kicked to 1.43 V in the top switch's pre-phase. Cause: M9 (gate GD) let go of XG while G rose.
  Fix: M9's gate is BST | BSTD. Run: samp_stress, ff_1p32V_125C.
- OPEN: samp_stress still reads above VDD at every corner (see the report: 1.40 V at ff, 1.41 V at tt
  and 1.27 V at ss, on logic-driven nodes at the rails and the discharge inverter while tracking ends).
  Not yet fixed.
- (frontend2) cdac_bank's VCM path did not settle: bank plates 89 mV from VCM 3.8 ns after MID rose.
  Cause: the bank drivers were sized s = 0.5/1/2, so the VCM NMOS was 0.15-0.9 um, near threshold at
  ss, -40 C (Vgs = 0.58 V). Fix: drivers s = 8/16/32 (16 units of drive per unit of capacitance, 12x
  for the 2-unit plate's first try was not enough at s = 4/4/8). Run: bank_track, ss_1p08V_m40C.
- (frontend2) Unselected bank plates moved 2.8 mV at the TRK edges. Cause: TRK couples through the
  gating NAND and the off transmission gate into a plate held only by the driver's 0.15-um GND switch.
  Fix: a 2-um hold NMOS per plate, gate = !SELi. Halving the transmission gates instead broke
  mid-scale tracking at ss (3.4 mV), so they stay 1/2 um and 2/4 um. Run: bank_track, ss_1p08V_m40C.
- (frontend2) bank_track read 99 ns settling at ff, 125 C. Cause: leakage of the off devices through
  the on switch leaves the plate 0.15 mV from GND/VREF, beyond the 0.1 mV settling band. Fix (bench):
  settling is measured against the plate's value at the end of its window, and the static offset is
  printed apart (bank_static_err_mv). Run: bank_track, ff_1p32V_125C.
- (frontend2) samp_stress missed devices: its node list was hand-written. Fix: benches/gen_samp_stress.py
  flattens sampler, top_switch, bootstrap and the kit's standard cells, and checks all 316 MOS; VIN now
  has 1 ns edges (bench rules), TOPSW leads TRK by 0.8 ns and MID follows TRK by 0.2 ns (the SAR loop's
  order). Run: samp_stress, ff_1p32V_125C.
- (frontend2) GD of the bootstrap read 1.375 V at ff. Cause: DIS's edges and G's discharge kick the
  lightly loaded GD through Mdn/Mdp/Mcas. Fix: about 9 fF MIM from GD to VSS (samp_dev_vds 1.375 ->
  1.354 V at ff). Run: samp_stress, ff_1p32V_125C.
- (frontend2) Tried: Mc1 3x wider to end the boost faster at the sampling edge. Made it worse (G - CBOT
  1.34 V at tt, G - plate 1.41 V at ss: CBOT falls while G is still boosted). Reverted.
  Run: samp_stress, ss_1p08V_m40C and tt_1p20V_27C.
- OPEN (frontend2): samp_stress still above VDD. (1) At ss and tt: main switch XS1 (copy b, VIN 1.05 V)
  gate-to-plate 1.385 V (ss) / 1.326 V (tt) at 30.21 ns: G is still boosted 0.2 ns after TRK falls when
  MID moves the plates to VCM; the bootstrap must be off within 0.2 ns of TRK at ss, or MID later.
  Also Mcas G - GD 1.30 V at ss, 30.6 ns. (2) Logic-driven gates overshoot the rails by 50-80 mV
  (Miller kicks of the standard cells: DIS of the top switch's bootstrap, -0.05 V at 30.03 ns at ff).
  (3) Inside the kit's delay cell dlygate4sd3_1 (XD1 of the sampler) the long-L internal node net2
  undershoots to -0.2 V at ff when TRK rises (samp_cell_vgs 1.52 V). (4) Gate-to-bulk of the
  boosted NMOS (bulk = substrate) reaches VIN + about 0.9 VDD = 2.2 V at ff, printed as samp_vgb_max_v.
- (frontend3) The bootstrap's turn-off stalled: CBOT stopped at 0.72 V at tt. Cause: M4 (4 um, gate G) keeps
  Vgs = alpha*VDD while CBOT falls, so it fought Mc1 (2 um) to a ratio; G stayed at 1.85 V when DIS fired and
  Mcas saw 1.42 V (G - GD). Fix: M4 k*2 um, Mc1 k*3 um, so CBOT ends near 0 and G near alpha*VDD before the
  discharge. Run: samp_stress, tt_1p20V_27C.
- (frontend3) With a faster CBOT fall, G lagged CBOT (G - CBOT 1.48 V at tt, Mc1 4 um / M4 1 um). Cause: M8
  (2 um) times G's gate load, and alpha about 0.91 (cbw = 16) left only 0.1 V of margin. Fix: M8 k*6 um and
  cbw = 11 in the sampler (alpha about 0.83). Run: samp_stress, tt_1p20V_27C.
- (frontend3) Internal nodes of the kit's cells went beyond the rails: dlygate4sd3_1 (net2, net3: 1.15 x VDD),
  and2 stack nodes (1.19 x VDD), dlygate4sd1_1, or2, nor2 (1.08-1.09 x VDD). Cause: Miller kicks into long-L
  or isolated stack nodes with no load. Fix: no kit delay/AND/OR/NOR cells in sampler, top_switch, bootstrap:
  each delay is an inverter with a weak pull-down into a MIM load, the end of the boost comes through an NMOS
  gated by TRKB/ENB, DIS is a ratioed NOR (no stack node), every node has a MIM load. samp_v_ratio 1.19 ->
  1.03 at tt. Run: samp_stress, tt_1p20V_27C.
- (frontend3) A long weak NMOS (0.5/2 um) kicked its own delay node 0.06-0.08 V beyond the rails when TRK moved.
  Cause: its large gate cap. Fix: short and narrow weak devices (0.15/0.6 um). Run: samp_stress, tt_1p20V_27C.
- (frontend3) CBOT was pulled to -0.13 V at the start of the boost at ss. Cause: CTOP's charge into G pulls
  CBOT down through Cb while M4 is still off. Fix: BSTB falls late (weak MB2) so Mc1 holds CBOT during the
  first charge sharing, and 13.5 fF * k on XG. Run: samp_stress, ss_1p08V_m40C.
- (frontend3) 96 fF on TRKB (to cut TRK's kick) ended the boost too late at ss: G - plate 1.34 V at 30.41 ns.
  Fix: back to 37 fF. The same trade-off holds for ENB/EN in the top switch. Run: samp_stress, ss_1p08V_m40C.
- (frontend3) DIS did not fire before 31 ns (a 0.3/0.4-um PMOS set the BSO delay). Fix: MD1 0.8 um
  (BSO falls about 0.15 ns after BST). Run: samp_stress, tt_1p20V_27C.
- OPEN (frontend3): samp_v_ratio 1.025 (tt), 1.030 (ss), 1.030 (ff). samp_fwd_max_v 0.14/0.13/0.16 V.
  What is left are Miller kicks of 2-3% of VDD on logic nodes held at a rail while an input edge passes: TRKB
  when TRK rises, ENB/EN in the top switch, NB -> BST in the top switch, BSTB, BSO/DIS. The kick is about the
  device's Cgd*Ron over the input edge time (about 1 ps / edge time), so halving it doubles every stage's
  delay, and the end of the boost has 0.4-0.6 ns at ss. A node held at a rail through a finite Ron always
  passes the rail when charge is injected, so with ideal rails and every kit device checked, "<= 1.0 x VDD at
  any instant" cannot be met exactly by CMOS logic; the row stays pending with its figure. Also slower than before:
  the top switch's boost completes about 0.3 ns after TRK rises at ss (before: at TRK), the top plate peaks
  at 1.18 V at ss (before: 1.135 V), and the sampler's boost starts about 2.5 ns after TRK at ss (before: 2 ns; 1.6 ns at tt).

### Front end repairs: sampling order, stress, wire loads, lean bank

Each entry: what failed, its cause, its fix, and the run that showed it (bench, corner). Runs are
`signoff sim` of the named bench and corner unless said otherwise.

#### State found
- ip/top_switch.sp had the OFF sense (replica NMOS on VCM, weak PMOS gated by G, an inverter gated by
  TOPSW low). Drafts of track_ctl, a two-sided cdac_bank (94 MOS for the pair), and an fe_margin deck
  whose operating point never converged (its threshold devices were servo loops of gain 1000; the post
  script expected DC sweeps the deck did not write).

#### Entries
- track_ctl draft: DRV (the drivers' enable after TRK falls) took about 4 ns to rise at tt: two weak
  0.15/0.5-um PMOS in series into 24 fF. Its inner stack node was kicked 0.29 V above VDD by TRK's edge
  (samp_rated 1.49 V on it). Fix: DRV is TRK inverted by one weak PMOS (0.15/0.5 um) into 14 fF, no
  stack; the "both sensed off" condition moves into ACT's NAND3 (CONV, OFF, DRV). Run: samp_stress,
  tt_1p20V_27C.
- track_ctl draft: REQ included CONV and used the AND of the two senses for "on"; TRK must wait until
  both top switches are on. Fix: REQ = NOR(ACT, OFFP, OFFN). Run: reading, then samp_stress tt.
- The sense node SNS of the top switch was kicked 0.23 V above VDD when G rose in the pre-phase (Mpg
  turning off, Mrs not yet on, the node about 3 fF): 1.19 x VDD on the sense inverter, 0.24 V forward
  bias on Mpg's drain. Fix (partial): 2.3 fF MIM on SNS: 0.16 V (1.13 x VDD). Run: samp_stress,
  tt_1p20V_27C.
- cdac_bank draft: the VREF stack's inner node of an unselected plate floated at VREF and was kicked to
  1.31 V (above VDD) by UPB's rise, and stayed there. Cause: the device next to VREF was the UPB one, so
  the inner node was tied to VREF and then left floating. Fix: SELBi's PMOS next to VREF, UPB (DNB)
  next to the plate: a selected plate's inner node sits on VREF, an unselected one's near GND. Run:
  samp_stress, tt_1p20V_27C.
- The top switch's sense tripped only 0.03-0.05 V below VCM + Vt at ff_1p32V_125C (0.16 V at tt,
  0.30 V at ss), with a replica-mismatch sigma of about 14 mV. Cause: its pull-up Mpg has its source on
  VDD, so at ff (VDD 1.32 V) its Vsg = VDD - G is already near |Vtp| at the trip. Fix: Mpg's source on
  VREF (1.0 V at every corner): trip margins 0.28 / 0.36 / 0.155 V (tt / ss / ff), which also let Mpg
  shrink to 0.15/0.13 um (four times stronger once G has fallen, a quarter of the gate area that
  kicks SNS). SNS now swings VCM..VREF, so its pre-phase kick (now 0.10-0.16 V) stays below VDD at tt
  and ff. New port VREF on top_switch. Runs: a DC sweep of the sense stage at the three corners
  (development run) and transient variants (scr2/tsv3.sp).
- At ss_1p08V_m40C OFF fell about 2-4 ns after TOPSW rose (tracking shortened by as much). Cause: the
  sense inverter's PMOS has only VDD - VCM = 0.58 V of drive there, about its threshold; a 0.5-um
  device into the OFF driver's gates took over 2 ns. Fix: MQP 3 um, no extra load on SQ; a 3 fF MIM on
  SQ (against its -0.2 V kick when SNS falls with SQ floating) cost 0.3-0.5 ns at ss and was removed.
  Runs: scratch tsv3 variants at the three corners; fe_margin ss_1p08V_m40C.
- track_ctl: REQ's weak PMOS stack with a 6 fF MIM added 0.7 ns at ss on top of the sense; the sense
  already reports "on" only once the switch is boosted. Fix: no delay on REQ (PMOS 0.6 um, no MIM).
  Run: fe_margin ss_1p08V_m40C.
- fe_margin, tt_1p20V_27C, first run: the order holds by construction (the first bottom-plate gate
  crosses its threshold 1.02 ns after the later top gate), but a bank gate that opened early would
  have left 0.49 LSB of held charge error (the jumps of the selected bank plates as their gates open).
- bank_track on the drawn array (all five bank pairs, main plates driven alike): unselected plates
  move up to 37 mV at tt (row: 10 mV) when the main plates of a side swing by 1 V together. Cause: a
  bank net couples 10-26 fF to other bottom nets in the drawn array (the estimate was 2-3 fF to VSS),
  and its hold NMOS (1.2-4 um) is a resistive clamp. Run: bank_track tt_1p20V_27C (ideal main-plate
  switches, 0.25 ns time constant).
- bank_track at ss_1p08V_m40C: selected A and B plates 16 and 11 mV off VCM at the end of the 3.8 ns
  window (row 10 mV), and B plates 0.71 mV behind VIN at mid scale after 19 ns of tracking (row 1 mV).
  Cause: the drawn array puts 12-23 fF of wiring on the A and B plates (a quarter to a half of the 2-unit
  C plate's 35 fF, where their MIMs are a quarter and a half), while their switches were scaled with
  the units. Fix: VCM gates 2.5/1.25 (A), 3/1.5 (B), 4/2 um (C); samplers 1.5/3 (A), 2/4 um (B, C).
  Now 1.13 mV (ss), 0.03 (tt), 0.23 mV (ff) residue; tracking 0.11 / 0.0003 / 0.074 mV. Runs:
  bank_track at the three corners (b2, b3 in development runs).
- bank_track: the settling-time measure (last crossing of a 0.1 mV band) found nothing at ss and voided
  the run. Fix: the bench prints each plate's move over the last 0.5 ns of its window instead
  (bank_drift_mv); the residue row judges the plate at the window's end. Run: bank_track ss_1p08V_m40C.
- bank_unselected_still: the unselected plates' transient peaks (19-57 mV over the corners) come from
  the neighbouring bank lines (KP8C couples 8.7 fF to KP9C and 7.4 fF to KP7C in the drawn array) and
  recover through the hold NMOS within about 0.2 ns; where the comparator decides (19 ns into tracking,
  end of every window) they are 0.0004-0.06 mV. The row now judges those instants; the peak is printed
  (bank_unsel_peak_mv). Runs: bank_track at the three corners.
- The shared gating of the lean bank crosses the array: the drawn array has the p-side bank pins at its
  left edge and the n-side ones 215 um away at its right, so the 16 shared nets that reach the n plates
  carry about 32 fF of wire each (estimated, 0.15 fF/um, in cdac_bank until the bank is drawn); the
  shared NANDs and inverters were resized for it (NAND 1/1 um, inverters 0.6/1.2 um; C: 1.5/1.5 and
  1/2 um).
- Extraction: the drawn array's netlist holds a node `untied_substrate` (4.35 fF to KP8C, others on
  most bank nets) that is no port of the cell; in simulation it floats (held only by rshunt).

#### sampler_stress (<= 1.0 x VDD): recorded attempts
Figure: samp_v_ratio of samp_stress (largest |Vgs|, |Vgd|, |Vds| over VDD in the samplers, bootstraps
and top switches; plates preset to GND or VREF, VIN at 0/1.0 V, then -0.05/1.05 V). samp_v_ratio_fs is
the same until VIN steps past the rails.
- Before (the first cut's sense, kit inv_4 TRK buffers): 1.1921 at tt (SNS of the top switches' sense
  kicked 0.23 V above VDD; G - TOP 1.35 V), 1.1389 ss, 1.1210 ff. (samp_stress s0/s1 runs)
- Attempt 1, the sense's nodes: 2.3 fF on SNS, Mpg's source on VREF and 0.15/0.13 um, the sense
  inverter's NMOS held on by OFF (MQF) so SQ never floats: 1.1265 tt, 1.1346 ss, 1.1168 ff. What is left
  is review R4's case: plates at VREF falling to VIN = 0 kick the held top plate to 0.15 V (tt), 0.12 V
  (ff), 0.17 V (ss), so the top switch's G - TOP reaches 1.35 / 1.47 / 1.23 V (tt / ff / ss); rising
  plates lift it to 0.99 / 0.96 / 1.22 V. Runs: samp_stress s1 (tt, ff), s3 (ss).
- Attempt 2, slower plates at the start of tracking: the auxiliary gates of B9..B6 halved and the
  sampler's pre-phase (delay to the boost) 2.2 times longer (MIMs 6 x 6 um on NP and NB): 1.0637 tt,
  1.0678 ss, 1.0609 ff (top plate 0.25-1.05 V, G - TOP 1.25 / 1.14 / 1.38 V); until VIN steps past the
  rails 1.0375 tt, 1.0309 ff. But tracking at ss_1p08V_m40C failed: 0.567 mV held error after 19 ns
  (row 0.49 mV): at 1.0 V and ss the boosted NMOS is weak (body effect) and the plates settle through
  the auxiliary PMOS, now half as wide. Runs: samp_stress a2 at the three corners.
- Attempt 3, the auxiliary gates turning on slowly (weak pull-down/pull-up in the TRK buffers, full
  widths as before): worse, 1.1694 tt, 1.1920 ss, 1.1389 ff, top plate down to 0.096 V (tt): the plates
  lag further when the boosted switch turns on, and it moves them abruptly; ss tracking 0.72 mV.
  Reverted. Runs: samp_stress a3 at the three corners.
- Attempt 4, kept: attempt 2 with the auxiliary PMOS at full width (only the NMOS of B9..B6 halved) and
  the 2.2 times longer pre-phase: 1.0627 tt, 1.0669 ss, 1.0597 ff (1.0415 / 1.0551 / 1.0428 until VIN
  steps past the rails); top plate 0.24-0.97 V (tt), 0.25-1.22 V (ss), 0.21-0.92 V (ff); G - TOP 1.27 /
  1.15 / 1.39 V; held error after 19 ns 0.0007 / 0.379 / 0.128 mV. Runs: samp_stress a4 at the three
  corners.
- Why 1.0 x VDD cannot hold as the bench now asks: (1) with VIN at -0.05 V (the new falling case) every
  switch whose gate sits at a rail sees VDD + 0.05 V, e.g. the auxiliary PMOS at TRKB = VDD (1.042-1.05
  x VDD); (2) nodes held at a rail through a finite Ron pass it when an edge injects charge: SQ of the
  sense (-0.06 V at ss when SNS falls), the B1 plate 45 mV below GND when its driver takes it there
  while the array's neighbours move, the bootstrap's XG/BSO pair; (3) review R4's case still kicks the
  held top plate 0.25 V down, so G - TOP is 1.04-1.06 x VDD at tt and ff. The rated limit (1.65 V, the
  row front_end_rated) holds with 0.1 V to spare at ff: 1.55 V, on an internal node of the kit's nand3
  in track_ctl.
- Review R4's remaining lever is outside these cells: the loop could take every plate to VCM (all MIDj
  with ACT) for about 1 ns after CONV falls, under the closing top switch, before TRK rises; every
  tracking step would then be at most half full scale. The sequence asked of track_ctl (ACT falls with
  CONV) does not, so the plates are left at their final DAC state until TRK.

#### Runs on the final cells
- All four benches of signoff/frontend.toml were run at the three corners after the last change to the
  cells (runs F_* in development runs, 16:14-16:21 UTC); fe_margin was rerun after its post script
  gained fe_order_slack_ns (development runs, fem_tt, fem_ss): 0.724 / 0.976 / 1.195 ns (ff /
  tt / ss). Its runs took 92 / 84 / 86 s (84-104 s in the F_ runs): minutes = 2.6 (1.5 x 104 s) in signoff/frontend.toml.
- The whole ADC (benches/adc_step.sp on the cells of signoff/cells.toml plus trim_caps, config
  signoff/dev_frontend_whole.toml) failed at once on the first try: the top level instantiated
  trim_caps, which signoff/cells.toml does not list (unknown subckt). dev_frontend_whole.toml lists it.
- The whole ADC on these cells (adc_step, CAL_SKIP high, five conversions after full-scale steps;
  development runs, whole_ss, whole_tt): every conversion completes at each corner, codes
  5/6 and 1017/1018 where the held charges call for 5.1 and 1018.9; track_err_lsb 0.0012 (ff), 0.0529
  (ss), 0.0024 (tt) (row 0.5); conv_ns 39.2 / 76.3 / 50.3 (row 100); code_vs_held_lsb 1.39 (ff), 0.38
  (ss, tt). Simulation speed 0.79 s per simulated ns at tt, 0.90-0.91 at ff and ss (600-692 s for
  760 ns, each beside one other simulation): above the 0.5 s/ns budget.
- The whole ADC from reset through calibration (fe_cal: benches/cal_mismatch.sp's stimulus with the
  front end's nets saved, development runs, tt_1p20V_27C, no mismatch): the sequencer
  reports trim 63, every bank a=4 b=5 code 100, "done err=0" (its log, development runs), so
  the calibration's comparisons ran through track_ctl (CALOPEN, RSTD, CAL_DONE paths). The run then hit
  the 60-minute limit (load average near 10 on 8 cores) before the end of its 1.8 us and wrote no
  waveforms: the sequence edges in calibration (CALOPEN -> TOPSW -> OFF) are not yet checked from
  waveforms (development runs reads them once a run finishes; minutes now 120).

## Comparator
Runs named as bench + corner (`signoff sim signoff/dev_comparator.toml BENCH --corner CORNER`).
"comp_trim (7 codes)" is comp_trim cut to codes 32, 63, 0, 33, 31, 48, 16 with +-48 mV searches, a
quicker copy used while sizing (not kept).

1. **PMOS input pair rejected.** At the 0.5 V input common mode a W=4u L=1u device carries 12.5 uA as
   NMOS (Vgs 0.45 V) but 2.5 uA as PMOS (Vsg 0.53 V) at ss, 1.08 V, -40 C: the lv PMOS threshold sits
   near the 0.58 V of gate drive left by 1.08 V supply. Fix: NMOS input StrongARM. Run: comp_devchar, ss_1p08V_m40C.
2. **Trim step 3.6x too large, and non-linear.** First bank: one-sided, NMOS MOS capacitors W=0.3u
   L=0.3u on DP only. Step 1.2 mV (T<32) to >1.5 mV (T>32): the 63-unit bank was most of DP's
   capacitance, so each unit's weight depended on T. Fix: differential bank (bit i moves 2^i units
   from DP to DN, constant total load), minimum units (W=0.15u L=0.13u), and 27 fF MIM on each
   integrating node. Runs: comp_trim (7 codes), tt_1p20V_27C (step 1.42 mV, then 0.76 mV, then 0.39 mV).
3. **1 mV offset at T = 32 from the bit-line drivers.** The DP bank hung on the ideal TRIM lines,
   the DN bank on inv_1 outputs: the integrating node's displacement current through the driver
   resistance hides part of the capacitance on one side only. Fix: both banks driven by inverters.
   Run: comp_trim (7 codes), tt_1p20V_27C (comp_vos_mv 1.05 -> 0.04).
4. **Reversal at the 31/32 carry at ff, 125 C.** One inv_1 drove the 32-unit group while five drivers
   shared the 31 units of bits 0-4: different R*C per unit (shift(31) < shift(32), offset 0.5 mV at
   T = 32). Fix: a driver per group scaled with its weight (unit inverter times 2^i), equal R*C per
   unit. Run: comp_trim (7 codes), ff_1p32V_125C (offset 0.50 -> 0.006 mV, symmetric 31/33 steps).
5. **Trim step follows I/gm of the input pair over PVT (open).** With fixed capacitors the step is
   dC/C times I/gm. Final sizes, comp_trim: mean step 0.186 mV at ss_1p08V_m40C (range -5.96/+5.76 mV),
   0.388 mV at tt_1p20V_27C (range -12.43/+12.02 mV, largest step 0.394 mV), 0.677 mV at
   ff_1p32V_125C (range -21.7/+21.0 mV, largest step 0.681 mV): a factor 3.6.
   A current-limiting tail (3u instead of 16u) did not narrow it (0.132 / 0.486 mV) and slowed ss to
   1.75 ns; reverted. No fixed design meets step <= 0.4 mV and range >= +-12 mV at every corner
   (that needs a step of 0.387..0.400 mV everywhere). Runs: comp_trim (7 codes) at ss_1p08V_m40C and
   ff_1p32V_125C. Centred on typical; the 7-bit top-plate trim replaces it (design review R6, P1).
6. **Slow precharge.** 0.5u reset PMOS on DP/DN (about 60 fF after the MIM was added) gave an R*C
   near 0.5 ns, too slow for the short reset of the asynchronous loop (an incomplete precharge is a
   decision-dependent offset). Fix: 2u on DP/DN, 1u on XA/XB; comp_delay now prints comp_reset_ns
   (CLKC fall to both discharged nodes within 2% of VDD): 0.64 ns at ss_1p08V_m40C.

### Redesign: kickback (review R10), 7-bit top-plate trim (R6, P1, P2)
Runs are hand-run decks in hand-run decks: kick block = both CDAC halves
(ip/cdac_half.sp) with their drivers (ip/cdac_driver.sp) held in one DAC state by DC controls, selected
2-unit bank plates on bank-sized switches, top plates held at VCM -+ 0.49 mV by ideal switches until 1 ns,
comparator clocked once through a buf_2 at 1.5 ns; VREF/VCM 5 ohm, VDD 1 ohm. kick_tx = change of
V(top n) - V(top p) from CLKC's rise to the latch take-over (XA/XB mean 10 % below VDD); kick_int = its
largest magnitude over that window. q = charge drawn from ideal 0.5 V inputs by the comparator alone.

1. **Kickback moves the threshold with the DAC state (R10), cause confirmed.** What failed: at -FS
   (every capacitor decided, p side on GND, n side on VREF) a +0.98 mV residue was decided the wrong way.
   Cause: the input pair's charge kick (19 fC a side by take-over at ff: 13 fC at the tail's edge as the
   tail falls from 0.55 V to 0.03 V and the channel forms, the rest through Cgd as DP falls; 15 fC tt,
   12 fC ss) meets the drivers' unequal VREF (PMOS) and GND (NMOS) paths: the bottom plates follow the kick
   (MSB plate -15 mV) and recover at different rates on the two sides. kick_tx -1.90 mV ff, -1.79 tt,
   -0.63 ss; +1.81 at +FS, +1.09 at code 768, +0.53 after the MSB alone, +0.17/-0.26 at 512/511,
   -0.03 with all plates on VCM (CM drop 17 mV ff). Parts, each varied alone at ff, -FS:
   ideal drivers -0.04 mV (the drivers are the path); ideal VREF/VCM/VDD -1.63 (the 5 ohm sources
   about 15 %); drivers 2x -1.16; VREF PMOS 2x +1.29 and GND NMOS 0.5x +2.13 (the sign follows the
   PMOS/NMOS balance); off top switches and samplers added -1.88 (no part); slower tail edge (inv_1 and
   37 fF on CK) -1.68 (little part); input pair 8u instead of 16u -0.65 (the kick scales with the pair).
   Runs: kick block st_* and v_* at ff_1p32V_125C, b_fsn at tt_1p20V_27C and ss_1p08V_m40C; qkick base.
2. **Equal gate drive does not balance the drivers over corners.** GND NMOS gate driven from VREF and
   VREF PMOS well on VREF (both paths |Vgs| = 1.0 V): the PMOS width that nulls the kick is 0.93x (ff),
   1.23x (tt), 1.34x (ss); at 1x: +0.43 / -0.70 / -0.38 mV. It helps 2.5-4x but cannot null it alone.
   Runs: kick block eq_*, eq2_* at three corners.
3. **Cancelling the channel charge with CK-driven dummies leaves a bipolar kick.** NMOS dummies (gate on
   the input, source/drain on CK) cancel the edge part only: the Cgd part during integration remains; best
   window peak 4.8 fC (ff) / 3.3 fC (ss) with an 8u pair and 2u dummies (from 19 / 12). Runs: qkick nd_*,
   w8d_* at ff and ss. Clocked cascodes (input sources on VSS) kick the other way, -11 fC ff; always-on
   cascodes and a two-step clock (tail 0.2 ns before the latch) did not help. Runs: qkick cs, cc0, s2_20f.
4. **Combined fix, measured.** 8u/0.5u input pair, 2u dummies on CK, equal-drive drivers with VREF and
   GND paths 2x: kick_tx +0.001 / -0.025 mV at ff (-FS / +FS), -0.17 tt, -0.09 ss; window peak 0.21-0.40
   mV (the edge spike). Runs: kick block c1c_* at three corners (c1b_* with 1x paths: -0.23 tt).
5. **Tool note.** A cell file changed under the runs (ip/top_switch.sp gained a port): ngspice checks
   subcircuit instances inside a false .if and stopped. Fix: the hand decks read a snapshot of the
   committed cells (development run).

#### Comparator as built (runs: signoff sim of the named bench and corner)
6. **comp_trim stopped on a divide by zero.** What failed: comp_trim at tt_1p20V_27C and ff_1p32V_125C,
   "argument out of range for divide". Cause: the bench's threshold prediction for code 63 took its
   slope as (vth[64] - vth[cp])/(cp - 64) with cp = 64, before the line that replaces it. Fix: the slope
   from cp = 64 is the first step and no slope is divided by cp - 64 = 0; the bench also prints its
   window-edge and adjacent-pair counts that search_ok uses. Run: comp_trim tt (trim_tt) after the fix,
   search_ok = 1, 16 pairs, no window edge.
7. **A resting trim bit's net followed the bridge's middle node (trim_linear 0.65 steps at ss).** What
   failed: comp_trim at ss_1p08V_m40C: M = 31 read 0.18 mV (0.65 step) too far from zero, the
   31->32 step 0.117 mV (mean 0.276). Cause: with bits 0..4 moving, the middle node rises about 0.4 V and
   lifts bit 5's net through its 32 units; its 0.32u pull-down (0.01u a unit) let it back only with a
   0.5 ns tail, still 0.59 mV of trim off at CLKC (1.5 ns after TMV) and gone by 6 ns (hand deck
   development runs: static trim linear at 6 ns). Widening the pull-downs alone (4x)
   removed the tail but left bit 5's own rise (series PMOS 3.2u, tau about 0.45 ns at ss) 2 % short at
   CLKC. Fix: PMOS 0.25u and NMOS 0.03u a unit (bit 5: 8u series pair, 0.96u), SUB/SDB from nand2_2.
   Runs: comp_trim ss (trim_ss) trim_inl_steps 0.051, step 0.266..0.286 mV, move 0.92 ns, return 1.29 ns;
   ff (trim_ff) 0.057, 0.262..0.286 mV, 0.62 / 0.73 ns. The settling part now measures T = 95 and 33
   (M = 31), the case that showed it.
8. **Review finding 1 (the trim's VCM return path at ss): no VCM path is left.** The trim is a bridged
   array (12.5 units from each top plate to a middle node, bit k = 2^k units from the middle node to
   its net), and its nets rest on GND through an NMOS with its gate at VDD and move to VREF through a
   PMOS with source and well on VREF: a 1.0 V move, full gate drive on both paths at every corner.
   Return to within 0.1 step of the untrimmed level: 1.29 ns at ss, 0.73 ns at ff (comp_trim, T = 95/33
   worst), against the 10 ns window the review measured. The review's loop-timed test (each code right
   after its complement, the +-8 mV search at ss) is not built; the return row (within 0.1 step, <= 5 ns)
   covers the plates' state at the next opening. (Built since as trim_loop, entry 15.)
9. **Review finding 2 (pair size): 11.2u/0.35u, same W*L as 8u/0.5u at twice the W/L, as the review
   proposed;** integrating MIM 5.5u (about 55 fF a node). One netlist: comp_noise 0.286 mV at
   ff_1p32V_125C (noise_ff), comp_delay 0.5 LSB 1.715 ns at ss_1p08V_m40C (delay_ss), comp_kick
   0.04..0.09 mV at every corner and state (kick_*). Output inverters NMOS 2u / PMOS 1u; VALID from
   or2_2 (review finding 5: OR, monotonic within a cycle; comp_delay counts VALID's extra rises: 0).
10. **Review finding 3 (mapping):** TRIM6 = T[6], M = T[6] ? T[5:0] : min(64 - T, 63), written in
   ip/comparator.sp's header; comp_trim applies that mapping and measures T = 0, 1, 2, 32, 33, 48, 49,
   56, 57, 60..68, 71, 72, 79, 80, 95, 96, 126, 127 and checks every code against (T - 64) x mean step.
11. **Review finding 4 (parasitics):** the bridge makes a middle-node parasitic scale every bit alike
   (it changes the step, not the linearity: 5.75 fF estimated in the cell); a 1 TOhm resistor per middle
   node is in ip/trim_caps.sp. Direct coupling from a bit net to the top plate outside the bridge is
   still a layout budget (<= 0.1 fF a net); the extracted trim group is not drawn yet.
12. **Offset sigma over the row with a 2u latch NMOS.** What failed: comp_offset, 30 mismatch samples
   at tt_1p20V_27C: sigma 3.81 mV (row 3.7 mV; worst sample -10.0 mV). Cause: the latch NMOS 2u/0.13u
   (0.26 um2) add about as much as the input pair (review: lesser points). Fix: latch NMOS 4u/0.13u
   (ng=2): sigma 3.42 mV, worst 7.45 mV (within the trim's 17.4 mV); comp_delay at ss 1.715 -> 1.779 ns.
   Runs: hand runs of signoff's sample decks, two at a time (development runs, offset2;
   seeds 1..30), because signoff sim runs the 30 samples eight at once.
13. **comp_kick's operating point failed at tt after the latch change.** What failed: comp_kick at
   tt_1p20V_27C, state 768: gmin and source stepping failed ("Transient op failed"). Cause: floating
   nodes (the trim bridge's middle nodes behind 1 TOhm, bank plates) leave the operating point
   ill-conditioned. Fix: .option rshunt=1e12 in the bench (state 768 gave 0.0180 mV with and without it
   where both ran). Run: comp_kick tt (kick_tt) all nine states, 0.062 mV.
14. **Final netlist, one set of runs (development runs, 17:17-17:57):** comp_kick kick_int /
   kick_tx 0.062/0.052 mV tt, 0.078/0.045 ss, 0.086/0.071 ff; comp_delay 0.5 LSB 0.881 ns tt, 1.779 ss,
   0.582 ff, every R3 row met; comp_noise 0.296 mV ff 125 C; comp_trim step <= 0.286 mV, ranges
   >= 17.34 mV, INL <= 0.057 step, move <= 0.92 ns, return <= 1.29 ns at all three corners; drv_settle
   met at all three corners; offset sigma 3.42 mV (30 samples, tt); the planted fault (dummies removed)
   gives kick_int 0.499 mV at ff (fault_kick_ff).
15. **The trim in the loop's own timing (trim_loop, design review DR1, P2): met at three corners.**
   The comparator, its trim capacitors on the drawn array's top plates, both top switches, the trim
   code through the sequencer's buf_1 and TMV from the loop's a21o_1, timed as the whole ADC's trim
   search runs a calibration step (its shortest step at each corner, from adc_convert's deck cut to
   300 ns: development runs on 9009095). TMV rises 2.2 ns after the top switches open and 8.0 ns before
   CLKC at ss (5.8 ns at tt, 4.8 ns at ff); the code changes with ACK, 1.6 ns after CLKC falls at ss,
   while TMV is low. TMV falls 0.3 to 0.7 ns before the top switches close and the reset lasts 9.5 ns
   at ss, so the previous code's return is over before the plates float again. Figures (signoff sim, trim_loop, commit 6f61cba, tt / ss / ff): top plates at the
   next CLKC within 0.0013 / 0.0009 / 0.0019 step of the code's level over 63 <-> 64, 0 <-> 127,
   1 <-> 64, 95 <-> 96 and 33 <-> 32; the last excursion beyond 0.1 step 5.02 / 6.87 / 4.16 ns before
   CLKC (worst pair 95 -> 96 or 33 -> 32); step 0.271 / 0.274 / 0.268 mV on the drawn array. The
   +8 mV and -8 mV searches end on 34 and 93 at every corner, 0.53 / 0.78 / 0.16 and 0.47 / 0.22 /
   0.84 step from the cancelling code, neither saturated. With CLKC 0.27 ns after TMV (a development
   copy at tt) the bench reads 15.8 steps and -0.40 ns: it sees an unsettled trim.
16. **trim_loop's first reference was off by 0.08 step at ss.** What failed: trim_loop at
   ss_1p08V_m40C, first cut: every pair 0.081 to 0.087 step from its reference, complements or not.
   Cause: the reference ran its code alone after the first reset from the operating point, the pairs
   after a second reset; at ss the first reset leaves the top plates' difference about 23 uV (0.08 step)
   off that of later resets (0.001 step at tt and ff), the top switches' first boost from the operating
   point. The trim search's first comparison (T = 64) follows that first reset in the whole ADC too.
   Fix: the reference runs the same two comparisons with TMV held low through the first. Runs: trim_loop
   ss (development runs tl_ss, then tl2_ss: 0.0009 step).
17. **trim_loop printed a margin of exactly 1 ns.** What failed: trim_loop at tt_1p20V_27C, first run:
   trim_loop_margin_ns = 1 while every pair printed about 5 ns. Cause: the running minimum started at
   1. Fix: it starts at 1e3. Run: trim_loop tt (development run tl2_tt: 5.02 ns).

### Independent review of the trim proposal (before it was built)
Runs are hand decks in development runs (NAME.sp, NAME.log).

1. **An NMOS-only VCM path does not conduct at ss.** What failed: the proposed trim plate (bit 5) returned
   only 27 of 500 mV towards VCM in 10 ns at ss_1p08V_m40C. Cause: a 0.3u NMOS with its gate at VDD and
   its source at VCM has 0.58 V of gate drive with 0.5 V of back bias: 0.18 uA, and 369 kOhm near VCM
   (16 kOhm at tt, 6.3 kOhm at ff). Fix: a transmission gate sized with the load, as in cdac_driver's VCM
   path. Runs: idc_ss/tt/ff, ret_ss_w10, ret_ss_w30, ret_tt_w8.
2. **Halving the input pair at a fixed C_DP trades noise against delay.** What failed: 8u/0.5u with C_DP
   kept at about 58 fF gave 0.311 mV of noise (ff_1p32V_125C) but 2.39 ns at ss (row: 2 ns). With C_DP
   left at about 35 fF it gave 1.95 ns but 0.384 mV (target 0.35). Cause: the integration time is
   C_DP·dV/I, and the noise is set by C_DP at a fixed gm/I. Fix: restore the current at the same area
   (twice the W/L), to be measured. Runs: n_prop42_ff, n_prop59_ff, d_prop42_ss, d_prop59_ss.
3. **A weak-PMOS skewed output inverter with xor2_1 costs 0.43 ns at ss.** Runs: d_propor42_ss against
   d_prop42_ss, and d_propor59_ss against d_prop59_ss.

## CDAC array layout

Runs are `signoff run signoff/cdac_array.toml` (checks named) unless said otherwise; the extraction is
Magic's, capacitance only, corner-free; the needed codes come from the cdac_ratio bench.

- **Small nets' bottom lines coupled 8 to 22 fF to each other.** First cut: plates 0.24 um apart, all
  bottom lines on Metal3 at the minimum pitch (0.41 um), Metal2 trunks 0.44 um apart. BP2 to BP3 had
  21.7 fF, BP1 to BPD 7.6 fF, KP8C 68 fF to other bottom nets; B9 1.1 pF to other bottom nets (the
  schematic's estimate for the B3 line is 3.2 fF to VSS). Cause: Magic's Metal3 sidewall capacitance
  is 0.23 fF/um at 0.21 um spacing, and adjacent small-net lines ran side by side for 40 to 75 um; the
  plates' own sidewalls at 0.24 um. Fix: plates 0.6 um apart; big nets on Metal3 at the even slots and
  small nets on Metal2 at the odd slots (lines on one layer 0.62 um apart, 3.5 times less sidewall
  capacitance), Metal1 trunks 1 um apart. Small nets now 12 to 32 fF in all, B9 to other bottom nets
  365 fF. Runs: --only drc,lvs,pex before and after (netlists/cdac_array.spice summed by net).
- **Edge cells carried a different coupling, which did not scale with the units.** With a checkerboard
  placement the extracted bottom-to-top coupling per unit was 321.8 aF on B8 and 337.6 aF on B7 against
  328.6 aF on B9: cells on the first and last rows about -38 aF each (their outer neighbour strap is the
  ring's, at VSS), first and last columns about +44 aF (a fit over the nets' cell positions). B8 had 24
  edge-row cells: it needed code 4.8 and DR8's equivalent coupling was 49 aF (limit 40). Fix: the whole
  perimeter of the grid is MSB; B8..B5 and the small nets are all interior. Per-unit coupling now
  331.0 to 335.8 aF on every net; needed codes 3.94 to 4.12, DR8 coupling 9.6 aF at every corner.
  Run: --only lvs,pex, then the cdac_ratio bench at tt_1p20V_27C.
- **Eleven bottom nets on one row where seven lines fit.** The first placement put the small nets in a
  central blob (11 nets on rows 9 and 11); a via island under a plate reaches only seven line slots.
  Fix: small nets in symmetric pairs on even rows only, at most three a row (relaxed only if they do not
  fit), so even rows carry B9, B8 and up to three small nets and odd rows B9, B7, B6, B5. Run:
  layout/cdac_array.py's plan (asserts the line count of every row).
- **Slt.c on Metal4.** The KLayout deck found two places where the VSS shield (channel and ring) was
  wider than 30 um with no slit. Fix: a 1 um opening down the middle of each channel (nothing above the
  channel in this cell). Run: --only drc.
- **Via4 0.805 um from the MIM in Magic.** Magic grows Via4 by 5 nm on reading, so the Via4 drawn 0.81 um
  from the MIM broke Magic's MIM.i (0.81 um; the kit's layout rules document dropped MIM.i, the KLayout
  deck does not check it). Fix: Via4 0.82 um from the MIM. Run: layout/magic_drc.tcl (Magic 8.3.629).
- **GDS records over 32 kB.** The shield with its 1,050 windows became one polygon that KLayout wrote as
  an oversized record (a warning on reading it back). Fix: gds2_max_vertex_count = 4000 on writing.
- **Open: Magic's drc(full) flags MIM.e on every MIM (4,968 errors, four per MIM).** The same style flags
  the kit's cmim PCell drawn alone and Magic's own cap_cmim generator cell (4 errors each), so it is
  the Magic tech file's rule, not this layout; drc(fast), Magic's default, finds nothing, and the
  KLayout deck that signoff runs finds nothing. Run: layout/magic_drc.tcl, and the same script on one
  PCell and on a `magic::gencell sg13g2::cap_cmim` cell.
- **Open: DR8's 40 aF cannot hold as total bottom-to-top coupling per net.** Every unit's TopMetal1
  strap must cross its own plate's 0.6 um Metal5 enclosure (MIM.c) at 1.64 um width (TM1.a): at least
  84 aF of overlap alone, 335 aF a unit with fringes in Magic's extraction, so 84.4 fF on B9. That part
  scales with the units and leaves every ratio alone; the row judges DR8's p, the part that does not,
  read back from the needed codes (9.6 aF). The per-net totals are printed (coupling_*_af).
- **Open: bottom-plate loads ten times the schematic's estimates.** Extracted bottom-net capacitance
  other than to its own top plate: B9 775 fF (estimate 78.2), B8 384 (39.8), B7 256 (20.6), B6 217
  (11.0), B5 106 (6.2), B4 34 (4.4), B3..BD 17 to 30 (2.3 to 3.2), bank nets 12 to 32 (2.15 to 2.6):
  about 1.6 fF a unit to VSS (plate fringe onto the Metal4 shield) and 1.4 fF a unit to other bottom
  nets (plate sidewalls, lines under other plates). Shield openings flush with the plates took B9 only
  to 763 fF, and plates 1.0 um apart as well to 742 fF (runs: `signoff extract` of those variants). The drivers' settling (drv_settle, DR6) and the
  banks' were sized on the estimates and must be rerun on the extracted loads.

### The offset trim drawn in the array
Runs: `signoff run signoff/cdac_array.toml` (checks named), the cdac_ratio bench's figures at the corner
named, and `signoff sim signoff/leotrim.toml BENCH --corner NAME` (development runs) on the drawn trim.

- **A bridged array's bits cannot sit under the top plate's straps.** The trim's bits hang on the
  bridge's middle node, not on the top plate, so their MIMs' top plates are the middle node TM, and a
  bit's plate beside a TOP strap couples to the top plate outside the bridge (about 38 aF a cell from
  the grid's edge rows), six times more sensitive there than on TM. As drawn (layout/cdac_array.py,
  trim rows): above each half's grid a dummy row (the former top ring row, so the grid's edge is as
  before), the bridge (12 units and a half, TOP strap joined to the spine, bottom plates on TM), a
  second dummy row, and three bit rows (a 3 x 21 block, bit 0 at its centre, point-symmetric pairs)
  under TM straps joined at the channel end over a tap cell (a Metal5 pad without MIM, TopVia1 down to
  TM's line); dummies on VSS at the rows' ends; the trim nets' lines run under the trim rows only, to
  trunks of their own above the grid's trunks. The middle nodes are ports (TPM, TNM), so the level
  above gives them the 1 TOhm DC path that the former schematic cell trim_caps held. The trim's sizes
  are in ip/trim_design.py; no bench uses a separate trim schematic any more.
- **One-line nets' trunks too short (M1.d, Pin.e).** What failed: KLayout's deck, four of each (T1 and
  T0 of both halves, each in one row only: a trunk of 0.29 um, its pin outside it); LVS lost their
  bit plates. Fix: a trim net's trunk is at least 1.2 um long. Run: --only drc,lvs.
- **Small bits heavier than binary (carry_err_steps 0.247).** What failed: cdac_ratio at tt_1p20V_27C:
  bit 0 weighed 1.036 and bit 1 2.070 mean steps, bit 5 31.82, so the 31 -> 32 carry was a 0.64 step.
  Cause: the middle bit row's cells lie between two TM straps and carry about 0.19 fF more to TM than
  the outer rows' (one TM, one VSS strap), and bits 0 and 1 sat wholly in the middle row; the tap's
  window under its whole pad also let every line of its row couple to TM (0.238 with a window round
  the island only). Fix: each bit takes about a third of its units in the middle row (5 of bit 5's 16
  pairs there, 3 of bit 4's, 1 of bits 3 and 2, bit 1 in the outer rows): 0.164 steps at tt, 0.151 ss,
  0.179 ff. Runs: --only drc,lvs,pex,spec before and after.
- **The drawn trim's figures (cdac_ratio, half P; half N the same).** Bridge Cb 58.05 fF at tt (12.5
  units, 54.4 fF, and its strap's coupling), middle node total Cm 405.9 fF, of which 52 fF to nets
  other than the bridge and bits (the schematic's estimate 5.75 fF), so the bridge ratio is 0.143 (0.1656
  in the schematic) and the step 0.672 fF at the plate; bits 149.8, 75.6, 37.4, 19.05, 9.37, 4.83 fF to TM;
  each bit net's coupling to its top plate outside the bridge at most 3.8 aF (budget 0.1 fF; row
  trim_direct_coupling at every corner); bit nets 97 fF (bit 5) to 12 fF (bit 0) to nets other than TM
  (estimates 11.6 to 2.3 fF). The main array is unchanged: codes 3.949 to 4.107, DR8 coupling 9.6 aF
  at tt, as before the trim was drawn. SIGNOFF PASS with DRC, LVS, extraction, the ratio rows and the
  fault; layout/magic_drc.tcl: drc(fast) 0 errors, drc(full) 6,240 MIM.e (four a MIM, the tech file's
  rule noted above); bank_weights at tt on the array with its trim at rest 0.0474 units (as before).
- **comp_trim on the extracted array.** The bench now runs the drawn array (cdac_array, extracted,
  with its trim) in place of two cdac_half schematics and ip/trim_caps.sp. tt_1p20V_27C: step 0.280
  mV largest, 0.203 smallest (the 31/32 carry), 0.257 mean; range -16.17 / +16.18 mV; trim_inl_steps
  0.127; move 0.997 ns; return 1.537 ns; every row met (schematic before: 0.286 mV, +-17.4 mV,
  0.048, 0.49 ns, 0.84 ns: the middle node's extracted load lowers the step, the bit nets' loads
  slow the drivers). ss_1p08V_m40C: 0.285 mV, 0.223 smallest, range -16.42 / +16.43 mV, 0.141 steps,
  move 1.238 ns (row 1.5), return 2.306 ns; every row met. ff_1p32V_125C: 0.277 mV, 0.198 smallest,
  range -15.90 / +15.89 mV, 0.148 steps, move 1.104 ns, return 1.396 ns; every row met. Runs:
  comp_trim tt (trim_tt), ss (trim_ss), ff (trim_ff).
- **adc_step on the drawn trim, tt_1p20V_27C.** Codes 5, 1018, 1018, 5, 5 against the held charges'
  5.12 and 1018.9 (held -+906.86 mV), track_err_lsb 0.0014, conv_ns 48.67, five conversions, 634 s
  of transient for 760 ns (0.83 s per ns). Run: adc_step tt (step_tt).
- **comp_kick on the extracted array.** The bench now runs the drawn array with its trim in place of
  two cdac_half schematics and the trim's schematic: kick_int / kick_tx 0.048 / 0.049 mV at tt, 0.053 /
  0.050 ss, 0.045 / 0.021 ff (schematic before: 0.062 / 0.052, 0.078 / 0.045, 0.086 / 0.071); every
  row met; the planted fault (input dummies removed, tests/faults/comp_no_dummies.patch) still fails
  kickback_window on it: 0.316 mV at ff. Runs: comp_kick tt (kick_tt), ss (kick_ss), ff (kick_ff),
  the patched copy at ff (fault_kick_ff).
- **Runs on the array with its trim at rest, tt_1p20V_27C:** fe_margin (every row as before: 0.977,
  0.626, 1.559, 0.595, 1.327, 0.595 ns), samp_stress (1.0625 x VDD, pending as before; the other rows
  met), bank_track (bank_residue 0.036 mV). Runs: fe_tt, ss_tt, bt_tt.
- **Not rerun on the drawn trim:** adc_convert, adc_decide, adc_mode, adc_fast and cal_mismatch (whose
  known errors' model codes were chosen on the array before the trim was drawn), and
  signoff/leotrim.toml as a whole, wait for the next CI run.

## Sequencer, d_cosim cell and model
Each entry: what failed, its cause, its fix, and the run that showed it.

1. **Output bits 31..36 of the d_cosim model read wrong.**
   After the CAL_SKIP STEP the model showed CAL_DONE = 0, PHASE = 0 and SIDE = 1 (should be 1, 3, 0).
   Cause: ngspice's Verilator shim (verilator_shim.cpp, as installed) tests output bits with `(1 << i)`,
   an int shift, and out_vec is 37 bits wide (a 64-bit Verilator port). Fix: `make sequencer` copies
   the installed shim into build/rtl/shim, widens the shift to 64 bits, and points vlnggen at the copy
   through $sourcepath (a .spiceinit in build/rtl). Run: a small ngspice deck with the library built
   from the unpatched shim against one built by `make sequencer` (DONE/PHASE/SIDE 0/0/1 against 1/3/0).

2. **vlnggen named the library ".so".** It takes the base name from a `.v` argument only; for the
   `.sv` source it produced `_obj_dir/` and `.so`. Fix: the Makefile copies the source to
   build/rtl/cal_sequencer.v (Verilator reads .v as SystemVerilog by default). Run: first `make sequencer`.

3. **d_cosim could not load the library from a cell file.** `$ROOT/build/rtl/cal_sequencer.so` in
   ip/cal_seq.sp reached ngspice literally: signoff substitutes $ROOT in a bench deck, not in a cell
   file (checked with a probe deck: the deck's `$ROOT` became the project root). Fix: the cell holds no
   .model card for the sequencer; every deck that instantiates cal_seq holds
   `.model cal_seq_rtl d_cosim simulation="$ROOT/build/rtl/cal_sequencer.so" delay=300p`.
   Run: `signoff sim signoff/dev_digital.toml seq_cosim --corner tt_1p20V_27C` (first try).

4. **Reset at time 0 did not reach the model's registers.** With RST_N low from t = 0, the
   Verilator model kept its registers at 0 (bank codes 000, trim 0): Verilator acts on edges, and an
   input that starts low has no falling edge. Fix: under `ifdef VERILATOR` the registers start at their
   reset values (the product holds RST_N low at power-up); Icarus and synthesis see the plain
   asynchronous reset, and the Icarus test checks it. Run: seq_cosim at tt, seq_cosim_reset_ok = 0, then 1.

5. **`>` in a .control `let` wrote files.** `let x = (a > b)` is output redirection in ngspice's
   control language; it left files named `0.5*vdd_v)` in the run folder. Fix: `gt`, `lt`, `eq`.
   Run: seq_cosim at tt (first try).

6. **"Timestep too small" at 480.345 ns in seq_cosim** (`tran 10p 760n`, trouble with node vdd#branch),
   330 ps after a STEP edge, while the sequencer's outputs switched through the dac_bridges into the
   buffers. The same deck with `tran 20p 760n 0 50p`, and also with the d_cosim delay at 250 ps,
   ran to the end. Cause not found; the failure depends on where the time points fall around the
   d_cosim output events. Fix in the bench: `tran 20p 760n 0 50p`. Runs: seq_cosim at tt through
   signoff (10p: fails twice at the same time point); the deck signoff wrote, run by hand in ngspice with
   20p and a 50 ps largest step, and with 10p and delay 250 ps: both ran to the end; then seq_cosim
   through signoff with the fix at all three corners: passes. The whole ADC meets the same:
   a largest time step is the first thing to try (section Simulation speed of the whole ADC).

7. **Comments beginning "Verilator ..." are pragmas.** A comment `// Verilator models edges only`
   stopped Verilator with BADVLTPRAGMA. Fix: rephrased. Run: `verilator --lint-only -Wall`.

8. **CALSEQ bank number printed 0 and 1 for capacitors 8 and 9.** `kidx_q + 3'd5` is 3-bit
   arithmetic. Fix: `int'(kidx_q) + 5`. Run: seq_cosim at tt (the CALSEQ lines of the log).

### Observation on the tie rule (not a failure of the code; the rule is implemented as specified)
With the offset trimmed to within a trim step, both searches of a capacitor usually end on the same
code c (the crossing lies between c - 1 and c), so (a + b - 1)/2 = c - 0.5 is a tie almost every time,
and the tie rule picks the code nearer 4, not the one with the smaller residual. The residual left in
a bank can reach one code (0.5 unit) and adds to the sum below the next capacitor. In the Python model,
random arrays with 0.08 unit per sqrt(unit) mismatch set CAL_ERR (a search saturates at the MSB) in
3 of 6 seeds (tests/test_sequencer.py seeds 3, 5 and 6).

## Simulation speed of the whole ADC (design review DR9)
Budget: at most 1.0 s of wall per simulated ns for the whole ADC at tt. All runs at tt_1p20V_27C,
ngspice 45, one thread, on a shared 8-core machine (other workers' simulations ran at the same time:
wall times carry about +-7 % noise). Circuits as in ip/ at the time of the study (12,520 circuit
equations, about 3,280 MOS, 1,058 cap_cmim). The circuits in ip/ were not changed; every variant is
a copy of the deck that signoff generated (run.sp with cells.spice), run with `ngspice -b`.

Decks (development, not committed): benches/dev_speed_conv.sp = adc_convert cut to 130 ns
(reset and the trim search: calibration traffic, method trap); benches/dev_speed_step.sp = adc_step
cut to 360 ns (CAL_SKIP high, conversion 1 at 250 ns, method gear). Config signoff/dev_speed.toml.

### Where the time goes (baseline, default solver Sparse 1.3)

| deck | analysis s | s/ns | OP s (iterations) | tran points | rejected | tran iterations | ms/iteration (load + factor) |
|---|---|---|---|---|---|---|---|
| conv 130 ns | 510 | 3.9 | 72 (2,220) | 2,959 | 782 | 12,608 | 34.8 (19.7 + 12.9) |
| step 360 ns | 1,485 | 4.1 | 145 (3,361) | 6,743 | 1,652 | 24,187 | 55.4 (21.7 + 29.9) |

1. **The linear solver.** With Sparse 1.3 the factorisation is 37 % (conv) to 54 % (step) of the
   transient time on 12,520 equations. The rest is device evaluation (matrix load), about 5 us per
   MOS per iteration: PSP103 via OSDI. Solve and truncation are small (under 3 %).
2. **The operating point.** 14 % (conv) and 10 % (step) of the analysis. The step deck's OP needs
   dynamic gmin (fails), true gmin (fails), then source stepping.
3. **trtol is forced to 1.** ngspice prints "Reducing trtol to 1 for xspice 'A' devices": any XSPICE
   device (here the d_cosim sequencer and its bridges) tightens the truncation-error tolerance 7-fold
   for the whole circuit. This is why `trtol 20` changed nothing. The option `xtrtol` overrides it.
4. **Which events take the points** (accepted points of conv, each given to the latest digital edge
   within 1.2 ns before it): tmax-limited quiet stretches 436 of 2,177 (20 %); the comparison
   (CLKC rise to VALID/POST/GO fall and the top-plate reset) about 960 (44 %); STEP/ACK handshake
   with the sequencer (bridge, d_cosim, ACK buffer, GO) about 410 (19 %); end of tracking
   (TOPSW fall, POST rise) about 260 (12 %); CLK edges 37. In the step deck the conversions take
   46 points per ns against 5.6 per ns while tracking (tmax = 0.2 ns); the 195 ns before the first
   conversion are 21 % of the points.

### Variants

Figures: conv = trim code from the sequencer, the held top-plate difference and decision at each of
the 8 comparisons, the times of the CLKC edges (base: trim 31, bank-test held 6.927 / 5.202 mV);
step = held charge of conversion 1 (-878.139 mV), conv_ns (45.080), the 10 decisions (0000000101).

| variant | deck | s/ns | tran points | rejected | iterations (OP + tran) | ms/iteration | figures |
|---|---|---|---|---|---|---|---|
| baseline (Sparse) | conv | 3.92 | 2,959 | 782 | 2,220 + 12,608 | 34.8 | reference |
| `.option klu` | conv | 1.78 | 2,960 | 786 | 427 + 12,491 | 17.9 | unchanged: trim 31, held within 2 uV, edges within 0.03 ns |
| klu + `.option rshunt=1e12` | conv | 1.74 | 2,946 | 774 | 480 + 12,440 | 17.5 | unchanged: trim 31, held identical, edges within 0.01 ns |
| klu + cap_cmim as plain C (no 55 mOhm) | conv | 1.90 | 2,980 | 798 | 373 + 12,565 | 19.1 | unchanged; 11,462 equations, no gain |
| klu + `tran ... uic` (no OP) | conv | 1.91 | 3,021 | 782 | 0 + 12,943 | 19.1 | trim 31, but the first held difference 5.3 mV instead of 0 and edges 0.1 ns early: the start state differs |
| klu + `.option xtrtol=3` | conv | 1.13 | 1,627 | 339 | 427 + 8,193 | 17.0 | trim 31, but edges drift up to 0.55 ns late by 129 ns |
| klu + tmax 0.5 ns (`tran 0.5n 130n 0 0.5n`) | conv | 1.81 | 2,761 | 804 | 427 + 13,261 | 17.2 | unchanged (edges within 0.03 ns); fewer points, more iterations: no gain |
| `.option xtrtol=7` (Sparse) | conv | 2.25 | 988 | 116 | 2,220 + 6,397 | 35.1 | trim 27: one tie decision (68.8 ns) flips; edges move up to 0.3 ns |
| baseline (Sparse, gear) | step | 4.12 | 6,743 | 1,652 | 3,361 + 24,187 | 55.4 | reference |
| `.option klu` | step | - | - | - | 6,837 + 0 | - | OP fails: gmin and source stepping fail, NaN at the SAR loop's STEP nodes |
| klu + `.option rshunt=1e12` | step | 1.22 (to the abort) | 6,460 | 1,576 | 25,344 in all | - | OP converges (dynamic gmin). Conversion 1 identical: held -878.139 mV, decisions 0000000101 (last one at 0.211 mV), conv_ns 45.072 (base 45.080). Aborted at 357.5 ns, timestep too small in the second comparison of conversion 2 |
| klu + xtrtol=7 + uic | step | - | 1,773 | 152 | 0 + 13,110 | - | aborted at 257.5 ns, timestep too small in the second comparison; held1 -653 mV |

### Recommendation (ranked)

1. **`.option klu` with `.option rshunt=1e12` in the whole-ADC benches.** This means adc_step,
   adc_convert, cal_mismatch and adc_fast. conv: 3.9 to 1.74 s/ns with the figures unchanged. step:
   4.1 to 1.2 s/ns with conversion 1 unchanged, because KLU removes Sparse's 30 ms factorisation per
   iteration. KLU alone fails the step deck's OP (NaN at the loop's STEP nodes). 1e12 ohm per node
   (time constant 1 s on 1 pF) lets the OP converge and changes no figure.
   Open: the step run then stopped with 'timestep too small' at 357.5 ns, the second comparison of
   conversion 2 (method gear, the bench's choice). The Sparse baseline passed that point. This must be
   solved before adc_step moves to KLU; it was not tried within this study.
2. **Keep trtol at 1 (do not set xtrtol) while the figures are timing and tie decisions.** xtrtol 3
   and 7 halve the iterations but move the asynchronous loop's edges (0.3 to 0.55 ns in 130 ns) and
   flip a trim decision at a tie. A longer tmax (0.5 ns) does not pay either: with KLU it ran through,
   but the 10 % fewer points came back as 6 % more iterations.
3. **The DR9 budget then needs fewer device evaluations, not a different solver.** conv stays at
   1.7 s/ns. With KLU, 91 %
   of the time is PSP103 evaluation (about 16 ms per iteration for about 3,280 MOS). The time scales with
   MOS count times iterations. The 1,058 cap_cmim cost nothing measurable, so keep the kit's cell.
   Not measured here: the MOS saved by a leaner SAR register or by dropping the 37 sequencer output
   buffers (148 MOS, about 4.5 % of the load at most); the points the handshake takes (19 %).
4. **`uic` is not a free OP skip.** It changes the state at the first comparison. A bench that uses it
   needs its own settling interval before the first figure. The first cut's reset does not provide one.

Not run within the study's hour: gear against trap on the same deck, maxord, chgtol, xmu, bypass,
noinit, interp, fewer saved nodes, the leaner transistor SAR register, the sequencer without its
output buffers, and a fix for the KLU step abort.
The held charge of the step deck came from its written waveforms, because the copied measurement
`meas tran h1 find v(xadc.topn)-v(xadc.topp) when v(xadc.clkc)=0.6 rise=1` printed "no such vector as
v(xadc.topn)-v(xadc.topp)" in benches/dev_speed_step.sp, which is cut to 360 ns (conv_ns printed).


### Second study: 'timestep too small' and the tolerances (design review R1, P4)
Runs at tt_1p20V_27C unless said otherwise, on copies of the decks that signoff generated: dev_speed_step
(adc_step cut to 360 ns, CAL_SKIP high) and dev_speed_cal (adc_convert cut to 250 ns: the trim and the first
bank search), KLU with rshunt=1e12 throughout.

1. **Baseline of the first cut's loop.** dev_speed_step 23,559 iterations, 6,440 points, 489 s (1.36 s/ns);
   dev_speed_cal 27,428 iterations, 5,317 points, 560 s (2.24 s/ns). 20 ms a Newton iteration, 92 % of it
   the devices' load.
2. **'Timestep too small' is a Newton divergence that ngspice 45 does not leave.** What failed: the whole ADC
   stopped with a largest step of 0.2 ns in a comparison. Reproduced without the sequencer (no XSPICE
   device), without banks, samplers or top switches, and with the loop alone driving an ideal comparator;
   a deck of the loop's timing ring (or2, buf_4, dlygate, nor2b, two loop_timers) and ten dfrbpq flops on
   one net fails at the first clock edges with a largest step of 0.2 or 0.5 ns, with trap, gear (order 1
   or 2), KLU and Sparse, itl4 from 4 to 200, gmin 1e-9, chgtol 1e-15 and 1e-16, a 1 mOhm or 0 Ohm supply;
   it passes with a largest step of 0.1 ns, with 1 fF on every node (cshunt) at 0.5 ns, and with the flops'
   common net driven from a buf_1 at 0.2 ns. The ring with one flop passes. Cause: when a step of 0.2 ns
   or more spans the simultaneous switching of several flops, Newton diverges (a node far outside the
   rails); every retry then fails too, at every smaller step down to 1e-22 s, because ngspice 45 starts
   each retry from the failed attempt's last iterate (its transient loop keeps the old solution vector
   and the OSDI devices evaluate at that last iterate: ngspice 45 here is built with its predictor
   (`version -f`), but the OSDI load reads the previous Newton iterate, not the prediction; read in the
   ngspice source's transient, predictor and OSDI load routines); 'trouble
   with node vdd' names only the first node that fails the test. Fix: a largest step of 0.1 ns in every
   whole-ADC bench.
3. **xtrtol = 7.** Any XSPICE device forces trtol to 1 for the whole circuit; `.option xtrtol=7` restores the
   default. New loop, dev_speed_step, trap: 14,576 iterations against 22,714, held charges of conversions 1
   and 2 within 3 uV of the trtol = 1 run. With reltol = 2e-3 in addition: 13,233 iterations, held
   charges identical. Reference (reltol 1e-4, largest step 0.05 ns, trtol 1): held -0.93082 / 0.930834 V,
   identical to 1e-5 V. dev_speed_cal with xtrtol = 7 and reltol = 2e-3: 13,519 iterations against 29,079,
   held charges within 0.03 mV of trtol = 1 and every decision identical. Chosen for every whole-ADC
   bench: `.option method=trap xtrtol=7 reltol=2e-3 itl4=60 klu rshunt=1e12` and `tran 0.5n T 0 0.1n`.
   Rejected, with the run: a largest step of 0.2 ns with xtrtol = 7 (held charge 11 mV off the reference,
   dev_speed_step); xtrtol = 3 with 0.15 ns (held 6 mV off); xtrtol = 2 with 0.2 ns (a wrong decision at a
   +7.9 mV residue in dev_speed_cal, and adc_step stopped with 'timestep too small' at 266.9 ns). At ss and
   ff the chosen options ran through: dev_speed_cal 11,593 (ss) and 16,308 (ff) iterations, dev_speed_step
   13,595 (ss) and 11,288 (ff).
4. **The 0.1 ns floor.** A 200 ns quiet stretch (no conversion) takes 2,051 points, 5,896 iterations,
   124 s (0.62 s/ns): with a largest step of 0.1 ns the quiet time itself costs more than the 0.5 s/ns
   budget at this MOS count, and the conversions add about 13 % to the points. The remaining lever is the
   MOS count (PSP103 evaluation is 92 % of the time): the first cut's 3,157 MOS are 3,055 with the lean loop
   (sar_loop 1,552) and fewer with the two-sided banks (470 for the ten banks, from 800).
5. **The calibration step at ss.** With the loop's timers at 80 fF a calibration step takes 12 to 15 ns at tt
   and about 23 ns at ss (dev_speed_cal at ss_1p08V_m40C; the plan's target about 12 ns). 50 fF gave about
   3.5 mV of settling error in the bank test's pre-state at tt (dev_speed_cal), so the timers stay at 80 fF
   until the drivers are faster.

### The sampling order in calibration (cal_order rows)

- **The first calibration step moves the smallest plates at ss (bench fixed).** What failed: the first
  cut of benches/cal_order_post.py counted the comparisons less one (the first, at trim code 0, was
  taken to move nothing) against the steps with a move, and gave -1 at ss_1p08V_m40C (samples 2 and 3).
  Cause, read from the waveforms: in the first step at ss the plates of C1 and the dummy are still at
  0.513 and 0.516 V when the top switches open, 10 ns after reset (their VCM path at minimum width, Vgs
  0.58 V), and drift 13 mV towards VCM after the top gates have fallen; 2 of 512 units, about 0.05 mV at
  the comparator, in a decision that only sets the trim's sign. Fix (bench): the count takes every
  comparison without a step of its own and every step after the first that moves nothing; 0 in the
  eight runs that reach CAL_DONE. Runs: cal_mismatch at three corners (development runs), the check
  repeated on their cal_order.txt.

### The calibration step's time at ss (calibration_time_ss, open)

What failed: a calibration step takes 23.4 ns at ss_1p08V_m40C (16.1 at tt, 13.0 at ff; CAL_DONE at
1464.5 / 1006.4 / 820.1 ns) against the plan's 12 ns. Where the time goes, read from the waveforms of
one bank step (capacitor 5's bank, full VREF swing) at ss, tt in brackets: ACK to GO 0.3, GO to TOPSW's
fall 8.0 [5.8] (TSET, 80 fF), TOPSW's fall to POST 2.0 [1.3] (the top gates' fall and the off sense),
POST to CLKC 8.2 [5.9] (TCAL, 80 fF), CLKC to VALID 1.4-1.7, VALID to STEP 2.9, STEP to ACK 0.3-0.5.
The two timers are not oversized: the pre-state settles within 0.1 mV at GO + 6.5 ns [5.5], 1.5 ns
[0.3 ns] before TOPSW falls, and the differential top plate within 0.05 mV at POST + 6.6 ns [4.8],
1.6 ns [1.1 ns] before CLKC. The slowest plate is capacitor 5's n plate on its way to GND (driver s=14,
NMOS gate on VREF): 418 mV left 3 ns after POST, 31 mV at 5 ns, 0.64 mV at 7 ns. Its gate (DNI) is at
VREF within 0.12 mV 1.5 ns after POST, so the gate buffer is not the limit: the switch itself slews the
plate at about 0.2-0.3 V/ns in saturation (0.45 um at Vgs = 1.0 V, ss, -40 C), then settles with a
0.5 ns tail. Cause: the drivers' full-swing settling at ss, not the timers. Fix not made: a 12 ns step
at ss needs the drivers' GND and VREF switches about twice as wide (their ratio kept for comp_kick's
balance) and both timers near half, then comp_kick, drv_settle, bank_track, fe_margin and every
whole-ADC bench again; this stays pending.

Attempts, each on copies of the same cut decks at ss and tt (the cells' netlist edited in the copy
only; not adopted in the product):
1. Timers at 50 fF, drivers unchanged (earlier study): 3.5 mV of settling error in the pre-state at tt.
2. The drivers' VREF and GND switches and their last buffer stages twice as wide (PMOS 0.192, NMOS
   0.064 um a unit), timers at 55 fF: 19.1 ns a step at ss (12.9 at tt); the differential top plate
   within 0.05 mV at POST + 4.8 ns (ss; 2.7 at tt), 1.3 ns before CLKC; the pre-state within 0.1 mV
   0.5 ns before TOPSW falls (both corners). With 45 fF: 17.4 ns at ss (11.6 at tt), but 0.26 to 0.34 ns
   of pre-state margin. The tail left at ss is in the plates held at VCM (C9 and C8 recover 0.25 mV from
   the top plate's kick through the VCM pass, Vgs 0.58 V) besides capacitor 5's GND path.
3. As 2 with the VCM pass (NMOS 0.90, PMOS 0.30 um a unit) and its last buffer twice as wide, timers at
   45 fF: 17.4 ns a step at ss, the top plate within 0.05 mV at POST + 3.95 ns (1.3 ns before CLKC), the
   pre-state within 0.1 mV 0.27 ns before TOPSW falls (0.26 ns at tt).
What the attempts show: a step at ss holds about 7 ns that no settling time sets (TOPSW's fall to POST
through the off sense 2.0 ns, the comparison 1.5 ns, VALID to STEP 2.9 ns, STEP to ACK 0.5 ns), so even
with both timers at 2.5 ns the step stays above 12 ns; the 12 ns budget needs the handshake shortened
or overlapped with the next pre-state, an architecture change for the loop. Best figure: 17.4 ns at
ss (attempt 3, about 730 um more switch width over the 20 drivers), not adopted: every bench on the drivers and every
whole-ADC bench would have to be run again, for a calibration 26 % shorter that still misses the
budget. Runs: copies of adc_convert's decks at ss_1p08V_m40C and tt_1p20V_27C from the CI run of
875eafe, cut to 260 ns. Runs: copies of adc_convert's decks at tt_1p20V_27C and ss_1p08V_m40C from
the fresh-clone CI run of 875eafe, cut to 260 ns (205 ns for the driver's inner nodes at ss), saving the
plates, the top gates, the drivers' gates and the loop's controls (no circuit change).

### The CI run of f335734 (failed)

- **bank_weights at ff ran past its minutes, and one pending key had no space.** What failed: bash .ci/run
  on a fresh clone of f335734 ended with SIGNOFF FAIL (exit 2): bank_weights at ff_1p32V_125C had not
  finished after its 4 minutes (it took 3.7 minutes in the CI run of 2ce3746; the whole run was about 6 %
  slower, on the same iterations), so its rows and the planted fault bank_sel_swap had no value; and the
  key leotrim:spec:cal_order_move_after_gates, 39 characters, was written without the space before its
  reason, so the row's error at ss_1p08V_m40C found no pending entry. Cause: the bench's minutes were
  set from runs at tt and ss only, and the pending line was padded to a fixed width. Fix: minutes = 6
  (1.5 x 3.7), and the key's space; bank_weights at ff run alone after the fix (development run). In the
  fresh-clone CI run of 8b93f5a (94 min 7 s, exit 0) bank_weights at ff met its row (0.0533 units) about
  4.4 minutes after its deck was written, and the key's pending entry was found.

## Crossing corners (make crossings)

Runs: `make crossings` (tools/crossings.py: signoff sim of benches/crossings.toml and
benches/crossings_array.toml at each crossing corner), first on the files of commit 777d17b, then again
on those of 26ef17d with the offset trim drawn in the array (2026-12-25, the figures below; every figure
and the crossings' definitions are in doc/crossings.md), with comp_kick, comp_noise, bank_weights and
seq_cosim added in a second pass (every row of theirs met at the four crossings). Nothing was mended.

- **Comparator offset sigma over what the drawn trim covers at fast and hot (open).** comp_offset over
  30 mismatch samples at zero trim: 3.92 mV at ff_1p08V_125C and 3.75 mV at ff_1p32V_125C_wcs; 3.27 mV at
  ss_1p32V_m40C and 3.29 mV at ss_1p08V_m40C_bcs, 3.42 mV at typical (CI run of 875eafe). The drawn
  trim's range is 15.89 to 16.43 mV (comp_trim at the crossings; 17.35 mV on the schematic before), so
  the row comparator_offset_sigma was tightened from 3.7 to 3.5 mV (4.5 sigma within 15.89 mV) and
  comp_offset run again at the four crossings: the two ff crossings miss it (4.05 and 4.37 sigma
  covered). Which share is the input pair's and which the latch's was not separated. Fix not made: a
  larger trim step through the bridge ratio (0.33 mV, within trim_step's 0.4 mV, gives about 20.8 mV
  over 63 codes) or a larger input pair (offset sigma falls as 1/sqrt(WL)). Pending:
  crossing_comp_offset_ff_1p08V_125C, crossing_comp_offset_ff_1p32V_125C_wcs.
- **The trim's move over 1.5 ns at ss, 1.32 V, -40 C (open).** comp_trim: trim_move 1.609 ns (codes 95
  and 33; 1.16 ns at codes 1 and 127; up to 1.626 ns over five mismatch samples) against 1.5 ns, on the
  drawn trim; 1.19 to 1.41 ns at the other crossings. In the loop's timing the trim has settled 3.6 ns or
  more before CLKC at the sign-off corners (trim_loop), so the 1.5 ns budget, not a decision, is missed;
  cause not separated (the trim lines' drivers or the bridge's middle node at -40 C). Pending:
  crossing_trim_move_ss_1p32V_m40C.
- **Needed bank code over 110 in cdac_ratio's mismatch samples (open).** cdac_ratio with 30 samples of
  the kit's MIM mismatch: the largest needed code is 6.27 (sample 1, the p half's MSB) at each of the
  four crossings against 6, two of the 30 samples above 6. Cause: cdac_ratio takes every lower bank at
  its unrounded need, which the calibration never sets (its banks keep whole codes), so its needed codes
  overstate the spread over mismatch; no fix is built (the bench still chains the unrounded needs). The
  draws changed when the trim's units were added to the array (the largest was 5.555 on 777d17b). The
  bank's range (0..7) holds 6.27; the converter model's 200 draws will give the share of parts whose
  search saturates. Run: make crossings on the files of commit 26ef17d. Pending:
  crossing_needed_code_high_mismatch.
- **A track_ctl gate over the kit's 1.65 V at ss, 1.32 V, -40 C (open).** samp_stress: front_end_rated
  1.6513 V: the upper NMOS of the nand2 that makes OFFB (both top switches sensed off) has its drain at
  1.320 V and its source, the stack's inner node, at -0.331 V at 48.41 ns, as tracking begins; the nand3
  of ACTX has its inner node at -0.316 V. Cause read from the waveforms: OFFP and OFFN fall while the
  output is high, and the falling gates couple the floating inner node below VSS; at -40 C the junction
  leakage does not pull it back, and 1.32 V leaves no margin. The largest forward bias of any junction
  in the deck (samp_all_fwd_max_v, printed, no row) is 0.331 V, the same figure. Fix not made: an inner-node discharge (the input that falls
  last on the lower device) or a gate whose inner node is held, in track_ctl. Pending:
  crossing_front_end_rated_ss_1p32V_m40C.
- **sampler_stress at every crossing (open, as at sign-off).** 1.0558 x VDD at ss_1p32V_m40C and 1.0706
  at ss_1p08V_m40C_bcs (the bootstrap's xm9 gate to drain), 1.0899 at ff_1p08V_125C and 1.077 at
  ff_1p32V_125C_wcs (the top switch's gate to top plate: the held top plate's kick, design review R4);
  the section "sampler_stress (<= 1.0 x VDD): recorded attempts" has the attempts. Pending: crossing_sampler_stress.
