# Bias

The bias of lna_core is a PTAT reference current (bias_core) copied into two npn13G2 mirrors (active_bias), one for each stage. Each mirror's reference is diode-connected and feeds its stage's base through a 20 ohm rppd and the 5 nH choke outside the core, so each stage sees a stiff base voltage that follows the reference. The core current is Vt ln(8) over rdelta, about 88 uA a branch at tt, and a PMOS mirror copies it into about 1.05 mA for the stage 1 reference and 1.4 mA for the stage 2 reference. The stage currents are then 10.5 mA and 20.3 mA at tt on the extracted core with its lead model, and they rise with temperature so that the gain holds at 85 C.

## Matching

The kit draws one saturation-current factor of about 10 % (one sigma) for each npn13G2 instance, whatever its Nx, so only parallel instances average. Every matched bias device is therefore split into instances.

| Group | Instances | Share of the stage current spread, one sigma |
|---|---|---|
| PTAT pair | 8 of Nx=1 against 8 of Nx=8 | 10 % times the root of 1/8 + 1/8, over ln 8, so 2.4 %, common to both stages |
| Stage 1 reference | 2 of Nx=1 at 0.59 mA, Q1a and Q1b's density | 7 %, and 7 % from Q1a and Q1b themselves |
| Stage 2 reference | 2 of Nx=1 at 0.78 mA, Q3a to Q3c's density | 7 %, and 6 % from Q3a to Q3c themselves |
| PMOS mirror | 20 um by 2 um fingers | small against the others, because the 2 um length gives each finger four times the gate area of the former 0.5 um |

Each reference runs at its RF devices' current density, so the mirror ratio holds over temperature and process without an offset. A reference at a lower density with more instances needs an emitter resistor to make up the Vbe difference, and that multiplies every error of the reference current by about 1 + I R / Vt, which costs more than the extra instances save. The stage 2 reference therefore draws 0.7 mA more than a single instance at 30:1 did.

Each reference takes its base current through xrreference, the mirror ratio times the feed resistor, so that it drops what the feed drops (up to 2 mV at slow_hot, where beta falls to about 250).

The RF devices' own draws are not divided by any of this. A feed resistor of a few Vt would divide them, but it also holds the stage's average current under drive, and input P1dB at slow falls below -10 dBm (the design note Degenerated bias feed lost input compression). A loop that senses each stage's current does the same, so the bias has no loop and no amplifier.

## Mismatch figures

The rows judge the extracted core. Its figures below are from the startup and sp benches of the CI run of `signoff run signoff/nisla_front.toml`, 10 fixed-seed samples at each corner, with rdelta at 4.45 um.

| Corner | Stage 1 mean, sigma (mA) | Stage 2 mean, sigma (mA) | Power, mean and worst (mW) | Settling, worst (ns) | Stage 1 and 2 at most (mA) |
|---|---|---|---|---|---|
| tt | 11.10, 1.41 (12.7 %) | 21.59, 2.30 (10.6 %) | 74.8, 88.0 (sample 7) | 265 | 14.06, 25.70 |
| slow | 7.77, 1.00 (12.9 %) | 15.20, 1.65 (10.8 %) | 50.3, 59.2 | 252 | 9.87, 18.18 |
| slow_hot | 11.73, 1.45 (12.4 %) | 22.65, 2.34 (10.3 %) | 74.4, 87.3 | 336 | 14.76, 26.73 |
| fast | 9.56, 1.23 (12.8 %) | 18.55, 1.98 (10.7 %) | 68.6, 80.5 | 190 | 12.12, 22.17 |

S21 from 9 to 11 GHz at slow_hot is at least 15.53 dB in every sample (sample 9), against 16.00 dB with no mismatch. The extraction returns the eight qa as one device of nx=8, while every other instance comes back alone, so these runs draw qa once where the chip has eight, and the spread above is pessimistic against the chip. With the same rdelta the schematic core gives 7.7 and 8.0 % at tt and a worst power of 78.6 mW (`signoff sim signoff/nisla_front.toml startup --corner tt --samples 10 --schematic`). The core current was lowered by 10 % from the design below so that the extracted samples hold 90 mW (design note Mismatch power on the extracted core).

The figures below are from the startup and sp benches with 10 fixed-seed samples on the schematic core, with rdelta at 4 um, before the core current was lowered and before the drawn core carried this bias. The stage currents are copy 1's currents through Lc1 and Lout at the end of the 10 ns ramp run.

    signoff sim signoff/nisla_front.toml startup --corner fast,tt,slow,slow_hot --samples 10 --schematic
    signoff sim signoff/nisla_front.toml sp --corner slow_hot --samples 10 --schematic

| Corner | Stage 1 mean, sigma (mA) | Stage 2 mean, sigma (mA) | Power, mean and worst (mW) | Settling, worst (ns) |
|---|---|---|---|---|
| tt | 11.98, 0.93 (7.7 %) | 23.40, 1.91 (8.2 %) | 80.7, 88.0 (sample 7) | 198 |
| slow | 8.36, 0.65 (7.8 %) | 16.43, 1.37 (8.3 %) | 54.1, 59.0 | 202 |
| slow_hot | 12.61, 0.94 (7.5 %) | 24.44, 1.89 (7.7 %) | 80.0, 87.0 | 236 |
| fast | 10.36, 0.81 (7.9 %) | 20.20, 1.69 (8.3 %) | 74.1, 80.9 | 166 |

Every one of the 40 samples runs through both ramps, and every operating point agrees with the end of its runs within 0.003 %. With a single-instance reference for each stage and a two-instance PTAT pair, the same bench at tt gave a spread of 13 % and 14 % and a worst power of 92.1 mW (sigma 7.9 mW). S21 from 9 to 11 GHz at slow_hot is at least 15.39 dB in every sample (sample 9), against 15.48 dB with no mismatch.

On that schematic the largest stage currents at slow_hot over both copies of the 10 samples were 14.75 mA (stage 1) and 27.99 mA (stage 2), the figures stage1_max_ma and stage2_max_ma.

## Start-up

The startup bench finds the operating point of two front ends and then powers one with a 10 ns and one with a 1 ms VCC ramp. In some mismatch samples at 85 C and at -40 C the operating point's Newton steps sent an HBT's thermal node to NaN, and ngspice then either stopped or fell back to a transient operating point at the ramps' zero start, which reports the bias core off. The bench therefore sets gmin to 1e-10 S and rshunt to 10 Gohm before its operating point, which moves no current by more than a few nA. Self-heating stays on. The core now settles in about 250 ns at tt on the extracted core, against 19 ns before on the schematic, because the 2 um PMOS mirror has four times the gate capacitance.
