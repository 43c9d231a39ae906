# Model records

Written by doc/model_records.py through `make model-records`, which first fits the model at each corner with `make model CORNER=name` (the model bench on the extracted lna_core and the schematic test_inject and power_detector). Every figure on this page is from the model, except the transistor S21 and two-tone IIP3 quoted beside the model's.

The model is memoryless, so the sweep holds each input level for 0.5 ns at 10 GHz and reads the last 0.3 ns. Beyond each stage's turning point the model holds its output, so levels far past P1dB show the model's limit rather than the circuit's.

## tt

| Stage | Gain (dB) | NF (dB) | Input P1dB (dBm) | c3 (1/V^2) | q3 (1/V^2) | IIP3 (dBm) |
|---|---|---|---|---|---|---|
| 1 | 7.19 | 1.60 | -4.35 | -4.371 | 0.04181 | 4.84 |
| 2 | 10.12 | 2.29 | 2.26 | -0.1474 | 0.1569 | 17.92 |

The model's S21 at 10 GHz is 17.31 dB against 17.31 dB on the transistors, and the sweep below puts its input P1dB at -6.06 dBm. With two tones of -25.0 dBm at 9.95 and 10.05 GHz, the model's IIP3 is 4.01 dBm against 4.34 dBm from the same tones through the transistor front end with the extracted lna_core (benches/model_twotone.sp), 0.33 dB apart.

| Input (dBm) | Output (dBm) | Gain (dB) |
|---|---|---|
| -30.0 | -12.70 | 17.30 |
| -29.0 | -11.70 | 17.30 |
| -28.0 | -10.70 | 17.30 |
| -27.0 | -9.70 | 17.30 |
| -26.0 | -8.70 | 17.30 |
| -25.0 | -7.71 | 17.30 |
| -24.0 | -6.71 | 17.29 |
| -23.0 | -5.71 | 17.29 |
| -22.0 | -4.72 | 17.29 |
| -21.0 | -3.72 | 17.28 |
| -20.0 | -2.73 | 17.27 |
| -19.0 | -1.74 | 17.27 |
| -18.0 | -0.75 | 17.25 |
| -17.0 | 0.24 | 17.24 |
| -16.0 | 1.22 | 17.22 |
| -15.0 | 2.20 | 17.20 |
| -14.0 | 3.17 | 17.17 |
| -13.0 | 4.13 | 17.14 |
| -12.0 | 5.09 | 17.09 |
| -11.0 | 6.03 | 17.03 |
| -10.0 | 6.96 | 16.96 |
| -9.0 | 7.86 | 16.86 |
| -8.0 | 8.72 | 16.73 |
| -7.0 | 9.54 | 16.55 |
| -6.0 | 10.29 | 16.29 |
| -5.0 | 10.94 | 15.94 |
| -4.0 | 11.44 | 15.45 |
| -3.0 | 11.77 | 14.77 |
| -2.0 | 11.99 | 14.00 |
| -1.0 | 12.15 | 13.16 |
| -0.0 | 12.27 | 12.28 |
| 1.0 | 12.37 | 11.37 |
| 2.0 | 12.44 | 10.44 |
| 3.0 | 12.49 | 9.50 |
| 4.0 | 12.54 | 8.54 |
| 5.0 | 12.57 | 7.57 |
| 6.0 | 12.59 | 6.59 |

Two tones at 9.95 and 10.05 GHz, -15 dBm available each:

| Line | Frequency (GHz) | Output (dBm) |
|---|---|---|
| f1 | 9.95 | 1.97 |
| f2 | 10.05 | 1.97 |
| 2f1-f2 | 9.85 | -35.50 |
| 2f2-f1 | 10.15 | -35.49 |
| 3f1-2f2 | 9.75 | -70.64 |
| 3f2-2f1 | 10.25 | -70.58 |

## slow

| Stage | Gain (dB) | NF (dB) | Input P1dB (dBm) | c3 (1/V^2) | q3 (1/V^2) | IIP3 (dBm) |
|---|---|---|---|---|---|---|
| 1 | 6.45 | 1.48 | -6.49 | -8.77 | -0.5641 | 1.81 |
| 2 | 10.30 | 2.16 | 0.78 | -0.4621 | 0.5983 | 12.46 |

The model's S21 at 10 GHz is 16.76 dB against 16.77 dB on the transistors, and the sweep below puts its input P1dB at -8.02 dBm. With two tones of -25.0 dBm at 9.95 and 10.05 GHz, the model's IIP3 is 0.81 dBm against 1.26 dBm from the same tones through the transistor front end with the extracted lna_core (benches/model_twotone.sp), 0.45 dB apart.

| Input (dBm) | Output (dBm) | Gain (dB) |
|---|---|---|
| -30.0 | -13.25 | 16.75 |
| -29.0 | -12.25 | 16.75 |
| -28.0 | -11.26 | 16.75 |
| -27.0 | -10.26 | 16.74 |
| -26.0 | -9.26 | 16.74 |
| -25.0 | -8.27 | 16.74 |
| -24.0 | -7.27 | 16.73 |
| -23.0 | -6.28 | 16.72 |
| -22.0 | -5.29 | 16.71 |
| -21.0 | -4.30 | 16.70 |
| -20.0 | -3.32 | 16.69 |
| -19.0 | -2.33 | 16.67 |
| -18.0 | -1.36 | 16.65 |
| -17.0 | -0.39 | 16.62 |
| -16.0 | 0.58 | 16.58 |
| -15.0 | 1.54 | 16.54 |
| -14.0 | 2.48 | 16.48 |
| -13.0 | 3.41 | 16.42 |
| -12.0 | 4.33 | 16.33 |
| -11.0 | 5.23 | 16.23 |
| -10.0 | 6.10 | 16.10 |
| -9.0 | 6.94 | 15.95 |
| -8.0 | 7.75 | 15.76 |
| -7.0 | 8.52 | 15.52 |
| -6.0 | 9.23 | 15.24 |
| -5.0 | 9.87 | 14.87 |
| -4.0 | 10.35 | 14.35 |
| -3.0 | 10.65 | 13.65 |
| -2.0 | 10.86 | 12.86 |
| -1.0 | 11.00 | 12.00 |
| -0.0 | 11.12 | 11.12 |
| 1.0 | 11.20 | 10.20 |
| 2.0 | 11.28 | 9.28 |
| 3.0 | 11.32 | 8.32 |
| 4.0 | 11.36 | 7.36 |
| 5.0 | 11.39 | 6.39 |
| 6.0 | 11.42 | 5.42 |

Two tones at 9.95 and 10.05 GHz, -15 dBm available each:

| Line | Frequency (GHz) | Output (dBm) |
|---|---|---|
| f1 | 9.95 | 1.14 |
| f2 | 10.05 | 1.14 |
| 2f1-f2 | 9.85 | -31.45 |
| 2f2-f1 | 10.15 | -31.45 |
| 3f1-2f2 | 9.75 | -60.82 |
| 3f2-2f1 | 10.25 | -60.75 |

## fast

| Stage | Gain (dB) | NF (dB) | Input P1dB (dBm) | c3 (1/V^2) | q3 (1/V^2) | IIP3 (dBm) |
|---|---|---|---|---|---|---|
| 1 | 8.13 | 1.04 | -2.59 | -5.596 | 1.207 | 3.67 |
| 2 | 9.82 | 1.66 | 3.23 | -0.1639 | 0.3121 | 15.78 |

The model's S21 at 10 GHz is 17.94 dB against 17.94 dB on the transistors, and the sweep below puts its input P1dB at -6.28 dBm. With two tones of -25.0 dBm at 9.95 and 10.05 GHz, the model's IIP3 is 2.47 dBm against 2.40 dBm from the same tones through the transistor front end with the extracted lna_core (benches/model_twotone.sp), 0.07 dB apart.

| Input (dBm) | Output (dBm) | Gain (dB) |
|---|---|---|
| -30.0 | -12.07 | 17.94 |
| -29.0 | -11.07 | 17.94 |
| -28.0 | -10.07 | 17.93 |
| -27.0 | -9.07 | 17.93 |
| -26.0 | -8.07 | 17.93 |
| -25.0 | -7.08 | 17.93 |
| -24.0 | -6.08 | 17.92 |
| -23.0 | -5.08 | 17.92 |
| -22.0 | -4.09 | 17.91 |
| -21.0 | -3.10 | 17.91 |
| -20.0 | -2.11 | 17.90 |
| -19.0 | -1.12 | 17.89 |
| -18.0 | -0.13 | 17.87 |
| -17.0 | 0.85 | 17.85 |
| -16.0 | 1.83 | 17.83 |
| -15.0 | 2.80 | 17.81 |
| -14.0 | 3.77 | 17.77 |
| -13.0 | 4.73 | 17.73 |
| -12.0 | 5.67 | 17.68 |
| -11.0 | 6.61 | 17.61 |
| -10.0 | 7.52 | 17.53 |
| -9.0 | 8.42 | 17.42 |
| -8.0 | 9.28 | 17.28 |
| -7.0 | 10.11 | 17.11 |
| -6.0 | 10.87 | 16.88 |
| -5.0 | 11.55 | 16.56 |
| -4.0 | 12.06 | 16.07 |
| -3.0 | 12.37 | 15.38 |
| -2.0 | 12.59 | 14.60 |
| -1.0 | 12.74 | 13.75 |
| -0.0 | 12.87 | 12.87 |
| 1.0 | 12.95 | 11.95 |
| 2.0 | 13.01 | 11.01 |
| 3.0 | 13.06 | 10.06 |
| 4.0 | 13.08 | 9.09 |
| 5.0 | 13.10 | 8.10 |
| 6.0 | 13.11 | 7.12 |

Two tones at 9.95 and 10.05 GHz, -15 dBm available each:

| Line | Frequency (GHz) | Output (dBm) |
|---|---|---|
| f1 | 9.95 | 2.54 |
| f2 | 10.05 | 2.54 |
| 2f1-f2 | 9.85 | -33.01 |
| 2f2-f1 | 10.15 | -32.96 |
| 3f1-2f2 | 9.75 | -70.79 |
| 3f2-2f1 | 10.25 | -70.50 |
