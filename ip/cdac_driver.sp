* ------------------------------------------------------------------------------------------------
* cdac_driver: three-level CDAC bottom-plate driver (VREF, VCM, GND)
* ------------------------------------------------------------------------------------------------
* Drives one CDAC bottom plate BP to VREF (UP), GND (DN) or VCM (MID); all low = floating.
* Active-high 0/VDD controls; at most one is high, with break-before-make between phases (SAR loop).
* Size parameter s = the plate's capacitance in units (1 unit = 4.35 fF): s=254, 126, 62, 30, 14, 8, 4, 2, 1
* for B9..B1, s=1 for the dummy. Every width scales with s and is clamped at the kit minimum (0.15 um
* NMOS, 0.3 um PMOS), so the plate time constant R*C is about equal for s >= 8 and smaller below.
* Equal drive (design review R10): the VREF PMOS has its source and well on VREF and the GND NMOS's gate
* is driven to VREF (the last inverter of its buffer runs from VREF), so both paths see |Vgs| = VREF = 1.0 V
* at every supply; their widths (PMOS 0.096, NMOS 0.032 um a unit) balance the two paths' resistance
* so that the comparator's common-mode kick meets equal plate impedances on both CDAC halves at every
* DAC state (comp_kick: 0.12 mV or less at every corner and state). The VCM path is the same on both
* halves whatever the state, so it does not convert the kick.
* VCM path: transmission gate, NMOS dominant. At ss, -40 C, 1.08 V the NMOS passing 0.5 V has Vgs = 0.58 V
* (moderate inversion); it is made wide rather than gate-boosted, so no device ever sees more than VDD.
* Every device has all four terminals within 0..VDD and VREF <= VDD, so |Vgs|,|Vgd|,|Vds| <= VDD.
.subckt cdac_driver BP UP DN MID VREF VCM VDD VSS params: s=1
* widths in um
.param wvn={max(0.15, 0.45*s)}
.param wvp={max(0.30, 0.15*s)}
.param wup={max(0.30, 0.096*s)}
.param wdn={max(0.15, 0.032*s)}
.param wm1n={max(0.15, 0.02*s)}
.param wm1p={max(0.30, 0.04*s)}
.param wm2n={max(0.15, 0.05*s)}
.param wm2p={max(0.30, 0.10*s)}
.param wu1n={max(0.15, 0.015*s)}
.param wu1p={max(0.30, 0.03*s)}
.param wd1n={max(0.15, 0.006*s)}
.param wd1p={max(0.30, 0.012*s)}
.param wd2n={max(0.15, 0.016*s)}
.param wd2p={max(0.30, 0.032*s)}
* fingers of at most about 4 um (the kit computes the junction areas from w and ng)
.param nvn={max(1, floor(wvn/4))}
.param nvp={max(1, floor(wvp/4))}
.param nup={max(1, floor(wup/4))}
.param ndn={max(1, floor(wdn/4))}
.param nm2={max(1, floor(wm2p/4))}
.param nu1={max(1, floor(wu1p/4))}
.param nd2={max(1, floor(wd2p/4))}
* --- VCM path: NMOS 0.45 um/unit sets R <= 0.5 kOhm at ss for the MSB; PMOS 0.15 um/unit helps from above
XMVN BP MIDI VCM VSS sg13_lv_nmos w={wvn*1u} l=0.13u ng={nvn}
XMVP BP MIDB VCM VDD sg13_lv_pmos w={wvp*1u} l=0.13u ng={nvp}
* MID buffer: inverter 1 (fan-out about 5) then inverter 2 (fan-out about 3 into the VCM NMOS)
XM1N MIDB MID VSS VSS sg13_lv_nmos w={wm1n*1u} l=0.13u
XM1P MIDB MID VDD VDD sg13_lv_pmos w={wm1p*1u} l=0.13u
XM2N MIDI MIDB VSS VSS sg13_lv_nmos w={wm2n*1u} l=0.13u
XM2P MIDI MIDB VDD VDD sg13_lv_pmos w={wm2p*1u} l=0.13u ng={nm2}
* --- VREF path: PMOS 0.096 um/unit, source and well on VREF (about 0.13 kOhm at s=254, ss); one inverter
* (fan-out about 2) from UP
XMUP BP UPB VREF VREF sg13_lv_pmos w={wup*1u} l=0.13u ng={nup}
XU1N UPB UP VSS VSS sg13_lv_nmos w={wu1n*1u} l=0.13u
XU1P UPB UP VDD VDD sg13_lv_pmos w={wu1p*1u} l=0.13u ng={nu1}
* --- GND path: NMOS 0.032 um/unit, gate driven to VREF (about 0.13 kOhm at s=254, ss); two inverters,
* the second from VREF
XMDN BP DNI VSS VSS sg13_lv_nmos w={wdn*1u} l=0.13u ng={ndn}
XD1N DNB DN VSS VSS sg13_lv_nmos w={wd1n*1u} l=0.13u
XD1P DNB DN VDD VDD sg13_lv_pmos w={wd1p*1u} l=0.13u
XD2N DNI DNB VSS VSS sg13_lv_nmos w={wd2n*1u} l=0.13u
XD2P DNI DNB VREF VREF sg13_lv_pmos w={wd2p*1u} l=0.13u ng={nd2}
.ends cdac_driver
