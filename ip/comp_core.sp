* comp_core: StrongARM latch of the Leotrim comparator (NMOS input pair).
* CK high = evaluate, CK low = reset: DP, DN, XA, XB precharged to VDD.
* V(INP) > V(INN): DP falls faster, XA falls to VSS and XB stays at VDD.
* DP/DN are the integrating nodes (the trim bank of comparator hangs on them).
* NMOS inputs: at ss, 1.08 V, -40 C a W=4u L=1u device at the 0.5 V input common mode carries
* 12.5 uA as NMOS (Vgs 0.45 V) but 2.5 uA as PMOS (Vsg 0.53 V), see comp_devchar.
.subckt comp_core INP INN CK DP DN XA XB VDD VSS
* tail switch: wide so that its drop (about 25 mV) leaves the input pair most of the 0.5 V gate drive
XMT  TAIL CK   VSS  VSS sg13_lv_nmos w=16u  l=0.13u ng=8 ad=1.36p as=1.7p pd=18.7u ps=23.4u
* input pair: W*L = 8 um2 each, sigma(dVth) = 3.9 mV.um*sqrt(2)/sqrt(8) um = 1.95 mV; W/L = 32 puts it in
* weak/moderate inversion at Vgs about 0.47 V: high gm/I for noise, small I/gm for a fine trim step
XM1  DP   INP  TAIL VSS sg13_lv_nmos w=16u  l=0.5u  ng=8 ad=1.36p as=1.7p pd=18.7u ps=23.4u
XM2  DN   INN  TAIL VSS sg13_lv_nmos w=16u  l=0.5u  ng=8 ad=1.36p as=1.7p pd=18.7u ps=23.4u
* latch NMOS: turn on when DP/DN fall one Vth below VDD; 2u for regeneration gm
XM3  XA   XB   DP   VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM4  XB   XA   DN   VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* latch PMOS: restore the winning side to VDD
XM5  XA   XB   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6  XB   XA   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* reset switches: precharge the four nodes from 0 V within the short reset of the asynchronous loop;
* DP/DN carry about 60 fF (MIM, trim bank), so 2u there; XA/XB about 10 fF, 1u
XM7  XA   CK   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM8  XB   CK   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM9  DP   CK   VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM10 DN   CK   VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* integrating capacitors: set the node capacitance, so the noise (kT/C-like) and the trim step of the
* comparator's minimum-size trim units (step ~ dC/C * I/gm); top plate on the node
XCP  DP   VSS  cap_cmim w=4.2u l=4.2u
XCN  DN   VSS  cap_cmim w=4.2u l=4.2u
.ends comp_core
