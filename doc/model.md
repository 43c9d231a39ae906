# Two-stage model

models/nisla_front.va describes the front end at 10 GHz as its two stages in cascade, each with a gain, a noise figure, an input P1dB and a third-order term. You use it where a transistor run is too long: power sweeps, two-tone spectra and system budgets. OpenVAF compiles it into build/model/nisla_front.osdi (`make model-build`), and ngspice loads it with `osdi build/model/nisla_front.osdi` in its .spiceinit.

```
.model nisla_front_fitted nisla_front_model gain1_db=7.19 nf1_db=1.60 ...
n1 rfin rfout nisla_front_fitted
```

## Equations

Every port of the model is a 50 ohm reference impedance (r0), so a stage's gain is its transducer gain between 50 ohm, and its input power is the available power of a 50 ohm source. The internal node between the stages carries the voltage of B2, the base of stage 2.

Each stage takes its input voltage x across r0 and drives its output through r0 with

    y = a1 p(x),   a1 = 2 * 10^(gain_db/20)
    p(x) = x + c3 x^3 + c5 x^5   for |x| up to the first turning point of p, held beyond it

A sine of amplitude A then has the fundamental gain a1 (1 + 3/4 c3 A^2 + 5/8 c5 A^4). The third-order term c3 is a parameter, and c5 is worked out from it so that this gain is 1 dB down at the stage's input P1dB. The stage's IIP3 is that of c3 alone, 4/(3|c3|) = A^2. The noise is a current at the stage input with the density 4 k T0 (F - 1)/r0, with T0 = 290 K, which gives the stage its noise factor F against an r0 source.

| Parameter | Stage | Meaning | Unit |
|---|---|---|---|
| gain1_db, gain2_db | 1, 2 | transducer gain between 50 ohm | dB |
| nf1_db, nf2_db | 1, 2 | noise figure against a 50 ohm source at 290 K | dB |
| ip1db1_dbm, ip1db2_dbm | 1, 2 | available input power at 1 dB compression | dBm |
| c31, c32 | 1, 2 | third-order term of the input amplitude, negative compresses | 1/V^2 |
| r0 | both | reference impedance of every port | ohm |

The model has no memory. Its S21 is the same at every frequency, its S11 is zero, and it has no AM-to-PM conversion, so read it at 10 GHz only.

## Fit

The model bench (benches/model.py, the bench `model` of signoff/nisla_front.toml) fits the parameters at each corner from three runs on the extracted lna_core with the schematic test_inject and power_detector, and then runs the compiled model.

| Deck | Circuit | Gives |
|---|---|---|
| benches/model_whole.sp | the whole front end between 50 ohm | S21 and NF at 10 GHz, the reference |
| benches/model_stage1.sp | the front end with stage 2's collector node held at AC ground by 100 pF to VCC, driven at RFIN | stage 1's transfer to B2, its NF at B2 and a stepped drive |
| benches/model_stage2.sp | the front end with RFIN idle in 50 ohm, driven by a current into stage 1's collector node | stage 2's gain from B2 to RFOUT and a stepped drive |

Each stage so sees the impedances it sees in place. Stage 2 still loads B2 in the first fixture, and stage 1, biased and silent, still sets the source impedance at B2 in the second. The stepped drives hold eight levels for 2.5 ns each at 10 GHz and read the last 1.5 ns of each step. P1dB comes from these steps as in the p1db bench, and c3 from a least-squares fit of the fundamental gain to 1 + 3/4 c3 A^2 + 5/8 c5 A^4 over the steps up to the first past P1dB. The gains come from the AC runs. Stage 1's NF comes from .noise at B2, and stage 2's from the front end's NF by the Friis relation, because stage 2 can't be run apart from the noise of the stage 1 that drives it. The model's NF therefore equals the front end's by construction and is no check.

The bench then prints s21_error_db, the model's S21 at 10 GHz less the front end's, as a magnitude, which the model_s21 row holds to 1 dB, and iip3_dbm from a two-tone run of the model at 9.95 and 10.05 GHz and -25 dBm a tone, which the stretch row iip3 reports. It keeps model_card.sp (the fitted .model line) and model_fit.json in its run folder.

## Records

`make model CORNER=name` fits the model at one corner and prints the card. `make model-records` fits tt, slow and fast and writes doc/model_records.md with doc/model_records.py: a power sweep at 10 GHz from -30 to +6 dBm and a two-tone spectrum at -15 dBm a tone. The datasheet sets the model's gain curve against the transistors' stepped drive.
