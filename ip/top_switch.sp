* top_switch: top plate TOP to VCM while TOPSW is high (bottom-plate sampling: opened first).
* Main NMOS 4 um in 1-um fingers (narrow fingers leak least: about 3.8 nA/um at ff, 125 C, Vgs = 0,
* so about 15 nA off the top plate, budget 18 nA); on-resistance about 0.4 kOhm at ss with the gate
* boosted to VCM + about 0.85*VDD (0.9 ns with the 2.3 pF array).
* Pre-phase: Mpre (NMOS, gate at VDD) first lifts G to about VDD - Vth, so a top plate left low pulls
* up towards VCM before the boost; BST (a delay after TOPSW) then boosts G, keeping G - TOP below VDD.
.subckt top_switch TOP VCM TOPSW VDD VSS
XI1 ENB TOPSW VDD VSS sg13g2_inv_2
XI2 EN ENB VDD VSS sg13g2_inv_2
* 24 fF on ENB and EN: TOPSW's edges kicked EN 0.1 V beyond the rails through the inverters' Cgd (more
* load kicks less but ends the boost too late at ss: the plates move 0.6 ns after TOPSW falls)
XCENB ENB VSS cap_cmim w=4u l=4u
XCEN EN VSS cap_cmim w=4u l=4u
* short pre-phase (0.1-0.2 ns): TOPSW must rise about 1 ns before TRK so the switch is boosted before the
* bottom plates move (else the top plate is kicked up towards VCM + VIN). No kit delay or AND cell (their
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
XMSW TOP G VCM VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=1.16p as=1.16p pd=8.6u ps=8.6u
.ends top_switch
