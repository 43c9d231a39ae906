* Test-tone injection and test terminations

.subckt test_inject test rfin rfout replica test_en vcc vddl gnd

* Buffer the enable
xinput_n enable_bar test_en gnd gnd sg13_lv_nmos w=1u l=0.13u
xinput_p enable_bar test_en vddl vddl sg13_lv_pmos w=2u l=0.13u
xdrive_n enable enable_bar gnd gnd sg13_lv_nmos w=2u l=0.13u
xdrive_p enable enable_bar vddl vddl sg13_lv_pmos w=4u l=0.13u

* Couple the tone, 32 fF
* The bottom plates face the TEST pad, so their substrate capacitance loads the tester's source instead of RFIN.
xcoupler_a coupled test cap_cmim w=3.2u l=3.2u
xcoupler_b coupled test cap_cmim w=3.2u l=3.2u

* Connect the coupler, 26 ohm
* Every switch gate is fed through a large rppd, so it floats at 10 GHz and its channel capacitance bridges the switch instead of loading the node.
xcoupler_gate_resistor enable coupler_gate gnd rppd w=0.5u l=19u b=0
xcoupler_switch coupled coupler_gate rfin gnd sg13_lv_nmos w=24u l=0.13u ng=6

* Terminate RFIN, 41 + 10 ohm
xtermination_gate_resistor enable termination_gate gnd rppd w=0.5u l=19u b=0
xtermination_switch rfin termination_gate termination_tail gnd sg13_lv_nmos w=64u l=0.13u ng=16
xtermination termination_tail gnd gnd rppd w=4.85u l=0.5u b=0

* Couple the reference's tone, one coupler unit
* It is a copy of the coupler and its switch, so the replica node follows the
* MIM corner and the switch's on-resistance as the RFIN node does.
xreplica_coupler_a replica_coupled test cap_cmim w=3.2u l=3.2u
xreplica_coupler_b replica_coupled test cap_cmim w=3.2u l=3.2u
xreplica_gate_resistor enable replica_gate gnd rppd w=0.5u l=19u b=0
xreplica_switch replica_coupled replica_gate replica gnd sg13_lv_nmos w=24u l=0.13u ng=6

* Terminate the replica, two RFIN terminations in series
* Two units lift the replica node by 6 dB. Three, or two behind two coupler
* units, let the node follow C and R less than linearly, and the reading then
* spreads by plus or minus 0.36 dB or more over the corners.
xreplica_termination_gate_resistor_1 enable replica_termination_gate_1 gnd rppd w=0.5u l=19u b=0
xreplica_termination_switch_1 replica replica_termination_gate_1 replica_termination_tail_1 gnd sg13_lv_nmos w=64u l=0.13u ng=16
xreplica_termination_1 replica_termination_tail_1 replica_termination_middle gnd rppd w=4.85u l=0.5u b=0
xreplica_termination_gate_resistor_2 enable replica_termination_gate_2 gnd rppd w=0.5u l=19u b=0
xreplica_termination_switch_2 replica_termination_middle replica_termination_gate_2 replica_termination_tail_2 gnd sg13_lv_nmos w=64u l=0.13u ng=16
xreplica_termination_2 replica_termination_tail_2 gnd gnd rppd w=4.85u l=0.5u b=0

* Block DC at RFOUT, 4 pF
xload_block rfout load_drain cap_cmim w=51.6u l=51.6u

* Bias the blocked node, 0.8 vcc
* Under a 1 V swing on RFOUT the off drain stays between 0.3 V and 2.7 V, so it never conducts in reverse and stays inside its 3.3 V rating.
xbias_top vcc load_drain gnd rppd w=0.5u l=31.4u b=0
xbias_bottom load_drain gnd gnd rppd w=0.5u l=126u b=0

* Shift the enable to VCC
* It has one stable state. With VDDL absent or low the pull-down is off, so
* the shifted node sits at VCC and the load gate at ground.
xshift_resistor vcc shift gnd rppd w=0.5u l=100u b=0
xshift_pull shift enable gnd gnd sg13_hv_nmos w=4u l=0.45u
xshift_n load_drive shift gnd gnd sg13_hv_nmos w=2u l=0.45u
xshift_p load_drive shift vcc vcc sg13_hv_pmos w=4u l=0.45u

* Load RFOUT, 47 + 5 ohm
* A VCC gate holds this 3.3 V device near 5 ohm at tt, against 11 ohm from VDDL.
xload_gate_resistor load_drive load_gate gnd rppd w=0.5u l=10u b=0
xload_switch load_drain load_gate load_tail gnd sg13_hv_nmos w=400u l=0.45u ng=100
xload load_tail gnd gnd rppd w=4.3u l=0.5u b=0

* Ground the load tail
xload_shunt load_tail enable_bar gnd gnd sg13_lv_nmos w=64u l=0.13u ng=16

.ends test_inject
