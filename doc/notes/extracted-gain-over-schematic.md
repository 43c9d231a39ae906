# The extracted core gained over the schematic

In the earlier drawing the extracted core gained 0.33 to 0.40 dB over the schematic. The cause is the wiring capacitance on c1 and b2, which the schematic lacks. It loads the interstage, which Lc1 and rsh1 tune with the interstage caps and Q3's input, and moves its peak into the band. b2's part includes the Metal5 bottom plates of the two interstage caps, which the kit's cap_cmim model leaves out, since it holds only the MIM capacitance and 55 mΩ in series. By the kit's Magic extraction rules (7.136 aF/µm² and 27.5 aF/µm for Metal5) the two plates of 32.8 µm add 22.6 fF to substrate.

The runs below added the earlier drawing's extracted wiring capacitances on c1 and b2 to the schematic as capacitors in cells/lna_core.sp, in scratch copies of the earlier tree (the commit before this redraw), and ran `signoff sim signoff/nisla_front.toml sp --corner tt --samples 0 --schematic` there. The extracted row is the same command without `--schematic`.

| Netlist at tt | Added | S21 at 10 GHz (dB) | S21 min (dB) |
|---|---|---|---|
| schematic | nothing | 16.95 | 16.45 |
| schematic | the Metal5 plates, 22.6 fF from b2 to gnd | 17.04 | 16.57 |
| schematic | the 53.1 fF on c1 | 17.22 | 16.78 |
| schematic | the 75.9 fF on b2 | 17.20 | 16.79 |
| schematic | both, 137.5 fF | 17.48 | 17.13 |
| extracted | all 761 fF | 17.31 | 16.84 |

c1 and b2 alone raise the gain by 0.53 dB at 10 GHz, and the rest of the wiring capacitance, chiefly on b1, e1, c2 and the cascode nodes, takes back about 0.17 dB. The bias is not the cause, because the startup bench gave both stages the same currents on either netlist.
