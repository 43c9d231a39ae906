# lna_core layout

layout/lna_core.py draws lna_core, both cascode stages with their bias, as a klayout.db script and writes build/layout/lna_core.gds. Each npn13G2 is one device with as many emitters as its Nx in the schematic, drawn by the kit's SG13_dev PCell npn13G2: one base and one collector with Nx emitter stripes 1.85 µm apart, each 0.07 µm by 0.9 µm as in the kit's single-emitter cell. MOS devices, rppd resistors and cap_cmim capacitors are SG13_dev PCells too. The wiring is fixed by coordinates in the script. The GDS is never committed, so you draw it again with `make layout`. The script also writes build/layout/lna_core_nofill.gds, the same drawing with the kit's fill exclusion for chip assembly (section Fill exclusion). The plan drew each npn13G2 from the kit's single-emitter cell, because the kit's npn generator was expected to give GDS that the DRC deck refuses. The SG13_dev PCell passed the kit's DRC deck and LVS here with 1, 2, 8 and 10 emitters, so the core uses it (design note "Single-emitter npn13G2 tiles slowed the extracted core").

![The drawn core](lna_core.png)

doc/lna_core.png is written by layout/plot_core.py from the GDS that layout/lna_core.py draws.

## Floorplan

The core is 362 µm by 106 µm with its tap ring, 38372 µm². Signal flows from left to right.

| Region | Contents |
|---|---|
| Lower middle left | the stage 1 row of its two references (Nx=1 each), Q1a and Q1b (Nx=10 each) from left to right, the references' compensation resistor between them and the b1 stack, the 165 fF base-emitter cap and the e1 stack below them |
| Above Q1 | Q2 (Nx=10) over Q1b, mirrored so that its base bus faces up, with the c1 stack and rsh1 over its right end, the 1 pF bypass cap of cas1 directly above it, and further left the cas1 divider |
| Left | rb1 and the bias1 stack |
| Middle | the two 31.6 µm interstage caps with the b2 stack below them, and between them and stage 2 the cas2 divider, rb2 and the bias2 stack |
| Right | the stage 2 row of its two references (Nx=1 each) with their compensation resistor on the left, and Q3a to Q3c (Nx=10 each), the mirrored Q4a to Q4c above them, the three 21 µm bypass caps of cas2 (2 pF together) over the three Q4 devices, and the c2 stack with rsh2 at the right edge |
| Upper left | the bias core's delta-Vbe pair, eight qa (Nx=1) and eight qb (Nx=8) in two like rows, the cas1 divider right of them, the start-up nmos with a substrate tie below them, rdelta, a channel of Metal3 tracks that runs right to the pmos row, and above the channel a small NWell with mon and the start-up pull-up |
| Upper middle | the bias core's pmos row in one NWell, under the right edge of the c1 port and above the interstage caps, with from left to right mo1, mpb, mpa and mo2 |
| Edges | the substrate tap ring on gnd, a Metal5 vcc trunk along the upper edge, and Metal3 gnd trunks into the ring |

Each common-emitter row has its bases on a plate of Metal1 and Metal2 below it, 4.5 µm high, and its collectors on a plate above it, 4.3 µm high, with Via1 over its whole area. Stage 1's collector plate carries Metal1 to Metal4, stage 2's Metal1 and Metal2. The emitters join on the devices' Metal2 emitter bars. In stage 2 a Metal2 strap 1 µm wide over each cascode emitter carries the collector plate up into the emitter bar of the cascode device above, and the Q4 collectors lie on a Metal1 plate with a column of Via1 and Via2 beside every emitter, up to an output sheet of Metal3 to TopMetal2 over the row, which ends in the port stack. In stage 1 the straps are Metal3 and Metal4, 1 µm wide, at each emitter of Q2 and one more left of it, and they end on Metal3 and Metal4 bars over Q2's emitter bar, joined to it by Via2. Metal2 is then free to join the Q2 collectors, which lie on a Metal1 strip 1.5 µm high under the device's collector contacts and a Metal2 plate 4.3 µm high. A column of Via2 to Via4 beside every emitter, between the straps, carries them to the output sheet of Metal5 to TopMetal2, with Metal3 and Metal4 above the emitter bar and at the ends. The Q1a current reaches the straps over Q1b through the collector plate, so Q2 can sit over Q1b alone. Each column is 0.37 µm wide, one cut across, and stands 0.24 µm from the 1 µm straps on either side, and the Metal2 plates and the Metal3 and Metal4 sheets keep 0.24 µm from the emitter bars beside them (section Wide-line spacing).

The pmos row draws each unit of about 98 µA as two upright fingers of about 20 µm with a 2 µm gate, with the sources low on a Metal2 bus to VCC and the drains high. All gates meet one Metal1 bar above the row. mo1's fingers of 20.85 µm and mo2's of 21.14 µm start that much lower, so that they reach the same bar. The Metal3 tracks of the bias core channel cross the row between the source and drain ends, and each drain reaches its track through a Metal4 drop. The NWell is tied to VCC by an ntap1 along the top of the row, which a Metal1 to Metal5 stack joins to the VCC trunk, by a second ntap1 along the foot of the row and by a short one at its left end. The foot of a 20 µm finger lies more than 20 µm from the upper tie, which LU.a does not allow, so the lower tie is needed. A Metal5 column at the row's left end carries the source bus and the lower tie up to the VCC trunk. mon and the start-up pull-up, which no longer fit in the row with 2 µm gates, stand in a small NWell of their own above the channel, tied to VCC by its own ntap1 and a stack up to the VCC trunk. The row's left end lies under the c1 port's TopMetal2, and the channel's Metal3 tracks pass under that port on their way to the row. Their capacitance to c1 is in the extracted core. The source bus is filled with Metal2 down to the lower tie and has a Metal3 band under it, and the two mirror outputs have wider drain bars, drops and tracks (section Current density).

The emitter returns of Q1 and Q3 are Metal3 sheets as wide as their rows, 42 µm and 65 µm, that run about 18 µm from the emitter bus to a stack of the same width down at the lower edge. Their inductance adds to Le and Le2, so they are kept short and wide.

## Matching

| Pair | Arrangement |
|---|---|
| the two references of stage 1 (Nx=1 each) and Q1a, Q1b | the same PCell with the same emitter stripe and pitch, in the Q1 row and orientation, 6.7 µm apart and the second 6.7 µm from Q1a's first emitter |
| the two references of stage 2 (Nx=1 each) and Q3a to Q3c | the same, in the Q3 row and orientation, the second 6.7 µm from Q3a's first emitter |
| qa1 to qa8 (Nx=1) and qb1 to qb8 (Nx=8) | two rows of eight in the same orientation, each in the order A B B A A B B A, with A a qa and B a qb, one row 16.5 µm above the other and both aligned, so that the qa and the qb share one centroid in both directions |
| mpb, mpa, mo1, mo2 | one row in one NWell, one gate length of 2 µm and two fingers of about 20 µm a unit, all in the same orientation, with the reference fingers of mpb and mpa between mo1's 24 fingers and mo2's 32 |
| mon | two fingers of 5 µm by 2 µm in the same orientation, in the small well above the channel |

The eight qb and the eight qa share one base bus in each row, and each device's collector and emitter reach their tracks through their own drops, the second row's at other emitters than the first's. The mirror fingers are not interleaved, since each device is one PCell, and the row has no dummies. The 1 pF bypass cap of cascode base 1 sits directly above Q2, 2 µm above its base bus, and the three bypass caps of cascode base 2 sit above Q4a to Q4c. The 165 fF cap of Q1 sits between the b1 stack and the Metal5 strap of e1. Each pair of references has its bases on a Metal1 bus below it and its compensation resistor (rppd 1 µm by 0.5 µm for stage 1, by 0.9 µm for stage 2) beside it, from that bus up to the collector bus. The Q1 and Q3 base buses pass under the references on Metal2 alone.

The layout draws xmo1 as 500.4 µm and xmo2 as 676.48 µm, 0.08 % and 0.01 % over the schematic's 500 µm and 676.4 µm, so that each finger lies on the 5 nm grid, and says so beside the devices. lvs compares widths within 1 %. The pmos devices stand at least 2.22 µm apart in Activ, so that the ThickGateOx the PCell draws around each of them keeps the 0.86 µm of TGO.e.

## Current density

The kit's limits are those of the SG13G2 Process Specification, section 2.15 "Maximum Current Densities", for 11 years at 105 °C: 1 mA/µm on Metal1, 2 mA/µm on Metal2 to Metal5, 15 mA/µm on TopMetal1 and 16 mA/µm on TopMetal2, 0.4 mA a cut of Via1 to Via4, 1.4 mA a TopVia1 cut and 10 mA a TopVia2 cut. signoff does not check current density, so the project checks it itself with `make density` (layout/density.py), which CI runs. Run it after `make layout`.

### Design currents

Each stage is sized for mean plus three sigma of its own current at fast, 85 °C and 1.9 V (the crossing fast_hot_low of signoff/crossings/crossings.toml), with margin beyond it. The stage currents are higher at 2.1 V on the same process and temperature, which these runs do not cover.

| Stage | Corner | Mean (mA) | Sigma (mA) | Mean plus 3 sigma (mA) | Largest sample (mA) | Design current (mA) |
|---|---|---|---|---|---|---|
| 1 | fast_hot_low | 13.71 | 1.36 | 17.8 | 16.91 | 22 |
| 2 | fast_hot_low | 27.61 | 2.93 | 36.4 | 32.08 | 42 |
| 1 | slow_hot | 11.11 | 1.31 | 15.0 | 14.76 | |
| 2 | slow_hot | 21.34 | 2.41 | 28.6 | 26.06 | |

The figures are stage1_ma and stage2_ma of the startup bench, extracted core with the lead model, over 20 mismatch samples: the fast_hot_low rows from `signoff sim signoff/crossings/crossings.toml startup --corner fast_hot_low --samples 20 -j 2` on this tree, and the slow_hot rows from `signoff sim signoff/nisla_front.toml startup --corner slow_hot --samples 20 -j 2` on the drawing before the collectors were redrawn. The bench's second copy of the front end, whose stage currents its log also prints, gives a mean plus three sigma of 19.5 and 34.3 mA at fast_hot_low. The design currents stand at least 13 % above three sigma in either copy, so that a run with other seeds, whose sigma may come out larger, still finds the core within its limits. The bias core's branches are sized for 1.5 times their tt currents of the schematic, 1.8 mA for iref1 (1.17 mA), 2.33 mA for iref2 (1.55 mA), 1.17 mA for each stage 2 reference and 4.4 mA for the whole pmos row (2.92 mA). Stage 1's references are sized for 1.0 mA each, above 1.5 times their 0.59 mA, for the mismatch between the two.

### Solved stages

The current does not spread evenly over a plate that feeds several via stacks, and the first strap of a row fed from one end carries more than the average. layout/density.py therefore cuts each stage's metals and cuts out of the drawn GDS on a 0.1 µm grid and solves them as a resistor network, with the sheet resistances of section 2.13 (110 mΩ on Metal1, 88 mΩ on Metal2 to Metal5, 18 and 11 mΩ on the top metals) and the cut resistances of section 2.14 (9 Ω a cut of Via1 to Via4, 2.2 Ω a TopVia1, 1.1 Ω a TopVia2). A cell at a shape's edge conducts by the share of it that the shape covers. The design current enters at each device's collector strip, leaves at each cascode emitter pad, evenly over the emitters, and leaves the collector sheet at the port lead, held at ground. Each listed part of the network is judged at its densest point: the current per width on each metal, averaged over a square micron of metal, and the current in each cut. layout/paths.toml lists each network with its sources, its port and its parts.

The table is the output of `python3 layout/density.py --table` on this tree. The last column is the stage current at which that point reaches its limit. Stage 1 reaches the first limit at 24.9 mA, on Metal1 of the Q1 collector plate at the right end of Q1a and on Metal3 at the foot of the strap left of Q2, where Q1a's current turns up into the straps. Stage 2 reaches it at 56.0 mA, on the Metal2 straps. The same solve on a 0.05 µm grid (STEP set to 0.05 in layout/density.py, on this tree) moved stage 1's densest points by at most 14 % (Metal3 of the c1 sheet above the emitter bar, 0.223 to 0.192 mA/µm, a tenth of its limit), Metal1 of the Q2 collector plate by 8 % (0.583 to 0.629 mA/µm), and the limiting ones by 2 % at most, which the 0.05 µm grid puts further from the limit. A part's box can hold more than one net, so the column's Metal3 and the straps' Metal3 both count in the strap part.

| Stage | Part | Layer | Stage current (mA) | Densest point | At x, y (um) | Limit | Stage current at the limit (mA) |
|---|---|---|---|---|---|---|---|
| Stage 1 | Q1 collector plate | M1 | 22 | 0.882 mA/um | 127.0, 21.0 | 1 mA/um | 24.9 |
| Stage 1 | Q1 collector plate | M2 | 22 | 0.598 mA/um | 127.5, 21.0 | 2 mA/um | 73.6 |
| Stage 1 | Q1 collector plate | M3 | 22 | 1.640 mA/um | 130.6, 25.3 | 2 mA/um | 26.8 |
| Stage 1 | Q1 collector plate | M4 | 22 | 1.287 mA/um | 130.4, 25.3 | 2 mA/um | 34.2 |
| Stage 1 | Q1 collector plate | Via1 | 22 | 0.043 mA a cut | 147.9, 21.2 | 0.4 mA a cut | 205.6 |
| Stage 1 | Q1 collector plate | Via2 | 22 | 0.054 mA a cut | 147.9, 25.0 | 0.4 mA a cut | 163.0 |
| Stage 1 | Q1 collector plate | Via3 | 22 | 0.014 mA a cut | 148.8, 21.7 | 0.4 mA a cut | 620.9 |
| Stage 1 | Straps, emitter bar and collector columns | M3 | 22 | 1.764 mA/um | 130.7, 25.7 | 2 mA/um | 24.9 |
| Stage 1 | Straps, emitter bar and collector columns | M4 | 22 | 1.260 mA/um | 130.7, 25.5 | 2 mA/um | 34.9 |
| Stage 1 | Straps, emitter bar and collector columns | Via2 | 22 | 0.257 mA a cut | 148.7, 30.4 | 0.4 mA a cut | 34.3 |
| Stage 1 | Straps, emitter bar and collector columns | Via3 | 22 | 0.251 mA a cut | 148.7, 30.4 | 0.4 mA a cut | 35.1 |
| Stage 1 | Q2 collector plate and columns | M1 | 22 | 0.583 mA/um | 133.1, 30.0 | 1 mA/um | 37.8 |
| Stage 1 | Q2 collector plate and columns | M2 | 22 | 0.710 mA/um | 139.7, 29.0 | 2 mA/um | 61.9 |
| Stage 1 | Q2 collector plate and columns | Via1 | 22 | 0.201 mA a cut | 150.2, 30.3 | 0.4 mA a cut | 43.7 |
| Stage 1 | Q2 collector plate and columns | Via2 | 22 | 0.257 mA a cut | 148.7, 30.4 | 0.4 mA a cut | 34.3 |
| Stage 1 | Q2 collector plate and columns | Via3 | 22 | 0.253 mA a cut | 150.6, 30.2 | 0.4 mA a cut | 34.8 |
| Stage 1 | Q2 collector plate and columns | Via4 | 22 | 0.254 mA a cut | 150.6, 30.2 | 0.4 mA a cut | 34.6 |
| Stage 1 | c1 sheet | M5 | 22 | 0.610 mA/um | 149.2, 26.3 | 2 mA/um | 72.2 |
| Stage 1 | c1 sheet | TM1 | 22 | 0.758 mA/um | 150.6, 35.3 | 15 mA/um | 435.6 |
| Stage 1 | c1 sheet | TM2 | 22 | 1.844 mA/um | 150.7, 35.3 | 16 mA/um | 190.9 |
| Stage 1 | c1 sheet | Via4 | 22 | 0.254 mA a cut | 150.6, 30.2 | 0.4 mA a cut | 34.6 |
| Stage 1 | c1 sheet | TopVia1 | 22 | 0.122 mA a cut | 141.2, 27.0 | 1.4 mA a cut | 253.4 |
| Stage 1 | c1 sheet | TopVia2 | 22 | 0.270 mA a cut | 145.4, 27.9 | 10 mA a cut | 815.9 |
| Stage 1 | c1 sheet above the emitter bar | M3 | 22 | 0.223 mA/um | 135.2, 32.6 | 2 mA/um | 197.1 |
| Stage 1 | c1 sheet above the emitter bar | M4 | 22 | 0.198 mA/um | 150.8, 32.7 | 2 mA/um | 222.6 |
| Stage 1 | c1 sheet above the emitter bar | Via3 | 22 | 0.002 mA a cut | 142.9, 32.9 | 0.4 mA a cut | 4495.4 |
| Stage 1 | c1 port stack | M3 | 22 | 0.172 mA/um | 151.1, 32.9 | 2 mA/um | 255.6 |
| Stage 1 | c1 port stack | TM1 | 22 | 0.709 mA/um | 151.1, 34.9 | 15 mA/um | 465.2 |
| Stage 1 | c1 port stack | TM2 | 22 | 4.278 mA/um | 154.6, 36.1 | 16 mA/um | 82.3 |
| Stage 1 | c1 port stack | Via3 | 22 | 0.002 mA a cut | 151.2, 26.6 | 0.4 mA a cut | 4665.2 |
| Stage 1 | c1 port stack | Via4 | 22 | 0.012 mA a cut | 151.2, 26.6 | 0.4 mA a cut | 752.4 |
| Stage 1 | c1 port stack | TopVia1 | 22 | 0.046 mA a cut | 151.8, 27.0 | 1.4 mA a cut | 662.8 |
| Stage 1 | c1 port stack | TopVia2 | 22 | 0.301 mA a cut | 156.6, 34.1 | 10 mA a cut | 730.2 |
| Stage 2 | Q3 collector plate | M1 | 42 | 0.624 mA/um | 314.9, 21.2 | 1 mA/um | 67.3 |
| Stage 2 | Q3 collector plate | M2 | 42 | 1.220 mA/um | 308.9, 25.3 | 2 mA/um | 68.9 |
| Stage 2 | Q3 collector plate | Via1 | 42 | 0.045 mA a cut | 272.3, 21.2 | 0.4 mA a cut | 369.9 |
| Stage 2 | Straps and collector columns | M2 | 42 | 1.500 mA/um | 291.6, 25.8 | 2 mA/um | 56.0 |
| Stage 2 | Q4 collector plate and columns | M1 | 42 | 0.690 mA/um | 309.1, 30.3 | 1 mA/um | 60.9 |
| Stage 2 | Q4 collector plate and columns | Via1 | 42 | 0.158 mA a cut | 331.1, 30.4 | 0.4 mA a cut | 106.1 |
| Stage 2 | Q4 collector plate and columns | Via2 | 42 | 0.154 mA a cut | 333.0, 30.4 | 0.4 mA a cut | 109.1 |
| Stage 2 | c2 sheet | M3 | 42 | 0.559 mA/um | 333.6, 27.0 | 2 mA/um | 150.3 |
| Stage 2 | c2 sheet | M4 | 42 | 0.305 mA/um | 336.6, 26.3 | 2 mA/um | 275.5 |
| Stage 2 | c2 sheet | M5 | 42 | 0.247 mA/um | 336.6, 26.3 | 2 mA/um | 340.4 |
| Stage 2 | c2 sheet | TM1 | 42 | 1.220 mA/um | 336.6, 26.3 | 15 mA/um | 516.4 |
| Stage 2 | c2 sheet | TM2 | 42 | 4.068 mA/um | 336.6, 26.3 | 16 mA/um | 165.2 |
| Stage 2 | c2 sheet | Via3 | 42 | 0.021 mA a cut | 321.9, 26.6 | 0.4 mA a cut | 801.8 |
| Stage 2 | c2 sheet | Via4 | 42 | 0.015 mA a cut | 322.9, 27.1 | 0.4 mA a cut | 1116.5 |
| Stage 2 | c2 sheet | TopVia1 | 42 | 0.047 mA a cut | 323.8, 27.1 | 1.4 mA a cut | 1264.2 |
| Stage 2 | c2 sheet | TopVia2 | 42 | 0.353 mA a cut | 334.6, 28.0 | 10 mA a cut | 1191.3 |
| Stage 2 | c2 port stack and lead | TM1 | 42 | 1.247 mA/um | 336.6, 26.3 | 15 mA/um | 505.2 |
| Stage 2 | c2 port stack and lead | TM2 | 42 | 4.159 mA/um | 336.6, 26.3 | 16 mA/um | 161.6 |
| Stage 2 | c2 port stack and lead | Via3 | 42 | 0.007 mA a cut | 337.2, 35.8 | 0.4 mA a cut | 2344.6 |
| Stage 2 | c2 port stack and lead | Via4 | 42 | 0.010 mA a cut | 337.2, 29.0 | 0.4 mA a cut | 1721.0 |
| Stage 2 | c2 port stack and lead | TopVia1 | 42 | 0.048 mA a cut | 346.2, 35.0 | 1.4 mA a cut | 1223.7 |
| Stage 2 | c2 port stack and lead | TopVia2 | 42 | 0.580 mA a cut | 345.9, 25.1 | 10 mA a cut | 723.5 |

### Listed paths

The emitter returns, the port leads and the bias branches carry their current along one straight path. layout/paths.toml gives each a line drawn across the current, or a box whose cuts all carry it, and the check divides the current evenly over the drawn width or the cuts. The npn13G2 PCell's own contacts, strips and emitter vias are the kit's and are not listed. The cascode bases, the divider resistors and the start-up branch carry under 1 mA and are not listed.

| Path | Current (mA) | Drawn width (um) | Cuts | Limit | Carries (mA) |
|---|---|---|---|---|---|
| c1 lead | 22.00 | 16.00 TM2 |  | 16 mA/um TM2 | 256.0 |
| Q1 emitter bus to the e1 sheet | 22.00 |  | 261 Via2 | 0.4 mA a Via2 cut | 104.4 |
| e1 return sheet | 22.00 | 41.85 M3 |  | 2 mA/um M3 | 83.7 |
| e1 port stack | 22.00 |  | 1479 Via3, 1479 Via4, 441 TopVia1, 84 TopVia2 | 0.4 mA a Via3 cut, 0.4 mA a Via4 cut, 1.4 mA a TopVia1 cut, 10 mA a TopVia2 cut | 591.6 |
| e1 lead | 22.00 | 41.85 TM2 |  | 16 mA/um TM2 | 669.6 |
| c2 lead | 42.00 | 12.00 TM2 |  | 16 mA/um TM2 | 192.0 |
| Q3 emitter bus to the e2 sheet | 42.00 |  | 408 Via2 | 0.4 mA a Via2 cut | 163.2 |
| e2 return sheet | 42.00 | 65.20 M3 |  | 2 mA/um M3 | 130.4 |
| e2 port stack | 42.00 |  | 2312 Via3, 2312 Via4, 693 TopVia1, 132 TopVia2 | 0.4 mA a Via3 cut, 0.4 mA a Via4 cut, 1.4 mA a TopVia1 cut, 10 mA a TopVia2 cut | 924.8 |
| e2 lead | 42.00 | 65.20 TM2 |  | 16 mA/um TM2 | 1043.2 |
| mo1 drain bar | 1.80 | 1.34 M2 |  | 2 mA/um M2 | 2.7 |
| mo1 drain up to Metal4 | 1.80 |  | 9 Via2, 9 Via3 | 0.4 mA a Via2 cut, 0.4 mA a Via3 cut | 3.6 |
| mo1 drop to the iref1 track | 1.80 | 1.40 M4 |  | 2 mA/um M4 | 2.8 |
| mo1 drop onto the iref1 track | 1.80 |  | 9 Via3 | 0.4 mA a Via3 cut | 3.6 |
| iref1 track | 1.80 | 1.40 M3 |  | 2 mA/um M3 | 2.8 |
| iref1 track onto its riser | 1.80 |  | 9 Via3 | 0.4 mA a Via3 cut | 3.6 |
| iref1 riser | 1.80 | 1.40 M4 |  | 2 mA/um M4 | 2.8 |
| iref1 riser down to Metal1 | 1.80 |  | 12 Via1, 12 Via2, 12 Via3 | 0.4 mA a Via1 cut, 0.4 mA a Via2 cut, 0.4 mA a Via3 cut | 4.8 |
| iref1 line to reference 1 | 1.80 | 2.00 M1 |  | 1 mA/um M1 | 2.0 |
| Reference 1 collector plate, each | 1.00 | 1.98 M1 |  | 1 mA/um M1 | 2.0 |
| mo2 drain bar | 2.33 | 1.34 M2 |  | 2 mA/um M2 | 2.7 |
| mo2 drain up to Metal4 | 2.33 |  | 9 Via2, 9 Via3 | 0.4 mA a Via2 cut, 0.4 mA a Via3 cut | 3.6 |
| mo2 drop onto the iref2 track | 2.33 |  | 9 Via3 | 0.4 mA a Via3 cut | 3.6 |
| iref2 track | 2.33 | 1.40 M3 |  | 2 mA/um M3 | 2.8 |
| iref2 track onto its riser | 2.33 |  | 9 Via3 | 0.4 mA a Via3 cut | 3.6 |
| iref2 riser | 2.33 | 1.40 M4 |  | 2 mA/um M4 | 2.8 |
| iref2 riser down to Metal1 | 2.33 |  | 9 Via1, 9 Via2, 9 Via3 | 0.4 mA a Via1 cut, 0.4 mA a Via2 cut, 0.4 mA a Via3 cut | 3.6 |
| Reference 2 collector plate, each | 1.17 | 2.02 M1 |  | 1 mA/um M1 | 2.0 |
| pmos source bus beside the vcc column | 4.40 | 3.90 M2 + 1.80 M3 |  | 2 mA/um M2, 2 mA/um M3 | 11.4 |
| vcc column to the pmos row | 4.40 | 2.60 M5 |  | 2 mA/um M5 | 5.2 |
| vcc column down to the source bus | 4.40 |  | 40 Via2, 40 Via3, 40 Via4 | 0.4 mA a Via2 cut, 0.4 mA a Via3 cut, 0.4 mA a Via4 cut | 16.0 |
| vcc trunk | 4.40 | 4.50 M5 |  | 2 mA/um M5 | 9.0 |
| vcc port stack | 4.40 |  | 33 TopVia1 | 1.4 mA a TopVia1 cut | 46.2 |

### Before the redraw

The same solver on the drawing before this one, at 18 and 34 mA, its design currents then, found Metal1 of the Q2 collector plate at 1.64 mA/µm beside its end stack, which had 72 cuts against 9 in each inner stack, Metal2 of the first stage 1 strap at 2.64 mA/µm, Metal1 of the Q1 collector plate at 1.19 mA/µm and of the Q4 collector plate at 1.38 mA/µm, and Metal5 of the c2 sheet at 2.03 mA/µm where it meets the port stack. At 22 and 42 mA the same points reach 2.00, 3.22, 1.45, 1.70 and 2.51 mA/µm. The design note "Collector current crowded the plates and the first strap" gives the steps from that drawing to this one.

## Wide-line spacing

On Metal2 to Metal5 a space beside a line wider than 0.39 µm, over a parallel run of more than 1 µm, is at least 0.24 µm (M2.e to M5.e), and on Metal1 0.22 µm beside a line wider than 0.3 µm (M1.e); beside a line wider than 10 µm over more than 10 µm it is 0.6 µm (M1.f to M5.f) (SG13G2 Layout Rules, sections 5.16 and 5.17). The kit's KLayout deck, which signoff's drc runs, checks each of these as a shielded separation between the metal and its own wide part. Where both lines are wide, each one's wide edge lies on its own metal edge and shields the pair, so the deck reports a short space beside a narrow line but none between two wide ones. layout/spacing.py makes the same separation check with shielding off, with the values of the kit's rule table, on build/layout/lna_core.gds and build/layout/lna_core_nofill.gds. `make spacing` runs it, and so does CI, and it fails on any short space. It counts a place found from both sides once.

The emitter bars of the common-emitter rows are Metal2, 1.555 µm high, between a collector plate above and a base plate below that are Metal2 too, and each plate ends 0.24 µm from the bar. In stage 1 the Q2 collector plate ends 0.24 µm below Q2's Metal2 emitter bar, and the output sheet's Metal3 and Metal4 start 0.24 µm above the Metal3 and Metal4 bars over it. In both stages a collector column stands between two 1 µm straps 0.85 µm apart, so it is 0.37 µm wide with 0.24 µm on either side, which still holds one cut of each via across. The end pieces of stage 1's Metal3 and Metal4 sheet keep the same 0.24 µm from the first strap and the last column.

## Series leads

The extraction gives capacitance only, so every wire's inductance and resistance is missing from the extracted core. layout/leads.py measures each segment and stack of layout/leads.toml on the drawn GDS and writes models/lna_core_leads.sp, one resistor and one inductor in series for each RF port. cells/nisla_front.sp places that subcircuit between the lumped inductors and lna_core, so every bench of the front end sees it, on the extracted and on the schematic core. Run `python3 layout/leads.py` after you move a lead, and commit the model it writes.

A segment's inductance is the self-inductance of a straight bar of rectangular cross section, L = 0.2 l (ln(2l/(w+t)) + 0.50049 + (w+t)/(3l)) nH with l, w and t in mm (F. W. Grover, Inductance Calculations: Working Formulas and Tables, the section on straight bars of rectangular cross section). w is the widest metal drawn across the segment and t the height of its metal levels. Its resistance is each metal's sheet resistance times l/w, the metals in parallel: 110 mΩ on Metal1, 88 mΩ on Metal2 to Metal5, 18 mΩ on TopMetal1 and 11 mΩ on TopMetal2 (SG13G2 Process Specification, section 2.13). A stack's cuts are in parallel and its levels in series, 9 Ω a cut of Via1 to Via4, 2.2 Ω a TopVia1 and 1.1 Ω a TopVia2 (section 2.14). Layer thicknesses are those of section 2.16. A segment that feeds the devices evenly along its length, such as a base plate or an output sheet, counts a third of its L and R. The leads' mutual inductance and their return path are left out, so each figure is an estimate of the lead's partial inductance. The table is the output of `python3 layout/leads.py --table`.

| Port | Part | R (ohm) | L (pH) |
|---|---|---|---|
| b1 | TopMetal2 lead | 0.029 | 6.3 |
| b1 | base bus under the references | 0.546 | 12.8 |
| b1 | base plate of Q1a and Q1b | 0.152 | 8.9 |
| b1 | port stack | 0.179 | 0.0 |
| e1 | emitter return sheet | 0.028 | 2.9 |
| e1 | TopMetal2 lead | 0.003 | 2.7 |
| e1 | emitter bus to the sheet | 0.034 | 0.0 |
| e1 | port stack | 0.030 | 0.0 |
| c1 | TopMetal2 lead | 0.047 | 35.4 |
| c1 | output sheet over Q2 | 0.005 | 2.5 |
| c1 | port stack | 0.056 | 0.0 |
| c1 | collector plate to Metal2 | 0.079 | 0.0 |
| c1 | collector columns to the sheet | 0.318 | 0.0 |
| b2 | TopMetal2 lead | 0.009 | 3.6 |
| b2 | base bus beside the b2 stack (inside the core, not in the model) | 0.087 | 4.5 |
| b2 | base bus under the references (inside the core, not in the model) | 0.230 | 8.1 |
| b2 | base plate of Q3a to Q3c (inside the core, not in the model) | 0.237 | 15.7 |
| b2 | port stack | 0.100 | 0.0 |
| e2 | emitter return sheet | 0.018 | 3.3 |
| e2 | TopMetal2 lead | 0.002 | 3.2 |
| e2 | emitter bus to the sheet | 0.022 | 0.0 |
| e2 | port stack | 0.019 | 0.0 |
| c2 | TopMetal2 lead | 0.013 | 4.1 |
| c2 | output sheet over Q4a to Q4c | 0.015 | 12.4 |
| c2 | port stack | 0.086 | 0.0 |
| c2 | collector columns to the sheet | 0.061 | 0.0 |
| b1 | in the model | 0.907 | 28.0 |
| e1 | in the model | 0.096 | 5.6 |
| c1 | in the model | 0.505 | 37.9 |
| b2 | in the model | 0.109 | 3.6 |
| e2 | in the model | 0.061 | 6.5 |
| c2 | in the model | 0.174 | 16.6 |

The b2 bus and the Q3 base plate lie between the interstage caps and Q3, where the extracted core has one node b2, so the lead model cannot hold them. Their 0.45 Ω and 32 pH stay out of the benches, where the b2 bus of the earlier drawing had about 3.1 Ω. The b1 lead with its base bus drops from about 35 pH and 3.4 Ω in the earlier drawing to 28 pH and 0.91 Ω, because the base bus is now 3.5 µm high in place of 1 µm, on Metal2 under the two references and on Metal1 and Metal2 over the devices. The c1 lead is 16 µm of TopMetal2 in place of 12 µm and gives 39 pH in place of about 42 pH. It still runs 64 µm to the upper edge, where Lc1 meets the vcc port. The collectors redrawn for their current density (section Current density) reach the c1 sheet through ten columns of Via2 to Via4 in place of wide stacks of Via1 and Via2, which raises the c1 lead from 0.21 to 0.51 Ω and lowers it from 39.1 to 37.9 pH. The TopMetal2 sheet over Q4 takes the c2 lead from 0.21 to 0.17 Ω and from 19.1 to 16.6 pH. With the earlier bias the stage currents at tt fell from 12.09 and 23.51 mA to 11.78 and 22.92 mA when the lead model came in (startup bench, extracted core). The emitter leads' 0.10 and 0.06 Ω lie in the emitters and not in the mirror references, and their drop of about 1 mV in Vbe is most of that.

The lumped inductors were sized again for the whole path with the leads in. Each lost the inductance of its lead, and Lc1 was then raised to 0.175 nH to hold the gain margin at slow_hot. The redrawn collectors moved S21 by 0.05 dB and S11 by 0.05 dB at tt, slow_hot and fast (section Results), so the inductors were not sized again for them.

| Inductor | Before (nH) | Lead (pH) | Now (nH) |
|---|---|---|---|
| Lb | 0.79 | 28 | 0.76 |
| Le | 0.107 | 5.6 | 0.101 |
| Lc1 | 0.204 | 39 | 0.175 |
| Le2 | 0.148 | 6.5 | 0.142 |
| Lout | 0.80 | 19 | 0.78 |

What the leads moved at tt, from `signoff sim signoff/nisla_front.toml sp noise --corner tt --samples 0` on the extracted core of this drawing before its bias was drawn again, when the b1 lead had 26 pH and 0.59 Ω. The first two rows ran on scratch copies of this tree, the first with the lead model's values set to 1 µΩ and 1 fH and the earlier inductors, the second with the lead model and the earlier inductors.

| Netlist | S21 at 10 GHz (dB) | S21 min, 9 to 11 GHz (dB) | S11 max (dB) | NF at 10 GHz (dB) |
|---|---|---|---|---|
| no leads, earlier inductors | 17.29 | 16.84 | -12.38 | 2.04 |
| leads, earlier inductors | 18.27 | 17.85 | -12.43 | 2.00 |
| leads, inductors sized again | 17.58 | 17.19 | -12.18 | 2.05 |

## Fill exclusion

The kit's nofill layers of GatPoly and Metal1 to TopMetal2 cover the stages, the b1, e1, c1, b2, e2 and c2 stacks, the c1 lead, the interstage caps and both cascode bypass caps, so that chip-level fill adds nothing there. They are written into build/layout/lna_core_nofill.gds only, the drawing for chip assembly, and not into build/layout/lna_core.gds, which signoff checks and extracts. The kit's Magic rules read each nofill layer as a fill obstruction on that metal's plane, which shields the wires above and below it, and with the markers in the signed-off GDS the extracted wiring capacitance of the drawing before the collectors were redrawn fell from 1221 to 783 fF, and that of this drawing from 1482 to 997 fF, which would have made every extracted bench optimistic (design note "Fill exclusion hid wiring capacitance from the extraction"). Activ.nofill is left out, because Magic then found no npn13G2 under it and lvs failed. The kit's DRC deck and lvs pass on the nofill GDS too, through a copy of signoff/lna_core.toml whose layout key names it (`signoff run build/nofill/lna_core.toml --only drc,lvs,pex -j 2` on this tree, which also gave the 997 fF).

The kit's density rules fail on the core alone, as they did before the exclusion. Each of its metals covers less of the core than the kit's minimum global density, 35 % for Metal1 to Metal5 and 25 % for the two top metals, because the core is a block of 0.04 mm² with wide empty areas around its caps and devices, and rules such as M1Fil.h judge windows of 800 µm by 800 µm that only the chip fills. The exclusion keeps fill off almost half of the core's area, so chip-level fill must reach the density around it. signoff runs the density rules only on cells marked as finished tiles, which lna_core is not.

## Ports

Positions are in µm from the cell's origin. Every RF port is a TopMetal2 stack that reaches the cell's edge, where the lumped inductor outside the core connects.

| Port | Layer | Edge | x | y |
|---|---|---|---|---|
| b1 | TopMetal2 | lower | 84 to 90 | -6 to 17 |
| e1 | TopMetal2 | lower | 108.73 to 150.57 | -6 to 10 |
| c1 | TopMetal2 | upper | 154.5 to 170.5 | 26.3 to 100 |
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
| `make layout` | draws build/layout/lna_core.gds, and build/layout/lna_core_nofill.gds with the fill exclusion |
| `make core` | draws the core, runs `signoff extract signoff/lna_core.toml lna_core`, simulates the sp bench on the extracted core alone, and runs the front end's benches on it at tt |
| `signoff run signoff/lna_core.toml --only drc,lvs -j 2` | the kit's DRC deck and the LVS match |
| `signoff run signoff/lna_core.toml -j 2` | every check, with the s21_core row at four corners and the planted fault |
| `make density` | solves the stages' plates, straps and via stacks of build/layout/lna_core.gds and checks them and the listed paths against the kit's current limits |
| `make spacing` | checks both drawings against the kit's wide-line spacing rules with layout/spacing.py (section Wide-line spacing) |
| `python3 layout/leads.py` | writes models/lna_core_leads.sp from the drawn leads, and with `--table` prints every part |
| `$PYTHON_EXE layout/plot_core.py` | writes doc/lna_core.png |

signoff builds nothing, so `make test` and `make signoff` draw the GDS first.

## Results

`signoff run signoff/lna_core.toml` on this tree ends SIGNOFF PASS (CI run), with drc, lvs, pex, the s21_core row at the four corners and the planted fault. The fault is tests/faults/cascode1_bypass_open.patch, which signoff applies to a copy and draws with `make layout`.

| Check | Result |
|---|---|
| drc | no marker in the kit's main and extra rules |
| wide-line spacing | M1.e to M5.e and M1.f to M5.f met on both drawings (`make spacing`, CI run) |
| lvs | 56 devices and 10 ports match, 38372 µm² |
| wiring capacitance | 1482 fF in the CI run, the sum of the capacitors of the extracted lna_core; 1275 fF with the redrawn collectors and the earlier pmos row, and 1221 fF before the collectors were redrawn |
| current density | 55 solved parts of the two stages and 33 listed paths within the kit's limits (`make density`) |
| s21_core | 16.83, 16.28, 15.93 and 17.46 dB at tt, slow, slow_hot and fast in the CI run, at least 15 dB |
| fault | lvs fails with the bypass cap's top plate on a net of its own and cas1 unmatched, and drc stays clean |

The front end's rows below are on the extracted core with the lead model, from `signoff sim signoff/nisla_front.toml sp noise --corner tt,slow_hot,fast --samples 0 -j 2` on this tree. The other benches and the mismatch rows were not part of that run; the CI run holds them (doc/datasheet.md). Every figure here is met.

| Corner | S21 min, 9 to 11 GHz (dB) | S21 at 9 / 10 / 11 GHz (dB) | S11 max (dB) | NF at 10 GHz (dB) | K min | mu min |
|---|---|---|---|---|---|---|
| tt | 16.83 | 17.51 / 17.23 / 16.83 | -12.25 | 2.17 | 517 | 1.074 |
| slow_hot | 15.93 | 16.56 / 16.32 / 15.93 | -14.25 | 3.11 | 374 | 1.067 |
| fast | 17.46 | 18.16 / 17.87 / 17.46 | -9.71 | 1.43 | 701 | 1.083 |
| limit | at least 15 | | at most -8 | at most 3.5 | above 1 | above 1 |

The front end's rows at the four corners on the drawing before the collectors were redrawn come from the CI run of `signoff run signoff/nisla_front.toml` on that tree, extracted core with the lead model. Every row was met. The earlier worst figures were S21 15.88 dB at slow_hot, NF 2.92 dB at slow_hot, S11 -8.90 dB at fast and input P1dB -7.66 dBm at slow.

| Corner | S21 min, 9 to 11 GHz (dB) | S21 at 9 / 10 / 11 GHz (dB) | S11 max (dB) | NF at 10 GHz (dB) | Input P1dB (dBm) | K min | mu min |
|---|---|---|---|---|---|---|---|
| tt | 16.90 | 17.55 / 17.29 / 16.90 | -12.33 | 2.16 | -5.54 | 794 | 1.074 |
| slow | 16.35 | 16.96 / 16.72 / 16.35 | -13.23 | 2.09 | -7.05 | 633 | 1.069 |
| slow_hot | 16.00 | 16.62 / 16.38 / 16.00 | -14.28 | 3.09 | -6.68 | 582 | 1.067 |
| fast | 17.52 | 18.20 / 17.92 / 17.52 | -9.79 | 1.42 | -4.92 | 1039 | 1.083 |
| limit | at least 15 | | at most -8 | at most 3.5 | at least -10 | above 1 | above 1 |

The sp bench of signoff/lna_core.toml is the same deck, so its s21_core row follows the S21 column. Before the core current was lowered, `signoff sim signoff/nisla_front.toml sp --corner tt,slow,slow_hot,fast --samples 0 --schematic -j 2` gave a worst S21 of 15.76 dB at slow_hot and a worst S11 of -8.42 dB at fast on the schematic core with the lead model, and the extracted core stayed 0.38 to 0.41 dB above the schematic at 10 GHz.

## What the extraction gives

`signoff extract signoff/lna_core.toml lna_core` writes build/extracted/lna_core.spice with 22 npn13g2 devices, where the schematic has 29 instances. Q2 comes back whole as xs1_xq2 with nx=10. Q1a and Q1b, Q3a to Q3c and Q4a to Q4c share all their nets, so they come back as 2, 3 and 3 devices of nx=10 with no schematic names. The eight qa come back as one device of nx=8, while the eight qb and the four references, which also share all their nets, come back one by one. Why only the diode-connected qa merge was not traced. The kit draws mismatch once a device, so a mismatch run on the extracted core draws the eight qa once, where the schematic draws them eight times. A bench that probes @q.x1.xrx.xcore.xs2.xq4a.qnpn13g2[ic] finds no such device in the extracted core.

MOS devices come back finger by finger. The pmos devices give 63 sg13_hv_pmos devices (`grep -c sg13_hv_pmos build/extracted/lna_core.spice`), one for each of the 60 fingers of the mirror and its outputs, two for mon and one for the start-up pull-up, where the schematic has 6.

Each npn13G2 was first drawn as the kit's single-emitter cell from sg13g2_pr, ten cells for each Nx=10 device. That core extracted as 85 devices, 80 of them with nx=1, and the front end's benches on it ran slower and failed at slow_hot. The design note "Single-emitter npn13G2 tiles slowed the extracted core" gives the bench times on the schematic and on both drawings. The pmos row was then drawn in fingers of 5 µm, 90 sg13_hv_pmos devices in the extracted core, and the design note "Finger-by-finger pmos extraction slowed the transient benches" gives the bench times before and after the 20 µm fingers.

## Front-end benches on the extracted core

signoff/nisla_front.toml gives lna_core its layout key, so these benches simulate the extracted core. One ngspice thread a run, on a machine shared with other jobs. The first row is from this drawing before the core current was lowered, the second from this tree, and the schematic row from the tree before the redraw and the lead model.

| Command | Wall time | Figures |
|---|---|---|
| `signoff sim signoff/nisla_front.toml testmode --corner tt --samples 0 -j 1`, before the core current was lowered | 144 s | output and reference differences 11.39 and 10.33 mV, implied gain 17.27 dB with a 0 nH needle and 17.27 dB with 1 nH, S21 at 10 GHz 17.51 dB, gain error 0.25 dB |
| the 27 C run of `make testmode-conditions` on this tree | not timed, run beside others | output and reference differences 10.82 and 10.33 mV, implied gain 17.04 dB with a 0 nH needle and 17.05 dB with 1 nH, S21 at 10 GHz 17.29 dB, gain error 0.25 dB |
| the same with `--schematic`, before the redraw | 177 s | output and reference differences 9.96 and 10.34 mV, implied gain 16.68 dB with a 0 nH needle and 16.68 dB with 1 nH, S21 at 10 GHz 16.95 dB, gain error 0.27 dB |

The startup bench on the extracted core with the lead model at the four corners, from the CI run of `signoff run signoff/nisla_front.toml` on this tree:

| Corner | Settles (ns) | Power (mW) | Stage currents (mA) | Largest Vce (V) |
|---|---|---|---|---|
| tt | 322.6 | 71.13 | 10.46 and 20.41 | 1.363 |
| slow | 333.5 | 47.82 | 7.31 and 14.35 | 1.383 |
| slow_hot | 399.7 | 70.99 | 11.09 and 21.51 | 1.340 |
| fast | 230.1 | 65.18 | 8.98 and 17.51 | 1.411 |

The supply now settles in 230 to 400 ns, against 31 to 52 ns before the bias was drawn again, within the 1000 ns of the specification. The cause was not traced. The pmos gates are four times as long as before and the pair has sixteen devices, so the bias core's nodes carry more capacitance.

At slow_hot the startup bench first stopped at 0.29 ms of the slow supply ramp with "Timestep too small" on one of the Q4 devices. It runs through with its step limited to 0.2 us (design note "Startup bench stopped on the extracted core at slow_hot").
