* RF power detector

.subckt power_detector tap det_p det_n vcc gnd

* tap shunt Ct, 23 coupler unit cells, 365 fF
* With Lt of 3.5 nH, w^2*Lt*Ct is 5.0 at 10 GHz, so the tap ratio goes as 1/Ct
* and cancels the coupler's MIM spread.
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
* Lt ties the tap to the RFOUT pad, whose 50 ohm load is DC coupled, so the
* rectifier base sits behind a DC block and this resistor holds the pad at
* ground when nothing else does.
xrtap tap gnd gnd rppd w=1u l=77u b=0

* DC blocks, 1 pF, 1 % loss into the base
* The replica's block goes to ground so that both bases see the same network.
xcblock_p tap base_p cap_cmim w=26u l=26u
xcblock_n base_n gnd cap_cmim w=26u l=26u

* base bias resistors, 10 kohm
xrbase_p bias base_p gnd rppd w=1u l=38.6u b=0
xrbase_n bias base_n gnd rppd w=1u l=38.6u b=0

* rectifier and unfed replica
* Nx=2 holds gm*re near 1 % at 18 uA, since emitter resistance shrinks the response.
xq_p vcc base_p emitter_p gnd npn13G2 Nx=2
xq_n vcc base_n emitter_n gnd npn13G2 Nx=2

* emitter hold capacitors, 2 pF, 8 ohm at 10 GHz against 1/gm of 1.5 kohm
xcemitter_p emitter_p gnd cap_cmim w=36u l=36u
xcemitter_n emitter_n gnd cap_cmim w=36u l=36u

* emitter sinks, 18 uA
xmsink_p emitter_p gate_n gnd gnd sg13_hv_nmos w=10u l=2u
xmsink_n emitter_n gate_n gnd gnd sg13_hv_nmos w=10u l=2u

* output followers, 71 uA
* The emitters sit only 0.7 to 0.8 V above ground, below the Vgs of an
* sg13_hv_nmos, so the followers are PMOS with each body on its own source.
xmfollow_p gnd emitter_p det_p det_p sg13_hv_pmos w=100u l=0.5u
xmfollow_n gnd emitter_n det_n det_n sg13_hv_pmos w=100u l=0.5u
xmsource_p det_p gate_p vcc vcc sg13_hv_pmos w=80u l=1u
xmsource_n det_n gate_p vcc vcc sg13_hv_pmos w=80u l=1u

* reference current, 18 uA
xrref vcc gate_n gnd rppd w=1u l=30u b=7
xmref gate_n gate_n gnd gnd sg13_hv_nmos w=10u l=2u

* base bias, VCC less 0.47 V
* The bases follow VCC, so each HBT holds Vbe plus this drop, 1.1 to 1.3 V,
* at every supply.
xrdrop vcc bias gnd rppd w=1u l=100u b=0
xmdrop bias gate_n gnd gnd sg13_hv_nmos w=10u l=2u
xcbias bias gnd cap_cmim w=26u l=26u

* follower source bias
xmpbias gate_p gate_n gnd gnd sg13_hv_nmos w=10u l=2u
xmpref gate_p gate_p vcc vcc sg13_hv_pmos w=20u l=1u

* collector decoupling
xcsupply vcc gnd cap_cmim w=26u l=26u

.ends power_detector
