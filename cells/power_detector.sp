* RF power detector

.subckt power_detector tap det_p det_n bias_line vcc gnd

* tap shunt Ct, 12 coupler unit cells, 190 fF
* With Lt of 3.5 nH, w^2*Lt*Ct is 2.6 at 10 GHz, so the tap passes 6.5 dB more
* of its node's tone than 23 cells did. Both taps are this design, so their MIM
* corner and dispersion cancel in the ratio.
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

* tap DC return, 20 kohm
* The tap reaches its pad node through Lt, so the rectifier base sits behind
* a DC block and this resistor holds the tap at ground.
xrtap tap gnd gnd rppd w=1u l=77u b=0

* DC blocks, 1 pF
* The replica's block goes to ground so that both bases see the same network.
xcblock_p tap base_p cap_cmim w=26u l=26u
xcblock_n base_n gnd cap_cmim w=26u l=26u

* base bias resistors, 10 kohm
xrbase_p bias_line base_p gnd rppd w=1u l=38.6u b=0
xrbase_n bias_line base_n gnd rppd w=1u l=38.6u b=0

* rectifier, eight instances at 2.25 uA, 18 uA in all
* The kit draws one saturation-current factor for each instance, so eight
* average its 10 % spread to 3.5 %. The collectors sit on VCC and the emitters on an NMOS
* diode, so the mean emitter current rises with the tone and the diode
* mirrors the rise out.
xq_p1 vcc base_p emitter_p gnd npn13G2 Nx=1
xq_p2 vcc base_p emitter_p gnd npn13G2 Nx=1
xq_p3 vcc base_p emitter_p gnd npn13G2 Nx=1
xq_p4 vcc base_p emitter_p gnd npn13G2 Nx=1
xq_p5 vcc base_p emitter_p gnd npn13G2 Nx=1
xq_p6 vcc base_p emitter_p gnd npn13G2 Nx=1
xq_p7 vcc base_p emitter_p gnd npn13G2 Nx=1
xq_p8 vcc base_p emitter_p gnd npn13G2 Nx=1

* unfed replica, the same eight
xq_n1 vcc base_n emitter_n gnd npn13G2 Nx=1
xq_n2 vcc base_n emitter_n gnd npn13G2 Nx=1
xq_n3 vcc base_n emitter_n gnd npn13G2 Nx=1
xq_n4 vcc base_n emitter_n gnd npn13G2 Nx=1
xq_n5 vcc base_n emitter_n gnd npn13G2 Nx=1
xq_n6 vcc base_n emitter_n gnd npn13G2 Nx=1
xq_n7 vcc base_n emitter_n gnd npn13G2 Nx=1
xq_n8 vcc base_n emitter_n gnd npn13G2 Nx=1

* emitter hold capacitors, 2 pF
xcemitter_p emitter_p gnd cap_cmim w=36u l=36u
xcemitter_n emitter_n gnd cap_cmim w=36u l=36u

* emitter diodes, 80 um / 3 um, 0.6 V or more
* The diode's 1/gm degenerates the rectifier, so it is kept near weak
* inversion, and its drop holds each HBT under 1.5 V at 2.1 V and 85 C.
xmdiode_p emitter_p emitter_p gnd gnd sg13_hv_nmos w=80u l=3u ng=8
xmdiode_n emitter_n emitter_n gnd gnd sg13_hv_nmos w=80u l=3u ng=8

* current mirrors, 1 to 2
* The ratio sets the responsivity. At the diode's gm/I of about 10 per volt,
* diode and mirror spread it by 0.55 % (Pelgrom, 7 mV um for sg13_hv_nmos),
* under the 0.7 % that the eight rectifier HBTs leave, and their gate
* capacitance keeps the emitter's time constant near 7 ns.
xmmirror_p load_p emitter_p gnd gnd sg13_hv_nmos w=160u l=3u ng=16
xmmirror_n load_n emitter_n gnd gnd sg13_hv_nmos w=160u l=3u ng=16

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

* base bias, one rectifier instance's stack at 2.25 uA
* Both detectors join their copies on bias_line, so both rectifiers take
* the same base voltage and the copies' draws cancel in the ratio.
xmbias bias gate_p vcc vcc sg13_hv_pmos w=2.5u l=1u
xqbias bias bias bias_emitter gnd npn13G2 Nx=1
xmbias_diode bias_emitter bias_emitter gnd gnd sg13_hv_nmos w=10u l=3u

* shared bias line, joined through 1 kohm, 1 pF
xrbias_link bias bias_line gnd rppd w=1u l=3.5u b=0
xcbias bias_line gnd cap_cmim w=26u l=26u

* collector decoupling
xcsupply vcc gnd cap_cmim w=26u l=26u

.ends power_detector
