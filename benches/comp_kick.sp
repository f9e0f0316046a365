* comp_kick: the comparator's kick onto the top plates at each DAC state (design review R10)
* The drawn array (cdac_array, both halves and the offset trim's capacitors, extracted once the layout
* is built) with its drivers held in one DAC state by DC controls (banks at code 100: the 2-unit bank
* plate follows its parent through bank-sized switches, 0.5 and 1 unit on GND), top plates
* held at VCM -+ 0.49 mV by ideal switches until 1 ns (top switches and samplers off: not in the deck),
* the trim at zero (T = 64) with TMV high, the comparator clocked once at 1.5 ns through a buf_2.
* States (s9..s1: +1 p side to VREF and n side to GND, -1 the reverse, 0 both on VCM): +FS, -FS, after
* the MSB (+ and -), codes 768, 256, 512, 511, all plates on VCM. Sources: VREF, VCM 5 ohm, VDD 1 ohm.
* kick_tx = change of V(INP) - V(INN) from CLKC's rise to the latch take-over (XA/XB mean 10 % below
* VDD); kick_int = its largest magnitude over that window; both printed as magnitudes, worst state.
.param rres=0.98m
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 1
Vref vref_s 0 {vref}
Rref vref_s vref 5
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 5
* a selected bank plate's switches (cdac_bank's 2-unit capacitor), controls as ideal levels
.subckt bankdrv BP UP DN MID VREF VCM VDD VSS
BUB upb VSS V = {vdd} - v(UP)
BMB midb VSS V = {vdd} - v(MID)
XMU BP upb VREF VDD sg13_lv_pmos w=0.6u l=0.13u
XMD BP DN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XMVN BP MID VCM VSS sg13_lv_nmos w=4.0u l=0.13u
XMVP BP midb VCM VDD sg13_lv_pmos w=2.0u l=0.13u
.ends bankdrv
* driver controls per capacitor (set per state in .control)
VU9 up9 0 0
VD9 dn9 0 0
VM9 mid9 0 0
VU8 up8 0 0
VD8 dn8 0 0
VM8 mid8 0 0
VU7 up7 0 0
VD7 dn7 0 0
VM7 mid7 0 0
VU6 up6 0 0
VD6 dn6 0 0
VM6 mid6 0 0
VU5 up5 0 0
VD5 dn5 0 0
VM5 mid5 0 0
VU4 up4 0 0
VD4 dn4 0 0
VM4 mid4 0 0
VU3 up3 0 0
VD3 dn3 0 0
VM3 mid3 0 0
VU2 up2 0 0
VD2 dn2 0 0
VM2 mid2 0 0
VU1 up1 0 0
VD1 dn1 0 0
VM1 mid1 0 0
VMD midd 0 {vdd}
* the array with its trim: TD array on topp (the comparator's INN), TU on topn (INP), middle nodes mp, mn
XCA topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bpd kp9a kp9b kp9c kp8a kp8b kp8c kp7a kp7b kp7c kp6a kp6b kp6c kp5a kp5b kp5c
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bnd kn9a kn9b kn9c kn8a kn8b kn8c kn7a kn7b kn7c kn6a kn6b kn6c kn5a kn5b kn5c
+ td5 td4 td3 td2 td1 td0 mp tu5 tu4 tu3 tu2 tu1 tu0 mn 0 cdac_array
XDP9 bp9 up9 dn9 mid9 vref vcm vdd 0 cdac_driver s=254
XDN9 bn9 dn9 up9 mid9 vref vcm vdd 0 cdac_driver s=254
XDP8 bp8 up8 dn8 mid8 vref vcm vdd 0 cdac_driver s=126
XDN8 bn8 dn8 up8 mid8 vref vcm vdd 0 cdac_driver s=126
XDP7 bp7 up7 dn7 mid7 vref vcm vdd 0 cdac_driver s=62
XDN7 bn7 dn7 up7 mid7 vref vcm vdd 0 cdac_driver s=62
XDP6 bp6 up6 dn6 mid6 vref vcm vdd 0 cdac_driver s=30
XDN6 bn6 dn6 up6 mid6 vref vcm vdd 0 cdac_driver s=30
XDP5 bp5 up5 dn5 mid5 vref vcm vdd 0 cdac_driver s=14
XDN5 bn5 dn5 up5 mid5 vref vcm vdd 0 cdac_driver s=14
XDP4 bp4 up4 dn4 mid4 vref vcm vdd 0 cdac_driver s=8
XDN4 bn4 dn4 up4 mid4 vref vcm vdd 0 cdac_driver s=8
XDP3 bp3 up3 dn3 mid3 vref vcm vdd 0 cdac_driver s=4
XDN3 bn3 dn3 up3 mid3 vref vcm vdd 0 cdac_driver s=4
XDP2 bp2 up2 dn2 mid2 vref vcm vdd 0 cdac_driver s=2
XDN2 bn2 dn2 up2 mid2 vref vcm vdd 0 cdac_driver s=2
XDP1 bp1 up1 dn1 mid1 vref vcm vdd 0 cdac_driver s=1
XDN1 bn1 dn1 up1 mid1 vref vcm vdd 0 cdac_driver s=1
XDPD bpd 0 0 midd vref vcm vdd 0 cdac_driver s=1
XDND bnd 0 0 midd vref vcm vdd 0 cdac_driver s=1
XBP9 kp9c up9 dn9 mid9 vref vcm vdd 0 bankdrv
XBN9 kn9c dn9 up9 mid9 vref vcm vdd 0 bankdrv
XBP8 kp8c up8 dn8 mid8 vref vcm vdd 0 bankdrv
XBN8 kn8c dn8 up8 mid8 vref vcm vdd 0 bankdrv
XBP7 kp7c up7 dn7 mid7 vref vcm vdd 0 bankdrv
XBN7 kn7c dn7 up7 mid7 vref vcm vdd 0 bankdrv
XBP6 kp6c up6 dn6 mid6 vref vcm vdd 0 bankdrv
XBN6 kn6c dn6 up6 mid6 vref vcm vdd 0 bankdrv
XBP5 kp5c up5 dn5 mid5 vref vcm vdd 0 bankdrv
XBN5 kn5c dn5 up5 mid5 vref vcm vdd 0 bankdrv
* unselected bank plates on GND
Rk1 kp9a 0 1m
Rk2 kp9b 0 1m
Rk3 kp8a 0 1m
Rk4 kp8b 0 1m
Rk5 kp7a 0 1m
Rk6 kp7b 0 1m
Rk7 kp6a 0 1m
Rk8 kp6b 0 1m
Rk9 kp5a 0 1m
Rk0 kp5b 0 1m
Rj1 kn9a 0 1m
Rj2 kn9b 0 1m
Rj3 kn8a 0 1m
Rj4 kn8b 0 1m
Rj5 kn7a 0 1m
Rj6 kn7b 0 1m
Rj7 kn6a 0 1m
Rj8 kn6b 0 1m
Rj9 kn5a 0 1m
Rj0 kn5b 0 1m
* top plates: held at VCM -+ rres/2 by ideal switches until 1 ns, then floating
Vrp rp 0 {vcm - rres/2}
Vrn rn 0 {vcm + rres/2}
Vtsw tsw 0 PWL(0 1 1n 1 1.02n 0)
Stp topp rp tsw 0 swm
Stn topn rn tsw 0 swm
.model swm sw vt=0.5 vh=0.1 ron=1 roff=1e13
* comparator: INP = top n, INN = top p (as in the ADC); trim at zero (sign 1, magnitude 0), TMV high
Vck ck_s 0 PWL(0 0 1.5n 0 1.55n {vdd})
XCKB clkc ck_s vdd 0 sg13g2_buf_2
Vhi hi 0 {vdd}
XCMP topn topp clkc hi hi 0 0 0 0 0 0 outp outn valid tu5 tu4 tu3 tu2 tu1 tu0 td5 td4 td3 td2 td1 td0 vref vdd 0 comparator
.subckt loadout n vdd vss
XL1 nc1 n vdd vss sg13g2_inv_1
XL2 nc2 n vdd vss sg13g2_inv_1
Xw n vss cparasitic c=5f
.ends loadout
XLP outp vdd 0 loadout
XLN outn vdd 0 loadout
XLV valid vdd 0 loadout
* rshunt: a 1 TOhm path to ground for the floating nodes (middle nodes of the trim bridge, bank
* plates), without which the operating point of state 768 failed at tt (gmin and source stepping)
.option method=gear reltol=1e-4 rshunt=1e12
.csparam vddc={vdd}
.control
set num_threads=1
save v(topp) v(topn) v(clkc) v(valid) v(outp) v(xcmp.xa) v(xcmp.xb)
let vd = vddc
echo "comp_kick_vdd_v = $&vd"
echo "comp_kick_temp_c = $temp"
* states, one row of s9..s1 each, coded s + 1 (2: p side to VREF, 0: p side to GND, 1: both on VCM)
compose sall values 2 2 2 2 2 2 2 2 2  0 0 0 0 0 0 0 0 0  2 1 1 1 1 1 1 1 1  0 1 1 1 1 1 1 1 1  2 2 0 0 0 0 0 0 0  0 2 0 0 0 0 0 0 0  2 0 0 0 0 0 0 0 0  0 2 2 2 2 2 2 2 2  1 1 1 1 1 1 1 1 1
let nst = 9
let ks = 0
let kint_max = 0
let ktx_max = 0
let nok = 0
let ndec = 0
while ks lt nst
  let j = 9
  while j ge 1
    let s = sall[ks*9 + 9 - j] - 1
    let vu = vd*(s gt 0)
    let vn = vd*(s lt 0)
    let vm = vd*(s eq 0)
    set jj = "$&j"
    alter vu$jj dc = $&vu
    alter vd$jj dc = $&vn
    alter vm$jj dc = $&vm
    let j = j - 1
  end
  tran 1p 3.6n
  let vh = vd/2
  let dtop = v(topn) - v(topp)
  let tck = -1
  let tv = -1
  let tx = -1
  meas tran tck when v(clkc)=$&vh rise=1
  meas tran tv when v(valid)=$&vh rise=1
  let xm = (v(xcmp.xa)+v(xcmp.xb))/2
  let vxt = 0.9*vd
  meas tran tx when xm=$&vxt fall=1
  let ok = (tck gt 0) & (tv gt tck) & (tx gt tck)
  if ok
    meas tran d0 find dtop at=$&tck
    let dd = dtop - d0
    let add = abs(dd)
    meas tran kx find dd at=$&tx
    meas tran kint max add from=$&tck to=$&tx
    meas tran op find v(outp) at=3.59n
    let ktx = abs(kx)*1e3
    let kin = kint*1e3
    let nok = nok + 1
    let ndec = ndec + (op gt vh)
    if kin gt kint_max
      let kint_max = kin
    end
    if ktx gt ktx_max
      let ktx_max = ktx
    end
    echo "state $&ks kick_tx_mv = $&ktx kick_int_mv = $&kin"
  else
    echo "state $&ks: a measurement did not run"
  end
  destroy
  let ks = ks + 1
end
* every state measured, and every decision (0.98 mV held, INP above INN) went to OUTP
let kick_meas_ok = (nok eq nst) & (ndec eq nst)
echo "kick_int_mv = $&kint_max"
echo "kick_tx_mv = $&ktx_max"
echo "kick_meas_ok = $&kick_meas_ok"
.endc
.end
