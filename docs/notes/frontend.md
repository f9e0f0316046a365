# Front-end design notes (sampler, top switch, CDAC half, driver, bank)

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
