# Test-tone injection

test_inject lets a tester without RF probes drive a 10 GHz tone into the LNA and read the gain on the detector. With TEST_EN high, three things happen at once. The tone on the TEST pad is coupled into the RFIN pad node through a 32 fF cap_cmim coupler (two separate 3.2 µm × 3.2 µm unit cells) and an sg13_lv_nmos switch. An rppd termination is switched onto the RFIN pad node, so that the node is held at about 50 Ω in parallel with the LNA input. The coupler's 500 Ω reactance is large against the 25 Ω node, so the coupler acts as a current source and, with the termination, as a 50 Ω source, and the reading follows S21. A 50 Ω rppd load is switched onto the RFOUT pad node in place of the next stage, which is missing on the tester. With TEST_EN low, every switch is off and the coupler is disconnected from RFIN.

Two sg13_lv inverters on VDDL are the only users of VDDL. They drive each series switch gate through a large rppd, so the gates float at 10 GHz and the gate capacitance bridges each switch instead of loading the pad node. The inverted enable drives the shunt switch directly. The RFIN switches see only millivolts in test mode and the LNA's input swing in receive mode, so they are sg13_lv_nmos.

The RFOUT pad node is DC free but swings up to 1 V in receive mode, which no sg13_lv device can hold off. The load is therefore DC blocked by a 4 pF cap_cmim, and the blocked node is held at 0.8 × VCC through a 13 kΩ rppd divider. The series switch is an sg13_hv_nmos. When it is off, its drain swings between about 0.3 V and 2.7 V, so it never conducts in reverse and stays inside its 3.3 V rating. When it is on, it pulls the blocked node to ground through the load, and its gate gets only VDDL. An sg13_lv_nmos shunt grounds the load's tail in receive mode, so the off switch's drain-to-source capacitance does not dissipate RFOUT power in the load resistor. Both terminations use rppd at its minimum length of 0.5 µm, where a third of the resistance is contact resistance that does not follow the sheet-resistance corner. This cuts their process spread from ±10 % to about ±6.5 % at 27 C.

## Ports

| Port | Direction | Description |
|---|---|---|
| test | input | TEST pad node, driven by the tester's 50 Ω source |
| rfin | inout | RFIN pad node, ahead of the LNA's input DC block |
| rfout | inout | RFOUT pad node, after the LNA's output DC block |
| test_en | input | 1.2 V logic, high for test mode |
| vcc | supply | 1.9 to 2.1 V, biases the blocked RFOUT node only |
| vddl | supply | 1.08 to 1.32 V, enable inverters only |
| gnd | ground | substrate and return |

The block has no pads. The top level places rf_pad on TEST, RFIN and RFOUT. The block gives RFIN and RFOUT no DC path of their own, so the top level must provide one. The detector's 20 kΩ tap return does this for RFOUT.

## Sizes

| Element | Size | Reason |
|---|---|---|
| Coupler | 2 × cap_cmim 3.2 µm × 3.2 µm, 32 fF | about −20 dB, bottom plates on TEST |
| Coupler switch | sg13_lv_nmos 24 µm / 0.13 µm, 6 fingers | 26 Ω (21 to 36 Ω), small against 500 Ω |
| Termination switch | sg13_lv_nmos 64 µm / 0.13 µm, 16 fingers | 9.9 Ω (7.9 to 13.6 Ω) |
| Termination | rppd 4.85 µm × 0.5 µm, 41 Ω | on minus off admittance of 20 mS at tt |
| Load DC block | cap_cmim 51.6 µm × 51.6 µm, 4 pF | 4 Ω in series at 10 GHz |
| Blocked-node divider | rppd 0.5 µm × 31.4 µm and 0.5 µm × 126 µm, 16 kΩ and 64 kΩ | 0.8 × VCC, stiff enough that the off switch's rectified current pulls it down by about 0.2 V at most |
| Load switch | sg13_hv_nmos 400 µm / 0.45 µm, 100 fingers | 11 Ω at tt (5.9 to 20.7 Ω) with 1.08 to 1.32 V of gate |
| Load | rppd 4.9 µm × 0.5 µm, 41 Ω | on minus off admittance of 20 mS at tt |
| Load shunt | sg13_lv_nmos 64 µm / 0.13 µm, 16 fingers | grounds the tail in receive mode |
| Gate resistors | rppd 0.5 µm × 19 µm (9.8 kΩ), 0.5 µm × 10 µm (5.2 kΩ) for the load switch | gates float at RF, settle within 25 ns |
| Inverters | sg13_lv 1 µm and 2 µm NMOS, twice that PMOS | drive only the gate resistors and the shunt |

The terminations are sized so that the admittance added in test mode, Y(on) − Y(off), has a real part of 20 mS at 10 GHz and tt. This reproduces the receive-mode node with a 50 Ω source or next stage, because the off-state capacitance of the block is part of the LNA's matching networks in both cases. Their DC values at tt are 51.0 Ω (termination) and 51.7 Ω (load).

## Figures

All figures are from schematic simulations in ngspice, one deck per corner, run outside the repository and not part of it. The tester case has rf_pad on all three pad nodes, TEST driven from a 50 Ω source with −10 dBm available, 50 Ω to ground on RFIN for the LNA input and nothing on RFOUT. The corners are those of the specification. Entries marked "27 C" use the slow or fast process and supplies at 27 C, as the test-mode row does.

Test mode at 10 GHz. The termination and load are the block's own port impedances, and "on − off" is 1/(Y(on) − Y(off)). I_c is the short-circuit current of the coupler into RFIN, and coupling_db = 10·log10(P_eq / P_tone) with P_eq = |I_c|²·50/8.

| Corner | Termination | on − off | Load | on − off | I_c | coupling_db | Deck |
|---|---|---|---|---|---|---|---|
| tt | 48.4 Ω, −13.3° | 49.6 Ω, −6.1° | 47.7 Ω, −11.4° | 50.2 Ω, +3.8° | 0.386 mA | −20.31 dB | tm_tt.cir |
| slow | 52.3 Ω, −15.0° | 53.9 Ω, −7.2° | 52.6 Ω, −11.3° | 55.5 Ω, +5.8° | 0.421 mA | −19.56 dB | tm_slow.cir |
| fast | 45.2 Ω, −11.4° | 46.1 Ω, −4.9° | 41.6 Ω, −11.9° | 43.7 Ω, +1.0° | 0.350 mA | −21.16 dB | tm_fast.cir |
| slow, 27 C | 52.5 Ω, −15.3° | 54.1 Ω, −7.3° | 55.5 Ω, −11.9° | 58.8 Ω, +6.4° | 0.420 mA | −19.57 dB | tm27_slow.cir |
| fast, 27 C | 45.5 Ω, −11.6° | 46.4 Ω, −5.0° | 43.0 Ω, −11.9° | 45.1 Ω, +1.6° | 0.350 mA | −21.16 dB | tm27_fast.cir |
| slow_hot | 53.1 Ω, −15.7° | 54.8 Ω, −7.5° | 58.0 Ω, −12.5° | 61.8 Ω, +6.7° | 0.420 mA | −19.59 dB | tm_slow_hot.cir |

At tt, coupling_db is −21.18, −20.31 and −19.54 dB at 9, 10 and 11 GHz, rising with frequency as the coupler's admittance does. Its spread over corners at 10 GHz is +0.75 dB (slow) and −0.85 dB (fast), which is the cap_cmim corner. The current that actually flows through the coupler switch into the 25 Ω node is 0.18 dB below I_c at tt (coupled_current_tt.cir). With 1 nH of needle inductance between the tester's source and the TEST pad, I_c rises by 2.12, 2.66 and 3.26 dB at 9, 10 and 11 GHz at tt (tm_tt.cir), because the needle resonates partly with the pad and coupler capacitance.

The terminations move with the rppd and MOS corners in the same direction, and both errors add in the reading. With an ideal 50 Ω LNA input and output, the terminations alone shift the reading by +0.79 dB at slow, −0.96 dB at fast, +1.04 dB at slow 27 C and −0.78 dB at fast 27 C, against +0.01 dB at tt. More than half of this comes from the load, whose switch has only VDDL on its gate.

Receive mode at 10 GHz, TEST_EN low. The loss is that of a 50 Ω to 50 Ω path with the block's admittance in shunt, first in total and then the dissipative part alone. The added noise figure comes from .noise with a 50 Ω source driving RFIN into a noiseless 50 Ω load, as 20·log10 of the total output noise over the source resistor's part. Without the block the same deck gives 0.0000 dB.

| Corner | RFIN G, C | RFIN loss | Added NF at RFIN | RFOUT G, C | RFOUT loss | Deck |
|---|---|---|---|---|---|---|
| tt | 66 µS, 41.2 fF | 0.032 dB, 0.014 dB | 0.014 dB | 663 µS, 87.4 fF | 0.22 dB, 0.14 dB | rx_tt_*.cir |
| slow | 64 µS, 41.6 fF | 0.032 dB, 0.014 dB | 0.014 dB | 707 µS, 88.5 fF | 0.23 dB, 0.15 dB | rx_slow_*.cir |
| slow_hot | 59 µS, 43.1 fF | 0.033 dB, 0.013 dB | 0.013 dB | 734 µS, 89.5 fF | 0.24 dB, 0.16 dB | rx_slow_hot_*.cir |
| fast | 74 µS, 39.6 fF | 0.033 dB, 0.016 dB | 0.016 dB | 624 µS, 85.6 fF | 0.21 dB, 0.13 dB | rx_fast_*.cir |

The largest part of the RFOUT loss is in the load switch's well resistance, as the kit models it, and the next largest in the shunt switch.

Off load switch with 1 V amplitude at 10 GHz on RFOUT, driven from 25 Ω (swing_CORNER.cir, 12 ns, and swing_long_CORNER.cir, 400 ns). The largest pair voltages occur before the blocked node settles, and the smallest drain voltage occurs after it has settled.

| Corner | Vds | Vdg max | Vgs | Vdb max | Vsb | Port current | Power absorbed |
|---|---|---|---|---|---|---|---|
| tt | 0.42 to 2.59 V | 2.19 V | −0.46 to 0.43 V | 2.59 V | ±0.04 V | 5.7 mA peak | 0.35 mW |
| slow | 0.52 to 2.51 V | 2.10 V | −0.46 to 0.45 V | 2.51 V | ±0.05 V | 5.7 mA peak | 0.36 mW |
| slow_hot | 0.32 to 2.51 V | 2.11 V | −0.46 to 0.43 V | 2.51 V | ±0.05 V | 5.8 mA peak | 0.39 mW |
| fast | 0.51 to 2.67 V | 2.28 V | −0.45 to 0.42 V | 2.67 V | ±0.03 V | 5.6 mA peak | 0.34 mW |

The gate floats and follows about 0.43 of the drain swing, so the off switch conducts a little near each peak. Its mean drain current is about 14 µA at tt, slow_hot and fast and 1 µA at slow. At those three corners it pulls the blocked node down by 0.18 to 0.21 V within about 300 ns, and by less than 0.01 V at slow. The port current is mostly the 88 fF off capacitance. The shunt switch carries up to 4 mA peak with 53 mV across it.

TEST_EN transition with a 50 ps edge (transition_CORNER.cir). The coupler and termination gates reach 99 % in 9.1 to 14.0 ns and the load gate in 21.6 to 24.6 ns, over all four corners. The RFIN termination is within 1 % of its final DC value 5.3 to 9.1 ns after the edge. On the falling edge, the gates are below 1 % of VDDL after 7.1 to 18.3 ns.

When the load switch turns on, the blocked node falls from 0.8 × VCC to ground, and an RFOUT pad node with no DC load follows it through the 4 pF block (−1.58 V at tt in the tester case). In the top level, the detector's 20 kΩ tap return discharges it with a time constant of about 80 ns, so you must let RFOUT settle before reading V0.

Supply currents at DC, from the end of each state in the transition deck:

| Corner | VCC, receive | VCC, test | VDDL, receive | VDDL, test |
|---|---|---|---|---|
| tt | 24.9 µA (50 µW) | 124 µA (0.25 mW) | 2.5 nA | 3.2 nA |
| slow | 21.7 µA | 108 µA | 0.2 nA | 0.3 nA |
| slow_hot | 21.3 µA | 106 µA | 0.6 nA | 0.7 nA |
| fast | 29.4 µA | 146 µA | 11 nA | 14 nA |
