# Bias

The bias of lna_core is a PTAT reference current (bias_core) copied into two npn13G2 mirrors (active_bias), one for each stage. Each mirror's reference is diode-connected and feeds its stage's base through a 20 ohm rppd and the 5 nH choke outside the core, so each stage sees a stiff base voltage that follows the reference. The core current is Vt ln(8) over rdelta, about 88 uA a branch at tt, and a PMOS mirror copies it into about 1.05 mA for the stage 1 reference and 1.4 mA for the stage 2 reference. The stage currents are then 10.5 mA and 20.4 mA at tt on the extracted core with its lead model, and they rise with temperature so that the gain holds at 85 C.

## Matching

The kit draws one saturation-current factor of about 10 % (one sigma) for each npn13G2 instance, whatever its Nx, so only parallel instances average. Every matched bias device is therefore split into instances.

| Group | Instances | Share of the stage current spread, one sigma |
|---|---|---|
| PTAT pair | 8 of Nx=1 against 8 of Nx=8 | 10 % times the root of 1/8 + 1/8, over ln 8, so 2.4 %, common to both stages |
| Stage 1 reference | 2 of Nx=1 at 0.59 mA, Q1a and Q1b's density | 7 %, and 7 % from Q1a and Q1b themselves |
| Stage 2 reference | 2 of Nx=1 at 0.78 mA, Q3a to Q3c's density | 7 %, and 6 % from Q3a to Q3c themselves |
| PMOS mirror | two 20 um by 2 um fingers a unit | 0.32 % for stage 1 and 0.33 % for stage 2, with mismatch on the PMOS mirror alone (20 samples at tt, schematic) |

Each reference runs at its RF devices' current density, so the mirror ratio holds over temperature and process without an offset. A reference at a lower density with more instances needs an emitter resistor to make up the Vbe difference, and that multiplies every error of the reference current by about 1 + I R / Vt, which costs more than the extra instances save. The stage 2 reference therefore draws 0.7 mA more than a single instance at 30:1 did.

Each reference takes its base current through xrreference, the mirror ratio times the feed resistor, so that it drops what the feed drops (up to 2 mV at slow_hot, where beta falls to about 250).

The RF devices' own draws are not divided by any of this. A feed resistor of a few Vt would divide them, but it also holds the stage's average current under drive, and input P1dB at slow falls below -10 dBm (the design note Degenerated bias feed lost input compression). A loop that senses each stage's current does the same, so the bias has no loop and no amplifier.

## Headroom

The delta-Vbe pair's large side qb has its collector on mpb, the PMOS mirror's diode, so it keeps VCC less mpb's Vsg, less rdelta's drop. Each mirror unit is therefore two fingers of 20 um by 2 um: at the same current, twice the width cuts the overdrive by the root of two, while the mirror's share of the spread, which goes about as 1/L, stays where it was. With one finger a unit qb kept 0.19 V at slow_hot (design note Bias core mirror took the pair's headroom).

The row vce_min holds the smallest Vce of the HBTs that are not diode-connected at 0.3 V or more, at each corner in each of 10 samples: Q1 to Q4, qb, and both detectors' rectifiers and replicas. The mirror references, whose collectors reach their bases through the compensation resistor, qa and the detectors' bias copies are diode-connected and left out. The table gives the smallest Vce over the nominal run and more samples than the row runs, at the corners and at the crossings of signoff/crossings/crossings.toml.

| Corner (samples) | Q1a, Q1b | Q2 | Q3a to Q3c | Q4a to Q4c | qb | Rectifiers and replicas |
|---|---|---|---|---|---|---|
| tt (30) | 0.597 | 1.348 | 0.617 | 1.333 | 0.683 | 1.304 |
| slow (20) | 0.485 | 1.370 | 0.504 | 1.359 | 0.627 | 1.127 |
| slow_hot (30) | 0.497 | 1.316 | 0.509 | 1.313 | 0.476 | 1.217 |
| fast (20) | 0.665 | 1.402 | 0.678 | 1.385 | 0.906 | 1.398 |
| fast_hot_low (5) | 0.587 | 1.285 | 0.588 | 1.259 | 0.540 | 1.296 |
| slow_cold_high (5) | 0.654 | 1.426 | 0.655 | 1.410 | 0.829 | 1.321 |
| rc_wcs_hbt_bcs (5) | 0.647 | 1.333 | 0.650 | 1.312 | 0.713 | 1.313 |
| rc_bcs_hbt_wcs (5) | 0.578 | 1.388 | 0.571 | 1.368 | 0.655 | 1.302 |

The figures are in volts, from the startup bench on the extracted core with its lead model: `signoff sim signoff/nisla_front.toml startup --corner tt --samples 30`, the same for slow_hot, `--samples 20` at slow and fast, and `signoff sim signoff/crossings/crossings.toml startup --corner fast_hot_low,slow_cold_high,rc_wcs_hbt_bcs,rc_bcs_hbt_wcs --samples 5`. The first 10 samples at each corner are the row's. qb is lowest at slow_hot, where its Vce has a mean of 0.525 V and a sigma of 19 mV over both copies of the 30 samples, so 0.3 V lies about 12 sigma below it. Q1 and Q3 sit under their cascodes at 0.76 VCC less a Vbe, near 0.5 V at 1.9 V.

## Mismatch figures

The rows judge the extracted core. Its figures below are from the startup bench, extracted core with its lead model, over the first 10 fixed-seed samples, the row's, of the runs named under Headroom, with rdelta at 4.45 um.

| Corner | Stage 1 mean, sigma (mA) | Stage 2 mean, sigma (mA) | Power, mean and worst (mW) | Settling, worst (ns) | Stage 1 and 2 at most (mA) |
|---|---|---|---|---|---|
| tt | 10.41, 1.14 (10.9 %) | 19.79, 1.62 (8.2 %) | 69.7, 76.8 | 308 | 13.30, 26.30 |
| slow | 7.28, 0.80 (11.0 %) | 13.91, 1.17 (8.4 %) | 46.8, 51.8 | 307 | 9.32, 18.57 |
| slow_hot | 11.03, 1.17 (10.6 %) | 20.87, 1.63 (7.8 %) | 69.5, 76.2 | 404 | 13.99, 27.48 |
| fast | 8.96, 0.99 (11.0 %) | 16.98, 1.43 (8.4 %) | 63.9, 70.5 | 224 | 11.46, 22.62 |

Over all 30 samples at tt the power has a mean of 73.1 mW, a sigma of 5.2 mW and a worst of 84.7 mW; at slow_hot the settling reaches 425 ns and the stages carry at most 13.99 and 27.48 mA. The extracted netlist holds the eight qa as one device of nx=8: signoff rebuilds each npn13G2 from Magic's single-emitter devices and writes parallel devices that share every net as one device whenever their count equals an Nx of the schematic, here qb's 8, while Magic's own netlist lists the eight apart. These runs therefore draw qa once where the chip has eight, and the spread above is pessimistic against the chip. The draws also fall on the instances in the order of the extracted netlist, so a drawing with other devices gives each seed other draws: with one finger a unit the same ten seeds at tt reached 88.0 mW. S21 from 9 to 11 GHz at slow_hot is at least 15.68 dB in every sample (sample 3), against 16.01 dB with no mismatch (`signoff sim signoff/nisla_front.toml sp --corner slow_hot --samples 10`). With the same rdelta the schematic core gives 8.1 and 8.1 % at tt and a worst power of 79.3 mW (`signoff sim signoff/nisla_front.toml startup --corner tt --samples 10 --schematic`). The core current was lowered by 10 % from the first drawn bias for the power at tt: its nominal 71.2 mW lies about 3.5 sigma of the extracted spread below 90 mW (design note Mismatch power on the extracted core).

## Start-up

The startup bench finds the operating point of two front ends and then powers one with a 10 ns and one with a 1 ms VCC ramp. In some mismatch samples at 85 C and at -40 C the operating point's Newton steps sent an HBT's thermal node to NaN, and ngspice then either stopped or fell back to a transient operating point at the ramps' zero start, which reports the bias core off. The bench therefore sets gmin to 1e-10 S and rshunt to 10 Gohm before its operating point. They raise the stage currents by up to 1.9 uA, 0.009 % (stage 2 at tt; 1.2 uA, 0.006 %, at slow_hot), against the same bench with the option line taken out, extracted core, no mismatch. Self-heating stays on. The core settles in about 300 ns at tt on the extracted core and in up to 425 ns at slow_hot over 30 samples, against 19 ns on the schematic with the former 20 um by 0.5 um mirror, because each mirror unit now has eight times that gate area.
