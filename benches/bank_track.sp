bank_track: the five bank pairs on the drawn array, tracking, settling and unselected plates
* The drawn array (cdac_array) with all five bank pairs (cdac_bank) at codes 111 (capacitor 9), 000 (8),
* 100 (7), 011 (6) and 010 (5): every bank plate is selected somewhere and unselected somewhere. Its
* main plates follow the same controls through their drivers (they carry the coupling of the moving
* bottom nets); both top plates are held on VCM through 100 ohm. Sources as the plan's bench rules (VDD 1 ohm, VREF and VCM 5 ohm, VIN 50 ohm).
* Four cycles of 32.8 ns: TRK high for 20 ns while VINP and VINN (1 ns edges) step, then MID, UP and DN
* for 4 ns each with 0.2 ns gaps (cycles 0 and 2: MID DN UP; 1 and 3: MID UP DN). Before each tracking
* phase the plates sit at GND or VREF, so the steps are full scale (VINP 0 -> 1.0 V and 1.0 -> 0 V,
* VINN the reverse) or to mid scale (VINP 0.55 V, VINN 0.45 V).
* Figures: bank_track_err_mv = largest |selected plate - its VIN source| 19 ns after TRK rises;
* bank_static_err_mv = largest |selected plate - VCM/VREF/GND| at the end of a 3.8 ns window, where the
* comparator decides (at 125 C the off devices' leakage through the on switch leaves about 0.2 mV);
* bank_drift_mv = largest move of a selected plate over the last 0.5 ns of a window (still settling);
* bank_unsel_move_mv = largest |unselected plate| at those instants: 19 ns into tracking and the end of
* every window; bank_unsel_peak_mv = its largest transient |value| at any time (printed: the kick of
* the neighbouring bank lines, 8-9 fF each in the drawn array, through the hold NMOS);
* bank_meas_ok = 1 when every measurement ran.
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 1
Vref vref_s 0 {vref}
Rref vref_s vref 5
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 5
Vsp vsp 0 PWL(0 0 5n 0 6n 1.0 37.8n 1.0 38.8n 0 70.6n 0 71.6n 0.55)
Vsn vsn 0 PWL(0 1.0 5n 1.0 6n 0 37.8n 0 38.8n 1.0 70.6n 1.0 71.6n 0.45)
Rsp vsp vinp 50
Rsn vsn vinn 50
Vtrk trk 0 PULSE(0 {vdd} 5n 50p 50p 19.95n 32.8n 4)
Vmid mid 0 PULSE(0 {vdd} 25.2n 50p 50p 3.75n 32.8n 4)
Vup up 0 PWL(0 0 33.6n 0 33.65n {vdd} 37.4n {vdd} 37.45n 0 62.2n 0 62.25n {vdd} 66n {vdd} 66.05n 0
+ 99.2n 0 99.25n {vdd} 103n {vdd} 103.05n 0 127.8n 0 127.85n {vdd} 131.6n {vdd} 131.65n 0)
Vdn dn 0 PWL(0 {vdd} 4.75n {vdd} 4.8n 0 29.4n 0 29.45n {vdd} 33.2n {vdd} 33.25n 0 66.4n 0 66.45n {vdd}
+ 70.2n {vdd} 70.25n 0 95n 0 95.05n {vdd} 98.8n {vdd} 98.85n 0 132n 0 132.05n {vdd} 135.8n {vdd} 135.85n 0)
Vsel s1 0 {vdd}
* bank pairs
XK9 kp9a kp9b kp9c kn9a kn9b kn9c vinp vinn up dn mid trk s1 s1 s1 vref vcm vdd 0 cdac_bank
XK8 kp8a kp8b kp8c kn8a kn8b kn8c vinp vinn up dn mid trk 0 0 0 vref vcm vdd 0 cdac_bank
XK7 kp7a kp7b kp7c kn7a kn7b kn7c vinp vinn up dn mid trk 0 0 s1 vref vcm vdd 0 cdac_bank
XK6 kp6a kp6b kp6c kn6a kn6b kn6c vinp vinn up dn mid trk s1 s1 0 vref vcm vdd 0 cdac_bank
XK5 kp5a kp5b kp5c kn5a kn5b kn5c vinp vinn up dn mid trk 0 s1 0 vref vcm vdd 0 cdac_bank
* the drawn array; top plates on VCM
XA topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bpd kp9a kp9b kp9c kp8a kp8b kp8c kp7a kp7b kp7c
+ kp6a kp6b kp6c kp5a kp5b kp5c bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bnd kn9a kn9b kn9c kn8a kn8b kn8c
+ kn7a kn7b kn7c kn6a kn6b kn6c kn5a kn5b kn5c
+ 0 0 0 0 0 0 tmp 0 0 0 0 0 0 tmn 0 cdac_array
* the array's offset trim at rest: bit nets on GND, middle nodes floating (1 TOhm DC path)
RTMP tmp 0 1T
RTMN tmn 0 1T
Rtp topp vcm 100
Rtn topn vcm 100
* main plates: their cdac_drivers (as the top level sizes them) and, while TRK is high, an ideal switch
* to VIN with ron = 0.25 ns over the plate's drawn load (its units times about 7.4 fF), standing in
* for the sampler
.model swb sw vt={vdd/2} vh=0.05 ron=1 roff=1e12
.subckt mtrack BP VIN TRK params: s=1
ST BP x1 TRK 0 swb
R1 x1 VIN {0.25n/(s*7.4f)}
.ends
XDP9 bp9 up dn mid vref vcm vdd 0 cdac_driver s=254
XDN9 bn9 dn up mid vref vcm vdd 0 cdac_driver s=254
XTP9 bp9 vinp trk mtrack s=254
XTN9 bn9 vinn trk mtrack s=254
XDP8 bp8 up dn mid vref vcm vdd 0 cdac_driver s=126
XDN8 bn8 dn up mid vref vcm vdd 0 cdac_driver s=126
XTP8 bp8 vinp trk mtrack s=126
XTN8 bn8 vinn trk mtrack s=126
XDP7 bp7 up dn mid vref vcm vdd 0 cdac_driver s=62
XDN7 bn7 dn up mid vref vcm vdd 0 cdac_driver s=62
XTP7 bp7 vinp trk mtrack s=62
XTN7 bn7 vinn trk mtrack s=62
XDP6 bp6 up dn mid vref vcm vdd 0 cdac_driver s=30
XDN6 bn6 dn up mid vref vcm vdd 0 cdac_driver s=30
XTP6 bp6 vinp trk mtrack s=30
XTN6 bn6 vinn trk mtrack s=30
XDP5 bp5 up dn mid vref vcm vdd 0 cdac_driver s=14
XDN5 bn5 dn up mid vref vcm vdd 0 cdac_driver s=14
XTP5 bp5 vinp trk mtrack s=14
XTN5 bn5 vinn trk mtrack s=14
XDP4 bp4 up dn mid vref vcm vdd 0 cdac_driver s=8
XDN4 bn4 dn up mid vref vcm vdd 0 cdac_driver s=8
XTP4 bp4 vinp trk mtrack s=8
XTN4 bn4 vinn trk mtrack s=8
XDP3 bp3 up dn mid vref vcm vdd 0 cdac_driver s=4
XDN3 bn3 dn up mid vref vcm vdd 0 cdac_driver s=4
XTP3 bp3 vinp trk mtrack s=4
XTN3 bn3 vinn trk mtrack s=4
XDP2 bp2 up dn mid vref vcm vdd 0 cdac_driver s=2
XDN2 bn2 dn up mid vref vcm vdd 0 cdac_driver s=2
XTP2 bp2 vinp trk mtrack s=2
XTN2 bn2 vinn trk mtrack s=2
XDP1 bp1 up dn mid vref vcm vdd 0 cdac_driver s=1
XDN1 bn1 dn up mid vref vcm vdd 0 cdac_driver s=1
XTP1 bp1 vinp trk mtrack s=1
XTN1 bn1 vinn trk mtrack s=1
XDPD bpd up dn mid vref vcm vdd 0 cdac_driver s=1
XDND bnd dn up mid vref vcm vdd 0 cdac_driver s=1
XTPD bpd vinp trk mtrack s=1
XTND bnd vinn trk mtrack s=1
.option method=gear reltol=1e-4 klu rshunt=1e12
.csparam vddc={vdd}
.csparam vrefc={vref}
.csparam vcmc={vcm}
.control
set num_threads=1
save vsp vsn kp9a kp9b kp9c kn9a kn9b kn9c kp7c kn7c kp6a kn6a kp6b kn6b kp5b kn5b
save kp8a kp8b kp8c kn8a kn8b kn8c kp7a kn7a kp7b kn7b kp6c kn6c kp5a kn5a kp5c kn5c
tran 0.1n 136.2n 0 0.1n
* selected and unselected plates (the codes above)
set sel = ( kp9a kp9b kp9c kn9a kn9b kn9c kp7c kn7c kp6a kn6a kp6b kn6b kp5b kn5b )
set unsel = ( kp8a kp8b kp8c kn8a kn8b kn8c kp7a kn7a kp7b kn7b kp6c kn6c kp5a kn5a kp5c kn5c )
* state of each window (cycle c, state k): 0 = MID, 1 = UP, 2 = DN
compose st values 0 2 1 0 1 2 0 2 1 0 1 2
let nok = 0
let nmeas = 0
let bank_track_err_mv = 0
let bank_drift_mv = 0
let bank_static_err_mv = 0
let bank_unsel_move_mv = 0
let c = 0
while c lt 4
  * tracking: 19 ns after TRK rises, selected plates against their source, unselected against GND
  let tm = 5n + 32.8n*c + 19n
  meas tran ysp find v(vsp) at=$&tm
  meas tran ysn find v(vsn) at=$&tm
  foreach p $sel
    let nmeas = nmeas + 1
    let ys = ysp
    if $p eq 'kn9a' or $p eq 'kn9b' or $p eq 'kn9c' or $p eq 'kn7c' or $p eq 'kn6a' or $p eq 'kn6b' or $p eq 'kn5b'
      let ys = ysn
    end
    meas tran yp find v($p) at=$&tm
    if yp = yp
      let nok = nok + 1
    end
    let t = 1000*abs(yp - ys)
    if t gt bank_track_err_mv
      let bank_track_err_mv = t
    end
    unlet yp
  end
  foreach p $unsel
    let nmeas = nmeas + 1
    meas tran yu find v($p) at=$&tm
    if yu = yu
      let nok = nok + 1
    end
    let t = 1000*abs(yu)
    if t gt bank_unsel_move_mv
      let bank_unsel_move_mv = t
    end
    unlet yu
  end
  * the three driver states: each plate at the end of its window (where the comparator decides)
  let k = 0
  while k lt 3
    let s = 5n + 32.8n*c + 20.2n + 4.2n*k
    let e = s + 3.8n
    let e5 = e - 0.5n
    let kind = st[3*c + k]
    foreach p $sel
      * target: MID -> VCM; UP -> VREF (p) or GND (n); DN -> GND (p) or VREF (n)
      let nside = 0
      if $p eq 'kn9a' or $p eq 'kn9b' or $p eq 'kn9c' or $p eq 'kn7c' or $p eq 'kn6a' or $p eq 'kn6b' or $p eq 'kn5b'
        let nside = 1
      end
      let tg = vcmc
      if kind = 1
        let tg = vrefc*(1 - nside)
      end
      if kind = 2
        let tg = vrefc*nside
      end
      let nmeas = nmeas + 2
      meas tran yf find v($p) at=$&e
      meas tran y5 find v($p) at=$&e5
      if yf = yf
        let nok = nok + 1
      end
      if y5 = y5
        let nok = nok + 1
      end
      let t = 1000*abs(yf - tg)
      if t gt bank_static_err_mv
        let bank_static_err_mv = t
      end
      let t = 1000*abs(yf - y5)
      if t gt bank_drift_mv
        let bank_drift_mv = t
      end
      unlet yf y5
    end
    foreach p $unsel
      let nmeas = nmeas + 1
      meas tran yu find v($p) at=$&e
      if yu = yu
        let nok = nok + 1
      end
      let t = 1000*abs(yu)
      if t gt bank_unsel_move_mv
        let bank_unsel_move_mv = t
      end
      unlet yu
    end
    let k = k + 1
  end
  let c = c + 1
end
* the unselected plates' transient peak (coupling from the moving bottom nets of the drawn array)
let bank_unsel_peak_mv = 0
set worst = none
foreach p $unsel
  let nmeas = nmeas + 1
  let uw = abs(v($p))
  meas tran um max uw from=1n to=136n
  if um = um
    let nok = nok + 1
    let t = 1000*um
    if t gt bank_unsel_peak_mv
      let bank_unsel_peak_mv = t
      set worst = $p
    end
  end
  unlet um
end
echo "bank_unsel_peak_plate: $worst"
let bank_meas_ok = 0
if nok = nmeas
  let bank_meas_ok = 1
end
print nok nmeas
print bank_track_err_mv bank_static_err_mv bank_drift_mv bank_unsel_move_mv bank_unsel_peak_mv bank_meas_ok
* the corner this run is at (signoff sets .temp and the vdd parameter)
echo "bank_track_vdd_v = $&vddc"
echo "bank_track_temp_c = $temp"
.endc
.end
