* bootstrap: boosts gate G to IN + about 0.88*VDD while BST is high; discharges G to VSS once PRE is low
* and BST has been low for one delay cell. Used by sampler (IN = VIN) and top_switch (IN = VCM).
* PRE: high = G is not discharged (the caller's pre-phase; the sampler ties PRE to BST so G stays at 0
* before the boost); BST: boost enable (the caller raises it after its pre-phase and drops it first).
* Parameters: cbw = side of the boost MIM in um (Cb = 1.5 fF/um2 * cbw^2); k = width scale of the devices.
* Reliability (every |Vgs|,|Vgd|,|Vds| <= VDD):
* - Cb charged to VDD in hold (Mc1, Mc2); during boost CBOT = IN, CTOP = G = IN + alpha*VDD, alpha < 1.
* - Mc2 and M8 are PMOS with bulk on CTOP (never a well at VDD under a node boosted above VDD).
* - G is discharged through cascode Mcas (gate at VDD); Mdp holds the cascode's source at VDD during
*   boost, so Mcas sees at most G - VDD < VDD.
* - The discharge starts one delay cell (0.1-0.2 ns) after BST falls (DIS = NOR(PRE, BSTD)): CBOT returns
*   to 0 first and G follows CTOP down to about VDD (XG stays on CBOT through M5, M8 stays on), so the
*   cascode never sees G - GD above VDD.
.subckt bootstrap IN PRE BST G GD VDD VSS params: cbw=16 k=1
XIBB BSTB BST VDD VSS sg13g2_inv_2
XDLY BSTD BST VDD VSS sg13g2_dlygate4sd1_1
XNOR DIS PRE BSTD VDD VSS sg13g2_nor2_1
* boost capacitor (PLUS = MIM top plate on CTOP); about 8x the gate load so alpha is about 0.88
XCB CTOP CBOT cap_cmim w={cbw*1u} l={cbw*1u}
* Mc1: CBOT to VSS in hold
XMC1 CBOT BSTB VSS VSS sg13_lv_nmos w={k*2u} l=0.13u ad={k*0.58p} as={k*0.58p} pd={k*4u+0.58u} ps={k*4u+0.58u}
* Mc2: charges CTOP to VDD in hold (gate G = 0), off during boost (gate G = CTOP); bulk on CTOP
XMC2 CTOP G VDD CTOP sg13_lv_pmos w={k*2u} l=0.13u ad={k*0.58p} as={k*0.58p} pd={k*4u+0.58u} ps={k*4u+0.58u}
* M8: connects CTOP to G during boost (gate XG = CBOT = IN); bulk on CTOP
XM8 G XG CTOP CTOP sg13_lv_pmos w={k*2u} l=0.13u ad={k*0.58p} as={k*0.58p} pd={k*4u+0.58u} ps={k*4u+0.58u}
* M9: holds XG at VDD (= CTOP) in hold and pre-phase so M8 is off; gate BST | BSTD keeps it off through
* the boost and one delay cell after, so XG stays on CBOT while CTOP falls
XOR9 BSO BST BSTD VDD VSS sg13g2_or2_1
XM9 XG BSO VDD VDD sg13_lv_pmos w={k*0.5u+0.3u} l=0.13u ad={k*0.15p+0.09p} as={k*0.15p+0.09p} pd={k*1u+1.2u} ps={k*1u+1.2u}
* M7 (gate BST) starts the boost by tying XG to CBOT (= 0 at that instant); M5 (gate G) keeps XG on CBOT
* once CBOT rises above VDD - Vth
XM7 XG BST CBOT VSS sg13_lv_nmos w={k*0.5u+0.15u} l=0.13u ad={k*0.15p+0.05p} as={k*0.15p+0.05p} pd={k*1u+0.9u} ps={k*1u+0.9u}
XM5 XG G CBOT VSS sg13_lv_nmos w={k*0.5u+0.15u} l=0.13u ad={k*0.15p+0.05p} as={k*0.15p+0.05p} pd={k*1u+0.9u} ps={k*1u+0.9u}
* M4: IN to CBOT during boost (gate G, Vgs = alpha*VDD at any IN)
XM4 CBOT G IN VSS sg13_lv_nmos w={k*4u} l=0.13u ng=2 ad={k*1.16p} as={k*1.16p} pd={k*8u+0.58u} ps={k*8u+0.58u}
* discharge of G: inverter (Mdn, Mdp) behind cascode Mcas
XMDN GD DIS VSS VSS sg13_lv_nmos w={k*2u} l=0.13u ad={k*0.58p} as={k*0.58p} pd={k*4u+0.58u} ps={k*4u+0.58u}
* Mdp at least 1 um: GD must stay firmly at VDD while G moves (coupling through the cascode)
XMDP GD DIS VDD VDD sg13_lv_pmos w={max(1,k*2)*1u} l=0.13u ad={max(1,k*2)*0.29p} as={max(1,k*2)*0.29p} pd={max(1,k*2)*2u+0.58u} ps={max(1,k*2)*2u+0.58u}
* CGD: about 9 fF on GD so DIS's edges (through the Cgd of Mdn and Mdp) and G's discharge through Mcas
* kick GD less beyond the rails (samp_stress: GD read 1.375 V at ff without it)
XCGD GD VSS cap_cmim w=2.5u l=2.5u
XMCAS G VDD GD VSS sg13_lv_nmos w={k*2u} l=0.13u ad={k*0.58p} as={k*0.58p} pd={k*4u+0.58u} ps={k*4u+0.58u}
.ends bootstrap
