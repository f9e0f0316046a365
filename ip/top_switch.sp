* ----------------------------------------------------------------------------------------------------
* top_switch: boosted top-plate switch to VCM, with an off sense
* ----------------------------------------------------------------------------------------------------
* TOP to VCM while TOPSW is high (bottom-plate sampling: it opens first). OFF is high when the switch's
* boosted gate G is sensed below its off threshold (VCM + Vt): it rises after the sampling edge once G
* has fallen below it and falls after TOPSW rises once G has risen above it. VREF feeds the sense only.
* Main NMOS 4 um in 1-um fingers (narrow fingers leak least: about 3.8 nA/um at ff, 125 C, Vgs = 0;
* 15.3 nA off the top plate, top_leak ff_1p32V_125C, budget 18 nA); gate boosted to VCM + about
* 0.85*VDD. At ss the drawn top plate (2.3 pF of MIM and 0.25 pF of wiring) settles with about 1.5-3 ns
* after the start of tracking kicks it (samp_stress ss_1p08V_m40C).
* Pre-phase: Mpre (NMOS, gate at VDD) first lifts G to about VDD - Vth, so a top plate left low pulls
* up towards VCM before the boost; BST (a delay after TOPSW) then boosts G, keeping G - TOP below VDD.
* 39 MOS (31 without the sense).
.subckt top_switch TOP VCM VREF TOPSW OFF VDD VSS
XI1 ENB TOPSW VDD VSS sg13g2_inv_2
XI2 EN ENB VDD VSS sg13g2_inv_2
* 24 fF on ENB and EN: TOPSW's edges kicked EN 0.1 V beyond the rails through the inverters' Cgd (more
* load kicks less but ends the boost too late at ss: the plates move 0.6 ns after TOPSW falls)
XCENB ENB VSS cap_cmim w=4u l=4u
XCEN EN VSS cap_cmim w=4u l=4u
* short pre-phase (0.1-0.2 ns at tt): the switch must be boosted before the bottom plates move (else the
* top plate is kicked towards VCM + VIN); track_ctl raises TRK only once OFF has fallen, i.e. once the
* sense has seen G above VCM + Vt, about 1 ns after TOPSW at tt and 3 ns at ss. No kit delay or AND cell (their
* internal nodes were kicked 0.2 V beyond the rails): NB falls slowly after EN rises (1-um NMOS into
* 24 fF: about 0.1 ns at tt; the load keeps EN's and TOPSW's kicks small), MP1 resets it when EN falls;
* BST = inverter of NB, MN2B (gate ENB) ends the boost one gate after EN falls
XMP1 NB EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* MP1C (gate TOPSW) lifts NB one gate earlier than MP1 when TOPSW falls
XMP1C NB TOPSW VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN1 NB EN VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XCNB NB VSS cap_cmim w=4u l=4u
XMP2 BST NB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN2 BST NB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* MN2B 2 um: wins over MP2 at once while NB is still low
XMN2B BST ENB VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XCBST BST VSS cap_cmim w=2.5u l=2.5u
XBS VCM EN BST G GD VDD VSS bootstrap cbw=8 k=0.4
* Mpre: G to VDD - Vth in the pre-phase; off once G rises above VDD (gate = drain = VDD side).
* Its gate is the bootstrap's GD, which stays high until BST has fallen and G is back near VDD, so the
* gate never sits at 0 under a boosted G.
XMPRE VDD GD G VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
* switch
XMSW TOP G VCM VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=1.16p as=1.16p pd=8.6u ps=8.6u
* G's wire: the switch, the bootstrap and the sense sit within about 20 um (estimate until drawn)
XWG G VSS cparasitic c=3f
* sense
* A replica of one finger of the switch (Mrs: source on VCM, gate on G) against a small PMOS gated by G
* whose source is VREF (Mpg): SNS sits on VCM while G is above the replica's threshold and rises to VREF
* once G has fallen below it. Mpg's source on VREF rather than VDD keeps its drive at the trip low at
* ff, where VDD - G is largest: the trip then lies 0.28 V (tt_1p20V_27C), 0.36 V (ss_1p08V_m40C) and
* 0.155 V (ff_1p32V_125C) below VCM + Vt of the main switch (Vt at 100 nA * W/L, source on VCM; a DC
* sweep of this stage). From VDD the same stage tripped only 0.03-0.05 V below it at ff. Threshold
* mismatch of Mrs, Mpg and the switch (the kit's A_VT) is about 20 mV, a quarter of the least margin.
* No device sees more than G - VCM (0.85*VDD); no static current (Mpg is off while G is boosted, Mrs
* while G is low).
* Mrs 1 um (as one finger of the main switch), about 1.5 fF on G
XMRS SNS G VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* Mpg 0.15/0.13 um: weak near the trip (its Vsg = VREF - G is small there), strong once G has fallen;
* the least gate area, so G's rise in the pre-phase kicks SNS least
XMPG SNS G VREF VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
* about 2.3 fF on SNS: G's rise in the pre-phase (Mpg turning off while Mrs is not yet on) kicks the
* bare node about 0.16 V above VREF through Mpg's and Mrs's gate capacitance
XCSNS SNS VSS cap_cmim w=1.2u l=1.2u
* SNS swings VCM..VREF: an inverter that reads VCM as low (PMOS 3 um over NMOS 0.5 um). Its NMOS is
* stacked with two in parallel, one gated by ENB (TOPSW low) and one by OFF: it draws nothing while the
* switch is closed and sensed on (SNS on VCM), and it holds SQ low until OFF has fallen, so SQ never
* floats while SNS falls as the switch boosts (floating, it was kicked to -0.18 V, samp_stress
* ss_1p08V_m40C). At ss the PMOS has only VDD - VCM = 0.58 V of drive (about its threshold), so it is
* wide: OFF falls about 1 ns after G is boosted there (0.1-0.2 ns at tt and ff)
XMQP SQ SNS VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.6p as=0.87p pd=3.8u ps=6.6u
XMQN SQ SNS QS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMQE QS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMQF QS OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* OFF driver: 1/0.5 um into the wire to the sequencing cell (about 15 fF)
XMOP OFF SQ VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMON OFF SQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends top_switch
