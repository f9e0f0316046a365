# Comparator: design failures and fixes

Runs named as bench + corner (`signoff sim signoff/dev_comparator.toml BENCH --corner CORNER`).
"comp_trim (7 codes)" is comp_trim cut to codes 32, 63, 0, 33, 31, 48, 16 with +-48 mV searches, a
quicker copy used while sizing (not kept).

1. **PMOS input pair rejected.** At the 0.5 V input common mode a W=4u L=1u device carries 12.5 uA as
   NMOS (Vgs 0.45 V) but 2.5 uA as PMOS (Vsg 0.53 V) at ss, 1.08 V, -40 C: the lv PMOS threshold sits
   near the 0.58 V of gate drive left by 1.08 V supply. Fix: NMOS input StrongARM. Run: comp_devchar, ss_1p08V_m40C.
2. **Trim step 3.6x too large, and non-linear.** First bank: one-sided, NMOS MOS capacitors W=0.3u
   L=0.3u on DP only. Step 1.2 mV (T<32) to >1.5 mV (T>32): the 63-unit bank was most of DP's
   capacitance, so each unit's weight depended on T. Fix: differential bank (bit i moves 2^i units
   from DP to DN, constant total load), minimum units (W=0.15u L=0.13u), and 27 fF MIM on each
   integrating node. Runs: comp_trim (7 codes), tt_1p20V_27C (step 1.42 mV, then 0.76 mV, then 0.39 mV).
3. **1 mV offset at T = 32 from the bit-line drivers.** The DP bank hung on the ideal TRIM lines,
   the DN bank on inv_1 outputs: the integrating node's displacement current through the driver
   resistance hides part of the capacitance on one side only. Fix: both banks driven by inverters.
   Run: comp_trim (7 codes), tt_1p20V_27C (comp_vos_mv 1.05 -> 0.04).
4. **Reversal at the 31/32 carry at ff, 125 C.** One inv_1 drove the 32-unit group while five drivers
   shared the 31 units of bits 0-4: different R*C per unit (shift(31) < shift(32), offset 0.5 mV at
   T = 32). Fix: a driver per group scaled with its weight (unit inverter times 2^i), equal R*C per
   unit. Run: comp_trim (7 codes), ff_1p32V_125C (offset 0.50 -> 0.006 mV, symmetric 31/33 steps).
5. **Trim step follows I/gm of the input pair over PVT (open).** With fixed capacitors the step is
   dC/C times I/gm. Final sizes, comp_trim: mean step 0.186 mV at ss_1p08V_m40C (range -5.96/+5.76 mV),
   0.388 mV at tt_1p20V_27C (range -12.43/+12.02 mV, largest step 0.394 mV), 0.677 mV at
   ff_1p32V_125C (range -21.7/+21.0 mV, largest step 0.681 mV): a factor 3.6.
   A current-limiting tail (3u instead of 16u) did not narrow it (0.132 / 0.486 mV) and slowed ss to
   1.75 ns; reverted. No fixed design meets step <= 0.4 mV and range >= +-12 mV at every corner
   (that needs a step of 0.387..0.400 mV everywhere). Runs: comp_trim (7 codes) at ss_1p08V_m40C and
   ff_1p32V_125C. Centred on typical; see the hand-back for the trade-off.
6. **Slow precharge.** 0.5u reset PMOS on DP/DN (about 60 fF after the MIM was added) gave an R*C
   near 0.5 ns, too slow for the short reset of the asynchronous loop (an incomplete precharge is a
   decision-dependent offset). Fix: 2u on DP/DN, 1u on XA/XB; comp_delay now prints comp_reset_ns
   (CLKC fall to both discharged nodes within 2% of VDD): 0.64 ns at ss_1p08V_m40C.
