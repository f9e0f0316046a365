# ------------------------------------------------------------------------------------------------
# trim_design.py: the offset trim's bridged capacitor arrays, sized
# ------------------------------------------------------------------------------------------------
"""The comparator offset trim's two bridged binary arrays: their sizes, read by ip/gen_cdac_array.py,
which puts them into the drawn array (cdac_array; layout/cdac_array.py draws them in its trim rows).

Each top plate carries one array. A bridge of BRIDGE_UNITS units and one half unit joins the top plate
to a floating middle node M; bits k = 0..BITS-1 of 2**k units join M to their bottom nets (TUk on the
comparator's INP = top plate n, TDk on INN = top plate p), which the comparator drives from GND to VREF.
A bit's weight at the top plate is 2**k * Cu * r with r = Cb / (Cb + Ca + Cm) (Cb bridge, Ca = 63
units, Cm the middle node's parasitic): one ratio for every bit, so the middle node's parasitic is a
gain of the whole trim, never a carry error. Drawn and extracted (cdac_ratio at tt_1p20V_27C): Cb 58.05
fF, Cm 405.9 fF of which 52 fF parasitic, r = 0.143, a step of 0.672 fF at the plate (comp_trim at
tt_1p20V_27C: 0.257 mV mean step for the 1.0 V move of a bit net); top-plate load of one array
Cb (Cm - Cb) / Cm, about 50 fF.
The middle nodes touch no junction: the level above gives them a 1 TOhm DC path in simulation.
"""
BRIDGE_UNITS = 12          # unit MIMs of ip/gen_cdac_half.py, plus one half unit: Cb = 12.5 units
BITS = 6
