# nisla-front

nisla-front is an X-band receive front end IP on IHP SG13G2. Two npn13G2 cascode stages amplify 9 to 11 GHz by at least 15 dB: the first is sized for noise and input match, the second carries the current for output compression. Each stage is biased by an npn13G2 mirror through an inductor choke, fed from a supply-independent PTAT reference. A test mode lets a production tester with one CW source and DC meters confirm the gain with the RF pads left uncontacted. TEST_EN couples a tone from the TEST pad into the input through a cap_cmim coupler and switches 50 ohm terminations onto both RF pad nodes. One HBT square-law detector reads the amplified tone at RFOUT as DET_P minus DET_N, a second instance of the same detector reads the tone on the TEST pad as REF_P minus REF_N, and the gain is the ratio of the two.

```
                   TEST ─ pad ─┬─ Cref ─ power_detector (reference) ─ REF_P, REF_N
                               └─ test_inject ── TEST_EN
                                   │ 32 fF coupler, 50 ohm on RFIN and RFOUT in test mode
RFIN ─ pad ────────────────────────┴─ Cdc ─ Lb ─ stage 1 ─ Lc1, Cis ─ stage 2 ─ Lout, Cdc ─┬─ pad ─ RFOUT (50 ohm next stage)
                                                 │ Le       ▲          │ Le2     ▲          ├─ test load (test_inject)
                                                          choke                choke       └─ Lt ─ power_detector (output) ─ DET_P, DET_N
                                                          bias 1 ◄── bias_core ──► bias 2
                                                 └────────────── lna_core ───────────────┘
```

The inductors are lumped models with a Q of 12 at 10 GHz (models/inductor_q12.sp) and stay outside lna_core, the block that is to be drawn. The core is schematic only so far.

## Results

Every figure below is from the schematic (transistors, estimated wire loads, lumped inductors). Worst is the worst over the corners tt, slow, slow_hot and fast. The test-mode rows run at 27 C on the tt, ss and ff processes at 1.9 and 2.1 V with six mismatch samples each. The figures marked * are from `signoff sim` runs on this tree, with the benches sp, startup and vddl_absent at all four corners, p1db at tt and slow, noise and tran at tt, and testmode over its 36 runs. The others are from the last whole `signoff run signoff/nisla_front.toml`, before the second detector went in.

| Figure | Limit | tt | Worst | Where |
|---|---|---|---|---|
| S21, 9 to 11 GHz (dB) * | at least 15 | 16.52 | 15.55 | slow_hot, 11 GHz |
| S21 at 9 / 10 / 11 GHz (dB) * | | 17.42 / 17.03 / 16.52 | | |
| NF at 10 GHz (dB) | at most 3.5 | 1.96 * | 2.89 | slow_hot |
| S11, 9 to 11 GHz (dB) * | at most -8 | -11.30 | -8.52 | fast |
| Input P1dB at 10 GHz (dBm) * | at least -10 | -5.75 | -8.05 | slow |
| Rollett K, 0.1 to 40 GHz * | above 1 | 2893 | 2305 | slow_hot |
| mu, 0.1 to 40 GHz * | above 1 | 1.074 | 1.067 | slow_hot |
| Test-mode gain error, worse of 0 and 1 nH (dB) * | at most 1.5 | | 0.86 | ff, 2.1 V, sample 6 |
| Smallest detector difference at -10 dBm (mV) * | at least 5 | | 8.16 | ss, 1.9 V, sample 4 |
| Power (mW) * | at most 90 | 79.6 | | tt only |
| Largest HBT Vce at DC (V) * | at most 1.5 | 1.38 | 1.42 | fast |
| Largest HBT Vcb at P1dB drive (V) | at most 3 | 2.08 * | 2.48 | fast |
| Transient gain at 10 GHz, -30 dBm (dB) | at least 15 | 17.02 * | 16.04 | slow_hot |
| Supply settling after a 10 ns ramp (ns) * | at most 1000 | 18.7 | 25.0 | slow_hot |
| Stage currents against design, after a 10 ns and a 1 ms ramp (%) * | at most 5 | 0.02 | 0.03 | slow_hot |
| RFOUT load gate with VCC up and VDDL at 0 V (V) * | at most 0.1 | 5.0e-6 | 1.9e-5 | slow_hot |
| NF added by the off test switch (dB), stretch | at most 0.3 | 0.061 * | 0.062 | fast |
| Model against transistors, S21 (dB) | at most 1 | not built | | |
| IIP3 from the model (dBm), stretch | at least -1 | not built | | |

![S21 and S11 at every corner](doc/sparams.png)

doc/sparams.png is written by doc/plot_sparams.py from the last whole run.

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

You need ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, GNU make, Python 3.11 with the pinned packages in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest), and the sign-off command `signoff`, which runs every bench at every corner and judges the figures against the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The main job, S-parameters, noise and compression at typical:

    make typ

The tests, pytest on the measurement package and then `signoff run` on every configuration:

    make test

Other targets:

| Target | What it does |
|---|---|
| `make corners CORNER=slow` | the main job at one corner (tt, slow, slow_hot or fast) |
| `make mc` | the fixed-seed mismatch run of the test-mode bench |
| `make testmode TONE=-10dBm` | both detectors' differences and the implied gain for one tone power at typical |

## Test mode

The tester sets TEST_EN high and waits at least 1 us, because the RFOUT load's DC block moves the RFOUT pad node when the mode changes. The testmode bench starts from the test mode's own DC point and does not run the mode change with these detectors. The tester reads both differences, DET_P - DET_N and REF_P - REF_N, with its tone off, turns on a 10 GHz tone of roughly -10 dBm at TEST, and reads them again. Each difference, tone on less tone off, removes that detector's offset and its replica's mismatch.

nisla/detector.py inverts the detectors' common law, V1 - V0 = 10.44 Vt ln I0(A/Vt) at 27 C for a tap amplitude A, for each detector. The implied gain is 20 log of the output amplitude over the reference amplitude, less the design constant ratio_db of -16.84 dB (nisla/constants.py). The same constants serve every die. The tone's power, the cable's loss and the needle's inductance scale both amplitudes alike and drop out. From -13 to -7 dBm the implied gain moves by less than 0.01 dB at tt (testmode bench, schematic). At -10 dBm each difference is at least 5 mV, so 0.1 dB of gain is about 0.1 mV at the meter.

The testmode bench drives TEST from 50 ohm through a needle of 0 nH and then 1 nH, with the same mismatch sample, and its figure is the worse of the two. The case with RFIN terminated off chip is not run (signoff/pending).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells, models | one block a file as SPICE subcircuits; lumped inductor and pad models |
| benches | ngspice decks and their post scripts |
| nisla, tests | measurement code and its pytest tests, with tests/cases |
| signoff | configuration, the locked limits copied unchanged, and the pending list |
| doc | design review, block notes, design-failure notes and figures |

## Open items

signoff/pending lists what is not met or not built: the Verilog-A model and its row, the drawn core (so every row is met on the schematic, not on the extracted core that the specification asks for), the three planted faults, the board case and the corner-crossing runs.
