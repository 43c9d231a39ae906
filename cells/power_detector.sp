* RF power detector

.subckt power_detector tap det_p det_n vcc gnd

* tap shunt Ct, 23 coupler unit cells, 365 fF
* With Lt of 3.5 nH, w^2*Lt*Ct is 5.0 at 10 GHz, so the tap ratio goes as 1/Ct
* and cancels the coupler's MIM spread. The reference instance reads TEST
* through Cref into the same shunt, a ratio of like devices.
xct1 tap gnd cap_cmim w=3.2u l=3.2u
xct2 tap gnd cap_cmim w=3.2u l=3.2u
xct3 tap gnd cap_cmim w=3.2u l=3.2u
xct4 tap gnd cap_cmim w=3.2u l=3.2u
xct5 tap gnd cap_cmim w=3.2u l=3.2u
xct6 tap gnd cap_cmim w=3.2u l=3.2u
xct7 tap gnd cap_cmim w=3.2u l=3.2u
xct8 tap gnd cap_cmim w=3.2u l=3.2u
xct9 tap gnd cap_cmim w=3.2u l=3.2u
xct10 tap gnd cap_cmim w=3.2u l=3.2u
xct11 tap gnd cap_cmim w=3.2u l=3.2u
xct12 tap gnd cap_cmim w=3.2u l=3.2u
xct13 tap gnd cap_cmim w=3.2u l=3.2u
xct14 tap gnd cap_cmim w=3.2u l=3.2u
xct15 tap gnd cap_cmim w=3.2u l=3.2u
xct16 tap gnd cap_cmim w=3.2u l=3.2u
xct17 tap gnd cap_cmim w=3.2u l=3.2u
xct18 tap gnd cap_cmim w=3.2u l=3.2u
xct19 tap gnd cap_cmim w=3.2u l=3.2u
xct20 tap gnd cap_cmim w=3.2u l=3.2u
xct21 tap gnd cap_cmim w=3.2u l=3.2u
xct22 tap gnd cap_cmim w=3.2u l=3.2u
xct23 tap gnd cap_cmim w=3.2u l=3.2u

* tap DC return, 20 kohm
* The tap reaches a pad through Lt or Cref, so the rectifier base sits behind
* a DC block and this resistor holds the tap at ground.
xrtap tap gnd gnd rppd w=1u l=77u b=0

* DC blocks, 1 pF
* The replica's block goes to ground so that both bases see the same network.
xcblock_p tap base_p cap_cmim w=26u l=26u
xcblock_n base_n gnd cap_cmim w=26u l=26u

* base bias resistors, 10 kohm
xrbase_p bias base_p gnd rppd w=1u l=38.6u b=0
xrbase_n bias base_n gnd rppd w=1u l=38.6u b=0

* rectifier and unfed replica, 18 uA
* The collectors sit on VCC and each emitter on an NMOS diode, so the mean
* emitter current rises with the tone and the diode mirrors the rise out.
xq_p vcc base_p emitter_p gnd npn13G2 Nx=1
xq_n vcc base_n emitter_n gnd npn13G2 Nx=1

* emitter hold capacitors, 2 pF, 8 ohm at 10 GHz against 1.4 kohm of 1/gm
xcemitter_p emitter_p gnd cap_cmim w=36u l=36u
xcemitter_n emitter_n gnd cap_cmim w=36u l=36u

* emitter diodes, 0.67 to 0.77 V
* The diode's 1/gm degenerates the rectifier, so it is kept near weak
* inversion, and its drop holds each HBT under 1.5 V at 2.1 V.
xmdiode_p emitter_p emitter_p gnd gnd sg13_hv_nmos w=40u l=1u
xmdiode_n emitter_n emitter_n gnd gnd sg13_hv_nmos w=40u l=1u

* current mirrors, 1 to 2
xmmirror_p load_p emitter_p gnd gnd sg13_hv_nmos w=80u l=1u
xmmirror_n load_n emitter_n gnd gnd sg13_hv_nmos w=80u l=1u

* mirror loads, 44 kohm and 18 uA, 0.8 V drop
* A PMOS source carries half of the mirror's standing current, so the
* resistor and the responsivity are twice what the drop alone would allow.
xrload_p vcc load_p gnd rppd w=1u l=170u b=0
xrload_n vcc load_n gnd rppd w=1u l=170u b=0
xmload_p load_p gate_p vcc vcc sg13_hv_pmos w=20u l=1u
xmload_n load_n gate_p vcc vcc sg13_hv_pmos w=20u l=1u

* output followers, 72 uA
* The rectifier's load falls as the tone rises, so DET_N follows it and
* DET_P follows the replica, and DET_P - DET_N rises with the tone.
xmfollow_p vcc load_n det_p gnd sg13_hv_nmos w=100u l=0.5u
xmfollow_n vcc load_p det_n gnd sg13_hv_nmos w=100u l=0.5u
xmsink_p det_p gate_n gnd gnd sg13_hv_nmos w=40u l=2u
xmsink_n det_n gate_n gnd gnd sg13_hv_nmos w=40u l=2u

* reference current, 18 uA
xrref vcc gate_n gnd rppd w=1u l=30u b=7
xmref gate_n gate_n gnd gnd sg13_hv_nmos w=10u l=2u

* PMOS reference
xmpbias gate_p gate_n gnd gnd sg13_hv_nmos w=10u l=2u
xmpref gate_p gate_p vcc vcc sg13_hv_pmos w=20u l=1u

* base bias, a copy of the rectifier's stack at 18 uA
* The rectifiers carry the stack's current whatever the HBT and MOS corners.
xmbias bias gate_p vcc vcc sg13_hv_pmos w=20u l=1u
xqbias bias bias bias_emitter gnd npn13G2 Nx=1
xmbias_diode bias_emitter bias_emitter gnd gnd sg13_hv_nmos w=40u l=1u
xcbias bias gnd cap_cmim w=26u l=26u

* collector decoupling
xcsupply vcc gnd cap_cmim w=26u l=26u

.ends power_detector
