# nisla-front

nisla-front is an X-band receive front end IP on IHP SG13G2. Two npn13G2 cascode stages amplify 9 to 11 GHz by at least 15 dB: the first is sized for noise and input match, the second carries the current for output compression. Each stage is biased by an npn13G2 mirror through an inductor choke, fed from a supply-independent PTAT reference. Both stages with their bias form lna_core, the drawn core. A test mode lets a production tester with one CW source and DC meters confirm the gain with the RF pads left uncontacted. TEST_EN couples a tone from the TEST pad into the input through a cap_cmim coupler and switches 50 ohm terminations onto both RF pad nodes. One HBT square-law detector reads the amplified tone at RFOUT as DET_P minus DET_N, a second instance of the same detector reads the tone on the TEST pad as REF_P minus REF_N, and the gain is the ratio of the two.

```
                   TEST ─ pad ─┬─ Cref ─ power_detector (reference) ─ REF_P, REF_N
                               └─ test_inject ── TEST_EN
                                   │ 32 fF coupler, 50 ohm on RFIN and RFOUT in test mode
RFIN ─ pad ────────────────────────┴─ Cdc ─ Lb ─ stage 1 ─ Lc1, Cis ─ stage 2 ─ Lout, Cdc ─┬─ pad ─ RFOUT (50 ohm next stage)
                                                 │ Le       ▲          │ Le2     ▲          ├─ test load (test_inject)
                                                          choke                choke       └─ Lt ─ power_detector (output) ─ DET_P, DET_N
                                                          bias 1 ◄── bias_core ──► bias 2
                                                 └────────────── lna_core (drawn) ───────┘
```

The inductors are lumped models with a Q of 12 at 10 GHz (models/inductor_q12.sp) and stay outside lna_core. The extraction of the drawn core gives capacitance only, so the series inductance and resistance of its RF port leads, emitter returns and base buses are a lead model (models/lna_core_leads.sp), generated from the drawn geometry and placed between the lumped inductors and lna_core in every bench. The DC blocks, the interstage capacitor, the coupler and Cref are cap_cmim.

## Results

Every figure below is from the CI run of `make test` on this tree (`signoff run signoff/lna_core.toml` and `signoff run signoff/nisla_front.toml`). In the front end's benches lna_core is extracted from its layout (capacitance only, with its lead model and the lumped inductors outside it), and test_inject and power_detector, which are not drawn, are schematics. Worst is the worst over the corners tt, slow, slow_hot and fast. The test-mode rows run at 27 C on the tt, ss and ff processes at 1.9 and 2.1 V with six mismatch samples each, 36 runs.

| Figure | Limit | tt | Worst | Where | Netlist |
|---|---|---|---|---|---|
| S21, 9 to 11 GHz (dB) | at least 15 | 16.90 | 16.00 | slow_hot, 11 GHz | extracted core |
| S21 at 9 / 10 / 11 GHz (dB) | | 17.55 / 17.29 / 16.90 | 18.20 at most | fast, 9 GHz | extracted core |
| NF at 10 GHz (dB) | at most 3.5 | 2.16 | 3.09 | slow_hot | extracted core |
| S11, 9 to 11 GHz (dB) | at most -8 | -12.33 | -9.79 | fast | extracted core |
| Input P1dB at 10 GHz (dBm) | at least -10 | -5.54 | -7.05 | slow | extracted core |
| Rollett K, 0.1 to 40 GHz | above 1 | 794 | 582 | slow_hot | extracted core |
| mu, 0.1 to 40 GHz | above 1 | 1.074 | 1.067 | slow_hot | extracted core |
| Test-mode gain error, worse of 0 and 1 nH (dB) | at most 1.5 | 0.43 | 0.74 | ff, 2.1 V, sample 6 | extracted core |
| Smallest detector difference at -10 dBm (mV) | at least 5 | 9.33 | 8.40 | ss, 1.9 V, sample 1 | extracted core |
| Power (mW) | at most 90 | 71.0 | | tt only | extracted core |
| Power over 10 mismatch samples (mW), own row | at most 90 | 88.0 | | tt only, sample 7 | extracted core |
| S21, 9 to 11 GHz, over 10 mismatch samples (dB), own row | at least 15 | | 15.53 | slow_hot only, sample 9 | extracted core |
| Stage 1 and stage 2 current, sigma over mean of 10 samples (%), stretch | at most 10 | 12.7 and 10.6 | | tt only | extracted core |
| Largest HBT Vce at DC (V) | at most 1.5 | 1.37 | 1.41 | fast | extracted core |
| Largest HBT Vcb at P1dB drive (V) | at most 3 | 2.15 | 2.51 | fast | extracted core |
| Transient gain at 10 GHz, -30 dBm (dB) | at least 15 | 17.28 | 16.37 | slow_hot | extracted core |
| Supply settling after a 10 ns ramp (ns) | at most 1000 | 246.6 | 320.8 | slow_hot | extracted core |
| Supply settling over 10 mismatch samples (ns), own row | at most 1000 | 264.6 | 335.7 | slow_hot, sample 6 | extracted core |
| Stage currents against the operating point, after a 10 ns and a 1 ms ramp (%) | at most 5 | 0.000003 | 0.00003 | fast | extracted core |
| RFOUT load gate with VCC up and VDDL at 0 V (V) | at most 0.1 | 5.0e-6 | 1.9e-5 | slow_hot | extracted core |
| NF added by the off test switch (dB), stretch | at most 0.3 | 0.051 | 0.057 | fast | extracted core |
| S21 of lna_core alone, 9 to 11 GHz (dB), signoff/lna_core.toml | at least 15 | 16.90 | 16.00 | slow_hot | extracted core |
| Model against transistors, S21 at 10 GHz (dB) | at most 1 | 0.020 | 0.034 | slow_hot | model against extracted core |
| Model against transistors, IIP3 (dB), own row | at most 1 | 0.11 | 0.65 | slow_hot | model against extracted core |
| IIP3 at 10 GHz (dBm), stretch | at least -1 | 3.48 | 0.20 | slow | model |

The drawn core has zero DRC errors in the kit's deck and matches its schematic in LVS (56 devices, 10 ports), every listed strap is within the kit's current-density limits (`make density`, 50 paths), and the planted layout fault (tests/faults/cascode1_bypass_open.patch) is caught by lvs. signoff/lna_core.toml ends SIGNOFF PASS. signoff/nisla_front.toml ends SIGNOFF OPEN, because the five rows of the gain-trim logic (logic_bench, logic_reset, flow_violations, flow_setup_slack and flow_hold_slack) have no bench yet and stand in signoff/pending with the cells gain_trim and trim_ctrl and the logic's planted fault. Every other row is met. The two stretch rows stage1_spread and stage2_spread are missed on the extracted core, as the section Bias over mismatch explains. In the two test-mode rows the tt column is the worst of the tt process's 12 runs. The whole CI run took 1331 s on eight cores.

doc/datasheet.md gives every figure of this run at every corner, tagged model, schematic or extracted, with the curves, the test-mode procedure and the model. `make datasheet` writes it and its plots in doc/datasheet/ from the run in build/signoff, and CI writes it again from its own run.

![S21 and S11 at every corner](doc/sparams.png)

doc/sparams.png is written by doc/plot_sparams.py from the same run.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | RF, DC blocked | receive input, driven from 50 ohm |
| RFOUT | output | RF, DC blocked | to the 50 ohm next-stage input |
| TEST | input | RF, DC blocked | tester CW tone, -10 dBm available at 10 GHz |
| TEST_EN | input | 1.2 V logic | high connects the tone and both test terminations |
| DET_P, DET_N | output | DC | output detector and its replica, read as DET_P minus DET_N |
| REF_P, REF_N | output | DC | reference detector on TEST and its replica, read as REF_P minus REF_N |
| VCC | supply | 1.9 to 2.1 V | every block |
| VDDL | supply | 1.08 to 1.32 V | switch drivers only |
| GND | ground | 0 V | substrate and return |

## Using it

You need ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, OpenVAF, KLayout with its Python module (as $PYTHON_EXE), Magic and netgen, GNU make, Python 3.11 with the pinned packages in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pillow, pytest), and the sign-off command `signoff`. signoff draws nothing itself. It runs every bench at every corner, extracts the drawn core with Magic and compares it with netgen, and judges the figures against the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The main job, S-parameters, noise and compression at typical:

    make typ

Every target that simulates the front end draws the core first, so this runs on a fresh clone.

The tests, pytest on the measurement package, then the core's GDS with its current-density check and lead-model check, then `signoff run` on every configuration (signoff/lna_core.toml for the drawn core alone, signoff/nisla_front.toml for the whole front end):

    make test

Other targets:

| Target | What it does |
|---|---|
| `make corners CORNER=slow` | the main job at one corner (tt, slow, slow_hot or fast) |
| `make mc` | the fixed-seed mismatch runs of the test-mode bench |
| `make testmode TONE=-10dBm` | both detectors' differences and the implied gain for one tone power at typical |
| `make testmode-conditions` | the test mode at tt at -40 and 85 C, with tones of 9.9 and 10.1 GHz and with tones of -13 and -7 dBm, written to doc/testmode_conditions.md |
| `make layout` | draws the core's GDS into build/layout/lna_core.gds, and the same with its fill exclusion into build/layout/lna_core_nofill.gds, neither of which is committed |
| `make density` | draws the core and checks each strap listed in layout/paths.toml against the kit's current-density limits |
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

1. Set TEST_EN high and wait at least 1 us. The mode change moves the RFOUT pad node through the test load's DC block, and the output detector's reading settles within 20 uV of its final value in at most 326 ns over the four corners (`signoff sim signoff/nisla_front.toml mode_change --corner tt,slow,slow_hot,fast --samples 0`, extracted core). That bench has no row, so `signoff run` leaves it out.
2. Read V0 = DET_P - DET_N and R0 = REF_P - REF_N with the tone off.
3. Turn on a 10 GHz tone of -10 dBm available at TEST, or up to -7 dBm, and wait at least 1 us. The testmode bench reads 75 ns after the tone starts.
4. Read V1 and R1 again, and form the differences V1 - V0 and R1 - R0. Each difference removes that detector's offset and its replica's mismatch.

nisla/detector.py inverts the detectors' common law, V1 - V0 = 10.44 Vt ln I0(A/Vt) at 27 C for a tap amplitude A, for each detector. The implied gain is 20 log of the output amplitude over the reference amplitude, less the design constant ratio_db of -16.84 dB (nisla/constants.py). The same constants serve every die, with no trim. The tone's power, the cable's loss and the needle's inductance scale both amplitudes alike and drop out, so the tester needs the tone's power only roughly: at -13, -10 and -7 dBm the implied gain lies within 0.012 dB at tt with either needle (`make testmode-conditions`, extracted core, doc/testmode_conditions.md). At -13 dBm the reference detector's difference falls to 5.20 mV at tt, so keep the tone at -10 dBm or above.

With mismatch the tone-off readings lie between -122 and +52 mV over the 36 test-mode runs, so the meter needs a range of about plus or minus 200 mV. Each difference follows the square of the tone's amplitude, so 0.1 dB of gain moves it by 2.3 %, which is 0.19 mV at the smallest difference of 8.40 mV. A meter that resolves 20 uV, and stays within that between the tone-off and the tone-on reading, keeps its own error near 0.01 dB in each difference.

The testmode bench drives TEST from 50 ohm through a needle of 0 nH and then 1 nH, with the same mismatch sample, and its figure is the worse of the two. It runs at 27 C on the tt, ss and ff processes at 1.9 and 2.1 V with six mismatch samples each, as the specification asks.

The design constant holds at 10 GHz, and the tone's frequency is part of the procedure. The output tap's dispersion moves the reading by +0.23 dB at 9.9 GHz and -0.23 dB at 10.1 GHz, about 2.3 dB per GHz, while S21 moves by about 0.4 dB per GHz. Hold the tone within 40 MHz of 10 GHz, which keeps that share of the error under 0.1 dB. The reading moves little with temperature, because both detectors follow the same law and their ratio cancels most of its drift: at tt its error against S21 at 10 GHz is -0.30 dB at -40 C, -0.25 dB at 27 C and -0.15 dB at 85 C. All these figures are from `make testmode-conditions` at tt with no mismatch sample, on the extracted core, which writes doc/testmode_conditions.md.

On a board, RFIN may be terminated in 50 ohm off chip as well. The coupler's current then flows into the test termination, the amplifier's input and the board's 50 ohm together, in place of the first two alone, and the implied gain reads 3.41 dB low at tt: 13.64 dB against 17.04 dB with RFIN open, where S21 is 17.29 dB (`make board` against the 27 C run of `make testmode-conditions`, one run each at tt with no mismatch, extracted core, the 0 and 1 nH needles alike). The output detector's difference falls from 10.8 to 5.0 mV at -10 dBm. That is outside the 1.5 dB of the specification, which holds the test mode with RFIN open, so run the test mode with RFIN unconnected.

## Model

models/nisla_front.va models the two stages in cascade at 10 GHz, each with a gain, a noise figure, an input P1dB and third-order terms in phase and in quadrature, and OpenVAF compiles it into build/model/nisla_front.osdi. The model bench fits it at each corner from each stage simulated alone in place, on the extracted core. Each stage's third-order terms come from a low-level two-tone in its fixture, where the third order dominates, and never from drive past P1dB. The bench compares the model's S21 with the whole front end's, and its IIP3 with a two-tone transient of the whole front end on transistors at -25 dBm a tone (benches/model_twotone.sp), where the products rise 2.9 to 3.1 dB per dB (doc/model.md).

| Corner | S21 at 10 GHz, transistors / model (dB) | IIP3, transistors / model (dBm) |
|---|---|---|
| tt | 17.29 / 17.27 | 3.59 / 3.48 |
| slow | 16.72 / 16.69 | 0.61 / 0.20 |
| slow_hot | 16.38 / 16.35 | 3.87 / 3.22 |
| fast | 17.92 / 17.91 | 1.54 / 1.63 |

These are from the model bench of the CI run, extracted core. The model holds S21 within 0.034 dB and IIP3 within 0.65 dB at every corner. Its input P1dB of the whole front end lies 0.6 dB below the p1db bench's at tt, 1.3 dB at slow and 2.0 dB at fast (doc/model_records.md), so take the front end's P1dB from the p1db bench. Power sweeps and two-tone spectra come from the model (doc/model_records.md).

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

The stages' collector, emitter and base straps are drawn for 18 and 34 mA, about 1.6 times their currents at slow_hot and 1.2 times the largest of 10 mismatch samples there, the bias branches for 1.5 times their tt currents, and the stage buses run on stacked metal. layout/paths.toml lists each path with its design current, and `make density`, which CI runs, fails when a drawn width or a via count falls below what the kit's limits need for it (1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 mA a cut of Via1 to Via4, by the SG13G2 Process Specification, section 2.15). signoff does not check current density.

The extraction is capacitance only. layout/leads.py estimates the series inductance and resistance of each port lead, emitter return and base bus from the drawn geometry, with the self-inductance of a straight rectangular bar (Grover, Inductance Calculations, the section on straight bars of rectangular cross section) and the kit's sheet and via resistances, and writes models/lna_core_leads.sp. The leads add 28 pH and 0.91 ohm to b1, 5.6 pH to e1, 39 pH to c1, 3.6 pH to b2, 6.5 pH to e2 and 19 pH to c2. With the earlier inductors the leads raised S21 at 10 GHz at tt by about 1 dB, from 17.29 to 18.27 dB, mostly through the c1 lead beside Lc1. The lumped inductors were sized again for the whole path: Lb 0.76 nH, Le 0.101 nH, Lc1 0.175 nH, Le2 0.142 nH and Lout 0.78 nH, against 0.79, 0.107, 0.204, 0.148 and 0.80 nH before. The b1 lead with its base bus, about 3.4 ohm in the earlier drawing, is now 0.91 ohm. The leads with the resized inductors and the new bias take NF at tt from 1.98 to 2.16 dB and at slow_hot from 2.92 to 3.09 dB, and S21 at slow_hot from 15.88 to 16.00 dB (doc/lna_core_layout.md has the runs).

The kit's fill-exclusion layers of GatPoly and Metal1 to TopMetal2 cover the stages, the RF ports, the c1 lead and the RF capacitors in build/layout/lna_core_nofill.gds, the drawing for chip assembly, so that chip-level fill adds nothing to b1, c1, b2, c2 or the leads. Magic reads those layers as shields, and with them the extracted wiring capacitance would fall from 921 to 494 fF, so signoff checks and extracts build/layout/lna_core.gds, the same drawing without them. The kit's density rules fail on the core alone, with or without the exclusion, because only the chip's fill can meet them. Integrate the nofill drawing and fill the chip around it.

![The drawn core](doc/lna_core.png)

doc/lna_core.png is written by layout/plot_core.py.

## Bias over mismatch

The kit draws one saturation-current factor of about 10 % (one sigma) for each npn13G2 instance, whatever its Nx, so only parallel instances average. Each stage's current spreads mostly through its own mirror: the reference's draw against the RF devices' draws (Q1a and Q1b, Q3a to Q3c). The PTAT pair adds a share common to both stages. The bias therefore builds each matched device from parallel instances. Each mirror reference is two Nx=1 instances at its RF devices' current density, the PTAT pair is eight Nx=1 against eight Nx=8, and the PMOS mirror is 2 um long. Degenerating the mirrors held each stage's average current under drive as well, and input P1dB at slow fell to -11.7 dBm, so the mirrors are not degenerated, and a loop on each stage's current, which would hold it in the same way, was not built (doc/bias.md and its design notes). The core current was then lowered by 10 %, which puts the nominal power at tt at 71.0 mW.

| Figure, 10 fixed-seed samples at tt | Extracted core | Schematic core |
|---|---|---|
| Stage 1 current, mean and sigma (mA) | 11.10, 1.41 (12.7 %) | 10.63, 0.81 (7.7 %) |
| Stage 2 current, mean and sigma (mA) | 21.59, 2.30 (10.6 %) | 20.78, 1.67 (8.0 %) |
| Power, mean and worst (mW) | 74.8, 88.0 | 72.2, 78.6 |

The extracted figures are from the CI run's startup bench, and the schematic figures from `signoff sim signoff/nisla_front.toml startup --corner tt --samples 10 --schematic` on this tree. Before this bias, the same bench at tt gave 13 and 14 % on the schematic core. The extraction returns the eight qa of the PTAT pair as one device of nx=8, while every other instance comes back alone, so a mismatch run on the extracted core draws qa once where the chip has eight. The extracted spread is therefore pessimistic in its PTAT share, and the own rows judge it. Every sample holds the power at tt (88.0 mW at most) and S21 from 9 to 11 GHz at slow_hot (15.53 dB at least), and the startup bench runs through all 40 samples at the four corners. The stretch rows stage1_spread and stage2_spread ask for a sigma of at most 10 % of the mean and are missed on the extracted core. At slow_hot the stages carry at most 14.8 and 26.7 mA over the samples, which the layout's straps are drawn for with margin.

The noise bench's nf_switch compares two copies of the front end, which draw their own mismatch, so in a run with samples it means nothing. The nf_switch row runs without samples.

## Corner crossings

`make crossings` runs every bench of the front end once, outside CI, at four crossings of the specification's ranges: fast and hot at low supply, slow and cold at high supply, and passives against bipolars both ways at typical MOS. doc/crossings.md holds every figure. Every row that the specification holds at all four corners is met at every crossing. With no mismatch the power is highest at ff, bcs, 1.9 V and 85 C, 87.5 mW, because the PTAT bias raises the stage currents with temperature to hold the gain. With two mismatch samples at each crossing, one sample there reaches 102.2 mW, above the 90 mW that the specification sets at typical only, so it is a record and not a missed row. Each stage's current moves with its own mirror reference's and RF devices' draws, and the PTAT pair adds a share common to both stages (section Bias over mismatch). The spread rows stage1_spread and stage2_spread, taken over two samples there, say little. The crossings were run on this tree with `make crossings`, extracted core with its lead model.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells, models | one block a file as SPICE subcircuits; lumped inductor and pad models, the core's generated lead model and the Verilog-A model |
| benches | ngspice decks and their post scripts |
| layout | the core's klayout.db script, its lead estimator and lead list, its current-density check and path list, and its picture script |
| nisla, tests | measurement code and its pytest tests, with tests/cases |
| signoff | configurations, the locked limits copied unchanged, the crossings and the pending list |
| doc | design review, block notes, design-failure notes, the model's guide and records, the crossings and test-mode condition tables with their generators, the datasheet with its generator and figures |

## Open items

The gain trim, the specification's later work, is not built yet. Its five locked rows (logic_bench, logic_reset, flow_violations, flow_setup_slack and flow_hold_slack), its cells gain_trim and trim_ctrl and its planted logic fault stand in signoff/pending, so signoff/nisla_front.toml ends SIGNOFF OPEN. Every other row of the specification is met. signoff/pending also keeps one record, the power at the fast and hot crossing, which no limit covers.

The stretch rows stage1_spread and stage2_spread are missed on the extracted core (12.7 and 10.6 % against 10 %), and a stretch row gates nothing. The extracted netlist draws the PTAT pair's eight qa as one device, which is pessimistic against the chip (section Bias over mismatch).
