* ----------------------------------------------------------------------------------------------------
* cdac_bank: switches of one upper capacitor's two calibration banks
* ----------------------------------------------------------------------------------------------------
* The 0.5-, 1- and 2-unit bank capacitors of one upper capacitor j sit in the array (cdac_array) on
* plates KPA, KPB, KPC (p side) and KNA, KNB, KNC (n side); SEL0, SEL1, SEL2 select them (code 100 =
* the 2-unit pair). UP, DN, MID: the parent's controls (p-side convention, as the drivers take them:
* UP = p side to VREF and n side to GND); TRK high = sampling VIN.
* Selected, a plate follows its parent: samples VINP (VINN) while TRK, then VCM / VREF / GND as MID /
* UP / DN say (DN / UP on the n side). Unselected, it holds GND in every phase and its sampler is off,
* so full scale stays 2.0 Vpp at every code. No switch is in series with a capacitor: each plate has its
* own sampler, VCM, VREF and GND switches, tied to the plate and to VIN, VCM, VREF or GND.
* Lean (the whole ADC's simulation time follows its MOS count): the two sides share one gate of MID and
* SELi and one of TRK and SELi per capacitor size; each VREF switch is two PMOS in series (SELi's next
* to VREF, UP's or DN's next to the plate, so an unselected plate's inner node sits near GND) and each
* GND switch two NMOS side by side (DN or UP, and the hold on NOT SELi), so neither needs a gate of its
* own. 94 MOS for the pair (80 for each side before).
* Floorplan: the shared gates sit beside the p-side bank pins; the array's n-side pins are about 215 um
* away, so the 16 nets that reach the n plates (DNB, SELBi, MIDBi, MIDNi, TRKBi, TRKNi) carry an estimated
* 32 fF of wire each (0.15 fF/um) until the bank is drawn.
* Accuracy needed: a bank plate carries at most 2 of the 512 units, so a settling error e on it moves
* the comparator input by e * 2/512 at most: 10 mV of residue is 0.04 LSB. The drawn array loads each
* bank plate with 12-32 fF of wiring besides its MIM (the A and B plates relatively most), and the VCM
* pass at 0.5 V is the weakest path (Vgs = 0.58 V at ss_1p08V_m40C): the widths below are set for
* those loads (bank_track at the three corners).
.subckt cdac_bank KPA KPB KPC KNA KNB KNC VINP VINN UP DN MID TRK SEL0 SEL1 SEL2 VREF VCM VDD VSS
* parent's controls inverted for the VREF stacks: p side takes NOT UP, n side NOT DN (DNB crosses)
XUIN UPB UP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XUIP UPB UP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XDIN DNB DN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XDIP DNB DN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XWDNB DNB VSS cparasitic c=32f
*
* capacitor A (0.5 unit), selected by SEL0
* shared gates: SELB0 = NOT SEL0; MIDB0 = NAND(MID, SEL0), MIDN0 its inverse; TRKB0 = NAND(TRK,
* SEL0), TRKN0 its inverse (NAND 1/1 um, inverter 0.6/1.2 um: each drives two plates' switch
* gates and the wire to the n side)
XSIAN SELB0 SEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XSIAP SELB0 SEL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMAN1 MIDB0 MID nmA VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMAN2 nmA SEL0 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMAP1 MIDB0 MID VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMAP2 MIDB0 SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMIAN MIDN0 MIDB0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMIAP MIDN0 MIDB0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XTAN1 TRKB0 TRK ntA VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XTAN2 ntA SEL0 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XTAP1 TRKB0 TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XTAP2 TRKB0 SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XTIAN TRKN0 TRKB0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XTIAP TRKN0 TRKB0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XWSELB0 SELB0 VSS cparasitic c=32f
XWMIDB0 MIDB0 VSS cparasitic c=32f
XWMIDN0 MIDN0 VSS cparasitic c=32f
XWTRKB0 TRKB0 VSS cparasitic c=32f
XWTRKN0 TRKN0 VSS cparasitic c=32f
* p plate: VREF two PMOS 0.6 um in series; GND NMOS 0.6 um on DN and 1.2 um on SELB0 (the hold);
* VCM transmission gate NMOS 2.5 / PMOS 1.25 um; sampler NMOS 1.5 / PMOS 3 um
XUPA1 mPA SELB0 VREF VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XUPA2 KPA UPB mPA VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XDPA1 KPA DN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XDPA2 KPA SELB0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XVPAN KPA MIDN0 VCM VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.725p as=0.725p pd=5.58u ps=5.58u
XVPAP KPA MIDB0 VCM VDD sg13_lv_pmos w=1.25u l=0.13u ad=0.362p as=0.362p pd=3.08u ps=3.08u
XSPAN KPA TRKN0 VINP VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XSPAP KPA TRKB0 VINP VDD sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
* n plate: the same, VREF on DN and GND on UP
XUNA1 mNA SELB0 VREF VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XUNA2 KNA DNB mNA VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XDNA1 KNA UP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XDNA2 KNA SELB0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XVNAN KNA MIDN0 VCM VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.725p as=0.725p pd=5.58u ps=5.58u
XVNAP KNA MIDB0 VCM VDD sg13_lv_pmos w=1.25u l=0.13u ad=0.362p as=0.362p pd=3.08u ps=3.08u
XSNAN KNA TRKN0 VINN VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XSNAP KNA TRKB0 VINN VDD sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
*
* capacitor B (1 unit), selected by SEL1
* shared gates: SELB1 = NOT SEL1; MIDB1 = NAND(MID, SEL1), MIDN1 its inverse; TRKB1 = NAND(TRK,
* SEL1), TRKN1 its inverse (NAND 1/1 um, inverter 0.6/1.2 um: each drives two plates' switch
* gates and the wire to the n side)
XSIBN SELB1 SEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XSIBP SELB1 SEL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMBN1 MIDB1 MID nmB VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMBN2 nmB SEL1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMBP1 MIDB1 MID VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMBP2 MIDB1 SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMIBN MIDN1 MIDB1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMIBP MIDN1 MIDB1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XTBN1 TRKB1 TRK ntB VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XTBN2 ntB SEL1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XTBP1 TRKB1 TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XTBP2 TRKB1 SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XTIBN TRKN1 TRKB1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XTIBP TRKN1 TRKB1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XWSELB1 SELB1 VSS cparasitic c=32f
XWMIDB1 MIDB1 VSS cparasitic c=32f
XWMIDN1 MIDN1 VSS cparasitic c=32f
XWTRKB1 TRKB1 VSS cparasitic c=32f
XWTRKN1 TRKN1 VSS cparasitic c=32f
* p plate: VREF two PMOS 0.8 um in series; GND NMOS 1 um on DN and 2 um on SELB1 (the hold);
* VCM transmission gate NMOS 3 / PMOS 1.5 um; sampler NMOS 2 / PMOS 4 um
XUPB1 mPB SELB1 VREF VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XUPB2 KPB UPB mPB VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XDPB1 KPB DN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XDPB2 KPB SELB1 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XVPBN KPB MIDN1 VCM VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
XVPBP KPB MIDB1 VCM VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XSPBN KPB TRKN1 VINP VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSPBP KPB TRKB1 VINP VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
* n plate: the same, VREF on DN and GND on UP
XUNB1 mNB SELB1 VREF VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XUNB2 KNB DNB mNB VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XDNB1 KNB UP VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XDNB2 KNB SELB1 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XVNBN KNB MIDN1 VCM VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
XVNBP KNB MIDB1 VCM VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XSNBN KNB TRKN1 VINN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSNBP KNB TRKB1 VINN VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
*
* capacitor C (2 units), selected by SEL2
* shared gates: SELB2 = NOT SEL2; MIDB2 = NAND(MID, SEL2), MIDN2 its inverse; TRKB2 = NAND(TRK,
* SEL2), TRKN2 its inverse (NAND 1.5/1.5 um, inverter 1/2 um: each drives two plates' switch
* gates and the wire to the n side)
XSICN SELB2 SEL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XSICP SELB2 SEL2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMCN1 MIDB2 MID nmC VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMCN2 nmC SEL2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMCP1 MIDB2 MID VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMCP2 MIDB2 SEL2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMICN MIDN2 MIDB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMICP MIDN2 MIDB2 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XTCN1 TRKB2 TRK ntC VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XTCN2 ntC SEL2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XTCP1 TRKB2 TRK VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XTCP2 TRKB2 SEL2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XTICN TRKN2 TRKB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XTICP TRKN2 TRKB2 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XWSELB2 SELB2 VSS cparasitic c=32f
XWMIDB2 MIDB2 VSS cparasitic c=32f
XWMIDN2 MIDN2 VSS cparasitic c=32f
XWTRKB2 TRKB2 VSS cparasitic c=32f
XWTRKN2 TRKN2 VSS cparasitic c=32f
* p plate: VREF two PMOS 1.2 um in series; GND NMOS 2 um on DN and 4 um on SELB2 (the hold);
* VCM transmission gate NMOS 4 / PMOS 2 um; sampler NMOS 2 / PMOS 4 um
XUPC1 mPC SELB2 VREF VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XUPC2 KPC UPB mPC VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XDPC1 KPC DN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XDPC2 KPC SELB2 VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XVPCN KPC MIDN2 VCM VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XVPCP KPC MIDB2 VCM VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSPCN KPC TRKN2 VINP VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSPCP KPC TRKB2 VINP VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
* n plate: the same, VREF on DN and GND on UP
XUNC1 mNC SELB2 VREF VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XUNC2 KNC DNB mNC VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XDNC1 KNC UP VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XDNC2 KNC SELB2 VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XVNCN KNC MIDN2 VCM VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XVNCP KNC MIDB2 VCM VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSNCN KNC TRKN2 VINN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSNCP KNC TRKB2 VINN VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
.ends cdac_bank
