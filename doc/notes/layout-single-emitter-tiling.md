# Single-emitter npn13G2 tiles slowed the extracted core

Every npn13G2 was first drawn as the kit's single-emitter cell from sg13g2_pr, tiled, so each Nx=10 device of the schematic was ten separate transistors. The extracted core held 85 npn13g2 devices, 80 of them with nx=1, where the schematic has 13. On that core the startup bench stopped at slow_hot with "Timestep too small" at 0.28 ms on one of the unit devices, and the p1db bench took 4.3 times as long as on the schematic.

Each npn13G2 is now one device from the kit's SG13_dev PCell, with as many emitters in one base as its Nx. The PCell with 10 emitters, drawn alone in a scratch cell with a substrate tie, passed the kit's DRC deck and LVS and extracted as one device with nx=10, and the redrawn core passes both. The extracted core now holds 13 npn13g2 devices with the schematic's nx. The startup bench runs through at slow_hot, and the p1db bench takes 2.9 times as long as on the schematic. The extracted core still held each MOS finger as its own device, 93 against 10 MOS instances in the schematic, and that was the rest (design note "Finger-by-finger pmos extraction slowed the transient benches").

| Netlist of lna_core | startup at slow_hot | p1db at tt |
|---|---|---|
| schematic | 12 s, settles in 24.9 ns | 273 s, input P1dB -5.75 dBm |
| extracted, single-emitter tiles | stops after 53 s, "Timestep too small" | 1178 s, input P1dB -5.88 dBm |
| extracted, multi-emitter devices | 39 s, settles in 64.5 ns | 783 s, input P1dB -5.74 dBm |

The times are wall times of `signoff sim signoff/nisla_front.toml startup --corner slow_hot -j 1` and `signoff sim signoff/nisla_front.toml p1db --corner tt -j 1`, one ngspice thread each, on a shared machine. The extracted rows come from working copies whose signoff/nisla_front.toml gave lna_core its layout key before the committed configuration did.
