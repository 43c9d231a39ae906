# Model records

Written by doc/model_records.py through `make model-records`, which first fits the model at each corner with `make model CORNER=name` (the model bench on the extracted lna_core and the schematic test_inject and power_detector). Every figure on this page is from the model, except the transistor S21 and two-tone IIP3 quoted beside the model's.

The model is memoryless, so the sweep holds each input level for 0.5 ns at 10 GHz and reads the last 0.3 ns. Beyond each stage's turning point the model holds its output, so levels far past P1dB show the model's limit rather than the circuit's.

## tt

| Stage | Gain (dB) | NF (dB) | Input P1dB (dBm) | c3 (1/V^2) | q3 (1/V^2) | IIP3 (dBm) |
|---|---|---|---|---|---|---|
| 1 | 7.17 | 1.80 | -3.58 | -5.107 | -0.171 | 4.17 |
| 2 | 10.09 | 2.22 | 2.14 | -0.1583 | 0.1593 | 17.74 |

The model's S21 at 10 GHz is 17.27 dB against 17.29 dB on the transistors, and the sweep below puts its input P1dB at -6.15 dBm. With two tones of -25.0 dBm at 9.95 and 10.05 GHz, the model's IIP3 is 3.48 dBm against 3.59 dBm from the same tones through the transistor front end with the extracted lna_core (benches/model_twotone.sp), 0.11 dB apart.

| Input (dBm) | Output (dBm) | Gain (dB) |
|---|---|---|
| -30.0 | -12.74 | 17.26 |
| -29.0 | -11.74 | 17.26 |
| -28.0 | -10.74 | 17.26 |
| -27.0 | -9.74 | 17.26 |
| -26.0 | -8.74 | 17.26 |
| -25.0 | -7.75 | 17.26 |
| -24.0 | -6.75 | 17.25 |
| -23.0 | -5.75 | 17.25 |
| -22.0 | -4.76 | 17.24 |
| -21.0 | -3.76 | 17.24 |
| -20.0 | -2.77 | 17.23 |
| -19.0 | -1.78 | 17.22 |
| -18.0 | -0.80 | 17.21 |
| -17.0 | 0.19 | 17.19 |
| -16.0 | 1.17 | 17.17 |
| -15.0 | 2.14 | 17.15 |
| -14.0 | 3.11 | 17.12 |
| -13.0 | 4.07 | 17.08 |
| -12.0 | 5.02 | 17.03 |
| -11.0 | 5.96 | 16.97 |
| -10.0 | 6.88 | 16.89 |
| -9.0 | 7.78 | 16.78 |
| -8.0 | 8.65 | 16.65 |
| -7.0 | 9.47 | 16.47 |
| -6.0 | 10.23 | 16.23 |
| -5.0 | 10.89 | 15.89 |
| -4.0 | 11.37 | 15.37 |
| -3.0 | 11.67 | 14.67 |
| -2.0 | 11.88 | 13.88 |
| -1.0 | 12.03 | 13.03 |
| -0.0 | 12.15 | 12.15 |
| 1.0 | 12.24 | 11.24 |
| 2.0 | 12.31 | 10.31 |
| 3.0 | 12.36 | 9.36 |
| 4.0 | 12.40 | 8.40 |
| 5.0 | 12.43 | 7.44 |
| 6.0 | 12.46 | 6.46 |

Two tones at 9.95 and 10.05 GHz, -15 dBm available each:

| Line | Frequency (GHz) | Output (dBm) |
|---|---|---|
| f1 | 9.95 | 1.90 |
| f2 | 10.05 | 1.90 |
| 2f1-f2 | 9.85 | -35.06 |
| 2f2-f1 | 10.15 | -35.06 |
| 3f1-2f2 | 9.75 | -84.54 |
| 3f2-2f1 | 10.25 | -84.10 |

## slow

| Stage | Gain (dB) | NF (dB) | Input P1dB (dBm) | c3 (1/V^2) | q3 (1/V^2) | IIP3 (dBm) |
|---|---|---|---|---|---|---|
| 1 | 6.41 | 1.69 | -5.91 | -10.1 | -1.096 | 1.18 |
| 2 | 10.28 | 2.08 | 0.74 | -0.6139 | 0.5923 | 11.94 |

The model's S21 at 10 GHz is 16.69 dB against 16.72 dB on the transistors, and the sweep below puts its input P1dB at -8.37 dBm. With two tones of -25.0 dBm at 9.95 and 10.05 GHz, the model's IIP3 is 0.20 dBm against 0.61 dBm from the same tones through the transistor front end with the extracted lna_core (benches/model_twotone.sp), 0.41 dB apart.

| Input (dBm) | Output (dBm) | Gain (dB) |
|---|---|---|
| -30.0 | -13.32 | 16.69 |
| -29.0 | -12.32 | 16.68 |
| -28.0 | -11.32 | 16.68 |
| -27.0 | -10.33 | 16.68 |
| -26.0 | -9.33 | 16.67 |
| -25.0 | -8.34 | 16.67 |
| -24.0 | -7.34 | 16.66 |
| -23.0 | -6.35 | 16.65 |
| -22.0 | -5.36 | 16.64 |
| -21.0 | -4.38 | 16.63 |
| -20.0 | -3.39 | 16.61 |
| -19.0 | -2.41 | 16.59 |
| -18.0 | -1.44 | 16.56 |
| -17.0 | -0.47 | 16.53 |
| -16.0 | 0.49 | 16.49 |
| -15.0 | 1.44 | 16.44 |
| -14.0 | 2.38 | 16.38 |
| -13.0 | 3.30 | 16.30 |
| -12.0 | 4.21 | 16.21 |
| -11.0 | 5.10 | 16.10 |
| -10.0 | 5.96 | 15.97 |
| -9.0 | 6.81 | 15.81 |
| -8.0 | 7.62 | 15.63 |
| -7.0 | 8.42 | 15.42 |
| -6.0 | 9.18 | 15.18 |
| -5.0 | 9.88 | 14.88 |
| -4.0 | 10.35 | 14.35 |
| -3.0 | 10.65 | 13.65 |
| -2.0 | 10.85 | 12.85 |
| -1.0 | 10.99 | 12.00 |
| -0.0 | 11.12 | 11.12 |
| 1.0 | 11.20 | 10.20 |
| 2.0 | 11.28 | 9.28 |
| 3.0 | 11.33 | 8.33 |
| 4.0 | 11.36 | 7.37 |
| 5.0 | 11.39 | 6.39 |
| 6.0 | 11.42 | 5.43 |

Two tones at 9.95 and 10.05 GHz, -15 dBm available each:

| Line | Frequency (GHz) | Output (dBm) |
|---|---|---|
| f1 | 9.95 | 1.01 |
| f2 | 10.05 | 1.01 |
| 2f1-f2 | 9.85 | -31.10 |
| 2f2-f1 | 10.15 | -31.10 |
| 3f1-2f2 | 9.75 | -55.81 |
| 3f2-2f1 | 10.25 | -55.79 |

## fast

| Stage | Gain (dB) | NF (dB) | Input P1dB (dBm) | c3 (1/V^2) | q3 (1/V^2) | IIP3 (dBm) |
|---|---|---|---|---|---|---|
| 1 | 8.14 | 1.20 | -1.87 | -6.923 | 1.049 | 2.80 |
| 2 | 9.76 | 1.62 | 3.15 | -0.2165 | 0.3872 | 14.78 |

The model's S21 at 10 GHz is 17.91 dB against 17.92 dB on the transistors, and the sweep below puts its input P1dB at -6.95 dBm. With two tones of -25.0 dBm at 9.95 and 10.05 GHz, the model's IIP3 is 1.63 dBm against 1.54 dBm from the same tones through the transistor front end with the extracted lna_core (benches/model_twotone.sp), 0.09 dB apart.

| Input (dBm) | Output (dBm) | Gain (dB) |
|---|---|---|
| -30.0 | -12.10 | 17.90 |
| -29.0 | -11.10 | 17.90 |
| -28.0 | -10.11 | 17.90 |
| -27.0 | -9.11 | 17.90 |
| -26.0 | -8.11 | 17.89 |
| -25.0 | -7.11 | 17.89 |
| -24.0 | -6.12 | 17.88 |
| -23.0 | -5.12 | 17.88 |
| -22.0 | -4.13 | 17.87 |
| -21.0 | -3.14 | 17.86 |
| -20.0 | -2.15 | 17.85 |
| -19.0 | -1.17 | 17.84 |
| -18.0 | -0.18 | 17.82 |
| -17.0 | 0.80 | 17.80 |
| -16.0 | 1.77 | 17.77 |
| -15.0 | 2.73 | 17.74 |
| -14.0 | 3.69 | 17.70 |
| -13.0 | 4.64 | 17.64 |
| -12.0 | 5.57 | 17.58 |
| -11.0 | 6.49 | 17.50 |
| -10.0 | 7.39 | 17.40 |
| -9.0 | 8.27 | 17.27 |
| -8.0 | 9.11 | 17.11 |
| -7.0 | 9.92 | 16.92 |
| -6.0 | 10.67 | 16.68 |
| -5.0 | 11.36 | 16.36 |
| -4.0 | 11.91 | 15.91 |
| -3.0 | 12.24 | 15.25 |
| -2.0 | 12.47 | 14.47 |
| -1.0 | 12.64 | 13.65 |
| -0.0 | 12.78 | 12.79 |
| 1.0 | 12.86 | 11.86 |
| 2.0 | 12.93 | 10.93 |
| 3.0 | 13.00 | 10.00 |
| 4.0 | 13.00 | 9.01 |
| 5.0 | 13.04 | 8.05 |
| 6.0 | 13.08 | 7.09 |

Two tones at 9.95 and 10.05 GHz, -15 dBm available each:

| Line | Frequency (GHz) | Output (dBm) |
|---|---|---|
| f1 | 9.95 | 2.42 |
| f2 | 10.05 | 2.42 |
| 2f1-f2 | 9.85 | -31.64 |
| 2f2-f1 | 10.15 | -31.60 |
| 3f1-2f2 | 9.75 | -64.66 |
| 3f2-2f1 | 10.25 | -64.53 |
