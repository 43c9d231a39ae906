# Two-stage model

models/nisla_front.va describes the front end at 10 GHz as its two stages in cascade, each with a gain, a noise figure, an input P1dB and third-order terms. You use it where a transistor run is too long: power sweeps, two-tone spectra and system budgets. OpenVAF compiles it into build/model/nisla_front.osdi (`make model-build`), and ngspice loads it with `osdi build/model/nisla_front.osdi` in its .spiceinit.

```
.model nisla_front_fitted nisla_front_model gain1_db=7.19 nf1_db=1.60 ...
n1 rfin rfout nisla_front_fitted
```

## Equations

Every port of the model is a 50 ohm reference impedance (r0), so a stage's gain is its transducer gain between 50 ohm, and its input power is the available power of a 50 ohm source. The internal node between the stages carries the voltage of B2, the base of stage 2.

Each stage takes its input voltage x across r0 and drives its output through r0 with

    y = a1 [p(x) + q3 / (2 pi f0) d/dt h(x)^3],   a1 = 2 * 10^(gain_db/20)
    p(x) = h + c3 h^3 + cn h^n,   h(x) = x up to the first turning point of p, held beyond it

The order n is 5 for stage 1 and 7 for stage 2. For a sine at f0 the derivative of the cube is the cube's fundamental turned by 90 degrees, so a sine of amplitude A has the fundamental gain a1 (1 + 3/4 (c3 + j q3) A^2 + s_n cn A^(n-1)), where s_n is the share of x^n on the fundamental (5/8 for n = 5, 35/64 for n = 7). The model takes cn so that the in-phase part, 1 + 3/4 c3 A^2 + s_n cn A^(n-1), is 1 dB down at the stage's input P1dB. The quadrature part lifts the magnitude there by less than 0.02 dB at the corners below. Two tones of amplitude A each give products 3/4 |c3 + j q3| A^3, so the stage's IIP3 is that of the third-order terms alone, 4/(3 |c3 + j q3|) = A^2.

Stage 2 keeps its gain within 0.1 dB up to 200 mV or more at B2 and then clips at its output. A fifth-order term that puts its P1dB in place bends the curve far below P1dB and adds its own products to a two-tone, so stage 2 uses the seventh order. Its held curve then reaches 1 dB of compression within 0.02 dB of the fitted P1dB. The noise is a current at the stage input with the density 4 k T0 (F - 1)/r0, with T0 = 290 K, which gives the stage its noise factor F against an r0 source.

| Parameter | Stage | Meaning | Unit |
|---|---|---|---|
| gain1_db, gain2_db | 1, 2 | transducer gain between 50 ohm | dB |
| nf1_db, nf2_db | 1, 2 | noise figure against a 50 ohm source at 290 K | dB |
| ip1db1_dbm, ip1db2_dbm | 1, 2 | available input power at 1 dB compression | dBm |
| c31, c32 | 1, 2 | third-order term in phase with the input, negative compresses | 1/V^2 |
| q31, q32 | 1, 2 | third-order term 90 degrees from the input at f0 | 1/V^2 |
| order1, order2 | 1, 2 | odd order of the term that sets P1dB (5 and 7) | |
| r0 | both | reference impedance of every port | ohm |
| f0 | both | frequency of the quadrature terms (10 GHz) | Hz |

The model's S21 is the same at every frequency, its S11 is zero, and its only memory is the quadrature term, which vanishes at small signal. Read it at 10 GHz only.

## Fit

The model bench (benches/model.py, the bench `model` of signoff/nisla_front.toml) fits the parameters at each corner from runs on the extracted lna_core with the schematic test_inject and power_detector, runs the compiled model, and checks it against the whole front end.

| Deck | Circuit | Gives |
|---|---|---|
| benches/model_whole.sp | the whole front end between 50 ohm | S21 and NF at 10 GHz, the reference |
| benches/model_stage1.sp | the front end with stage 2's collector node held at AC ground by 100 pF to VCC, driven at RFIN | stage 1's transfer to B2, its NF at B2 and a stepped drive |
| benches/model_stage2.sp | the front end with RFIN idle in 50 ohm, driven by a current into stage 1's collector node | stage 2's gain from B2 to RFOUT and a stepped drive |
| benches/model_stage1_twotone.sp | the stage 1 fixture with two tones of -25 dBm at RFIN | stage 1's c3 and q3 |
| benches/model_stage2_twotone.sp | the stage 2 fixture with two tones of 100 mV each at B2 | stage 2's c3 and q3 |
| benches/model_twotone.sp | the whole front end between 50 ohm with two tones of -25 dBm at RFIN | the transistors' IIP3, the check |

Each stage so sees the impedances it sees in place. Stage 2 still loads B2 in the stage 1 fixtures, and stage 1, biased and silent, still sets the source impedance at B2 in the stage 2 fixtures. The two tones are at 9.95 and 10.05 GHz, from two sine sources in series behind 50 ohm or, for stage 2, a current scaled by the AC transimpedance to B2.

The gains come from the AC runs. Stage 1's NF comes from .noise at B2, and stage 2's from the front end's NF by the Friis relation, because stage 2 can't be run apart from the noise of the stage 1 that drives it. The model's NF therefore equals the front end's by construction and is no check.

P1dB comes from the stepped drives as in the p1db bench. They hold twelve levels at RFIN and eleven at B2 for 2.5 ns each at 10 GHz and read the last 1.5 ns of each step.

The third-order terms come from each stage's two-tone, read over 20 ns after 2 ns of settling. For each product, such as 2 f1 - f2, the bench takes the product times the far tone's output over the near tone's output squared, over the far tone's input amplitude squared. Gain and delay cancel in that ratio, which is 3/4 (c3 + j q3), and the bench averages the two products. It fails if the products are less than 20 dB below the tones. No step near or past P1dB enters c3. The gain curve of the steps bends there with orders far above the fifth, and a fit through those steps once gave stage 2 a positive c3 where it compresses.

The bench also fits the low-drive steps, those within 0.1 dB of the first step's gain, to 1 + 3/4 c3 A^2 + e A^4 and prints that c3 as stage1_c3_steps and stage2_c3_steps. A single tone at a constant envelope sees only the in-phase part, and at fast stage 2's products stand near 90 degrees from the tones, so the model takes the two-tone's terms. The steps' c3 has the same sign at every corner and lies within 20 % of the two-tone's for stage 1.

## Two-tone check

The bench prints s21_error_db, the model's S21 at 10 GHz less the front end's, as a magnitude, which the model_s21 row holds to 1 dB. It then prints twotone_iip3_dbm from benches/model_twotone.sp, iip3_dbm from the same tones through the compiled model (benches/model_va.sp), and iip3_error_db, their difference as a magnitude, which the model_iip3 row holds to 1 dB. The stretch row iip3 reports iip3_dbm. Each tone's power comes from the fundamental of the source EMF. The bench keeps model_card.sp (the fitted .model line) and model_fit.json in its run folder.

Your two-tone level must lie where the products rise 3 dB per dB. Over the four corners the front end's products rise 2.87 to 3.08 dB per dB from -25 to -20 dBm a tone, and 3.01 to 3.25 dB per dB from -20 to -15 dBm, where the fifth order sets in, so the check runs at -25 dBm. These slopes come from hand runs of the two-tone deck at -25, -20 and -15 dBm in the model bench's run folders (extracted core), at tt and slow with an earlier version of the deck that still used linearize.

The tones are 100 MHz apart, and the products lie on the same 50 MHz grid, so 20 ns holds whole periods of all of them and the bench reads each line by a plain Fourier sum. A 10 ns window, one period of the spacing, needs a least-squares fit of every line, and at tt its answer moved by up to 0.15 dB at -20 dBm and 1.8 dB at -25 dBm with the window's place. Settling from 1 to 3 ns moved the answer by 0.04 dB. The decks write the solver's own time points, since linearize to a 4 ps grid took 0.04 dB off each tone. The two-tone adds about 11 s to a corner, and the whole bench takes 111 to 134 s a corner on this machine, against 75 s before the two-tones.

| Corner | Transistors' IIP3 (dBm) | Model's IIP3 (dBm) | Difference (dB) | S21 difference (dB) |
|---|---|---|---|---|
| tt | 3.64 | 3.38 | 0.26 | 0.016 |
| slow | 0.57 | 0.11 | 0.46 | 0.026 |
| slow_hot | 3.94 | 3.25 | 0.69 | 0.028 |
| fast | 1.49 | 1.54 | 0.04 | 0.008 |

The figures come from the model bench of the CI run of `signoff run signoff/nisla_front.toml` on this tree, on the extracted lna_core with its lead model. The transistors' column is the extracted front end and the model's column the compiled model. The fitted terms were these (1/V^2).

| Corner | Stage 1 c3 | Stage 1 q3 | Stage 1 c3 from steps | Stage 2 c3 | Stage 2 q3 | Stage 2 c3 from steps |
|---|---|---|---|---|---|---|
| tt | -5.10 | 0.10 | -5.19 | -0.170 | 0.173 | -0.155 |
| slow | -10.14 | -0.76 | -10.37 | -0.642 | 0.620 | -0.364 |
| slow_hot | -5.34 | -2.11 | -5.99 | -0.211 | -0.032 | -0.175 |
| fast | -6.92 | 1.30 | -7.03 | -0.230 | 0.412 | -0.136 |

The model falls short of the transistors mostly where stage 2's products differ in place from its fixture. In place, stage 1's second-order products at B2 mix in stage 2, and at slow_hot and fast a two-tone of the whole front end with B2 saved, run by hand on the drawing before the lead model and the averaged bias, showed stage 2 adding products near 90 degrees from the tones, about 0.3 to 0.4 /V^2 more in q3 than its fixture gives. At slow_hot those products partly cancel stage 1's, so the transistors' IIP3 about equals stage 1's alone. A model of separate memoryless stages can't carry that mixing, so treat a difference of up to about 0.7 dB as the model's limit.

## Large signal

Each stage reaches 1 dB of compression at its fitted P1dB, but the cascade's P1dB also depends on each curve's shape below it. In doc/model_records.md the model's front end reaches P1dB at -6.15 dBm at tt and -6.95 dBm at fast, against -5.54 and -4.84 dBm from the p1db bench of the CI run (extracted). In the stage 1 fixture at fast, on the drawing before the lead model and the averaged bias, stage 1's gain fell 0.27 dB by 100 mV and then stayed nearly flat up to 200 mV before it compressed. A polynomial held to the small-signal c3 can only follow that by compressing early. Take the front end's P1dB from the p1db bench, and trust the model's curve up to about 10 dB below it.

## Records

`make model CORNER=name` fits the model at one corner and prints the card. `make model-records` fits tt, slow and fast and writes doc/model_records.md with doc/model_records.py: a power sweep at 10 GHz from -30 to +6 dBm, a two-tone spectrum at -15 dBm a tone, and the two-tone check of each corner. The datasheet sets the model's gain curve against the transistors' stepped drive.
