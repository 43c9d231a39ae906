# lna_core layout

layout/lna_core.py draws lna_core, both cascode stages with their bias, as a klayout.db script and writes build/layout/lna_core.gds. The npn13G2 devices are the kit's own unit cell from sg13g2_pr, one emitter each, and every Nx=10 device is ten such units wired in parallel. MOS devices, rppd resistors and cap_cmim capacitors are SG13_dev PCells. The wiring is fixed by coordinates in the script. The GDS is never committed, so you draw it again with `make layout`.

![The drawn core](lna_core.png)

doc/lna_core.png is written by layout/plot_core.py from the GDS that layout/lna_core.py draws.

## Floorplan

The core is 492 µm by 106 µm with its tap ring, 52152 µm². Signal flows from left to right.

| Region | Contents |
|---|---|
| Lower left | the Q1 row of 20 units with the two qref units of stage 1 at its left end, the 165 fF base-emitter cap, rb1, and the b1, bias1 and e1 stacks |
| Above Q1 | the Q2 row of 10 units, mirrored so that its base bus faces up, the 1 pF bypass cap of cas1 and the cas1 divider on its left, and the c1 stack with rsh1 over its right half |
| Middle | the two 31.6 µm interstage caps with the b2 stack below them, and between them and stage 2 the cas2 divider, rb2 and the bias2 stack |
| Right | the Q3 row of 30 units with the single qref unit of stage 2 at its left end, the mirrored Q4 row above, the three 21 µm bypass caps of cas2 (2 pF together) over the three Q4 groups, and the c2 stack with rsh2 at the right edge |
| Upper left | the bias core, a row of nine npn13G2 units for the delta-Vbe pair, the start-up nmos and rdelta, a channel of Metal3 tracks, and the pmos mirror row in one NWell |
| Edges | the substrate tap ring on gnd, a Metal5 vcc trunk along the upper edge, and Metal3 gnd trunks into the ring |

Each common-emitter row has its base bus on Metal1 below it, its emitter bus on Metal2 through the units' emitter pads, and its collector bus on Metal1 above it. Metal2 straps carry each collector bus up into the emitter pads of the cascode units above. Each cascode collector bus joins a Metal3 sheet over its row.

The emitter returns of Q1 and Q3 are Metal3 sheets as wide as their rows, 129 µm and 196 µm, that run about 18 µm from the emitter bus to a 50 µm and a 100 µm wide stack down at the lower edge. Their inductance adds to Le and Le2, so they are kept short and wide.

## Matching

| Pair | Arrangement |
|---|---|
| qref of stage 1 (Nx=2) and Q1 | two units of the same cell, in the Q1 row and orientation, next to Q1's first unit |
| qref of stage 2 (Nx=1) and Q3 | one unit of the same cell, in the Q3 row and orientation, next to Q3's first unit |
| qa and qb (1:8) | one row of nine, qa fifth, so the single unit sits in the middle of its eight |
| mpb, mpa, mo1, mo2, mon | one row in one NWell, one gate length of 0.5 µm and fingers of 5 µm (5.19 µm for mo2), all in the same orientation |

The bypass caps of both cascode bases sit beside their cascode rows, and the 165 fF cap of Q1 sits between the b1 stack and the Metal5 strap of e1. The mirror references tie collector to base with a Metal2 strap inside their own ring, so the Q1 and Q3 base buses pass under them.

The kit's 32 fingers of mo2 cannot give 166 µm on the 5 nm grid. The schematic's xmo2 is now 166.08 µm (5.19 µm fingers), 0.05 % wider, and says so beside the device.

## Ports

Positions are in µm from the cell's origin. Every RF port is a TopMetal2 stack that reaches the cell's edge, where the lumped inductor outside the core connects.

| Port | Layer | Edge | x | y |
|---|---|---|---|---|
| b1 | TopMetal2 | left | -6 to 10 | 10 to 17 |
| e1 | TopMetal2 | lower | 60 to 110 | -6 to 10 |
| c1 | TopMetal2 | upper | 155 to 167 | 26.3 to 100 |
| b2 | TopMetal2 | lower | 228 to 246 | -6 to 12 |
| e2 | TopMetal2 | lower | 320 to 420 | -6 to 10 |
| c2 | TopMetal2 | right | 467 to 486 | 24 to 36 |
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
| pex | 1038 fF of wiring capacitance, no wire resistance |
| faults | tests/faults/cascode1_bypass_open.patch caught by lvs |

S-parameters come from the sp bench (benches/sp.sp with benches/sp_post.py). The extracted rows are from that run. The schematic rows are from `signoff sim signoff/lna_core.toml sp --corner CORNER --schematic -j 2` on the same tree.

| Corner | Netlist | S21 min, 9 to 11 GHz (dB) | S21 at 9 / 10 / 11 GHz (dB) | S11 max (dB) | mu min |
|---|---|---|---|---|---|
| tt | extracted | 16.46 | 17.70 / 17.15 / 16.46 | -11.70 | 1.074 |
| slow | extracted | 15.90 | 17.13 / 16.60 / 15.90 | -12.69 | 1.068 |
| slow_hot | extracted | 15.49 | 16.74 / 16.20 / 15.49 | -13.82 | 1.067 |
| fast | extracted | 17.11 | 18.33 / 17.78 / 17.11 | -9.18 | 1.083 |
| tt | schematic | 16.52 | 17.42 / 17.03 / 16.52 | -11.28 | 1.074 |
| slow | schematic | 15.99 | 16.84 / 16.48 / 15.99 | -12.95 | 1.069 |
| slow_hot | schematic | 15.55 | 16.42 / 16.05 / 15.55 | -14.56 | 1.067 |
| fast | schematic | 17.16 | 18.08 / 17.67 / 17.16 | -8.51 | 1.083 |

The s21_core row asks for at least 15 dB and is met at every corner, worst at slow_hot with 15.49 dB. Against the schematic, the extracted core gains 0.25 to 0.33 dB at 9 GHz and loses 0.05 to 0.09 dB at 11 GHz. The band's tilt grows as if the added wiring capacitance on c1, b2 and c2 lowered the tanks a little, which was not traced further. Nothing was retuned for the layout. The bench still carries the estimated wire loads of cells/nisla_front.sp beside the extracted capacitance, until the top level drops them.

## What the extraction gives

In the extracted netlist, Q2 comes back whole as xs1_xq2 with nx=10, and so do qa, qb and both qref under their schematic names. Q1a and Q1b, Q3a to Q3c and Q4a to Q4c share all their nets, so they come back as 20, 30 and 30 devices of one emitter each, with no schematic names. A bench that probes @q.x1.xrx.xcore.xs2.xq4a.qnpn13g2[ic], as benches/startup.sp does, finds no such device in the extracted core.
