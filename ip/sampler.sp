* ----------------------------------------------------------------------------------------------------
* sampler: bottom-plate sampling switches of one CDAC side
* ----------------------------------------------------------------------------------------------------
* TRK high = track. One bootstrap drives an NMOS at each of the ten main bottom plates, each sized with its capacitor
* (0.0315 um per unit: about 0.22 kOhm * 1.1 pF = 0.24 ns for the MSB at ss; the smallest plates use the
* minimum width and are faster).
* Over-voltage protection (design reviews DR7 and the second case): the boosted gate G stays at 0 for a
* delay after TRK rises (about 2.0 ns at tt, 4-4.9 ns at ss, 1.5 ns at ff, samp_stress; two weak-pull-down
* inverters with MIM loads) while an auxiliary transmission gate per plate (gate at VDD/0, never above
* VDD) pulls every plate towards VIN; only then does BST boost G to VIN + about 0.83*VDD (cbw = 11:
* margin for G lagging the plates when the boost ends), so G - plate stays below VDD. The auxiliary
* gates stay on during tracking; near VIN = 1.0 V at ss they carry it (the boosted NMOS is weak there).
* Estimated wire loads until drawn: G and VIN each run along the ten switches at the array's pins (about
* 30 um): 5 fF each; TRKB and TRKP the same.
* Hold (TRK low): G = 0, aux NMOS gate 0, aux PMOS gate VDD: off for VIN in 0..1.05 V, plates in 0..VREF.
.subckt sampler VIN TRK B9 B8 B7 B6 B5 B4 B3 B2 B1 BD VDD VSS
* TRK buffers for the aux gates (about 12 um of gate)
XI1 TRKB TRK VDD VSS sg13g2_inv_4
XI2 TRKP TRKB VDD VSS sg13g2_inv_4
* 37 fF on TRKB and TRKP: TRK's 50-ps edges kicked TRKB 50 mV beyond the rails through XI1's Cgd (96 fF
* kicked less but ended the boost too late at ss: G - plate 1.34 V when the plates moved)
XCTB TRKB VSS cap_cmim w=5u l=5u
XCTP TRKP VSS cap_cmim w=5u l=5u
XWTB TRKB VSS cparasitic c=5f
XWTP TRKP VSS cparasitic c=5f
XWG G VSS cparasitic c=5f
XWV VIN VSS cparasitic c=5f
* Boost timing without the kit's delay and AND cells (their internal long-L and stack nodes were kicked
* 0.15-0.2 V beyond the rails in samp_stress). Each delay is one inverter with a weak pull-down into a MIM
* load, followed by a plain inverter; TRK low pulls both delay nodes up at once (MP1, MP3B) and MN2B, MN4B
* (gate TRKB) drop PRE and BST. Every node carries a MIM load: fast edges still kick nodes by 2-3% of VDD.
* NP: falls slowly after TRK rises (weak 0.15/0.6-um NMOS into 54 fF: PRE rises about 1.3 ns later at tt;
* short and narrow rather than long, so its gate cap does not kick NP when TRK moves);
* MP1 (1 um: its Cgd kicks the 54 fF by about 10 mV) resets it within about 0.3 ns when TRK falls
XMP1 NP TRK VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN1 NP TRK VSS VSS sg13_lv_nmos w=0.15u l=0.6u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XCNP NP VSS cap_cmim w=6u l=6u
* PRE = TRK delayed on its rise only; MN2B (gate TRKB, 2 um) drops it one gate after TRK falls, so the
* bootstrap's discharge is not held off by PRE
XMP2 PRE NP VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMN2 PRE NP VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN2B PRE TRKB VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XCPRE PRE VSS cap_cmim w=3u l=3u
* NB: falls about 0.6 ns after PRE rises (weak 0.15/0.25-um NMOS into 54 fF); MP3B (gate TRK, 1 um: its
* Cgd kicks NB by under 20 mV) pulls it up as soon as TRK falls, before PRE has fallen
XMP3 NB PRE VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMP3B NB TRK VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN3 NB PRE VSS VSS sg13_lv_nmos w=0.15u l=0.25u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XCNB NB VSS cap_cmim w=6u l=6u
* BST = PRE delayed on its rise; MN4B (gate TRKB, 3 um) ends the boost one gate after TRK falls while MP3B
* lifts NB (so the pull-down's kick through MP4/MN4 does not drive NB below VSS)
XMP4 BST NB VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMN4 BST NB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN4B BST TRKB VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCBST BST VSS cap_cmim w=3u l=3u
* cbw = 11 (181 fF): alpha about 0.83; tracking error at 19 ns stays below 0.01 mV at ss
XBS VIN PRE BST G GD VDD VSS bootstrap cbw=11 k=1
* main switches: NMOS, gate G, 0.0315 um per unit, min 0.15 um
XS9 B9 G VIN VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.32p as=2.32p pd=16.6u ps=16.6u
XS8 B8 G VIN VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.6u ps=8.6u
XS7 B7 G VIN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.6u ps=4.6u
XS6 B6 G VIN VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u
XS5 B5 G VIN VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.13p as=0.13p pd=1.5u ps=1.5u
XS4 B4 G VIN VSS sg13_lv_nmos w=0.25u l=0.13u ad=0.07p as=0.07p pd=1.1u ps=1.1u
XS3 B3 G VIN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XS2 B2 G VIN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XS1 B1 G VIN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XSD BD G VIN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
* aux transmission gates: PMOS equal to the main width, NMOS half of it (a quarter on B9..B6), min
* 0.15/0.3 um. They bring the plates within about 0.15 V of VIN before the boost. The narrow NMOS on the
* big plates and the delay before the boost (54 fF on NP and NB, was 24) move the plates more slowly at
* the start of tracking, so a top plate held by its switch is kicked less (review R4: plates at VREF
* with VIN at 0 took it to 0.15 V, 0.24 V now at tt); the PMOS keep their width, since near VIN = 1.0 V
* at ss they carry the tracking (halved too, the held error after 19 ns was 0.57 mV there). samp_stress
* at the three corners
XA9N B9 TRKP VIN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.6u ps=4.6u
XA9P B9 TRKB VIN VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=2.32p as=2.32p pd=16.6u ps=16.6u
XA8N B8 TRKP VIN VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u
XA8P B8 TRKB VIN VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.6u ps=8.6u
XA7N B7 TRKP VIN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XA7P B7 TRKB VIN VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.6u ps=4.6u
XA6N B6 TRKP VIN VSS sg13_lv_nmos w=0.25u l=0.13u ad=0.07p as=0.07p pd=1.1u ps=1.1u
XA6P B6 TRKB VIN VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u
XA5N B5 TRKP VIN VSS sg13_lv_nmos w=0.25u l=0.13u ad=0.07p as=0.07p pd=1.1u ps=1.1u
XA5P B5 TRKB VIN VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.13p as=0.13p pd=1.5u ps=1.5u
XA4N B4 TRKP VIN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XA4P B4 TRKB VIN VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XA3N B3 TRKP VIN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XA3P B3 TRKB VIN VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XA2N B2 TRKP VIN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XA2P B2 TRKB VIN VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XA1N B1 TRKP VIN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XA1P B1 TRKB VIN VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XADN BD TRKP VIN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XADP BD TRKB VIN VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
.ends sampler
