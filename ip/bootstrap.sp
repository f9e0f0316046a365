* bootstrap: boosts gate G to IN + alpha*VDD while BST is high (alpha about 0.83 with cbw = 11 in the sampler);
* discharges G to VSS once PRE is low and BST has been low for about 0.15 ns. Used by sampler (IN = VIN) and top_switch (IN = VCM).
* PRE: high = G is not discharged (the caller's pre-phase; the sampler ties PRE to BST so G stays at 0
* before the boost); BST: boost enable (the caller raises it after its pre-phase and drops it first).
* Parameters: cbw = side of the boost MIM in um (Cb = 1.5 fF/um2 * cbw^2); k = width scale of the devices.
* Reliability (every |Vgs|,|Vgd|,|Vds| <= VDD):
* - Cb charged to VDD in hold (Mc1, Mc2); during boost CBOT = IN, CTOP = G = IN + alpha*VDD, alpha < 1.
*   alpha near 0.9 left only 0.1 V of margin: G lags CBOT when CBOT falls at the end of the boost.
* - Every logic node is hand-drawn with a MIM load (no kit delay/OR/NOR cells: their internal nodes were
*   kicked 0.1-0.2 V beyond the rails); the remaining kicks are 2-3% of VDD.
* - Mc2 and M8 are PMOS with bulk on CTOP (never a well at VDD under a node boosted above VDD).
* - G is discharged through cascode Mcas (gate at VDD); Mdp holds the cascode's source at VDD during
*   boost, so Mcas sees at most G - VDD < VDD.
* - The discharge starts about 0.15 ns after BST falls (DIS = NOR(PRE, BSO)): CBOT returns
*   to 0 first and G follows CTOP down to about VDD (XG stays on CBOT through M5, M8 stays on), so the
*   cascode never sees G - GD above VDD.
.subckt bootstrap IN PRE BST G GD VDD VSS params: cbw=16 k=1
* BSTB (Mc1's gate): rises at once when BST falls (MB1, 2 um), falls slowly after BST rises (weak (0.3/k)/0.13-um
* MB2 into 13.5 fF; shorter hold for the small top-switch copy, whose G is pre-charged by Mpre), so Mc1
* holds CBOT at 0 while CTOP first charges G; without it CBOT was pulled to
* -0.13 V at the start of the boost at ss (G charged from CTOP while M4 was still off)
XMB1 BSTB BST VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMB2 BSTB BST VSS VSS sg13_lv_nmos w={0.3u/k} l=0.13u ad={0.087p/k} as={0.087p/k} pd={0.6u/k+0.58u} ps={0.6u/k+0.58u}
XCBSTB BSTB VSS cap_cmim w=3u l=3u
* BSTD (= BSO): rises two gates after BST, falls about 0.15 ns after BST (ND rises slowly through the
* 0.8-um MD1 into 13.5 fF). Hand-drawn instead of the kit's delay and OR cells, whose internal
* nodes were kicked 0.1 V beyond the rails.
XMD1 ND BST VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMD2 ND BST VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XCND ND VSS cap_cmim w=3u l=3u
XMD3 BSO ND VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMD4 BSO ND VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XCBSO BSO VSS cap_cmim w=3u l=3u
* DIS = NOR(PRE, BSO), ratioed: MD8 (2 um, gate PRE) holds DIS near 0 against MD6 (0.5 um) in the
* pre-phase; no PMOS stack, so no internal node to kick
XMD6 DIS BSO VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMD7 DIS BSO VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMD8 DIS PRE VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XCDIS DIS VSS cap_cmim w=2u l=2u
* boost capacitor (PLUS = MIM top plate on CTOP); alpha = Cb / (Cb + gate load)
XCB CTOP CBOT cap_cmim w={cbw*1u} l={cbw*1u}
* Mc1: CBOT to VSS in hold; 1.5x M4 so CBOT ends near 0 (not at a ratio of the two) when the boost ends
XMC1 CBOT BSTB VSS VSS sg13_lv_nmos w={k*3u} l=0.13u ng=2 ad={k*0.87p} as={k*0.87p} pd={k*6u+0.58u} ps={k*6u+0.58u}
* Mc2: charges CTOP to VDD in hold (gate G = 0), off during boost (gate G = CTOP); bulk on CTOP
XMC2 CTOP G VDD CTOP sg13_lv_pmos w={k*2u} l=0.13u ad={k*0.58p} as={k*0.58p} pd={k*4u+0.58u} ps={k*4u+0.58u}
* M8: connects CTOP to G during boost (gate XG = CBOT = IN); bulk on CTOP. k*6 um: with 2 um, G lagged CBOT by
* 0.3 V when CBOT fell at the end of the boost (G - CBOT 1.30 V at tt)
XM8 G XG CTOP CTOP sg13_lv_pmos w={k*6u} l=0.13u ng=3 ad={k*1.74p} as={k*1.74p} pd={k*12u+0.58u} ps={k*12u+0.58u}
* M9: holds XG at VDD (= CTOP) in hold and pre-phase so M8 is off; gate BSO = BST | BSTD keeps it off through
* the boost and about 0.15 ns after, so XG stays on CBOT while CTOP falls
XM9 XG BSO VDD VDD sg13_lv_pmos w={k*0.5u+0.3u} l=0.13u ad={k*0.15p+0.09p} as={k*0.15p+0.09p} pd={k*1u+1.2u} ps={k*1u+1.2u}
* M7 (gate BST) starts the boost by tying XG to CBOT (= 0 at that instant); M5 (gate G) keeps XG on CBOT
* once CBOT rises above VDD - Vth
* M7 width k*1.5 um + 0.15 um: XG (M8's gate and CXG) must fall quickly at the start of the boost
XM7 XG BST CBOT VSS sg13_lv_nmos w={k*1.5u+0.15u} l=0.13u ad={k*0.44p+0.05p} as={k*0.44p+0.05p} pd={k*3u+0.9u} ps={k*3u+0.9u}
XM5 XG G CBOT VSS sg13_lv_nmos w={k*0.5u+0.15u} l=0.13u ad={k*0.15p+0.05p} as={k*0.15p+0.05p} pd={k*1u+0.9u} ps={k*1u+0.9u}
* CXG: 13.5 fF * k on XG (scaled with M7, which discharges it), so M8 turns on more slowly at the start of
* the boost (CTOP's charge into G pulled CBOT 0.07 V below VSS at ss through Cb) and XG's own charge lifts
* CBOT instead
XCXG XG VSS cap_cmim w={3u*sqrt(k)} l={3u*sqrt(k)}
* M4: IN to CBOT during boost (gate G, Vgs = alpha*VDD at any IN); k*2 um (was k*4): it fights Mc1 at the end
* of the boost (its Vgs stays alpha*VDD while CBOT falls), and at 4 um CBOT stalled at 0.72 V, leaving G
* at 1.85 V when the discharge began (Mcas Vds 1.42 V at tt)
XM4 CBOT G IN VSS sg13_lv_nmos w={k*2u} l=0.13u ad={k*0.58p} as={k*0.58p} pd={k*4u+0.58u} ps={k*4u+0.58u}
* discharge of G: inverter (Mdn, Mdp) behind cascode Mcas
XMDN GD DIS VSS VSS sg13_lv_nmos w={k*2u} l=0.13u ad={k*0.58p} as={k*0.58p} pd={k*4u+0.58u} ps={k*4u+0.58u}
* Mdp at least 1 um: GD must stay firmly at VDD while G moves (coupling through the cascode)
XMDP GD DIS VDD VDD sg13_lv_pmos w={max(1,k*2)*1u} l=0.13u ad={max(1,k*2)*0.29p} as={max(1,k*2)*0.29p} pd={max(1,k*2)*2u+0.58u} ps={max(1,k*2)*2u+0.58u}
* CGD: about 9 fF on GD so DIS's edges (through the Cgd of Mdn and Mdp) and G's discharge through Mcas
* kick GD less beyond the rails (samp_stress: GD read 1.375 V at ff without it)
XCGD GD VSS cap_cmim w=2.5u l=2.5u
XMCAS G VDD GD VSS sg13_lv_nmos w={k*2u} l=0.13u ad={k*0.58p} as={k*0.58p} pd={k*4u+0.58u} ps={k*4u+0.58u}
.ends bootstrap
