samp_stress: device stress and step tracking of the front end on the drawn array
* Design review DR7, the second review's case C2 and review R4. The front end as the top level wires it:
* track_ctl, both top switches and samplers, the drawn array (cdac_array), its 20 drivers and five bank
* pairs (codes 100 on capacitors 9..6, 011 on capacitor 5), the loop's ten MID gates (MIDj = ACT and not
* DEC). Estimated wire loads at the top level: TRK 40 fF, TOPSW 20 fF, ACT 30 fF, OFFP/OFFN 15 fF, each
* MID/UP/DN 40 fF. Sources as the plan's bench rules (VDD 1 ohm, VREF and VCM 5 ohm, VIN 50 ohm).
* Two conversions end with full-scale plates, then tracking begins with VIN already at its new level:
*   1: plates p at VREF, n at GND (UP); VINP 0, VINN 1.0 V: p falls by VREF, n rises to 1.0 V
*   2: plates p at GND, n at VREF (DN); VINP 1.05, VINN -0.05 V: p rises to 1.05 V, n falls to -0.05 V
* CONV (100 ps edges) falls at 4 and 47 ns (tracking starts, top plates held on VCM before the first)
* and rises at 30 and 73 ns (sampling); the plates' final states come with DEC at 39 ns (VIN steps at
* 41 ns); 0.3 ns after CONV falls they clear (the loop's T reset).
* The deck writes every node to samp_stress.raw; benches/samp_stress_post.py flattens the deck's cells
* (every MOS, the kit's standard cells included) and prints the figures (see its header).
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 1
Vref vref_s 0 {vref}
Rref vref_s vref 5
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 5
Vconv conv 0 PWL(0 {vdd} 4n {vdd} 4.1n 0 30n 0 30.1n {vdd} 47n {vdd} 47.1n 0 73n 0 73.1n {vdd})
Vdec dec 0 PWL(0 {vdd} 4.3n {vdd} 4.35n 0 39n 0 39.05n {vdd} 47.3n {vdd} 47.35n 0)
Vup up 0 PWL(0 {vdd} 4.3n {vdd} 4.35n 0)
Vdn dn 0 PWL(0 0 39n 0 39.05n {vdd} 47.3n {vdd} 47.35n 0)
Vsp sp 0 PWL(0 0 41n 0 42n 1.05)
Vsn sn 0 PWL(0 1.0 41n 1.0 42n -0.05)
Rsp sp vinp 50
Rsn sn vinn 50
* top plates on VCM until the first tracking phase (a conversion leaves them near VCM)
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
.option method=gear reltol=1e-4 klu rshunt=1e12
.csparam vddc={vdd}
.control
set num_threads=1
tran 20p 80n 0 50p
write samp_stress.raw
* the corner this run is at (signoff sets .temp and the vdd parameter)
echo "samp_stress_vdd_v = $&vddc"
echo "samp_stress_temp_c = $temp"
.endc
.end
