* ------------------------------------------------------------------------------------------------
* comparator: Leotrim StrongARM comparator with valid detector and offset-trim switches
* ------------------------------------------------------------------------------------------------
* CLKC high = evaluate, low = reset (OUTP = OUTN = VALID = 0).
* V(INP) > V(INN) -> OUTP rises; else OUTN rises; VALID = OUTP or OUTN, monotonic within a cycle.
* INP and INN are the n-side and p-side top plates; the trim capacitors (two bridged arrays of
* ip/trim_design.py, drawn in cdac_array) hang on them and their bottom nets TU5..TU0 (on INP) and
* TD5..TD0 (on INN) are driven here.
*
* Offset trim, 7 bits sign-magnitude: TRIM6 = sign (1: the INP side moves, acting as a positive
* V(INP) - V(INN)), TRIM5..TRIM0 = magnitude M (0..63). Trim offset = (TRIM6 ? +M : -M) x step,
* step = Cu/6 x VREF / C_top (bridge ratio in ip/trim_design.py), about 0.26 mV on 2.7 pF plates.
* From the sequencer's offset-binary code T (0..127, zero trim at 64):
*   TRIM6 = T[6];  M = T[6] ? T[5:0] : min(64 - T, 63)   (two's-complement negation, clamped)
* so the trim is (T - 64) x step for T = 1..127, and T = 0 gives the same as T = 1 (a flat step on
* the rail, where the search saturates and CAL_ERR is set).
* TMV low: every trim bottom net rests on GND (strong NMOS, gate at VDD, at every corner).
* TMV high: the nets of the selected bits of the signed side go to VREF (PMOS, |Vgs| = VREF), the
* others stay on GND. TMV must rise only after both top switches are sensed off and settle before
* CLKC: the trim settles to 0.1 step in 0.92 ns at ss (comp_trim ss, trim_move_ns; worst at M = 31),
* and is back within 0.1 step of zero 1.29 ns after TMV falls (trim_return_ns).
* The trim code may change only while TMV is low.
.subckt comparator INP INN CLKC TMV TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VALID
+ TU5 TU4 TU3 TU2 TU1 TU0 TD5 TD4 TD3 TD2 TD1 TD0 VREF VDD VSS
* clock: CLKC sees one small gate; CK drives the tail (6u), four reset gates (6u) and the follower
XCK1 CKB CLKC VDD VSS sg13g2_inv_2
XCK2 CK  CKB  VDD VSS sg13g2_inv_4
* dummies' clock CKD = CK less one NMOS threshold: the dummies' channel vanishes as CK passes the
* tail's turn-on, the instant the pair's channel forms (the same threshold at every corner). 4u: fast
* enough to follow CK's edge; XF2 holds CKD low in reset (0.3u, only the dummies' gate charge)
XF1  VDD  CK  CKD VSS sg13_lv_nmos w=4u l=0.13u ng=2
XF2  CKD  CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XC  INP INN CK CKD DP DN XA XB VDD VSS comp_core
* output inverters: XA falls when INP > INN. NMOS 2u against PMOS 1u (about 5x stronger) puts the
* trip point well below VDD/2, under the level to which XA/XB fall together before the latch
* regenerates, so the common-mode fall lifts neither output (design review R3; comp_delay rows)
XOP OUTP XA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XON OUTP XA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNP OUTN XB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNN OUTN XB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* VALID: OR of the outputs; it rises once per evaluation, when the first output has decided
XV VALID OUTP OUTN VDD VSS sg13g2_or2_2
* trim control: SUB/SDB low = that side's selected bits move (TMV and sign)
XT6I T6B TRIM6 VDD VSS sg13g2_inv_1
XSU SUB TMV TRIM6 VDD VSS sg13g2_nand2_2
XSD SDB TMV T6B VDD VSS sg13g2_nand2_2
XT5I T5B TRIM5 VDD VSS sg13g2_inv_1
XT4I T4B TRIM4 VDD VSS sg13g2_inv_1
XT3I T3B TRIM3 VDD VSS sg13g2_inv_1
XT2I T2B TRIM2 VDD VSS sg13g2_inv_1
XT1I T1B TRIM1 VDD VSS sg13g2_inv_1
XT0I T0B TRIM0 VDD VSS sg13g2_inv_1
* trim drivers: a NOR2 per bit and side, its pull-up from VREF (series PMOS, source and well on
* VREF: |Vgs| = VREF at every supply) and its pull-down to GND. Bit k carries 2^k units behind the
* bridge; widths scale with 2^k (PMOS 0.25u, NMOS 0.03u a unit, kit minimum below) so every bit has
* about the same R*C and no carry is late. The pull-down also holds the resting bits' nets while the
* moving bits lift the bridge's middle node: at 0.01u a unit, bit 5's net rose with it and M = 31
* read 0.18 mV (0.65 step) high at ss before CLKC (comp_trim, ss). SUB/SDB drive about 18u of gate
* (nand2_2).
* TU: INP side (acts as +V(INP)-V(INN)), moves when TMV and TRIM6
XPU5A XU5 SUB VREF VREF sg13_lv_pmos w=8u l=0.13u ng=2
XPU5B TU5 T5B XU5 VREF sg13_lv_pmos w=8u l=0.13u ng=2
XNU5A TU5 SUB VSS VSS sg13_lv_nmos w=0.96u l=0.13u
XNU5B TU5 T5B VSS VSS sg13_lv_nmos w=0.96u l=0.13u
XPU4A XU4 SUB VREF VREF sg13_lv_pmos w=4u l=0.13u
XPU4B TU4 T4B XU4 VREF sg13_lv_pmos w=4u l=0.13u
XNU4A TU4 SUB VSS VSS sg13_lv_nmos w=0.48u l=0.13u
XNU4B TU4 T4B VSS VSS sg13_lv_nmos w=0.48u l=0.13u
XPU3A XU3 SUB VREF VREF sg13_lv_pmos w=2u l=0.13u
XPU3B TU3 T3B XU3 VREF sg13_lv_pmos w=2u l=0.13u
XNU3A TU3 SUB VSS VSS sg13_lv_nmos w=0.24u l=0.13u
XNU3B TU3 T3B VSS VSS sg13_lv_nmos w=0.24u l=0.13u
XPU2A XU2 SUB VREF VREF sg13_lv_pmos w=1u l=0.13u
XPU2B TU2 T2B XU2 VREF sg13_lv_pmos w=1u l=0.13u
XNU2A TU2 SUB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNU2B TU2 T2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPU1A XU1 SUB VREF VREF sg13_lv_pmos w=0.5u l=0.13u
XPU1B TU1 T1B XU1 VREF sg13_lv_pmos w=0.5u l=0.13u
XNU1A TU1 SUB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNU1B TU1 T1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPU0A XU0 SUB VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XPU0B TU0 T0B XU0 VREF sg13_lv_pmos w=0.3u l=0.13u
XNU0A TU0 SUB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNU0B TU0 T0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* TD: INN side (acts as -V(INP)+V(INN)), moves when TMV and not TRIM6
XPD5A XD5 SDB VREF VREF sg13_lv_pmos w=8u l=0.13u ng=2
XPD5B TD5 T5B XD5 VREF sg13_lv_pmos w=8u l=0.13u ng=2
XND5A TD5 SDB VSS VSS sg13_lv_nmos w=0.96u l=0.13u
XND5B TD5 T5B VSS VSS sg13_lv_nmos w=0.96u l=0.13u
XPD4A XD4 SDB VREF VREF sg13_lv_pmos w=4u l=0.13u
XPD4B TD4 T4B XD4 VREF sg13_lv_pmos w=4u l=0.13u
XND4A TD4 SDB VSS VSS sg13_lv_nmos w=0.48u l=0.13u
XND4B TD4 T4B VSS VSS sg13_lv_nmos w=0.48u l=0.13u
XPD3A XD3 SDB VREF VREF sg13_lv_pmos w=2u l=0.13u
XPD3B TD3 T3B XD3 VREF sg13_lv_pmos w=2u l=0.13u
XND3A TD3 SDB VSS VSS sg13_lv_nmos w=0.24u l=0.13u
XND3B TD3 T3B VSS VSS sg13_lv_nmos w=0.24u l=0.13u
XPD2A XD2 SDB VREF VREF sg13_lv_pmos w=1u l=0.13u
XPD2B TD2 T2B XD2 VREF sg13_lv_pmos w=1u l=0.13u
XND2A TD2 SDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XND2B TD2 T2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPD1A XD1 SDB VREF VREF sg13_lv_pmos w=0.5u l=0.13u
XPD1B TD1 T1B XD1 VREF sg13_lv_pmos w=0.5u l=0.13u
XND1A TD1 SDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XND1B TD1 T1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPD0A XD0 SDB VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XPD0B TD0 T0B XD0 VREF sg13_lv_pmos w=0.3u l=0.13u
XND0A TD0 SDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XND0B TD0 T0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends comparator
