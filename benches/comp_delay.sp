* comp_delay: comparator decision time (CLKC rise to VALID rise, 50% VDD) against overdrive
* Eight comparators, inputs at VCM +- VD/2 for VD = +-0.98 mV (0.5 LSB), +-10 mV, +-100 mV, and
* +-1 V (inputs at 0 V and 1 V, the ends of the top plates' swing); trim code 32.
* Each output carries 4 sg13g2 gate inputs and 5 fF of wire.
VDD vdd 0 {vdd}
VSS vss 0 0
* CLKC: reset 0..2 ns, evaluate 2..7 ns, 50 ps edges
VCK clkc 0 PULSE(0 {vdd} 2n 50p 50p 5n 10n)
VT5 t5 0 {vdd}
VT0 t0 0 0
.subckt loadout n vdd vss
XL1 nc1 n vdd vss sg13g2_inv_1
XL2 nc2 n vdd vss sg13g2_inv_1
XL3 nc3 n vdd vss sg13g2_inv_1
XL4 nc4 n vdd vss sg13g2_inv_1
Xw n vss cparasitic c=5f
.ends loadout
.subckt dut clkc t5 t0 outp outn valid vdd vss vd=0
EP inp 0 vol='vcm + vd/2'
EN inn 0 vol='vcm - vd/2'
X1 inp inn clkc t5 t0 t0 t0 t0 t0 outp outn valid vdd vss comparator
XLP outp vdd vss loadout
XLN outn vdd vss loadout
XLV valid vdd vss loadout
.ends dut
.param vd1=0.98m vd2=10m vd3=100m
XD1 clkc t5 t0 op1 on1 va1 vdd vss dut vd={vd1}
XD2 clkc t5 t0 op2 on2 va2 vdd vss dut vd={vd2}
XD3 clkc t5 t0 op3 on3 va3 vdd vss dut vd={vd3}
XD4 clkc t5 t0 op4 on4 va4 vdd vss dut vd={-vd1}
XD5 clkc t5 t0 op5 on5 va5 vdd vss dut vd={-vd2}
XD6 clkc t5 t0 op6 on6 va6 vdd vss dut vd={-vd3}
XD7 clkc t5 t0 op7 on7 va7 vdd vss dut vd=1.0
XD8 clkc t5 t0 op8 on8 va8 vdd vss dut vd=-1.0
.option method=gear reltol=1e-4
.save v(vdd) v(xd3.x1.dp) v(xd3.x1.xa) v(clkc) v(op1) v(on1) v(va1) v(op2) v(on2) v(va2) v(op3) v(on3) v(va3) v(op4) v(on4) v(va4) v(op5) v(on5) v(va5) v(op6) v(on6) v(va6) v(op7) v(on7) v(va7) v(op8) v(on8) v(va8) i(VDD)
.control
set num_threads=1
tran 2p 11.9n
echo "temp_c = $temp"
let vh = v(vdd)[0]/2
let ok = 1
let tdv = vector(8)
let tdv = tdv - 1
foreach k 1 2 3 4 5 6 7 8
  let tdk = -1
  meas tran tdk trig v(clkc) val=$&vh rise=1 targ v(va$k) val=$&vh rise=1
  let tdv[$k - 1] = tdk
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
meas tran r1 find v(on1) at=6.9n
meas tran r4 find v(op4) at=6.9n
meas tran rv find v(va1) at=1.9n
meas tran rr find v(op1) at=11.9n
let dec_ok = (p1 gt vh) & (p2 gt vh) & (p3 gt vh) & (n4 gt vh) & (n5 gt vh) & (n6 gt vh) & (p7 gt vh) & (n8 gt vh) & (r1 lt vh) & (r4 lt vh) & (rv lt vh) & (rr lt vh)
let meas_ok = (tdv[0] gt 0) & (tdv[1] gt 0) & (tdv[2] gt 0) & (tdv[3] gt 0) & (tdv[4] gt 0) & (tdv[5] gt 0) & (tdv[6] gt 0) & (tdv[7] gt 0)
* reset: CLKC fall to the discharged nodes of the 100 mV decision back within 2% of VDD
let v98 = 0.98*v(vdd)[0]
let trd = -1
let trx = -1
meas tran trd trig v(clkc) val=$&vh fall=1 targ v(xd3.x1.dp) val=$&v98 rise=1
meas tran trx trig v(clkc) val=$&vh fall=1 targ v(xd3.x1.xa) val=$&v98 rise=1
let comp_reset_ns = 1e9*((trd gt trx) ? trd : trx)
let meas_ok = meas_ok & (trd gt 0) & (trx gt 0)
* supply energy of one reset + evaluate cycle, per comparator (eight in the bench)
meas tran qdd integ i(VDD) from=1.9n to=11.9n
let e_fj = -qdd*v(vdd)[0]/8*1e15
echo "meas_ok = $&meas_ok"
echo "dec_ok = $&dec_ok"
let comp_td_05lsb_ns = tdv[0]*1e9
let comp_td_10mv_ns = tdv[1]*1e9
let comp_td_100mv_ns = tdv[2]*1e9
let comp_td_05lsb_neg_ns = tdv[3]*1e9
let comp_td_10mv_neg_ns = tdv[4]*1e9
let comp_td_100mv_neg_ns = tdv[5]*1e9
let comp_td_1v_ns = tdv[6]*1e9
let comp_td_1v_neg_ns = tdv[7]*1e9
echo "comp_td_05lsb_ns = $&comp_td_05lsb_ns"
echo "comp_td_10mv_ns = $&comp_td_10mv_ns"
echo "comp_td_100mv_ns = $&comp_td_100mv_ns"
echo "comp_td_05lsb_neg_ns = $&comp_td_05lsb_neg_ns"
echo "comp_td_10mv_neg_ns = $&comp_td_10mv_neg_ns"
echo "comp_td_100mv_neg_ns = $&comp_td_100mv_neg_ns"
echo "comp_td_1v_ns = $&comp_td_1v_ns"
echo "comp_td_1v_neg_ns = $&comp_td_1v_neg_ns"
echo "comp_reset_ns = $&comp_reset_ns"
echo "comp_energy_fj = $&e_fj"
.endc
.end
