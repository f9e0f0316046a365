* comparator: Leotrim StrongARM comparator with 6-bit capacitive offset trim and VALID.
* CLKC high = evaluate, low = reset (OUTP = OUTN = VALID = 0).
* V(INP) > V(INN) -> OUTP rises; else OUTN rises; VALID = OUTP or OUTN.
* TRIM5..TRIM0: unsigned code T, T = 32 is zero trim; raising T acts as a positive V(INP)-V(INN).
.subckt comparator INP INN CLKC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VALID VDD VSS
* clock buffer: CLKC sees one small gate; CK drives the tail (16u) and four reset gates (6u)
XCK1 CKB CLKC VDD VSS sg13g2_inv_2
XCK2 CK  CKB  VDD VSS sg13g2_inv_4
XC  INP INN CK DP DN XA XB VDD VSS comp_core
* trim bank, differential: bit i puts 2^i unit MOS capacitors on DP when TRIMi = 0 and on DN when
* TRIMi = 1, so DP + DN carry a constant load and the imbalance is linear in T.
* Unit: NMOS, gate on the node, source/drain on the bit line. Bit line at VSS: channel inverted
* (node > Vth during integration), full gate capacitance. Bit line at VDD: channel off, overlap only.
* Raising T moves capacitance from DP to DN: DN falls slower, acts as a positive V(INP)-V(INN).
* Unit W=0.15u L=0.13u (kit minimum): the smallest switched capacitance, see design notes.
* bit lines: each bank group has its own driver, a unit inverter (NMOS 0.3u, PMOS 0.45u) times 2^i,
* so every unit capacitor sees the same driver resistance (the same R*C) and the displacement current
* of the integrating node does not unbalance the binary weights (one inv_1 for the 32-unit group put
* 0.5 mV offset and a reversal at the 31/32 carry at ff, 125 C). TA = TRIM drives DP's bank through
* a small inverter and a driver, TB = not TRIM drives DN's bank through a driver of the same size.
XI0 TR0 TRIM0 VDD VSS sg13g2_inv_1
XI1 TR1 TRIM1 VDD VSS sg13g2_inv_1
XI2 TR2 TRIM2 VDD VSS sg13g2_inv_1
XI3 TR3 TRIM3 VDD VSS sg13g2_inv_1
XI4 TR4 TRIM4 VDD VSS sg13g2_inv_1
XI5 TR5 TRIM5 VDD VSS sg13g2_inv_1
XAN0 TA0 TR0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ad=0.1p as=0.1p pd=1.28u ps=1.28u
XAP0 TA0 TR0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1  ad=0.15p as=0.15p pd=1.58u ps=1.58u
XAN1 TA1 TR1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2  ad=0.1p as=0.1p pd=1.28u ps=1.28u
XAP1 TA1 TR1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=2  ad=0.15p as=0.15p pd=1.58u ps=1.58u
XAN2 TA2 TR2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4  ad=0.1p as=0.1p pd=1.28u ps=1.28u
XAP2 TA2 TR2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=4  ad=0.15p as=0.15p pd=1.58u ps=1.58u
XAN3 TA3 TR3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8  ad=0.1p as=0.1p pd=1.28u ps=1.28u
XAP3 TA3 TR3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=8  ad=0.15p as=0.15p pd=1.58u ps=1.58u
XAN4 TA4 TR4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XAP4 TA4 TR4 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=16 ad=0.15p as=0.15p pd=1.58u ps=1.58u
XAN5 TA5 TR5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XAP5 TA5 TR5 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=32 ad=0.15p as=0.15p pd=1.58u ps=1.58u
XBN0 TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ad=0.1p as=0.1p pd=1.28u ps=1.28u
XBP0 TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1  ad=0.15p as=0.15p pd=1.58u ps=1.58u
XBN1 TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2  ad=0.1p as=0.1p pd=1.28u ps=1.28u
XBP1 TB1 TRIM1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=2  ad=0.15p as=0.15p pd=1.58u ps=1.58u
XBN2 TB2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4  ad=0.1p as=0.1p pd=1.28u ps=1.28u
XBP2 TB2 TRIM2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=4  ad=0.15p as=0.15p pd=1.58u ps=1.58u
XBN3 TB3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8  ad=0.1p as=0.1p pd=1.28u ps=1.28u
XBP3 TB3 TRIM3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=8  ad=0.15p as=0.15p pd=1.58u ps=1.58u
XBN4 TB4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XBP4 TB4 TRIM4 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=16 ad=0.15p as=0.15p pd=1.58u ps=1.58u
XBN5 TB5 TRIM5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XBP5 TB5 TRIM5 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=32 ad=0.15p as=0.15p pd=1.58u ps=1.58u
XP0 TA0 DP TA0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP1 TA1 DP TA1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2 TA2 DP TA2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP3 TA3 DP TA3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP4 TA4 DP TA4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP5 TA5 DP TA5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN0 TB0 DN TB0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN1 TB1 DN TB1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN2 TB2 DN TB2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN3 TB3 DN TB3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN4 TB4 DN TB4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN5 TB5 DN TB5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* centring: one unit always on at DP, one always off at DN, so the imbalance is 2(T-32) units
XPC VSS DP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNC VDD DN VDD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* output inverters: XA falls when INP > INN. Equal widths (NMOS about 2.5x stronger) put the trip
* point below VDD/2, so the common-mode drop of XA/XB before regeneration does not lift both outputs.
XOP OUTP XA VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XON OUTP XA VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNP OUTN XB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNN OUTN XB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* VALID after OUTP/OUTN by one OR gate, so the decision is settled when VALID rises
XV VALID OUTP OUTN VDD VSS sg13g2_or2_2
.ends comparator
