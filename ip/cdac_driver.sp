* cdac_driver: drives one CDAC bottom plate BP to VREF (UP), GND (DN) or VCM (MID); all low = floating.
* Active-high 0/VDD controls; the lead guarantees at most one high and break-before-make between phases.
* Size parameter s = the plate's capacitance in units (1 unit = 4.35 fF): s=254, 126, 62, 30, 14, 8, 4, 2, 1
* for B9..B1, s=1 for the dummy, s=0.5/1/2 for the bank capacitors. Every width scales with s and is
* clamped at the kit minimum (0.15 um NMOS, 0.3 um PMOS), so the plate time constant R*C is about equal
* for s >= 4 and smaller below.
* At s=254 (1.15 pF at cap wcs), estimated from device sweeps: VCM path R about 0.35 kOhm at ss (budget 0.5 kOhm), VREF
* path about 0.3 kOhm, GND path about 0.2 kOhm (budget 0.62 kOhm each).
* VCM path: transmission gate, NMOS dominant. At ss, -40 C, 1.08 V the NMOS passing 0.5 V has Vgs = 0.58 V
* (moderate inversion, about 45 kOhm*um); it is made wide rather than gate-boosted, so no device ever sees
* more than VDD (a boosted gate would put VCM+VDD across gate-drain while the plate still sits at 0 V).
* Every device has all four terminals within 0..VDD and VREF <= VDD, so |Vgs|,|Vgd|,|Vds| <= VDD.
.subckt cdac_driver BP UP DN MID VREF VCM VDD VSS params: s=1
* widths in um
.param wvn={max(0.15, 0.45*s)}
.param wvp={max(0.30, 0.15*s)}
.param wup={max(0.30, 0.04*s)}
.param wdn={max(0.15, 0.016*s)}
.param wm1n={max(0.15, 0.02*s)}
.param wm1p={max(0.30, 0.04*s)}
.param wm2n={max(0.15, 0.05*s)}
.param wm2p={max(0.30, 0.10*s)}
.param wu1n={max(0.15, 0.01*s)}
.param wu1p={max(0.30, 0.02*s)}
.param wd1n={max(0.15, 0.004*s)}
.param wd1p={max(0.30, 0.008*s)}
.param wd2n={max(0.15, 0.008*s)}
.param wd2p={max(0.30, 0.016*s)}
* fingers of at most about 4 um
.param nvn={max(1, floor(wvn/4))}
.param nvp={max(1, floor(wvp/4))}
.param nup={max(1, floor(wup/4))}
.param nm2={max(1, floor(wm2p/4))}
* --- VCM path: NMOS 0.45 um/unit sets R <= 0.5 kOhm at ss for the MSB; PMOS 0.15 um/unit helps from above
XMVN BP MIDI VCM VSS sg13_lv_nmos w={wvn*1u} l=0.13u ng={nvn} ad={wvn*0.29p} as={wvn*0.29p} pd={2*wvn*1u+0.58u} ps={2*wvn*1u+0.58u}
XMVP BP MIDB VCM VDD sg13_lv_pmos w={wvp*1u} l=0.13u ng={nvp} ad={wvp*0.29p} as={wvp*0.29p} pd={2*wvp*1u+0.58u} ps={2*wvp*1u+0.58u}
* MID buffer: inverter 1 (fan-out about 5) then inverter 2 (fan-out about 3 into the VCM NMOS)
XM1N MIDB MID VSS VSS sg13_lv_nmos w={wm1n*1u} l=0.13u ad={wm1n*0.29p} as={wm1n*0.29p} pd={2*wm1n*1u+0.58u} ps={2*wm1n*1u+0.58u}
XM1P MIDB MID VDD VDD sg13_lv_pmos w={wm1p*1u} l=0.13u ad={wm1p*0.29p} as={wm1p*0.29p} pd={2*wm1p*1u+0.58u} ps={2*wm1p*1u+0.58u}
XM2N MIDI MIDB VSS VSS sg13_lv_nmos w={wm2n*1u} l=0.13u ad={wm2n*0.29p} as={wm2n*0.29p} pd={2*wm2n*1u+0.58u} ps={2*wm2n*1u+0.58u}
XM2P MIDI MIDB VDD VDD sg13_lv_pmos w={wm2p*1u} l=0.13u ng={nm2} ad={wm2p*0.29p} as={wm2p*0.29p} pd={2*wm2p*1u+0.58u} ps={2*wm2p*1u+0.58u}
* --- VREF path: PMOS 0.04 um/unit (about 3 kOhm*um at ss with Vsg = 1.0 V): 0.3 kOhm at s=254
XMUP BP UPB VREF VDD sg13_lv_pmos w={wup*1u} l=0.13u ng={nup} ad={wup*0.29p} as={wup*0.29p} pd={2*wup*1u+0.58u} ps={2*wup*1u+0.58u}
XU1N UPB UP VSS VSS sg13_lv_nmos w={wu1n*1u} l=0.13u ad={wu1n*0.29p} as={wu1n*0.29p} pd={2*wu1n*1u+0.58u} ps={2*wu1n*1u+0.58u}
XU1P UPB UP VDD VDD sg13_lv_pmos w={wu1p*1u} l=0.13u ad={wu1p*0.29p} as={wu1p*0.29p} pd={2*wu1p*1u+0.58u} ps={2*wu1p*1u+0.58u}
* --- GND path: NMOS 0.016 um/unit (about 0.8 kOhm*um at ss, gate at VDD): 0.2 kOhm at s=254; two inverters
XMDN BP DNI VSS VSS sg13_lv_nmos w={wdn*1u} l=0.13u ad={wdn*0.29p} as={wdn*0.29p} pd={2*wdn*1u+0.58u} ps={2*wdn*1u+0.58u}
XD1N DNB DN VSS VSS sg13_lv_nmos w={wd1n*1u} l=0.13u ad={wd1n*0.29p} as={wd1n*0.29p} pd={2*wd1n*1u+0.58u} ps={2*wd1n*1u+0.58u}
XD1P DNB DN VDD VDD sg13_lv_pmos w={wd1p*1u} l=0.13u ad={wd1p*0.29p} as={wd1p*0.29p} pd={2*wd1p*1u+0.58u} ps={2*wd1p*1u+0.58u}
XD2N DNI DNB VSS VSS sg13_lv_nmos w={wd2n*1u} l=0.13u ad={wd2n*0.29p} as={wd2n*0.29p} pd={2*wd2n*1u+0.58u} ps={2*wd2n*1u+0.58u}
XD2P DNI DNB VDD VDD sg13_lv_pmos w={wd2p*1u} l=0.13u ad={wd2p*0.29p} as={wd2p*0.29p} pd={2*wd2p*1u+0.58u} ps={2*wd2p*1u+0.58u}
.ends cdac_driver
