# nisla-front

nisla-front is an X-band receive front end IP on IHP SG13G2. Two npn13G2 cascode stages amplify 9 to 11 GHz by at least 15 dB: the first is sized for noise and input match, the second carries the current for output compression. Each stage is biased by an npn13G2 mirror through an inductor choke, fed from a supply-independent PTAT reference. Both stages with their bias form lna_core, the drawn core. A test mode lets a production tester with one CW source and DC meters confirm the gain with the RF pads left uncontacted. TEST_EN couples a tone from the TEST pad into the input through a cap_cmim coupler and switches 50 ohm terminations onto both RF pad nodes. One HBT square-law detector reads the amplified tone at RFOUT as DET_P minus DET_N. A second instance of the same detector, behind a tap of the same design, reads a replica of the input test path (one more coupler unit and its switch into two copies of the RFIN termination) as REF_P minus REF_N, and the gain is the ratio of the two.

```
                   TEST ─ pad ─┬─ replica coupler and termination ─ Lt ─ power_detector (reference) ─ REF_P, REF_N
                               └─ test_inject ── TEST_EN                                │ one shared bias line
                                   │ 32 fF coupler, 50 ohm on RFIN and RFOUT in test mode  │
RFIN ─ pad ────────────────────────┴─ Cdc ─ Lb ─ stage 1 ─ Lc1, Cis ─ stage 2 ─ Lout, Cdc ─┬─ pad ─ RFOUT (50 ohm next stage)
                                                 │ Le       ▲          │ Le2     ▲          ├─ test load (test_inject)
                                                          choke                choke       └─ Lt ─ power_detector (output) ─ DET_P, DET_N
                                                          bias 1 ◄── bias_core ──► bias 2
                                                 └────────────── lna_core (drawn) ───────┘
```

The inductors are lumped models with a Q of 12 at 10 GHz (models/inductor_q12.sp) and stay outside lna_core. The extraction of the drawn core gives capacitance only, so the series inductance and resistance of its RF port leads, emitter returns and base buses are a lead model (models/lna_core_leads.sp), generated from the drawn geometry and placed between the lumped inductors and lna_core in every bench. The DC blocks, the interstage capacitor, the couplers and the detector taps' shunts are cap_cmim.

## Results

Every figure below is from the CI run of `make test` on this tree (`signoff run signoff/lna_core.toml` and `signoff run signoff/nisla_front.toml`). In the front end's benches lna_core is extracted from its layout (capacitance only, with its lead model and the lumped inductors outside it), and test_inject and power_detector, which are not drawn, are schematics. Worst is the worst over the corners tt, slow, slow_hot and fast. The test-mode rows run at 27 C on the tt, ss and ff processes at 1.9 and 2.1 V with six mismatch samples each, 36 runs. In those runs VDDL was 1.2 V on tt, 1.08 V on ss and 1.32 V on ff at both supplies. The test-mode error grows with VDDL at the other end of its range, which these runs do not hold.

| Figure | Limit | tt | Worst | Where | Netlist |
|---|---|---|---|---|---|
| S21, 9 to 11 GHz (dB) | at least 15 | 16.83 | 15.93 | slow_hot, 11 GHz | extracted core |
| S21 at 9 / 10 / 11 GHz (dB) | | 17.50 / 17.23 / 16.83 | 18.16 at most | fast, 9 GHz | extracted core |
| NF at 10 GHz (dB) | at most 3.5 | 2.17 | 3.11 | slow_hot | extracted core |
| S11, 9 to 11 GHz (dB) | at most -8 | -12.25 | -9.71 | fast | extracted core |
| Input P1dB at 10 GHz (dBm) | at least -10 | -5.54 | -7.09 | slow | extracted core |
| Rollett K, 0.1 to 40 GHz | above 1 | 517 | 374 | slow_hot | extracted core |
| mu, 0.1 to 40 GHz | above 1 | 1.074 | 1.067 | slow_hot | extracted core |
| Test-mode gain error, worse of 0 and 1 nH (dB) | at most 1.5 | 0.18 | 0.18 | tt, 1.9 V, sample 2 | extracted core |
| Test-mode gain error over the same 36 runs (dB), own stretch row testmode_accuracy | at most 0.35 | 0.18 | 0.18 | tt, 1.9 V, sample 2 | extracted core |
| Smallest detector difference at -10 dBm (mV) | at least 5 | 7.38 | 7.32 | ff, 1.9 V, sample 1 | extracted core |
| Power (mW) | at most 90 | 71.1 | | tt only | extracted core |
| Power over 10 mismatch samples (mW), own row | at most 90 | 76.7 | | tt only, sample 1 | extracted core |
| S21, 9 to 11 GHz, over 10 mismatch samples (dB), own row | at least 15 | | 15.61 | slow_hot only, sample 3 | extracted core |
| Smallest Vce of the HBTs that are not diode-connected, over 10 mismatch samples (V), own row | at least 0.3 | 0.607 | 0.487 | slow_hot, sample 6 | extracted core |
| Stage 1 and stage 2 current, sigma over mean of 10 samples (%), stretch | at most 10 | 10.95 and 8.21 | | tt only | extracted core |
| Largest HBT Vce at DC (V) | at most 1.5 | 1.36 | 1.41 | fast | extracted core |
| Largest HBT Vcb at P1dB drive (V) | at most 3 | 2.11 | 2.46 | fast | extracted core |
| Transient gain at 10 GHz, -30 dBm (dB) | at least 15 | 17.23 | 16.31 | slow_hot | extracted core |
| Supply settling after a 10 ns ramp (ns) | at most 1000 | 322.6 | 399.7 | slow_hot | extracted core |
| Supply settling over 10 mismatch samples (ns), own row | at most 1000 | 345.5 | 437.8 | slow_hot, sample 3 | extracted core |
| Stage currents against the operating point, after a 10 ns and a 1 ms ramp (%) | at most 5 | 0.000013 | 0.00006 | slow | extracted core |
| RFOUT load gate with VCC up and VDDL at 0 V (V) | at most 0.1 | 4.9e-6 | 1.8e-5 | slow_hot | extracted core |
| NF added by the off test switch (dB), stretch | at most 0.3 | 0.052 | 0.058 | fast | extracted core |
| S21 of lna_core alone, 9 to 11 GHz (dB), signoff/lna_core.toml | at least 15 | 16.83 | 15.93 | slow_hot | extracted core |
| Model against transistors, S21 at 10 GHz (dB) | at most 1 | 0.016 | 0.028 | slow_hot | model against extracted core |
| Model against transistors, IIP3 (dB), own row | at most 1 | 0.26 | 0.69 | slow_hot | model against extracted core |
| IIP3 at 10 GHz (dBm), stretch | at least -1 | 3.38 | 0.11 | slow | model |

The drawn core has zero DRC errors in the kit's deck, meets the kit's wide-line spacing rules, which the deck does not report between two wide lines (`make spacing`), and matches its schematic in LVS, every stage plate, strap and via stack and every listed bias path is within the kit's current-density limits (`make density`, 55 solved parts and 33 paths), and the planted layout fault (tests/faults/cascode1_bypass_open.patch) is caught by lvs. signoff/lna_core.toml ends SIGNOFF PASS. signoff/nisla_front.toml ends SIGNOFF OPEN, because the five rows of the gain-trim logic (logic_bench, logic_reset, flow_violations, flow_setup_slack and flow_hold_slack) have no bench yet and stand in signoff/pending with the cells gain_trim and trim_ctrl and the logic's planted fault. Every other row is met. The stretch row stage1_spread is missed on the extracted core, as the section Bias over mismatch explains, and stage2_spread and testmode_accuracy are met. In the test-mode rows the tt column is the worst of the tt process's 12 runs. The whole CI run took 2507 s on eight cores.

doc/datasheet.md gives every figure of this run at every corner, tagged model, schematic or extracted, with the curves, the test-mode procedure and the model. `make datasheet` writes it and its plots in doc/datasheet/ from the run in build/signoff, and CI writes it again from its own run.

![S21 and S11 at every corner](doc/sparams.png)

doc/sparams.png is written by doc/plot_sparams.py from the same run.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | RF, DC blocked | receive input, driven from 50 ohm |
| RFOUT | output | RF, DC blocked | to the 50 ohm next-stage input |
| TEST | input | RF, DC blocked | tester CW tone, -10 to -8 dBm available within 100 MHz of 10 GHz |
| TEST_EN | input | 1.2 V logic | high connects the tone, both test terminations and the replica path |
| DET_P, DET_N | output | DC | output detector and its replica, read as DET_P minus DET_N |
| REF_P, REF_N | output | DC | reference detector on the replica of the input test path, and its unfed replica, read as REF_P minus REF_N |
| VCC | supply | 1.9 to 2.1 V | every block, decoupled to GND right at the block |
| VDDL | supply | 1.08 to 1.32 V | switch drivers only |
| GND | ground | 0 V | substrate and return |

## Using it

Every figure holds with VCC held at AC ground at the block, as in every bench. Beyond a small collector decoupling capacitor in each detector, the block has no supply decoupling of its own, and Lc1 and Lout return the stages' RF current through VCC, so decouple VCC to GND right at the block with a capacitor whose impedance stays low from 0.1 to 40 GHz. Fed through a bond wire with little or no decoupling at the block, the front end is only conditionally stable (K and mu below 1) and S21 can fall below 15 dB.

You need ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, OpenVAF, KLayout with its Python module (as $PYTHON_EXE), Magic and netgen, GNU make, Python 3.11 with the pinned packages in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pillow, pytest), and the sign-off command `signoff`. signoff draws nothing itself. It runs every bench at every corner, extracts the drawn core with Magic and compares it with netgen, and judges the figures against the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The main job, S-parameters, noise and compression at typical:

    make typ

Every target that simulates the front end draws the core first, so this runs on a fresh clone. Its longest run is the p1db bench's stepped-drive transient. In the CI run, with eight simulations at a time on eight cores, it took 8.2 minutes at tt, 8.5 at slow, 5.2 at slow_hot and 10.8 at fast, against signoff's limit of 30 minutes a run (wall time of each run, from its deck to its post script's log). Its steps last 5 ns at low drive, 10 ns near P1dB and 25 ns at the top step, and its input P1dB and collector-base peak lie within 0.03 dB and 0.001 V of a run with every step 25 ns long (doc/p1db_settling.md, design note The p1db bench ran up to 20 minutes a corner).

The tests, pytest on the measurement package, then the core's GDS with its current-density check, wide-line spacing check and lead-model check, then `signoff run` on every configuration (signoff/lna_core.toml for the drawn core alone, signoff/nisla_front.toml for the whole front end):

    make test

Other targets:

| Target | What it does |
|---|---|
| `make corners CORNER=slow` | the main job at one corner (tt, slow, slow_hot or fast) |
| `make mc` | the fixed-seed mismatch runs of the test-mode bench |
| `make testmode TONE=-10dBm` | both detectors' differences and the implied gain for one tone power at typical |
| `make testmode-conditions` | the test mode on tt at 2.0 V, ss at 1.9 V and ff at 2.1 V at -40 and 85 C and with tones of 9.9 and 10.1 GHz, and on tt with tones of -12 and -8 dBm, written to doc/testmode_conditions.md |
| `make testmode-terms` | the small-signal test reading against S21 with one group of devices (resistors, capacitors, HBTs, MOS, supply) at its corner at a time, the terms of the test-mode error |
| `make p1db-settling` | the p1db bench at every corner with its own step lengths and with 25 ns steps, written to doc/p1db_settling.md |
| `make layout` | draws the core's GDS into build/layout/lna_core.gds, and the same with its fill exclusion into build/layout/lna_core_nofill.gds, neither of which is committed |
| `make density` | draws the core, solves the stages' plates, straps and via stacks as a resistor network, and checks them and each listed path against the kit's current-density limits |
| `make spacing` | draws the core and checks both drawings against the kit's wide-line spacing rules (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f), which the kit's DRC deck in signoff does not report between two wide lines |
| `make leads-check` | draws the core, estimates its leads again and fails where models/lna_core_leads.sp differs; after you move a lead, `python3 layout/leads.py` writes the model anew |
| `make core` | draws the core, extracts it, and runs the benches on the extracted core at typical |
| `make crossings` | every bench once at the crossings of the specification's ranges, written to doc/crossings.md |
| `make model CORNER=tt` | compiles the Verilog-A model, fits it at one corner with the model bench, and prints its parameters |
| `make model-records` | fits the model at tt, slow and fast and writes its power sweep and two-tone spectrum to doc/model_records.md |
| `make model-fault` | the model bench at tt on a copy with the planted output block slip |
| `make board` | the test mode at tt with RFIN also terminated in 50 ohm on the board |
| `make datasheet` | doc/datasheet.md and its plots in doc/datasheet/ from the signoff runs in RUN and CORE_RUN (default build/signoff/nisla_front and build/signoff/lna_core), each made first with `signoff run` where its report.json is missing (JOBS=2 limits it to two cores) |

## Test mode

The tester follows these steps, each reading taken with a DC meter on the two differential outputs:

1. Set TEST_EN high and wait at least 1 us. The mode change moves the RFOUT pad node through the test load's DC block, and the output detector's reading settles within 20 uV of its final value in at most 350 ns over the four corners (`signoff sim signoff/nisla_front.toml mode_change --corner tt,slow,slow_hot,fast --samples 0`, extracted core). That bench has no row, so `signoff run` leaves it out.
2. Read V0 = DET_P - DET_N and R0 = REF_P - REF_N with the tone off.
3. Turn on a tone of -10 to -8 dBm available at TEST, within 100 MHz of 10 GHz, and wait at least 1 us. The testmode bench reads 75 ns after the tone starts.
4. Read V1 and R1 again, and form the differences V1 - V0 and R1 - R0. Each difference removes that detector's offset and its replica's mismatch.
5. If either difference is below 5 mV, raise the tone by 2 dB and go back to step 2. If either is above 150 mV, lower it by 2 dB. Such a reading lies outside the detectors' square-law range and gives no gain, and nisla/detector.py rejects it with a message that says which way to move the tone. On a hot part, near 85 C, start at -8 dBm, because the reference difference there lies near 5.7 mV at -10 dBm.

nisla/detector.py inverts the detectors' common law, V1 - V0 = 10.22 Vt ln I0(A/Vt) at 27 C for a tap amplitude A, for each detector. The implied gain is 20 log of the output amplitude over the reference amplitude, less the design constant ratio_db of -11.30 dB (nisla/constants.py), taken from the tt run at 2.0 V with no mismatch. The same constants serve every die. The 150 mV bound is a tap tone of about 41 mV, where the detector_law bench at tt reads the law 3.4 % above its 10 mV fit. The reference tap sees about 6 dB less tone than the output tap at the nominal gain, which costs under 0.03 dB, because the law's gain moves by less than 1 % between 10 and 20 mV of tap tone (design note Replica reference: accuracy against amplitude).

The reference path repeats the parts of the input path that set the tone on the RFIN node (the coupler's cap_cmim cells, its switch and the rppd termination with its switch), and both detectors sit behind taps of the same design on one shared bias line, with each rectifier eight Nx=1 instances. The MIM, rppd and switch corners, the tap's dispersion and the bias copy's mismatch therefore enter both readings alike and mostly drop out of the ratio, as do the tone's power, the cable's loss and the needle's inductance. Over the 36 test-mode runs the error against S21 at 10 GHz lies from -0.176 to +0.184 dB, and the smallest differences are 7.32 mV on the reference detector and 22.6 mV on the output detector (CI run, extracted core). VDDL sets the gate drive of every test switch, and in those runs it was 1.2 V on tt, 1.08 V on ss and 1.32 V on ff at both supplies. The error grows with VDDL at the other end of its range, which these runs do not hold, so a test limit's guard band cannot be taken from that range alone. The own stretch row testmode_accuracy holds that error at 0.35 dB. doc/test_inject.md gives each term of the error, measured with `make testmode-terms`.

Away from 27 C and 10 GHz the error stays within 0.13 dB: from -0.128 dB (ss, 1.9 V, -40 C) to +0.051 dB (tt, 85 C), and a tone 100 MHz off 10 GHz moves the reading by at most 0.083 dB (ff, 2.1 V). At -12 dBm the smallest difference falls to 5.02 mV at tt, and at 85 C on ss the reference difference is 5.71 mV at -10 dBm, so keep the tone at -10 dBm or above. These are from `make testmode-conditions` with no mismatch sample, extracted core, written to doc/testmode_conditions.md.

With mismatch the tone-off readings lie between -64 and +35 mV over the 36 test-mode runs (CI run), so the meter needs a range of about plus or minus 100 mV. Each difference follows the square of the tone's amplitude, so 0.1 dB of gain moves it by 2.3 %, which is 0.17 mV at the smallest difference of 7.32 mV. A meter that resolves 20 uV, and stays within that between the tone-off and the tone-on reading, keeps its own error near 0.01 dB in each difference.

The testmode bench drives TEST from 50 ohm through a needle of 0 nH and then 1 nH, with the same mismatch sample, and its figure is the worse of the two. It runs at 27 C on the tt, ss and ff processes at 1.9 and 2.1 V with six mismatch samples each, as the specification asks.

On a board, RFIN may be terminated in 50 ohm off chip as well. The coupler's current then flows into the test termination, the amplifier's input and the board's 50 ohm together, in place of the first two alone, and the implied gain reads 3.44 dB low at tt: 13.80 dB with the 0 nH needle and 13.81 dB with 1 nH, where S21 is 17.23 dB (`make board` on this tree, one run at tt with no mismatch, extracted core). That is outside the specification, which holds the test mode with RFIN open, so run the test mode with RFIN unconnected.

## Model

models/nisla_front.va models the two stages in cascade at 10 GHz, each with a gain, a noise figure, an input P1dB and third-order terms in phase and in quadrature, and OpenVAF compiles it into build/model/nisla_front.osdi. The model bench fits it at each corner from each stage simulated alone in place, on the extracted core. Each stage's third-order terms come from a low-level two-tone in its fixture, where the third order dominates, and never from drive past P1dB. The bench compares the model's S21 with the whole front end's, and its IIP3 with a two-tone transient of the whole front end on transistors at -25 dBm a tone (benches/model_twotone.sp), where the products rise 2.9 to 3.1 dB per dB (doc/model.md).

| Corner | S21 at 10 GHz, transistors / model (dB) | IIP3, transistors / model (dBm) |
|---|---|---|
| tt | 17.23 / 17.22 | 3.64 / 3.38 |
| slow | 16.66 / 16.64 | 0.57 / 0.11 |
| slow_hot | 16.32 / 16.29 | 3.94 / 3.25 |
| fast | 17.87 / 17.86 | 1.49 / 1.54 |

These are from the model bench of the CI run, extracted core. The model holds S21 within 0.028 dB and IIP3 within 0.69 dB at every corner. Its input P1dB of the whole front end lies 0.6 dB below the p1db bench's at tt, 1.3 dB at slow and 2.0 dB at fast (doc/model_records.md), so take the front end's P1dB from the p1db bench. Power sweeps and two-tone spectra come from the model (doc/model_records.md).

## Planted faults

Each planted fault is a patch that `signoff run` applies to a copy of the project, and each must turn a passing item into a failing one. All three are caught in the CI run.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/cascode1_bypass_open.patch | the layout leaves cascode base 1's bypass capacitor unconnected | lvs of signoff/lna_core.toml |
| tests/faults/shift_pullup_on_vddl.patch | the test load's level shifter pulls up to VDDL instead of VCC | row vddl_absent |
| tests/faults/output_block_dropped_digit.patch | the output DC block is 7.8 um square in place of 17.8 um | row s21 |

The output block slip also moves the model. At tt the model bench then fits stage 2 at 4.15 dB of gain and 0.89 dBm of input P1dB, in place of 10.09 dB and 2.14 dBm, and the model follows the transistors' S21 of 11.38 dB within 0.06 dB and their two-tone IIP3 of 3.96 dBm within 0.62 dB (`make model-fault`, extracted core).

## Layout

layout/lna_core.py draws lna_core from the kit's SG13_dev PCells, each npn13G2 as one device with its schematic's number of emitters, and writes build/layout/lna_core.gds. doc/lna_core_layout.md gives the floorplan, the matching, the port positions, the current-density table, the leads and the figures. The core is 362 um by 106 um with its substrate tap ring.

The stages' collector plates, straps and via stacks are drawn for 22 and 42 mA, 24 % and 15 % above the mean plus three sigma of their currents at fast, 85 C and 1.9 V (17.8 and 36.4 mA over 20 mismatch samples, `signoff sim signoff/crossings/crossings.toml startup --corner fast_hot_low --samples 20` on this tree, extracted core). The stage currents are higher at 2.1 V on the same process and temperature, which these runs do not cover. The bias branches are drawn for 1.5 times their tt currents. The current does not spread evenly over a plate, so `make density`, which CI runs, solves each stage's plates, straps and via stacks in layout/paths.toml as a resistor network from the drawn GDS, with the current injected at the devices, and fails when the densest point of any part or listed path exceeds the kit's limits (1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 mA a cut of Via1 to Via4, by the SG13G2 Process Specification, section 2.15). Stage 1 reaches its first limit at 24.9 mA and stage 2 at 56.0 mA. signoff does not check current density.

signoff's drc runs the kit's KLayout deck, which checks the wide-line spacing rules (on Metal2 to Metal5, 0.24 um beside a line wider than 0.39 um over a parallel run of more than 1 um, M2.e to M5.e; on Metal1, M1.e; and the 0.6 um rules beside lines wider than 10 um, M1.f to M5.f) as a shielded separation between the metal and its own wide part, and so reports no short space between two lines that are both wide. `make spacing` (layout/spacing.py), which CI runs, makes the same check with shielding off and the kit's values, on both drawings, and the drawing meets every one of these rules. The collector and base plates keep 0.24 um from the emitter bars between them, and each collector column 0.24 um from the straps on either side (SG13G2 Layout Rules, sections 5.16 and 5.17).

The extraction is capacitance only. layout/leads.py estimates the series inductance and resistance of each port lead, emitter return and base bus from the drawn geometry, with the self-inductance of a straight rectangular bar (Grover, Inductance Calculations, the section on straight bars of rectangular cross section) and the kit's sheet and via resistances, and writes models/lna_core_leads.sp, which cells/nisla_front.sp places between the lumped inductors and lna_core. The lumped inductors are sized for the whole path, leads included: Lb 0.76 nH, Le 0.101 nH, Lc1 0.175 nH, Le2 0.142 nH and Lout 0.78 nH. doc/lna_core_layout.md gives each lead's resistance and inductance.

The kit's fill-exclusion layers of GatPoly and Metal1 to TopMetal2 cover the stages, the RF ports, the c1 lead and the RF capacitors in build/layout/lna_core_nofill.gds, the drawing for chip assembly, so that chip-level fill adds nothing to b1, c1, b2, c2 or the leads. The kit's Magic rules read those layers as obstructions on each metal plane, which shield the wires, and with them the extracted wiring capacitance of this drawing falls from 1482 to 997 fF, so signoff checks and extracts build/layout/lna_core.gds, the same drawing without them. The kit's density rules fail on the core alone, with or without the exclusion, because only the chip's fill can meet them. Integrate the nofill drawing and fill the chip around it.

![The drawn core](doc/lna_core.png)

doc/lna_core.png is written by layout/plot_core.py.

## Bias over mismatch

The kit draws one saturation-current factor of about 10 % (one sigma) for each npn13G2 instance, whatever its Nx, so only parallel instances average. Each stage's current spreads mostly through its own mirror: the reference's draw against the RF devices' draws (Q1a and Q1b, Q3a to Q3c). The PTAT pair adds a share common to both stages. The bias therefore builds each matched device from parallel instances. Each mirror reference is two Nx=1 instances at its RF devices' current density, the PTAT pair is eight Nx=1 against eight Nx=8, and the PMOS mirror is 2 um long with two 20 um fingers a unit. The 2 um gate keeps the mirror's share of each stage's spread near 0.3 %, and the second finger lowers its overdrive, so that the PTAT pair's qb, whose collector sits on the mirror's diode, keeps its headroom. Degenerating the mirrors held each stage's average current under drive as well, and input P1dB at slow fell to -11.7 dBm, so the mirrors are not degenerated, and a loop on each stage's current, which would hold it in the same way, was not built (doc/bias.md and its design notes). The nominal power at tt is 71.1 mW.

| Figure, 10 fixed-seed samples at tt | Extracted core | Schematic core |
|---|---|---|
| Stage 1 current, mean and sigma (mA) | 10.37, 1.14 | 10.62, 0.86 |
| Stage 2 current, mean and sigma (mA) | 19.80, 1.62 | 20.86, 1.69 |
| Power, mean and worst (mW) | 69.6, 76.7 | 72.4, 79.2 |

The extracted figures are from the CI run's startup bench, and the schematic figures from `signoff sim signoff/nisla_front.toml startup --corner tt --samples 10 --schematic` on this tree. The extracted netlist holds the eight diode-connected qa of the PTAT pair as one device of nx=8. signoff rebuilds each npn13G2 from Magic's single-emitter devices and writes parallel devices that share every net as one device whenever their count equals an Nx of the schematic, here qb's 8, while Magic's own netlist lists the eight apart. A mismatch run on the extracted core therefore draws qa once where the chip has eight, so the extracted spread is pessimistic in its PTAT share, and the own rows judge it. Every sample holds the power at tt (76.7 mW at most), S21 from 9 to 11 GHz at slow_hot (15.61 dB at least), and at least 0.3 V of Vce on every HBT that is not diode-connected at every corner (row vce_min, 0.487 V at the least, qb at slow_hot), and the startup bench runs through all 40 samples at the four corners. The stretch rows stage1_spread and stage2_spread ask for a sigma of at most 10 % of the mean. doc/bias.md gives the headroom of every HBT class over more samples and at the crossings.

The noise bench's nf_switch compares two copies of the front end, which draw their own mismatch, so in a run with samples it means nothing. The nf_switch row runs without samples.

## Corner crossings

`make crossings` runs every bench of the front end once, outside CI, at four crossings of the specification's ranges: fast and hot at low supply, slow and cold at high supply, and passives against bipolars both ways at typical MOS. doc/crossings.md holds every figure, from `make crossings` on the drawing before the stages' collectors were redrawn, the bias mirror widened and the replica reference built, extracted core with its lead model. Every row that the specification holds at all four corners was met at every crossing. The startup bench was run again at the crossings for doc/bias.md. At fast and hot at low supply, where the PTAT bias raises the stage currents with temperature to hold the gain, it gives 87.8 mW with no mismatch and up to 94.5 mW over 10 mismatch samples (`signoff sim signoff/crossings/crossings.toml startup --corner fast_hot_low --samples 10` on this tree, extracted core). That is above the 90 mW that the specification sets at typical only, so it is a record in signoff/pending and not a missed row. The stage currents and the power are higher at 2.1 V on the same process and temperature, which no crossing runs. The other benches were not run again at the crossings on this tree.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells, models | one block a file as SPICE subcircuits; lumped inductor and pad models, the core's generated lead model and the Verilog-A model |
| benches | ngspice decks and their post scripts |
| layout | the core's klayout.db script, its lead estimator and lead list, its current-density check and path list, its wide-line spacing check, and its picture script |
| nisla, tests | measurement code and its pytest tests, with tests/cases |
| signoff | configurations, the locked limits copied unchanged, the crossings and the pending list |
| doc | design review, block notes, design-failure notes, the model's guide and records, the crossings and test-mode condition tables with their generators, the datasheet with its generator and figures |

## Open items

The gain trim, the specification's later work, is not built yet. Its five locked rows (logic_bench, logic_reset, flow_violations, flow_setup_slack and flow_hold_slack), its cells gain_trim and trim_ctrl and its planted logic fault stand in signoff/pending, so signoff/nisla_front.toml ends SIGNOFF OPEN. Every other row of the specification is met. signoff/pending also keeps one record, the power at the fast and hot crossing, which no limit covers.

The stretch row stage1_spread is missed on the extracted core (10.95 % against 10 %), and a stretch row gates nothing. The extracted netlist draws the PTAT pair's eight qa as one device, which is pessimistic against the chip (section Bias over mismatch).

The test-mode error's measured terms exceed the plan's bounds for mismatch (-0.16 to +0.08 dB against 0.1 dB), temperature, the tone's tolerance and the needle (doc/test_inject.md), while the whole error stays within the 0.35 dB stretch row. doc/testmode_conditions.md and doc/test_inject.md's terms were recorded with the replica reference on the drawing before the stages' collectors were redrawn and the bias mirror widened, and doc/p1db_settling.md on the drawing before the replica reference and the redraw; none of them was run again on this drawing. doc/crossings.md is older still (section Corner crossings).
