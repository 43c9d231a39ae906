# Finger-by-finger pmos extraction slowed the transient benches

The extracted core holds each MOS finger as its own device. The bias core's pmos mirror was drawn in fingers of 5 µm (5.19 µm for mo2), so xmo1, xmo2, xmpb and xmpa came back as 88 separate PSP transistors and the whole row as 90 sg13_hv_pmos devices, where the schematic has 6. The front end's transient benches then ran about twice as long on the extracted core as on the schematic, too slow for the 36 test-mode runs in CI.

Each 100 µA unit is now one finger of 20 µm. xmpb and xmpa are one finger each, xmo1 is 12 fingers of 20 µm and xmo2 8 fingers of 20.76 µm, and xmon stays one finger of 5 µm. The row moved to the free space above the interstage caps, right of the c1 port, where the taller fingers fit without growing the core. The extracted core now holds 24 sg13_hv_pmos devices.

| Netlist of lna_core | testmode at tt | Figures |
|---|---|---|
| schematic | 177 s | implied gain 16.68 dB, gain error 0.27 dB |
| extracted, 5 µm fingers | 384 s | implied gain 17.04 dB, gain error 0.27 dB |
| extracted, 20 µm fingers | 197 s | implied gain 17.05 dB, gain error 0.27 dB |

The times are wall times of `signoff sim signoff/nisla_front.toml testmode --corner tt --samples 0 -j 1`, with `--schematic` for the first row, one ngspice thread each, on a machine shared with other jobs. The 5 µm row comes from the commit before the change. On that commit `signoff sim signoff/lna_core.toml sp --corner tt,slow_hot -j 1` gave a worst S21 of 16.83 and 15.88 dB on the extracted core, and the 20 µm fingers give 16.84 and 15.88 dB.
