* cdac_bank: switches of one calibration bank (0.5/1/2-unit capacitors on plates KA/KB/KC) of one upper
* capacitor on one side. The capacitors themselves are in cdac_half.
* UP/DN/MID: the parent capacitor's controls (as cdac_driver); TRK high = sampling VIN; SELi selects
* capacitor i (KA <- SEL0, KB <- SEL1, KC <- SEL2).
* Selected: the plate follows its parent: samples VIN while TRK, then VCM/VREF/GND as MID/UP/DN say.
* Unselected: the plate holds GND in every phase (its GND switch is driven by DN | !SELi) and its sampler
* is off, so full scale stays 2.0 Vpp at every code. No switch is in series with a capacitor: each plate
* has its own sampler, its own three switches and its own gating, merged into one NAND2 per switch
* (custom transistors: a lean bank keeps the whole-ADC simulation within its time budget, design review
* DR9; 27 transistors a plate).
* Accuracy needed: a bank plate carries at most 2 of the 512 units, so a settling error e on it moves
* the comparator input by e * 2/512 at most: 25 mV of residue is 0.05 LSB. The switch widths below are
* set for that at ss, -40 C, 1.08 V (the VCM pass at 0.5 V is the weakest: Vgs = 0.58 V).
* Sampler: transmission gate enabled by TRK & SELi, not bootstrapped (a boosted gate cannot be gated by
* logic). The plates are at most 2 units (8.7 fF + 2.6 fF wire), so even this switch settles a
* full-scale step far inside the 19 ns of tracking, and a tracking lag on 2 of 512 units is negligible.
* Logic devices: NAND2 of 0.5 um NMOS / 0.5 um PMOS, inverters 0.3/0.6 um (each drives one switch gate).
.subckt cdac_bank KA KB KC VIN UP DN MID TRK SEL0 SEL1 SEL2 VREF VCM VDD VSS
* shared: DN inverted once for the three GND switches' gating
XDI1 DNB DN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XDI2 DNB DN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.17p as=0.17p pd=1.8u ps=1.8u
* --- capacitor A (0.5 unit) on KA, selected by SEL0
* VREF: PMOS 0.3 um, gate NAND(UP, SEL0) (about 5 kOhm at ss: 0.1 ns for 0.5 units)
XUAN1 UPBA UP nuA VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XUAN2 nuA SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XUAP1 UPBA UP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XUAP2 UPBA SEL0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUA KA UPBA VREF VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
* GND: NMOS 0.6 um, gate DN | !SEL0 = NAND(!DN, SEL0); also holds an unselected plate on GND
* (wide enough that TRK's and VIN's coupling moves a held plate by well under 1 mV)
XDAN1 DNGA DNB ndA VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XDAN2 ndA SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XDAP1 DNGA DNB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XDAP2 DNGA SEL0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMDA KA DNGA VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
* VCM: transmission gate NMOS 1.0 um / PMOS 0.5 um, on when MID & SEL0
XMAN1 MIDBA MID nmA VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMAN2 nmA SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMAP1 MIDBA MID VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMAP2 MIDBA SEL0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMIAN MIDNA MIDBA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMIAP MIDNA MIDBA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.17p as=0.17p pd=1.8u ps=1.8u
XMVNA KA MIDNA VCM VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMVPA KA MIDBA VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* sampler: transmission gate NMOS 1.0 um / PMOS 2.0 um, on when TRK & SEL0
XTAN1 TRKBA TRK ntA VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XTAN2 ntA SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XTAP1 TRKBA TRK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XTAP2 TRKBA SEL0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XTIAN TRKNA TRKBA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XTIAP TRKNA TRKBA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.17p as=0.17p pd=1.8u ps=1.8u
XMSNA KA TRKNA VIN VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMSPA KA TRKBA VIN VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* --- capacitor B (1 unit) on KB, selected by SEL1
* VREF: PMOS 0.4 um, gate NAND(UP, SEL1) (about 5 kOhm at ss: 0.1 ns for 1 units)
XUBN1 UPBB UP nuB VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XUBN2 nuB SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XUBP1 UPBB UP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XUBP2 UPBB SEL1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUB KB UPBB VREF VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
* GND: NMOS 1.0 um, gate DN | !SEL1 = NAND(!DN, SEL1); also holds an unselected plate on GND
* (wide enough that TRK's and VIN's coupling moves a held plate by well under 1 mV)
XDBN1 DNGB DNB ndB VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XDBN2 ndB SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XDBP1 DNGB DNB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XDBP2 DNGB SEL1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMDB KB DNGB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* VCM: transmission gate NMOS 2.0 um / PMOS 1.0 um, on when MID & SEL1
XMBN1 MIDBB MID nmB VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMBN2 nmB SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMBP1 MIDBB MID VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMBP2 MIDBB SEL1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMIBN MIDNB MIDBB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMIBP MIDNB MIDBB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.17p as=0.17p pd=1.8u ps=1.8u
XMVNB KB MIDNB VCM VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMVPB KB MIDBB VCM VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* sampler: transmission gate NMOS 1.0 um / PMOS 2.0 um, on when TRK & SEL1
XTBN1 TRKBB TRK ntB VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XTBN2 ntB SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XTBP1 TRKBB TRK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XTBP2 TRKBB SEL1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XTIBN TRKNB TRKBB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XTIBP TRKNB TRKBB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.17p as=0.17p pd=1.8u ps=1.8u
XMSNB KB TRKNB VIN VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMSPB KB TRKBB VIN VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* --- capacitor C (2 units) on KC, selected by SEL2
* VREF: PMOS 0.6 um, gate NAND(UP, SEL2) (about 5 kOhm at ss: 0.1 ns for 2 units)
XUCN1 UPBC UP nuC VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XUCN2 nuC SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XUCP1 UPBC UP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XUCP2 UPBC SEL2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUC KC UPBC VREF VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
* GND: NMOS 2.0 um, gate DN | !SEL2 = NAND(!DN, SEL2); also holds an unselected plate on GND
* (wide enough that TRK's and VIN's coupling moves a held plate by well under 1 mV)
XDCN1 DNGC DNB ndC VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XDCN2 ndC SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XDCP1 DNGC DNB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XDCP2 DNGC SEL2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMDC KC DNGC VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* VCM: transmission gate NMOS 4.0 um / PMOS 2.0 um, on when MID & SEL2
XMCN1 MIDBC MID nmC VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMCN2 nmC SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMCP1 MIDBC MID VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMCP2 MIDBC SEL2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMICN MIDNC MIDBC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMICP MIDNC MIDBC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.17p as=0.17p pd=1.8u ps=1.8u
XMVNC KC MIDNC VCM VSS sg13_lv_nmos w=4.0u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMVPC KC MIDBC VCM VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* sampler: transmission gate NMOS 2.0 um / PMOS 4.0 um, on when TRK & SEL2
XTCN1 TRKBC TRK ntC VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XTCN2 ntC SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XTCP1 TRKBC TRK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XTCP2 TRKBC SEL2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XTICN TRKNC TRKBC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XTICP TRKNC TRKBC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.17p as=0.17p pd=1.8u ps=1.8u
XMSNC KC TRKNC VIN VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMSPC KC TRKBC VIN VDD sg13_lv_pmos w=4.0u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
.ends cdac_bank
