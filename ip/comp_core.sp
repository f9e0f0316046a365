* ------------------------------------------------------------------------------------------------
* comp_core: StrongARM latch with charge-cancelling input dummies
* ------------------------------------------------------------------------------------------------
* CK high = evaluate, CK low = reset: DP, DN, XA, XB precharged to VDD.
* V(INP) > V(INN): DP falls faster, XA falls to VSS and XB stays at VDD.
* CKD: the dummies' clock, CK less one NMOS threshold (a follower in comparator), low in reset.
* Kick (design review R10): the pair's channel forms as the tail falls and pulls charge from the top
* plates; the dummies' channel (gate on the input, source and drain on CKD) vanishes as CKD rises one
* NMOS threshold after CK, about when the tail falls, and gives that charge back. During integration the
* pair's Cgd follows DP/DN down; that common-mode current meets the drivers' equal-drive paths
* (ip/cdac_driver.sp). comp_kick: at most 0.09 mV at every corner and DAC state.
.subckt comp_core INP INN CK CKD DP DN XA XB VDD VSS
* tail: 8u; its drop (about 45 mV at ff) costs little gate drive, and its fall is slow enough for the
* dummies' release to follow (16u: a sharper channel-charge spike on the top plates)
XMT  TAIL CK   VSS  VSS sg13_lv_nmos w=8u   l=0.13u ng=4
* input pair: W*L = 3.9 um2 each (sigma(dVth) 3.9 mV.um*sqrt(2)/1.98 um = 2.8 mV, design review DR1);
* W/L = 32 gives the integrating nodes' 55 fF the current of a 0.5 ns integration at ss
* (comp_delay 1.78 ns at ss) with gm/I for 0.30 mV of noise at 125 C (comp_noise, ff)
XM1  DP   INP  TAIL VSS sg13_lv_nmos w=11.2u l=0.35u ng=4
XM2  DN   INN  TAIL VSS sg13_lv_nmos w=11.2u l=0.35u ng=4
* dummies: same length as the pair; 5.6u gives back the pair's channel and overlap charge by latch
* take-over, and the slow end of CKD's rise cancels part of the pair's Cgd current (4.2u: 0.13 mV
* at ss, 5.6u: 0.08 mV; 6.4u over-cancels at ff)
XD1  CKD  INP  CKD  VSS sg13_lv_nmos w=5.6u l=0.35u ng=2
XD2  CKD  INN  CKD  VSS sg13_lv_nmos w=5.6u l=0.35u ng=2
* latch NMOS: turn on when DP/DN fall one Vth below VDD; 4u (0.52 um2) for regeneration gm and for
* their share of the offset (2u: sigma 3.81 mV over 30 samples at tt, 4u: 3.42 mV; comp_offset)
XM3  XA   XB   DP   VSS sg13_lv_nmos w=4u   l=0.13u ng=2
XM4  XB   XA   DN   VSS sg13_lv_nmos w=4u   l=0.13u ng=2
* latch PMOS: restore the winning side to VDD
XM5  XA   XB   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XM6  XB   XA   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
* reset switches: precharge the four nodes within the short reset of the asynchronous loop;
* DP/DN carry the integrating MIMs, so 2u there; XA/XB about 10 fF, 1u
XM7  XA   CK   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XM8  XB   CK   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XM9  DP   CK   VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XM10 DN   CK   VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1
* integrating capacitors (46 fF MIM, about 55 fF on the node): the node capacitance sets the noise
* (kT/C-like) and, with the pair's current, the integration time
XCP  DP   VSS  cap_cmim w=5.5u l=5.5u
XCN  DN   VSS  cap_cmim w=5.5u l=5.5u
.ends comp_core
