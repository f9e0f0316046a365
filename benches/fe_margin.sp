fe_margin: sampling order of the front end, from the sequencing cell to the bottom plates
* Design review R5 and P3. track_ctl (with the loop's ten MID gates, nor2b as in sar_loop) drives both
* top switches and samplers, the drawn array (cdac_array) with its 20 drivers, and five bank pairs at
* codes 100 (capacitors 9..6) and 011 (capacitor 5). Estimated wire loads at the top level: TRK 40 fF,
* TOPSW 20 fF, ACT 30 fF, OFFP/OFFN 15 fF, each MID/UP/DN 40 fF. Sources as the plan's bench rules
* (VDD 1 ohm, VREF and VCM 5 ohm, VIN 50 ohm); CONV is a clock-like source (100 ps edges).
* Three tracking phases and two samplings:
*   CONV falls at 4 ns (top plates held on VCM before it, plates p at VREF, n at GND), rises at 27 ns:
*   sampling at VINP 1.0, VINN 0.0 V; the plates go to VCM (ACT), then at 37 ns to GND / VREF (DEC, DN)
*   CONV falls at 50 ns, VIN steps to 0.55 / 0.45 V at 51 ns (1 ns edges), CONV rises at 73 ns: sampling
*   at mid scale; VCM, then at 83 ns VREF / GND (DEC, UP); CONV falls at 96 ns.
* The loop's decisions clear 0.3 ns after CONV falls (its T reset).
* Off thresholds: test devices beside the circuit, each with 50 mV across and its gate on a slow ramp
* (26 mV/ns), its source at a level of the run: the top switch's finger (NMOS 1/0.13 um, source VCM), the
* narrowest NMOS (0.15/0.13 um, the highest threshold of the bottom-plate NMOS: main, auxiliary and bank
* switches) and the narrowest PMOS (0.3/0.13 um, bulk VDD) at 0, 0.45, 0.55 and 1.0 V. A device is at
* its off threshold where it carries 100 nA * W/L. benches/fe_margin_post.py reads fe_margin.raw, finds
* the thresholds and the crossings and prints the figures (see its header).
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 1
Vref vref_s 0 {vref}
Rref vref_s vref 5
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 5
Vconv conv 0 PWL(0 {vdd} 4n {vdd} 4.1n 0 27n 0 27.1n {vdd} 50n {vdd} 50.1n 0 73n 0 73.1n {vdd}
+ 96n {vdd} 96.1n 0)
Vdec dec 0 PWL(0 {vdd} 4.3n {vdd} 4.35n 0 37n 0 37.05n {vdd} 50.3n {vdd} 50.35n 0 83n 0 83.05n {vdd}
+ 96.3n {vdd} 96.35n 0)
Vup up 0 PWL(0 {vdd} 4.3n {vdd} 4.35n 0 83n 0 83.05n {vdd} 96.3n {vdd} 96.35n 0)
Vdn dn 0 PWL(0 0 37n 0 37.05n {vdd} 50.3n {vdd} 50.35n 0)
Vsp sp 0 PWL(0 1.0 51n 1.0 52n 0.55)
Vsn sn 0 PWL(0 0.0 51n 0.0 52n 0.45)
Rsp sp vinp 50
Rsn sn vinn 50
Vhold hold 0 PWL(0 1 4n 1 4.01n 0)
.model swh sw vt=0.5 vh=0.1 ron=10 roff=1e12
SHP topp vcm hold 0 swh
SHN topn vcm hold 0 swh
Vsel1 s1 0 {vdd}
* sequencing and the loop's MID gates
XTC conv 0 vdd vdd offp offn topsw trk act off vdd 0 track_ctl
XM9 mid9 dec act vdd 0 sg13g2_nor2b_2
XM8 mid8 dec act vdd 0 sg13g2_nor2b_2
XM7 mid7 dec act vdd 0 sg13g2_nor2b_2
XM6 mid6 dec act vdd 0 sg13g2_nor2b_2
XM5 mid5 dec act vdd 0 sg13g2_nor2b_2
XM4 mid4 dec act vdd 0 sg13g2_nor2b_2
XM3 mid3 dec act vdd 0 sg13g2_nor2b_2
XM2 mid2 dec act vdd 0 sg13g2_nor2b_2
XM1 mid1 dec act vdd 0 sg13g2_nor2b_2
XMD midd dec act vdd 0 sg13g2_nor2b_1
XWTRK trk 0 cparasitic c=40f
XWTSW topsw 0 cparasitic c=20f
XWACT act 0 cparasitic c=30f
XWOFP offp 0 cparasitic c=15f
XWOFN offn 0 cparasitic c=15f
XWUP up 0 cparasitic c=40f
XWDN dn 0 cparasitic c=40f
XWM9 mid9 0 cparasitic c=40f
XWM8 mid8 0 cparasitic c=40f
XWM7 mid7 0 cparasitic c=40f
XWM6 mid6 0 cparasitic c=40f
XWM5 mid5 0 cparasitic c=40f
XWM4 mid4 0 cparasitic c=40f
XWM3 mid3 0 cparasitic c=40f
XWM2 mid2 0 cparasitic c=40f
XWM1 mid1 0 cparasitic c=40f
XWMD midd 0 cparasitic c=40f
* front end
XSP vinp trk bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bpd vdd 0 sampler
XSN vinn trk bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bnd vdd 0 sampler
XTP topp vcm vref topsw offp vdd 0 top_switch
XTN topn vcm vref topsw offn vdd 0 top_switch
XA topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bpd kp9a kp9b kp9c kp8a kp8b kp8c kp7a kp7b kp7c
+ kp6a kp6b kp6c kp5a kp5b kp5c bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bnd kn9a kn9b kn9c kn8a kn8b kn8c
+ kn7a kn7b kn7c kn6a kn6b kn6c kn5a kn5b kn5c
+ 0 0 0 0 0 0 tmp 0 0 0 0 0 0 tmn 0 cdac_array
* the array's offset trim at rest: bit nets on GND, middle nodes floating (1 TOhm DC path)
RTMP tmp 0 1T
RTMN tmn 0 1T
XDP9 bp9 up dn mid9 vref vcm vdd 0 cdac_driver s=254
XDN9 bn9 dn up mid9 vref vcm vdd 0 cdac_driver s=254
XDP8 bp8 up dn mid8 vref vcm vdd 0 cdac_driver s=126
XDN8 bn8 dn up mid8 vref vcm vdd 0 cdac_driver s=126
XDP7 bp7 up dn mid7 vref vcm vdd 0 cdac_driver s=62
XDN7 bn7 dn up mid7 vref vcm vdd 0 cdac_driver s=62
XDP6 bp6 up dn mid6 vref vcm vdd 0 cdac_driver s=30
XDN6 bn6 dn up mid6 vref vcm vdd 0 cdac_driver s=30
XDP5 bp5 up dn mid5 vref vcm vdd 0 cdac_driver s=14
XDN5 bn5 dn up mid5 vref vcm vdd 0 cdac_driver s=14
XDP4 bp4 up dn mid4 vref vcm vdd 0 cdac_driver s=8
XDN4 bn4 dn up mid4 vref vcm vdd 0 cdac_driver s=8
XDP3 bp3 up dn mid3 vref vcm vdd 0 cdac_driver s=4
XDN3 bn3 dn up mid3 vref vcm vdd 0 cdac_driver s=4
XDP2 bp2 up dn mid2 vref vcm vdd 0 cdac_driver s=2
XDN2 bn2 dn up mid2 vref vcm vdd 0 cdac_driver s=2
XDP1 bp1 up dn mid1 vref vcm vdd 0 cdac_driver s=1
XDN1 bn1 dn up mid1 vref vcm vdd 0 cdac_driver s=1
XDPD bpd up dn midd vref vcm vdd 0 cdac_driver s=1
XDND bnd dn up midd vref vcm vdd 0 cdac_driver s=1
XK9 kp9a kp9b kp9c kn9a kn9b kn9c vinp vinn up dn mid9 trk 0 0 s1 vref vcm vdd 0 cdac_bank
XK8 kp8a kp8b kp8c kn8a kn8b kn8c vinp vinn up dn mid8 trk 0 0 s1 vref vcm vdd 0 cdac_bank
XK7 kp7a kp7b kp7c kn7a kn7b kn7c vinp vinn up dn mid7 trk 0 0 s1 vref vcm vdd 0 cdac_bank
XK6 kp6a kp6b kp6c kn6a kn6b kn6c vinp vinn up dn mid6 trk 0 0 s1 vref vcm vdd 0 cdac_bank
XK5 kp5a kp5b kp5c kn5a kn5b kn5c vinp vinn up dn mid5 trk s1 s1 0 vref vcm vdd 0 cdac_bank
* threshold test devices (drain sources Vd*, whose currents the post script reads)
Vgn gn 0 PWL(0 -0.2 100n 2.4)
Vgp gp 0 PWL(0 1.4 100n -1.2)
Vs0 l0 0 0
Vs1 l1 0 0.45
Vs2 l2 0 0.55
Vs3 l3 0 1.0
Vdt dt 0 {vcm+0.05}
XMT dt gn vcm_s 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Vdn0 dn0 0 0.05
Vdn1 dn1 0 0.5
Vdn2 dn2 0 0.6
Vdn3 dn3 0 1.05
XMN0 dn0 gn l0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XMN1 dn1 gn l1 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XMN2 dn2 gn l2 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XMN3 dn3 gn l3 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
Vdp0 dp0 0 -0.05
Vdp1 dp1 0 0.4
Vdp2 dp2 0 0.5
Vdp3 dp3 0 0.95
XMP0 dp0 gp l0 vdd_s sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMP1 dp1 gp l1 vdd_s sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMP2 dp2 gp l2 vdd_s sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMP3 dp3 gp l3 vdd_s sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
.option method=gear reltol=1e-4 klu rshunt=1e12
.csparam vddc={vdd}
.control
set num_threads=1
save conv topsw trk act off offp offn vinp vinn sp sn topp topn vcm vdd_s gn gp
save xtp.g xtn.g xsp.g xsn.g xsp.trkp xsp.trkb xsn.trkp xsn.trkb xtc.drv xtc.req
save xk9.trkn2 xk9.trkb2 xk8.trkn2 xk8.trkb2 xk7.trkn2 xk7.trkb2 xk6.trkn2 xk6.trkb2
save xk5.trkn0 xk5.trkb0 xk5.trkn1 xk5.trkb1
save kp9c kn9c kp8c kn8c kp7c kn7c kp6c kn6c kp5a kn5a kp5b kn5b bp9 bn9 bp1 bn1
save vdt#branch vdn0#branch vdn1#branch vdn2#branch vdn3#branch
save vdp0#branch vdp1#branch vdp2#branch vdp3#branch
tran 20p 104n 0 50p
write fe_margin.raw
* the corner this run is at (signoff sets .temp and the vdd parameter)
echo "fe_margin_vdd_v = $&vddc"
echo "fe_margin_temp_c = $temp"
.endc
.end
