* ----------------------------------------------------------------------------------------------------
* bank_weights: each bank select bit's weight on the top plates
* ----------------------------------------------------------------------------------------------------
* The drawn array (cdac_array) with the five upper capacitors' banks (cdac_bank). Every main bottom plate
* sits on VCM. Fifteen 10-ns phases, k = 3 x (9 - J) + B for bank J and select bit B: bank J has only bit B
* set, the others code 000; the top plates are held on VCM by ideal switches until 3 ns into the phase,
* then float; at 4 ns the banks' parent control goes from MID to UP (the selected p-side plate from VCM to
* VREF, the n-side one from VCM to GND) and back to MID at 8 ns. The top-plate difference steps by the
* selected pair's share of the charge: read at 7.9 ns against 3.9 ns.
* Figures: uB_bankJ = bit B's weight in units, 2 x its step over the step of bit 2 (nominal 0.5 for bit
* 0, 1 for bit 1); c_mv_bankJ = the 2-unit pair's step; bank_weight_err_units = the largest |weight -
* nominal| over the five banks, against a quarter unit (half a bank step: a swapped or dead select bit is
* off by half a unit or more); bank_weights_meas_ok = 1 when all 15 steps were measured. The 0.5-unit
* capacitor is the kit's smallest MIM, whose edge capacitance is relatively larger: it weighs about 0.55
* units in the drawn array (bank_weights, tt_1p20V_27C).
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vcm vcm 0 {vcm}
Vin vin 0 {vcm}
* main bottom plates held on VCM
Vbp bp vcm 0
* controls, every 10 ns: MID, UP from 4 to 8 ns; TRK low. Top plates on VCM for the first 3 ns.
Vmid mid 0 pulse({vdd} 0 4n 50p 50p 3.95n 10n)
Vup up 0 pulse(0 {vdd} 4n 50p 50p 3.95n 10n)
Vdn dn 0 0
Vtrk trk 0 0
Vhold hold 0 pulse(1 0 3n 10p 10p 6.98n 10n)
Stp topp vcm hold 0 swhold
Stn topn vcm hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e15
* select bits: the phase number k, each bit decoded from it (changes while the top plates are held)
Bcode code 0 v=floor(time/10n + 1e-6)
.func sel(k) {(abs(v(code) - k) < 0.5) ? vdd : 0}
B9_0 c9_0 0 v={sel(0)}
B9_1 c9_1 0 v={sel(1)}
B9_2 c9_2 0 v={sel(2)}
B8_0 c8_0 0 v={sel(3)}
B8_1 c8_1 0 v={sel(4)}
B8_2 c8_2 0 v={sel(5)}
B7_0 c7_0 0 v={sel(6)}
B7_1 c7_1 0 v={sel(7)}
B7_2 c7_2 0 v={sel(8)}
B6_0 c6_0 0 v={sel(9)}
B6_1 c6_1 0 v={sel(10)}
B6_2 c6_2 0 v={sel(11)}
B5_0 c5_0 0 v={sel(12)}
B5_1 c5_1 0 v={sel(13)}
B5_2 c5_2 0 v={sel(14)}
XCA topp topn bp bp bp bp bp bp bp bp bp bp
+ kp9a kp9b kp9c kp8a kp8b kp8c kp7a kp7b kp7c kp6a kp6b kp6c kp5a kp5b kp5c
+ bp bp bp bp bp bp bp bp bp bp
+ kn9a kn9b kn9c kn8a kn8b kn8c kn7a kn7b kn7c kn6a kn6b kn6c kn5a kn5b kn5c
+ 0 0 0 0 0 0 tmp 0 0 0 0 0 0 tmn 0 cdac_array
* the array's offset trim at rest: bit nets on GND, middle nodes floating (1 TOhm DC path)
RTMP tmp 0 1T
RTMN tmn 0 1T
XK9 kp9a kp9b kp9c kn9a kn9b kn9c vin vin up dn mid trk c9_0 c9_1 c9_2 vref vcm vdd 0 cdac_bank
XK8 kp8a kp8b kp8c kn8a kn8b kn8c vin vin up dn mid trk c8_0 c8_1 c8_2 vref vcm vdd 0 cdac_bank
XK7 kp7a kp7b kp7c kn7a kn7b kn7c vin vin up dn mid trk c7_0 c7_1 c7_2 vref vcm vdd 0 cdac_bank
XK6 kp6a kp6b kp6c kn6a kn6b kn6c vin vin up dn mid trk c6_0 c6_1 c6_2 vref vcm vdd 0 cdac_bank
XK5 kp5a kp5b kp5c kn5a kn5b kn5c vin vin up dn mid trk c5_0 c5_1 c5_2 vref vcm vdd 0 cdac_bank
Bd dd 0 v=v(topn)-v(topp)
.csparam vddc={vdd}
.option klu
.control
set num_threads=1
tran 5p 150n 0 20p
let step = vector(15)
let nmeas = 0
let k = 0
while k < 15
  let ta = k*10n + 3.9n
  let tb = k*10n + 7.9n
  let d0 = -999
  let d1 = -999
  meas tran d0 find v(dd) at=$&ta
  meas tran d1 find v(dd) at=$&tb
  let step[k] = abs(d1 - d0)
  if d0 > -900
    if d1 > -900
      let nmeas = nmeas + 1
    end
  end
  let k = k + 1
end
let err = 0
let j = 0
while j < 5
  let u0 = 2 * step[3*j] / step[3*j + 2]
  let u1 = 2 * step[3*j + 1] / step[3*j + 2]
  let cmv = step[3*j + 2] * 1e3
  let bank = 9 - j
  echo "u0_bank$&bank = $&u0"
  echo "u1_bank$&bank = $&u1"
  echo "c_mv_bank$&bank = $&cmv"
  let e0 = abs(u0 - 0.5)
  let e1 = abs(u1 - 1)
  if e0 > err
    let err = e0
  end
  if e1 > err
    let err = e1
  end
  let j = j + 1
end
let ok = 0
if nmeas = 15
  let ok = 1
end
echo "bank_weight_err_units = $&err"
echo "bank_weights_meas_ok = $&ok"
echo "bank_weights_vdd_v = $&vddc"
echo "bank_weights_temp_c = $temp"
.endc
.end
