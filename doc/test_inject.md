# Test-tone injection

test_inject lets a tester without RF probes drive a 10 GHz tone into the LNA and read the gain on the two power detectors. With TEST_EN high, four things happen at once. The tone on the TEST pad is coupled into the RFIN pad node through a 32 fF cap_cmim coupler (two separate 3.2 µm × 3.2 µm unit cells) and an sg13_lv_nmos switch. An rppd termination is switched onto the RFIN pad node, so that the node is held at about 50 Ω in parallel with the LNA input. The coupler's 500 Ω reactance is large against the 25 Ω node, so the coupler acts as a current source and, with the termination, as a 50 Ω source, and the reading follows S21. A 50 Ω rppd load is switched onto the RFOUT pad node in place of the next stage, which is missing on the tester. A replica of the input test path is switched on for the reference detector: one more coupler unit of two cells, with a copy of the coupler's switch, drives the `replica` node, which two copies of the RFIN termination in series hold at about 100 Ω. With TEST_EN low, every switch is off, the coupler is disconnected from RFIN and the replica from the tone.

The replica repeats the parts of the input path that set the tone on the RFIN node: the coupler's cap_cmim cells, its switch's on-resistance and the termination's rppd and switch. Their corners then move both detectors' tones alike. The amplified path follows the terminations' resistance about as R to the power 0.77, because the input termination sits in parallel with the amplifier's input and the output load against its output resistance, while the replica follows it nearly as R, so part of the rppd corner stays in the reading. Two terminations in series raise the replica node by 6 dB over one. More coupler units or terminations raise it further but make it follow C and R less than linearly, and the reading then spreads more over the corners (design note Replica reference: accuracy against amplitude).

Two sg13_lv inverters on VDDL buffer the enable. They drive the RFIN switch gates through large rppd resistors, so the gates float at 10 GHz and the gate capacitance bridges each switch instead of loading the pad node. The RFIN switches see only millivolts in test mode and the LNA's input swing in receive mode, so they are sg13_lv_nmos.

The RFOUT pad node is DC free but swings up to 1 V in receive mode, which no sg13_lv device can hold off. The load is therefore DC blocked by a 4 pF cap_cmim, the blocked node is held at 0.8 × VCC by an rppd divider, and the series switch is an sg13_hv_nmos. Its gate comes from VCC through a level shifter. An sg13_hv_nmos driven by the 1.2 V enable pulls a 52 kΩ resistor-fed node down, and an sg13_hv inverter on VCC drives the gate through 5.2 kΩ. The shifter has one stable state. With VDDL absent or low the pull-down is off, the node sits at VCC and the gate at ground, so the load stays off whatever the order in which the supplies come up. A VCC gate gives the switch far more overdrive than the VDDL gate of the first cut, so its on-resistance is small and spreads little. An sg13_lv_nmos shunt grounds the load's tail in receive mode, so the off switch's drain-to-source capacitance does not dissipate RFOUT power in the load resistor. Both terminations use rppd at its minimum length of 0.5 µm, where part of the resistance is contact resistance that does not follow the sheet-resistance corner.

## Ports

| Port | Direction | Description |
|---|---|---|
| test | input | TEST pad node, driven by the tester's 50 Ω source |
| rfin | inout | RFIN pad node, ahead of the LNA's input DC block |
| rfout | inout | RFOUT pad node, after the LNA's output DC block |
| replica | output | replica node, to the reference detector's Lt |
| test_en | input | 1.2 V logic, high for test mode |
| vcc | supply | 1.9 to 2.1 V, biases the blocked RFOUT node and drives the load switch |
| vddl | supply | 1.08 to 1.32 V, enable inverters only |
| gnd | ground | substrate and return |

The block has no pads. The top level places rf_pad on TEST, RFIN and RFOUT. The block gives RFIN and RFOUT no DC path of their own, so the top level must provide one. The output detector's 20 kΩ tap return does this for RFOUT, and the reference detector's for the replica node.

## Sizes

| Element | Size | Reason |
|---|---|---|
| Coupler | 2 × cap_cmim 3.2 µm × 3.2 µm, 32 fF | about −20 dB, bottom plates on TEST |
| Coupler switch | sg13_lv_nmos 24 µm / 0.13 µm, 6 fingers | small against the coupler's 500 Ω reactance |
| Replica coupler and switch | the same as the coupler and its switch | one unit of the input path |
| Replica termination | two × the termination and its switch, in series | 100 Ω, the reference tone 6 dB below the output's at the nominal gain |
| Termination switch | sg13_lv_nmos 64 µm / 0.13 µm, 16 fingers | VDDL gate, small against the termination |
| Termination | rppd 4.85 µm × 0.5 µm | 50 Ω added at 10 GHz and tt, switch included |
| Load DC block | cap_cmim 51.6 µm × 51.6 µm, 4 pF | 4 Ω in series at 10 GHz |
| Blocked-node divider | rppd 0.5 µm × 31.4 µm and 0.5 µm × 126 µm | 0.8 × VCC |
| Shifter pull-up and pull-down | rppd 0.5 µm × 100 µm, 52 kΩ, and sg13_hv_nmos 4 µm / 0.45 µm | pulls the node low from 1.08 V of enable, about 38 µA in test mode only |
| Shifter inverter | sg13_hv_nmos 2 µm and sg13_hv_pmos 4 µm, 0.45 µm | drives only the gate resistor |
| Load switch | sg13_hv_nmos 400 µm / 0.45 µm, 100 fingers | VCC gate, receive-mode capacitance unchanged from the first cut |
| Load | rppd 4.3 µm × 0.5 µm | 50 Ω added at 10 GHz and tt, switch included |
| Load shunt | sg13_lv_nmos 64 µm / 0.13 µm, 16 fingers | grounds the tail in receive mode |
| Gate resistors | rppd 0.5 µm × 19 µm (9.8 kΩ), 0.5 µm × 10 µm (5.2 kΩ) for the load switch | gates float at RF |

The terminations are sized so that the impedance added in test mode, 1/(Y(on) − Y(off)), has a real part of 50 Ω at 10 GHz and tt, switch on-resistance included. This reproduces the receive-mode node with a 50 Ω source or next stage, because the off-state capacitance of the block is part of the LNA's matching networks in both cases.

## Figures

Every figure below has test_inject and power_detector as schematics. The inject and vddl_absent benches hold the whole front end, whose lna_core is extracted from its layout, and the inject bench gave the same figures to the digits shown with lna_core as a schematic. The inject bench holds the RF pad nodes of the whole front end with ideal sources, terminates TEST in 50 Ω, and reads each pad node's admittance at 10 GHz with TEST_EN low and high. The vddl_absent bench ramps VCC in 10 ns with VDDL held at 0 V and TEST_EN low, and reads the load switch's gate from 400 to 500 ns. Run them with `signoff sim signoff/nisla_front.toml inject --corner tt` and likewise for the other benches and corners. The slow and fast rows of the inject bench add `--at temp=27`, as the test-mode row runs.

Added impedance at 10 GHz, as magnitude and angle, and its real part:

| Corner | RFIN termination | Real part | RFOUT load | Real part | Shifted node, test mode | Load gate, test mode | Bench |
|---|---|---|---|---|---|---|---|
| tt | 49.6 Ω, −6.1° | 49.9 Ω | 49.5 Ω, +3.4° | 49.6 Ω | 44 mV | 2.0 V | inject |
| slow, 27 C | 54.1 Ω, −7.3° | 54.6 Ω | 52.9 Ω, +5.1° | 53.1 Ω | 65 mV | 1.9 V | inject |
| fast, 27 C | 46.4 Ω, −5.0° | 46.6 Ω | 46.4 Ω, +1.7° | 46.5 Ω | 37 mV | 2.1 V | inject |

The RFOUT load now spreads from 46.5 to 53.1 Ω over these corners, against 41.6 to 52.6 Ω with the VDDL gate of the first cut. What is left is the rppd corner, which moves both terminations the same way.

Load switch gate with VDDL at 0 V, after VCC has settled (row vddl_absent, at most 0.1 V):

| Corner | Load gate | Shifted node | Bench |
|---|---|---|---|
| tt | 5.0 µV | 2.0 V | vddl_absent |
| slow | 14.5 µV | 1.9 V | vddl_absent |
| slow_hot | 18.7 µV | 1.9 V | vddl_absent |
| fast | 0.8 µV | 2.1 V | vddl_absent |

Test mode with both RF pads open, TEST driven from 50 Ω through a needle of 0 nH and then 1 nH, −10 dBm at 10 GHz, at 27 C with six mismatch samples at each process and supply, VDDL following the process (testmode bench, rows testmode, testmode_delta and testmode_accuracy, 36 runs of `signoff sim signoff/nisla_front.toml testmode -j 2`, lna_core extracted):

| Process, VCC, VDDL | Gain error, worse needle | Implied gain, 0 nH | S21 at 10 GHz | Smallest output difference | Smallest reference difference |
|---|---|---|---|---|---|
| tt, 1.9 V, 1.2 V | 0.019 to 0.141 dB | 16.86 to 17.70 dB | 16.81 to 17.63 dB | 26.33 mV | 7.44 mV |
| tt, 2.1 V, 1.2 V | 0.052 to 0.180 dB | 16.90 to 17.73 dB | 16.88 to 17.70 dB | 30.05 mV | 8.44 mV |
| ss, 1.9 V, 1.08 V | 0.011 to 0.176 dB | 16.08 to 17.00 dB | 16.09 to 16.98 dB | 22.70 mV | 7.65 mV |
| ss, 2.1 V, 1.08 V | 0.023 to 0.219 dB | 16.12 to 17.03 dB | 16.16 to 17.05 dB | 26.02 mV | 8.72 mV |
| ff, 1.9 V, 1.32 V | 0.041 to 0.168 dB | 17.41 to 18.15 dB | 17.36 to 18.11 dB | 29.44 mV | 7.37 mV |
| ff, 2.1 V, 1.32 V | 0.059 to 0.206 dB | 17.44 to 18.18 dB | 17.42 to 18.17 dB | 33.45 mV | 8.33 mV |

The worst gain error is 0.219 dB (ss, 2.1 V, sample 5) against the row's 1.5 dB and the stretch row's 0.35 dB. The error grows with VDDL at the other end of its range, which these runs do not hold. The implied gain reads from 0.219 dB low to 0.096 dB high. Sample 5 reads lowest at every process and supply, so most of the error is one mismatch draw. The smallest difference is 7.37 mV for the reference detector (ff, 1.9 V, sample 1) and 22.70 mV for the output detector (ss, 1.9 V, sample 1), against the own row's 5 mV. The implied gain with 1 nH differs from that with 0 nH by +0.012 to +0.052 dB, and the largest difference, 84.1 mV (ff, 2.1 V, 1 nH), stays under the law's top of 150 mV. With mismatch, DET_P − DET_N and REF_P − REF_N read from −29.3 to +36.1 mV with the tone off, which the tone-off reading removes.

Away from 27 C and 10 GHz, `make testmode-conditions` runs the testmode bench with no mismatch sample on tt at 2.0 V, ss at 1.9 V and ff at 2.1 V (doc/testmode_conditions.md, lna_core extracted). From −40 to 85 C the error stays between −0.128 dB (ss, −40 C) and +0.051 dB (tt, 85 C), and moves by at most 0.088 dB from its own process's value at 27 C. A tone of 9.9 or 10.1 GHz moves it by at most 0.083 dB (ff, 9.9 GHz), so the tone's tolerance is 100 MHz. At 85 C the reference difference falls to 5.71 mV on ss, and at −12 dBm to 5.02 mV on tt, so the tone must be −10 dBm or more. At −8 dBm the reading moves by +0.032 dB at tt.

Each term of the error, measured. The small-signal terms are the ratio bench with one group of devices moved from typical at a time (`make testmode-terms`, signoff/crossings/testmode_terms.toml), each against the tt run's ratio less S21 of −11.348 dB. The mismatch term is each sample's error at 0 and 1 nH less the error of the same process and supply with no mismatch sample, over the 18 runs at tt 1.9 V, ss 1.9 V and ff 2.1 V.

| Term | Plan's bound | Measured | Run |
|---|---|---|---|
| rppd terminations, res wcs and bcs | 0.1 dB | −0.013, +0.001 dB | testmode-terms, small signal |
| cap_cmim couplers and taps, cap wcs and bcs | 0.1 dB with the switches | +0.015, −0.001 dB | testmode-terms, small signal |
| Switches, MOS ss and ff | | +0.034, −0.051 dB | testmode-terms, small signal |
| Bipolars wcs and bcs, the amplifier's own gain | | +0.023, −0.020 dB | testmode-terms, small signal |
| Mismatch, both detectors' responsivities included | 0.1 dB | −0.162 to +0.079 dB | testmode, 18 runs with mismatch against 3 without |
| Temperature, −40 to 85 C, from 27 C | 0.05 dB | −0.088 to +0.080 dB | testmode-conditions |
| Tone at 9.9 and 10.1 GHz | 0.03 dB | −0.051 to +0.083 dB | testmode-conditions |
| Needle, 1 nH against 0 nH | 0.02 dB with the supply | +0.012 to +0.052 dB | testmode, 36 runs |
| VCC and VDDL low and high together on tt (VDDL against VCC or the process the other way round was not part of it) | | −0.075, +0.045 dB | testmode-terms, small signal |

The mismatch term is the largest, and the 36 runs' worst error of 0.219 dB is mostly that term. The reading's drift with VDDL comes from the switches' on-resistance, which the replica's two terminations in series follow as R and the RFIN node only in part.
