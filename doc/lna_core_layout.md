# lna_core layout

layout/lna_core.py draws lna_core, both cascode stages with their bias, as a klayout.db script and writes build/layout/lna_core.gds. Each npn13G2 is one device with as many emitters as its Nx in the schematic, drawn by the kit's SG13_dev PCell npn13G2: one base and one collector with Nx emitter stripes 1.85 µm apart, each 0.07 µm by 0.9 µm as in the kit's single-emitter cell. MOS devices, rppd resistors and cap_cmim capacitors are SG13_dev PCells too. The wiring is fixed by coordinates in the script. The GDS is never committed, so you draw it again with `make layout`.

![The drawn core](lna_core.png)

doc/lna_core.png is written by layout/plot_core.py from the GDS that layout/lna_core.py draws.

## Floorplan

The core is 362 µm by 106 µm with its tap ring, 38372 µm². Signal flows from left to right.

| Region | Contents |
|---|---|
| Lower middle left | the stage 1 row of qref (Nx=2), Q1a and Q1b (Nx=10 each) from left to right, the b1 stack, the 165 fF base-emitter cap and the e1 stack below it |
| Above Q1 | Q2 (Nx=10) over Q1b, mirrored so that its base bus faces up, with the c1 stack and rsh1 over its right end, and to its left the 1 pF bypass cap of cas1 and the cas1 divider |
| Left | rb1 and the bias1 stack |
| Middle | the two 31.6 µm interstage caps with the b2 stack below them, and between them and stage 2 the cas2 divider, rb2 and the bias2 stack |
| Right | the stage 2 row of qref (Nx=1) and Q3a to Q3c (Nx=10 each), the mirrored Q4a to Q4c above them, the three 21 µm bypass caps of cas2 (2 pF together) over the three Q4 devices, and the c2 stack with rsh2 at the right edge |
| Upper left | the bias core, qb (Nx=8) and qa (Nx=1) in one row, the start-up nmos with a substrate tie below them, rdelta, a channel of Metal3 tracks, and the pmos mirror row in one NWell |
| Edges | the substrate tap ring on gnd, a Metal5 vcc trunk along the upper edge, and Metal3 gnd trunks into the ring |

Each common-emitter row has its base bus on Metal1 below it, its emitter bus on Metal2 through the devices' emitter bars, and its collector bus on Metal1 above it, with a Metal1 finger from each emitter's base and collector contacts to the buses. Metal2 straps, one over each cascode emitter, carry each collector bus up into the emitter bar of the cascode device above. Each cascode collector bus joins a Metal3 sheet over its row through stacks between the straps and at the device ends.

The emitter returns of Q1 and Q3 are Metal3 sheets as wide as their rows, 42 µm and 65 µm, that run about 18 µm from the emitter bus to a stack of the same width down at the lower edge. Their inductance adds to Le and Le2, so they are kept short and wide.

## Matching

| Pair | Arrangement |
|---|---|
| qref of stage 1 (Nx=2) and Q1a, Q1b | the same PCell with the same emitter stripe and pitch, in the Q1 row and orientation, its last emitter 6.7 µm from Q1a's first |
| qref of stage 2 (Nx=1) and Q3a to Q3c | the same PCell with the same emitter stripe, in the Q3 row and orientation, 6.7 µm from Q3a's first emitter |
| qa and qb (1:8) | one row in the same orientation, with all nine emitter stripes on one line, qa 6.7 µm right of qb's last emitter |
| mpb, mpa, mo1, mo2, mon | one row in one NWell, one gate length of 0.5 µm and fingers of 5 µm (5.19 µm for mo2), all in the same orientation |

qb's eight emitters share one base, so qa cannot sit among them as it did among eight unit cells, and the pair is no longer common-centroid. qa's emitter is 13.2 µm from the centre of qb's eight, so a gradient along the row shifts their Vbe difference. The bypass caps of both cascode bases sit beside their cascode devices, and the 165 fF cap of Q1 sits between the b1 stack and the Metal5 strap of e1. The mirror references tie collector to base with a Metal2 strap beside their last emitter, so the Q1 and Q3 base buses pass under them.

The kit's 32 fingers of mo2 cannot give 166 µm on the 5 nm grid. The schematic's xmo2 is now 166.08 µm (5.19 µm fingers), 0.05 % wider, and says so beside the device.

## Ports

Positions are in µm from the cell's origin. Every RF port is a TopMetal2 stack that reaches the cell's edge, where the lumped inductor outside the core connects.

| Port | Layer | Edge | x | y |
|---|---|---|---|---|
| b1 | TopMetal2 | lower | 84 to 92 | -6 to 17 |
| e1 | TopMetal2 | lower | 108.73 to 150.57 | -6 to 10 |
| c1 | TopMetal2 | upper | 155 to 167 | 26.3 to 100 |
| b2 | TopMetal2 | lower | 228 to 246 | -6 to 12 |
| e2 | TopMetal2 | lower | 267.78 to 332.97 | -6 to 10 |
| c2 | TopMetal2 | right | 337 to 356 | 24 to 36 |
| bias1 | TopMetal2 | left | -6 to 10 | 30.63 to 37 |
| bias2 | TopMetal2 | lower | 250.02 to 258 | -6 to 7.87 |
| vcc | TopMetal2 | upper | 200 to 210 | 89 to 100 |
| gnd | Metal3 of the tap ring | left | -5.7 to -4.3 | 40 to 44 |

The tap ring is Activ and pSD with contacts, Metal1, Metal2 and Metal3, 2 µm wide. It is the only ground, and every ground of the core joins it.

## Commands

| Command | What it does |
|---|---|
| `make layout` | draws build/layout/lna_core.gds |
| `make core` | draws the core, runs `signoff extract signoff/lna_core.toml lna_core` and simulates the sp bench on the extracted core at tt |
| `signoff run signoff/lna_core.toml --only drc,lvs -j 2` | the kit's DRC deck and the LVS match |
| `signoff run signoff/lna_core.toml -j 2` | every check, with the s21_core row at four corners and the planted fault |
| `$PYTHON_EXE layout/plot_core.py` | writes doc/lna_core.png |

Run `make layout` before `make test` or `make signoff`, because signoff builds nothing and the lna_core configuration reads the GDS.

## Results

From one run of `signoff run signoff/lna_core.toml -j 2` on this tree, which ended in SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no marker in the kit's main and extra rules |
| lvs | 38 devices and 10 ports match |
| pex | 737 fF of wiring capacitance, no wire resistance |
| faults | tests/faults/cascode1_bypass_open.patch caught by lvs |

S-parameters come from the sp bench (benches/sp.sp with benches/sp_post.py). The extracted rows are from that run. The schematic rows are from `signoff sim signoff/lna_core.toml sp --corner CORNER --schematic -j 2` on the same tree.

| Corner | Netlist | S21 min, 9 to 11 GHz (dB) | S21 at 9 / 10 / 11 GHz (dB) | S11 max (dB) | mu min |
|---|---|---|---|---|---|
| tt | extracted | 16.86 | 17.73 / 17.35 / 16.86 | -11.57 | 1.074 |
| slow | extracted | 16.32 | 17.14 / 16.80 / 16.32 | -12.82 | 1.068 |
| slow_hot | extracted | 15.89 | 16.73 / 16.38 / 15.89 | -14.13 | 1.067 |
| fast | extracted | 17.51 | 18.38 / 18.00 / 17.51 | -8.92 | 1.083 |
| tt | schematic | 16.52 | 17.42 / 17.03 / 16.52 | -11.28 | 1.074 |
| slow | schematic | 15.99 | 16.84 / 16.48 / 15.99 | -12.95 | 1.069 |
| slow_hot | schematic | 15.55 | 16.42 / 16.05 / 15.55 | -14.56 | 1.067 |
| fast | schematic | 17.16 | 18.08 / 17.67 / 17.16 | -8.51 | 1.083 |
The s21_core row asks for at least 15 dB and is met at every corner, worst at slow_hot with 15.89 dB. Against the schematic, the extracted core gains 0.30 to 0.35 dB across the band at every corner. The startup bench gives both stages the same currents at slow_hot on either netlist, so the gain does not come from the bias, and its cause was not traced. Nothing was retuned for the layout. The bench still carries the estimated wire loads of cells/nisla_front.sp beside the extracted capacitance, until the top level drops them.

## What the extraction gives

`signoff extract signoff/lna_core.toml lna_core` writes build/extracted/lna_core.spice with 13 npn13g2 devices, as many as the schematic has, each with the schematic's nx. Q2 comes back whole as xs1_xq2 with nx=10, and so do qa (nx=1), qb (nx=8) and both qref (nx=2 and nx=1) under their schematic names. Q1a and Q1b, Q3a to Q3c and Q4a to Q4c share all their nets, so they come back as 2, 3 and 3 devices of nx=10 with no schematic names. A bench that probes @q.x1.xrx.xcore.xs2.xq4a.qnpn13g2[ic] finds no such device in the extracted core.

Each npn13G2 was first drawn as the kit's single-emitter cell from sg13g2_pr, ten cells for each Nx=10 device. That core extracted as 85 devices, 80 of them with nx=1, and the front end's benches on it ran slower and failed at slow_hot. The design note "Single-emitter npn13G2 tiles slowed the extracted core" gives the bench times on the schematic and on both drawings.

## Front-end benches on the extracted core

These runs gave lna_core its layout key in a working copy of signoff/nisla_front.toml. The committed configuration still simulates the schematic of lna_core.

| Command | Wall time | Figures |
|---|---|---|
| `signoff sim signoff/nisla_front.toml startup --corner slow_hot -j 1` | 39 s | settles in 64.5 ns, 76.58 mW, stage currents 12.69 and 23.66 mA, largest Vce 1.36 V |
| `signoff sim signoff/nisla_front.toml p1db --corner tt -j 1` | 783 s | input P1dB -5.74 dBm, peak Vcb 2.11 V |
