* comp_delay: comparator decision time (CLKC rise to VALID rise, 50% VDD) against overdrive, and its
* decisions (design review R3). Ten comparators, inputs at VCM +- VD/2 for VD = +-0.1 mV, +-0.98 mV
* (0.5 LSB), +-10 mV, +-100 mV and +-1 V (inputs at 0 V and 1 V, the ends of the top plates' swing);
* trim at zero (sign 1, magnitude 0), TMV low. Each output carries 4 sg13g2 gate inputs and 5 fF.
* R3 rows: the losing output's peak from CLKC's rise to VALID + 0.5 ns (as a fraction of VDD), VALID's
* minimum from 0.1 ns after its rise until CLKC falls (fraction of VDD), and one VALID rise per evaluation
* (its last rise is its first).
VDD vdd 0 {vdd}
VSS vss 0 0
* CLKC: reset 0..2 ns, evaluate 2..7 ns, 50 ps edges
VCK clkc 0 PULSE(0 {vdd} 2n 50p 50p 5n 10n)
VHI hi 0 {vdd}
VLO lo 0 0
.subckt loadout n vdd vss
XL1 nc1 n vdd vss sg13g2_inv_1
XL2 nc2 n vdd vss sg13g2_inv_1
XL3 nc3 n vdd vss sg13g2_inv_1
XL4 nc4 n vdd vss sg13g2_inv_1
Xw n vss cparasitic c=5f
.ends loadout
.subckt dut clkc hi lo outp outn valid vdd vss vd=0
EP inp 0 vol='vcm + vd/2'
EN inn 0 vol='vcm - vd/2'
X1 inp inn clkc lo hi lo lo lo lo lo lo outp outn valid u5 u4 u3 u2 u1 u0 d5 d4 d3 d2 d1 d0 vref vdd vss comparator
VR vref 0 {vref}
XLP outp vdd vss loadout
XLN outn vdd vss loadout
XLV valid vdd vss loadout
.ends dut
.param vd1=0.98m vd2=10m vd3=100m vd0=0.1m
XD1 clkc hi lo op1 on1 va1 vdd vss dut vd={vd1}
XD2 clkc hi lo op2 on2 va2 vdd vss dut vd={vd2}
XD3 clkc hi lo op3 on3 va3 vdd vss dut vd={vd3}
XD4 clkc hi lo op4 on4 va4 vdd vss dut vd={-vd1}
XD5 clkc hi lo op5 on5 va5 vdd vss dut vd={-vd2}
XD6 clkc hi lo op6 on6 va6 vdd vss dut vd={-vd3}
XD7 clkc hi lo op7 on7 va7 vdd vss dut vd=1.0
XD8 clkc hi lo op8 on8 va8 vdd vss dut vd=-1.0
XD9 clkc hi lo op9 on9 va9 vdd vss dut vd={vd0}
XD10 clkc hi lo op10 on10 va10 vdd vss dut vd={-vd0}
.option method=gear reltol=1e-4
.csparam vddc={vdd}
.save v(vdd) v(xd3.x1.dp) v(xd3.x1.xa) v(clkc) v(op1) v(on1) v(va1) v(op2) v(on2) v(va2) v(op3) v(on3) v(va3) v(op4) v(on4) v(va4) v(op5) v(on5) v(va5) v(op6) v(on6) v(va6) v(op7) v(on7) v(va7) v(op8) v(on8) v(va8) v(op9) v(on9) v(va9) v(op10) v(on10) v(va10) i(VDD)
.control
set num_threads=1
tran 2p 11.9n
echo "comp_delay_vdd_v = $&vddc"
echo "comp_delay_temp_c = $temp"
let vh = vddc/2
let tdv = vector(10)
let tdv = tdv - 1
* the losing output of each comparator: OUTN for positive VD (1 2 3 7 9), OUTP for negative
let lose = vector(10)
let lose[0] = 0
let lose[1] = 0
let lose[2] = 0
let lose[3] = 1
let lose[4] = 1
let lose[5] = 1
let lose[6] = 0
let lose[7] = 1
let lose[8] = 0
let lose[9] = 1
let lpk = 0
let vmin = vddc
let nrise = 0
meas tran tck when v(clkc)=$&vh rise=1
meas tran tcf when v(clkc)=$&vh fall=1
foreach k 1 2 3 4 5 6 7 8 9 10
  let tdk = -1
  meas tran tdk trig v(clkc) val=$&vh rise=1 targ v(va$k) val=$&vh rise=1
  let tdv[$k - 1] = tdk
  if tdk gt 0
    let t1k = -1
    let tlk = -1
    meas tran t1k when v(va$k)=$&vh rise=1
    meas tran tlk when v(va$k)=$&vh rise=last
    let nrise = nrise + (tlk gt t1k + 1p)
    let tva = tck + tdk
    let tend = tva + 0.5n
    let t1 = tva + 0.1n
    if lose[$k - 1] eq 0
      meas tran lpkk max v(on$k) from=$&tck to=$&tend
    else
      meas tran lpkk max v(op$k) from=$&tck to=$&tend
    end
    meas tran vmk min v(va$k) from=$&t1 to=$&tcf
    if lpkk gt lpk
      let lpk = lpkk
    end
    if vmk lt vmin
      let vmin = vmk
    end
  end
end
* decision check at the end of evaluation (6.9 ns): positive VD -> OUTP high, negative -> OUTN high
meas tran p1 find v(op1) at=6.9n
meas tran p2 find v(op2) at=6.9n
meas tran p3 find v(op3) at=6.9n
meas tran n4 find v(on4) at=6.9n
meas tran n5 find v(on5) at=6.9n
meas tran n6 find v(on6) at=6.9n
meas tran p7 find v(op7) at=6.9n
meas tran n8 find v(on8) at=6.9n
meas tran p9 find v(op9) at=6.9n
meas tran n10 find v(on10) at=6.9n
meas tran r1 find v(on1) at=6.9n
meas tran r4 find v(op4) at=6.9n
meas tran rv find v(va1) at=1.9n
meas tran rr find v(op1) at=11.9n
let dec_ok = (p1 gt vh) & (p2 gt vh) & (p3 gt vh) & (n4 gt vh) & (n5 gt vh) & (n6 gt vh) & (p7 gt vh) & (n8 gt vh) & (p9 gt vh) & (n10 gt vh) & (r1 lt vh) & (r4 lt vh) & (rv lt vh) & (rr lt vh)
let meas_ok = 1
foreach k 1 2 3 4 5 6 7 8 9 10
  let meas_ok = meas_ok & (tdv[$k - 1] gt 0)
end
* reset: CLKC fall to the discharged nodes of the 100 mV decision back within 2% of VDD
let v98 = 0.98*v(vdd)[0]
let trd = -1
let trx = -1
meas tran trd trig v(clkc) val=$&vh fall=1 targ v(xd3.x1.dp) val=$&v98 rise=1
meas tran trx trig v(clkc) val=$&vh fall=1 targ v(xd3.x1.xa) val=$&v98 rise=1
let comp_reset_ns = 1e9*((trd gt trx) ? trd : trx)
let meas_ok = meas_ok & (trd gt 0) & (trx gt 0)
* supply energy of one reset + evaluate cycle, per comparator (ten in the bench)
meas tran qdd integ i(VDD) from=1.9n to=11.9n
let e_fj = -qdd*v(vdd)[0]/10*1e15
let comp_loser_peak_frac = lpk/vddc
let comp_valid_min_frac = vmin/vddc
let comp_valid_extra_rises = nrise
echo "meas_ok = $&meas_ok"
echo "dec_ok = $&dec_ok"
echo "comp_loser_peak_frac = $&comp_loser_peak_frac"
echo "comp_valid_min_frac = $&comp_valid_min_frac"
echo "comp_valid_extra_rises = $&comp_valid_extra_rises"
let comp_td_05lsb_ns = tdv[0]*1e9
let comp_td_10mv_ns = tdv[1]*1e9
let comp_td_100mv_ns = tdv[2]*1e9
let comp_td_05lsb_neg_ns = tdv[3]*1e9
let comp_td_10mv_neg_ns = tdv[4]*1e9
let comp_td_100mv_neg_ns = tdv[5]*1e9
let comp_td_1v_ns = tdv[6]*1e9
let comp_td_1v_neg_ns = tdv[7]*1e9
let comp_td_01mv_ns = tdv[8]*1e9
let comp_td_01mv_neg_ns = tdv[9]*1e9
echo "comp_td_05lsb_ns = $&comp_td_05lsb_ns"
echo "comp_td_10mv_ns = $&comp_td_10mv_ns"
echo "comp_td_100mv_ns = $&comp_td_100mv_ns"
echo "comp_td_05lsb_neg_ns = $&comp_td_05lsb_neg_ns"
echo "comp_td_10mv_neg_ns = $&comp_td_10mv_neg_ns"
echo "comp_td_100mv_neg_ns = $&comp_td_100mv_neg_ns"
echo "comp_td_1v_ns = $&comp_td_1v_ns"
echo "comp_td_1v_neg_ns = $&comp_td_1v_neg_ns"
echo "comp_td_01mv_ns = $&comp_td_01mv_ns"
echo "comp_td_01mv_neg_ns = $&comp_td_01mv_neg_ns"
echo "comp_reset_ns = $&comp_reset_ns"
echo "comp_energy_fj = $&e_fj"
.endc
.end
