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

The inductors are lumped models with a Q of 12 at 10 GHz (models/inductor_q12.sp) and stay outside lna_core. The DC blocks, the interstage capacitor, the coupler and Cref are cap_cmim.

## Results

Every figure below is from the CI run of `make test` on this tree (`signoff run signoff/lna_core.toml` and `signoff run signoff/nisla_front.toml`). In the front end's benches lna_core is extracted from its layout (capacitance only, with the lumped inductors outside it), and test_inject and power_detector, which are not drawn, are schematics. Worst is the worst over the corners tt, slow, slow_hot and fast. The test-mode rows run at 27 C on the tt, ss and ff processes at 1.9 and 2.1 V with six mismatch samples each, 36 runs.

| Figure | Limit | tt | Worst | Where | Netlist |
|---|---|---|---|---|---|
| S21, 9 to 11 GHz (dB) | at least 15 | 16.84 | 15.88 | slow_hot, 11 GHz | extracted core |
| S21 at 9 / 10 / 11 GHz (dB) | | 17.67 / 17.31 / 16.84 | 18.32 at most | fast, 9 GHz | extracted core |
| NF at 10 GHz (dB) | at most 3.5 | 1.98 | 2.92 | slow_hot | extracted core |
| S11, 9 to 11 GHz (dB) | at most -8 | -11.66 | -8.90 | fast | extracted core |
| Input P1dB at 10 GHz (dBm) | at least -10 | -5.72 | -7.66 | slow | extracted core |
| Rollett K, 0.1 to 40 GHz | above 1 | 1721 | 1272 | slow_hot | extracted core |
| mu, 0.1 to 40 GHz | above 1 | 1.074 | 1.067 | slow_hot | extracted core |
| Test-mode gain error, worse of 0 and 1 nH (dB) | at most 1.5 | 0.42 | 0.75 | ff, 2.1 V, sample 4 | extracted core |
| Smallest detector difference at -10 dBm (mV) | at least 5 | 9.54 | 8.70 | ss, 1.9 V, sample 4 | extracted core |
| Power (mW) | at most 90 | 79.6 | | tt only | extracted core |
| Largest HBT Vce at DC (V) | at most 1.5 | 1.38 | 1.42 | fast | extracted core |
| Largest HBT Vcb at P1dB drive (V) | at most 3 | 2.11 | 2.50 | fast | extracted core |
| Transient gain at 10 GHz, -30 dBm (dB) | at least 15 | 17.30 | 16.34 | slow_hot | extracted core |
| Supply settling after a 10 ns ramp (ns) | at most 1000 | 44.7 | 66.2 | slow | extracted core |
| Stage currents against the operating point, after a 10 ns and a 1 ms ramp (%) | at most 5 | 0.00004 | 0.00009 | slow | extracted core |
| RFOUT load gate with VCC up and VDDL at 0 V (V) | at most 0.1 | 5.0e-6 | 1.9e-5 | slow_hot | extracted core |
| NF added by the off test switch (dB), stretch | at most 0.3 | 0.055 | 0.059 | fast | extracted core |
| S21 of lna_core alone, 9 to 11 GHz (dB), signoff/lna_core.toml | at least 15 | 16.84 | 15.88 | slow_hot | extracted core |
| Model against transistors, S21 at 10 GHz (dB) | at most 1 | 0.005 | 0.011 | slow_hot | model against extracted core |
| IIP3 at 10 GHz (dBm), stretch | at least -1 | 8.66 | 1.71 | slow | model |

The drawn core has zero DRC errors in the kit's deck and matches its schematic in LVS (38 devices, 10 ports), and the planted layout fault (tests/faults/cascode1_bypass_open.patch) is caught by lvs. Both configurations end SIGNOFF PASS, so no row of the specification stands open. In the two test-mode rows the tt column is the worst of the tt process's 12 runs. The whole CI run took 1499 s on eight cores.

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

The tests, pytest on the measurement package, then the core's GDS, then `signoff run` on every configuration (signoff/lna_core.toml for the drawn core alone, signoff/nisla_front.toml for the whole front end):

    make test

Other targets:

| Target | What it does |
|---|---|
| `make corners CORNER=slow` | the main job at one corner (tt, slow, slow_hot or fast) |
| `make mc` | the fixed-seed mismatch runs of the test-mode bench |
| `make testmode TONE=-10dBm` | both detectors' differences and the implied gain for one tone power at typical |
| `make layout` | draws the core's GDS into build/layout/lna_core.gds, which is never committed |
| `make core` | draws the core, extracts it, and runs the benches on the extracted core at typical |
| `make crossings` | every bench once at the crossings of the specification's ranges, written to doc/crossings.md |
| `make model CORNER=tt` | compiles the Verilog-A model, fits it at one corner with the model bench, and prints its parameters |
| `make model-records` | fits the model at tt, slow and fast and writes its power sweep and two-tone spectrum to doc/model_records.md |
| `make model-fault` | the model bench at tt on a copy with the planted output block slip |
| `make board` | the test mode at tt with RFIN also terminated in 50 ohm on the board |
| `make datasheet` | doc/datasheet.md and its plots in doc/datasheet/ from the signoff runs in RUN and CORE_RUN (default build/signoff/nisla_front and build/signoff/lna_core), each made first with `signoff run` where its report.json is missing (JOBS=2 limits it to two cores) |

## Test mode

The tester follows these steps, each reading taken with a DC meter on the two differential outputs:

1. Set TEST_EN high and wait at least 1 us. The mode change moves the RFOUT pad node through the test load's DC block, and the output detector's reading settles within 20 uV of its final value in at most 327 ns over the four corners (`signoff sim signoff/nisla_front.toml mode_change --corner tt,slow,slow_hot,fast --samples 0`, extracted core). That bench has no row, so `signoff run` leaves it out.
2. Read V0 = DET_P - DET_N and R0 = REF_P - REF_N with the tone off.
3. Turn on a 10 GHz tone of -10 dBm available at TEST, or up to -7 dBm, and wait at least 1 us. The testmode bench reads 75 ns after the tone starts.
4. Read V1 and R1 again, and form the differences V1 - V0 and R1 - R0. Each difference removes that detector's offset and its replica's mismatch.

nisla/detector.py inverts the detectors' common law, V1 - V0 = 10.44 Vt ln I0(A/Vt) at 27 C for a tap amplitude A, for each detector. The implied gain is 20 log of the output amplitude over the reference amplitude, less the design constant ratio_db of -16.84 dB (nisla/constants.py). The same constants serve every die, with no trim. The tone's power, the cable's loss and the needle's inductance scale both amplitudes alike and drop out, so the tester needs the tone's power only roughly: from -13 to -7 dBm the implied gain moves by at most 0.005 dB at tt (`make testmode TONE=-13dBm`, -10dBm and -7dBm, extracted core, doc/test_inject.md). At -13 dBm the reference detector's difference falls to 5.2 mV at tt, so keep the tone at -10 dBm or above.

With mismatch the tone-off readings lie between -157 and +25 mV over the 36 test-mode runs, so the meter needs a range of about plus or minus 200 mV. Each difference follows the square of the tone's amplitude, so 0.1 dB of gain moves it by 2.3 %, which is 0.20 mV at the smallest difference of 8.70 mV. A meter that resolves 20 uV, and stays within that between the tone-off and the tone-on reading, keeps its own error near 0.01 dB in each difference.

The testmode bench drives TEST from 50 ohm through a needle of 0 nH and then 1 nH, with the same mismatch sample, and its figure is the worse of the two. It runs at 27 C on the tt, ss and ff processes at 1.9 and 2.1 V with six mismatch samples each, as the specification asks, and the reading holds only at 27 C, because the detector law moves with temperature.

On a board, RFIN may be terminated in 50 ohm off chip as well. The coupler's current then flows into the test termination, the amplifier's input and the board's 50 ohm together, in place of the first two alone, and the implied gain reads 3.55 dB low at tt: 13.50 dB against 17.05 dB with RFIN open, where S21 is 17.31 dB (`make board` against `make testmode`, one run each at tt with no mismatch, extracted core, the 0 and 1 nH needles alike). The output detector's difference falls from 10.8 to 4.8 mV at -10 dBm. That is outside the 1.5 dB of the specification, which holds the test mode with RFIN open, so run the test mode with RFIN unconnected.

## Model

models/nisla_front.va models the two stages in cascade at 10 GHz, each with a gain, a noise figure, an input P1dB and a third-order term, and OpenVAF compiles it into build/model/nisla_front.osdi. The model bench fits it at each corner from each stage simulated alone in place, on the extracted core, and compares its S21 with the whole front end's (doc/model.md). Over the four corners it lies within 0.011 dB of the transistors. Power sweeps and two-tone spectra come from the model (doc/model_records.md).

## Planted faults

Each planted fault is a patch that `signoff run` applies to a copy of the project, and each must turn a passing item into a failing one. All three are caught in the CI run.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/cascode1_bypass_open.patch | the layout leaves cascode base 1's bypass capacitor unconnected | lvs of signoff/lna_core.toml |
| tests/faults/shift_pullup_on_vddl.patch | the test load's level shifter pulls up to VDDL instead of VCC | row vddl_absent |
| tests/faults/output_block_dropped_digit.patch | the output DC block is 7.8 um square in place of 17.8 um | row s21 |

The output block slip also moves the model. At tt the model bench then fits stage 2 at 4.32 dB of gain and 0.92 dBm of input P1dB, in place of 10.12 dB and 2.24 dBm, and the model still follows the transistors' S21 of 11.54 dB within 0.03 dB (`make model-fault`, extracted core).

## Layout

layout/lna_core.py draws lna_core from the kit's SG13_dev PCells, each npn13G2 as one device with its schematic's number of emitters, and writes build/layout/lna_core.gds. doc/lna_core_layout.md gives the floorplan, the matching, the port positions and the figures. The core is 362 um by 106 um with its substrate tap ring.

![The drawn core](doc/lna_core.png)

doc/lna_core.png is written by layout/plot_core.py.

## Corner crossings

`make crossings` runs every bench of the front end once, outside CI, at four crossings of the specification's ranges: fast and hot at low supply, slow and cold at high supply, and passives against bipolars both ways at typical MOS. doc/crossings.md holds every figure. Every row that the specification holds at all four corners is met at every crossing. The power, 98.2 mW at ff, bcs, 1.9 V and 85 C, is above the 90 mW that the specification sets at typical only, because the PTAT bias raises the stage currents with temperature to hold the gain. With two mismatch samples at each crossing, the stage currents move by up to 20 % between samples, both stages in the same direction, so most of the spread comes from the shared bias core. No row of the specification judges the bias current with mismatch, and every test-mode run with mismatch holds its rows.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells, models | one block a file as SPICE subcircuits; lumped inductor and pad models and the Verilog-A model |
| benches | ngspice decks and their post scripts |
| layout | the core's klayout.db script and its picture script |
| nisla, tests | measurement code and its pytest tests, with tests/cases |
| signoff | configurations, the locked limits copied unchanged, the crossings and the pending list |
| doc | design review, block notes, design-failure notes, the model's guide and records, the crossings table, the datasheet with its generator and figures |

## Open items

No row, cell or fault of the specification stands open. signoff/pending keeps one record, the power at the fast and hot crossing, which no limit covers.
