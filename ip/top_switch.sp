* top_switch: top plate TOP to VCM while TOPSW is high (bottom-plate sampling: opened first).
* Main NMOS 4 um in 1-um fingers (narrow fingers leak least: about 3.8 nA/um at ff, 125 C, Vgs = 0,
* so about 15 nA off the top plate, budget 18 nA); on-resistance about 0.4 kOhm at ss with the gate
* boosted to VCM + about 0.88*VDD (0.9 ns with the 2.3 pF array).
* Pre-phase: Mpre (NMOS, gate at VDD) first lifts G to about VDD - Vth, so a top plate left low pulls
* up towards VCM before the boost; BST (a delay after TOPSW) then boosts G, keeping G - TOP below VDD.
.subckt top_switch TOP VCM TOPSW VDD VSS
XI1 ENB TOPSW VDD VSS sg13g2_inv_2
XI2 EN ENB VDD VSS sg13g2_inv_2
* short pre-phase (one delay cell, 0.1-0.2 ns): TOPSW must rise about 1 ns before TRK so the switch is
* boosted before the bottom plates move (else the top plate is kicked up towards VCM + VIN)
XD1 TD1 EN VDD VSS sg13g2_dlygate4sd1_1
XAB BST EN TD1 VDD VSS sg13g2_and2_1
XBS VCM EN BST G GD VDD VSS bootstrap cbw=8 k=0.4
* Mpre: G to VDD - Vth in the pre-phase; off once G rises above VDD (gate = drain = VDD side).
* Its gate is the bootstrap's GD, which stays high until BST has fallen and G is back near VDD, so the
* gate never sits at 0 under a boosted G.
XMPRE VDD GD G VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW TOP G VCM VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=1.16p as=1.16p pd=8.6u ps=8.6u
.ends top_switch
