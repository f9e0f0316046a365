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
  instead of a dlygate4sd2. Run: samp_stress at ss_1p08V_m40C and tt_1p20V_27C (frontend helper).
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
- **Simulator options (speed study, docs/notes' speed section).** KLU with rshunt 1e12 cut the whole
  ADC's calibration traffic from 3.9 to 1.74 s/ns with every figure unchanged; KLU alone failed the
  operating point of the step deck. The whole-ADC benches with calibration now use `klu rshunt=1e12`;
  still over the 1.0 s/ns budget.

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
  cell) and TOPSW must rise about 1 ns before TRK (a timing requirement on the lead's sequencer).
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
  any instant" cannot be met exactly by CMOS logic; the lead should decide the margin. Also slower than before:
  the top switch's boost completes about 0.3 ns after TRK rises at ss (before: at TRK), the top plate peaks
  at 1.18 V at ss (before: 1.135 V), and the sampler's boost starts about 2.5 ns after TRK at ss (before: 2 ns; 1.6 ns at tt).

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
   ff_1p32V_125C. Centred on typical; see the hand-back for the trade-off.
6. **Slow precharge.** 0.5u reset PMOS on DP/DN (about 60 fF after the MIM was added) gave an R*C
   near 0.5 ns, too slow for the short reset of the asynchronous loop (an incomplete precharge is a
   decision-dependent offset). Fix: 2u on DP/DN, 1u on XA/XB; comp_delay now prints comp_reset_ns
   (CLKC fall to both discharged nodes within 2% of VDD): 0.64 ns at ss_1p08V_m40C.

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
   through signoff with the fix at all three corners: passes. The lead's top level may meet the same:
   a largest time step is the first thing to try.

7. **Comments beginning "Verilator ..." are pragmas.** A comment `// Verilator models edges only`
   stopped Verilator with BADVLTPRAGMA. Fix: rephrased. Run: `verilator --lint-only -Wall`.

8. **CALSEQ bank number printed 0 and 1 for capacitors 8 and 9.** `kidx_q + 3'd5` is 3-bit
   arithmetic. Fix: `int'(kidx_q) + 5`. Run: seq_cosim at tt (the CALSEQ lines of the log).

### Observation for the lead (not a failure of the code; the rule is implemented as specified)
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

