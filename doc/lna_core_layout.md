# lna_core layout

layout/lna_core.py draws lna_core, both cascode stages with their bias, as a klayout.db script and writes build/layout/lna_core.gds. Each npn13G2 is one device with as many emitters as its Nx in the schematic, drawn by the kit's SG13_dev PCell npn13G2: one base and one collector with Nx emitter stripes 1.85 µm apart, each 0.07 µm by 0.9 µm as in the kit's single-emitter cell. MOS devices, rppd resistors and cap_cmim capacitors are SG13_dev PCells too. The wiring is fixed by coordinates in the script. The GDS is never committed, so you draw it again with `make layout`. The plan drew each npn13G2 from the kit's single-emitter cell, because the kit's npn generator was expected to give GDS that the DRC deck refuses. The SG13_dev PCell passed the kit's DRC deck and LVS here with 1, 2, 8 and 10 emitters, so the core uses it (design note "Single-emitter npn13G2 tiles slowed the extracted core").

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
| Upper left | the bias core, qb (Nx=8) and qa (Nx=1) in one row, the start-up nmos with a substrate tie below them, rdelta, and a channel of Metal3 tracks that runs right to the pmos row |
| Upper middle | the bias core's pmos row in one NWell, right of the c1 port and above the interstage caps, with from left to right the start-up pull-up, mon, mo1, mpb, mpa and mo2 |
| Edges | the substrate tap ring on gnd, a Metal5 vcc trunk along the upper edge, and Metal3 gnd trunks into the ring |

Each common-emitter row has its base bus on Metal1 below it, its emitter bus on Metal2 through the devices' emitter bars, and its collector bus on Metal1 above it, with a Metal1 finger from each emitter's base and collector contacts to the buses. Metal2 straps, one over each cascode emitter, carry each collector bus up into the emitter bar of the cascode device above. Each cascode collector bus joins a Metal3 sheet over its row through stacks between the straps and at the device ends.

The pmos row draws each 100 µA unit as one upright finger of 20 µm by 0.5 µm, with the sources low on a Metal2 bus to VCC and the drains high. All gates meet one Metal1 bar above the row. mo2's fingers of 20.76 µm start 0.76 µm lower, so that they reach the same bar, and mon's single 5 µm finger stands at the top of the row with a Metal2 strap down to the source bus. The Metal3 tracks of the bias core channel cross the row between the source and drain ends, and each drain reaches its track through a Metal4 drop. The NWell is tied to VCC by an ntap1 along the top of the row, which a Metal1 to Metal5 stack joins to the VCC trunk, by a second ntap1 along the foot of the row and by a short one at its left end. The foot of a 20 µm finger lies more than 20 µm from the upper tie, which LU.a does not allow, so the lower tie is needed. A Metal5 column at the row's left end carries the source bus and the lower tie up to the VCC trunk. The row itself stays right of the c1 port's TopMetal2, and the channel's Metal3 tracks pass under that port on their way to the row. Their capacitance to c1 is in the extracted core.

The emitter returns of Q1 and Q3 are Metal3 sheets as wide as their rows, 42 µm and 65 µm, that run about 18 µm from the emitter bus to a stack of the same width down at the lower edge. Their inductance adds to Le and Le2, so they are kept short and wide.

## Matching

| Pair | Arrangement |
|---|---|
| qref of stage 1 (Nx=2) and Q1a, Q1b | the same PCell with the same emitter stripe and pitch, in the Q1 row and orientation, its last emitter 6.7 µm from Q1a's first |
| qref of stage 2 (Nx=1) and Q3a to Q3c | the same PCell with the same emitter stripe, in the Q3 row and orientation, 6.7 µm from Q3a's first emitter |
| qa and qb (1:8) | one row in the same orientation, with all nine emitter stripes on one line, qa 6.7 µm right of qb's last emitter |
| mpb, mpa, mo1, mo2 | one row in one NWell, one gate length of 0.5 µm and one finger of 20 µm a 100 µA unit (20.76 µm for mo2), all in the same orientation, with the two reference fingers mpb and mpa between mo1's 12 fingers and mo2's 8 |
| mon | in the same row and orientation, one finger of 5 µm |

qb's eight emitters share one base, so qa cannot sit among them as it did among eight unit cells, and the pair is no longer common-centroid. qa's emitter is 13.2 µm from the centre of qb's eight, so a gradient along the row shifts their Vbe difference. The bypass caps of both cascode bases sit beside their cascode devices, and the 165 fF cap of Q1 sits between the b1 stack and the Metal5 strap of e1. The mirror references tie collector to base with a Metal2 strap beside their last emitter, so the Q1 and Q3 base buses pass under them.

The schematic's xmo2 keeps its 166.08 µm, 0.05 % over 166 µm, now as 8 fingers of 20.76 µm, and says so beside the device. The pmos devices stand at least 2.22 µm apart in Activ, so that the ThickGateOx the PCell draws around each of them keeps the 0.86 µm of TGO.e.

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
| `make core` | draws the core, runs `signoff extract signoff/lna_core.toml lna_core`, simulates the sp bench on the extracted core alone, and runs the front end's benches on it at tt |
| `signoff run signoff/lna_core.toml --only drc,lvs -j 2` | the kit's DRC deck and the LVS match |
| `signoff run signoff/lna_core.toml -j 2` | every check, with the s21_core row at four corners and the planted fault |
| `$PYTHON_EXE layout/plot_core.py` | writes doc/lna_core.png |

signoff builds nothing, so `make test` and `make signoff` draw the GDS first.

## Results

From one run of `signoff run signoff/lna_core.toml -j 2` on this tree, which ended in SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no marker in the kit's main and extra rules |
| lvs | 38 devices and 10 ports match |
| pex | 761 fF of wiring capacitance, no wire resistance |
| faults | tests/faults/cascode1_bypass_open.patch caught by lvs |

S-parameters come from the sp bench (benches/sp.sp with benches/sp_post.py). The extracted rows are from that run. The schematic rows are from `signoff sim signoff/lna_core.toml sp --corner tt,slow,slow_hot,fast --schematic -j 1` on the same tree.

| Corner | Netlist | S21 min, 9 to 11 GHz (dB) | S21 at 9 / 10 / 11 GHz (dB) | S11 max (dB) | mu min |
|---|---|---|---|---|---|
| tt | extracted | 16.84 | 17.67 / 17.31 / 16.84 | -11.66 | 1.074 |
| slow | extracted | 16.30 | 17.10 / 16.77 / 16.30 | -13.10 | 1.069 |
| slow_hot | extracted | 15.88 | 16.69 / 16.35 / 15.88 | -14.54 | 1.067 |
| fast | extracted | 17.47 | 18.32 / 17.94 / 17.47 | -8.90 | 1.083 |
| tt | schematic | 16.45 | 17.34 / 16.95 / 16.45 | -11.25 | 1.074 |
| slow | schematic | 15.93 | 16.77 / 16.42 / 15.93 | -13.08 | 1.069 |
| slow_hot | schematic | 15.50 | 16.35 / 15.99 / 15.50 | -14.81 | 1.067 |
| fast | schematic | 17.07 | 17.99 / 17.58 / 17.07 | -8.43 | 1.083 |

The s21_core row asks for at least 15 dB and is met at every corner, worst at slow_hot with 15.88 dB. Against the schematic, the extracted core gains 0.33 to 0.40 dB across the band at every corner. At tt the startup bench gives both stages 12.09 and 23.51 mA on either netlist, so the gain does not come from the bias, and its cause was not traced. Nothing was retuned for the layout.

## What the extraction gives

`signoff extract signoff/lna_core.toml lna_core` writes build/extracted/lna_core.spice with 13 npn13g2 devices, as many as the schematic has, each with the schematic's nx. Q2 comes back whole as xs1_xq2 with nx=10, and so do qa (nx=1), qb (nx=8) and both qref (nx=2 and nx=1) under their schematic names. Q1a and Q1b, Q3a to Q3c and Q4a to Q4c share all their nets, so they come back as 2, 3 and 3 devices of nx=10 with no schematic names. A bench that probes @q.x1.xrx.xcore.xs2.xq4a.qnpn13g2[ic] finds no such device in the extracted core.

MOS devices come back finger by finger. The pmos row gives 24 sg13_hv_pmos devices (`grep -c sg13_hv_pmos build/extracted/lna_core.spice`), one for each of the 23 fingers of the mirror and its outputs and one for the start-up pull-up, where the schematic has 6.

Each npn13G2 was first drawn as the kit's single-emitter cell from sg13g2_pr, ten cells for each Nx=10 device. That core extracted as 85 devices, 80 of them with nx=1, and the front end's benches on it ran slower and failed at slow_hot. The design note "Single-emitter npn13G2 tiles slowed the extracted core" gives the bench times on the schematic and on both drawings. The pmos row was then drawn in fingers of 5 µm, 90 sg13_hv_pmos devices in the extracted core, and the design note "Finger-by-finger pmos extraction slowed the transient benches" gives the bench times before and after the 20 µm fingers.

## Front-end benches on the extracted core

signoff/nisla_front.toml gives lna_core its layout key, so these benches simulate the extracted core. The runs are from this tree, one ngspice thread a run, on a machine shared with other jobs.

| Command | Wall time | Figures |
|---|---|---|
| `signoff sim signoff/nisla_front.toml testmode --corner tt --samples 0 -j 1` | 197 s | output and reference differences 10.84 and 10.34 mV, implied gain 17.05 dB with a 0 nH needle and 17.05 dB with 1 nH, S21 at 10 GHz 17.31 dB, gain error 0.27 dB |
| the same with `--schematic` | 177 s | output and reference differences 9.96 and 10.34 mV, implied gain 16.68 dB with a 0 nH needle and 16.68 dB with 1 nH, S21 at 10 GHz 16.95 dB, gain error 0.27 dB |

The startup and sp benches on the extracted core at the four corners, from the CI run's `signoff run signoff/nisla_front.toml` on this tree:

| Corner | Settles (ns) | Power (mW) | Stage currents (mA) | Largest Vce (V) | S21 min (dB) | S21 at 9 / 10 / 11 GHz (dB) | S11 max (dB) | K min | mu min |
|---|---|---|---|---|---|---|---|---|---|
| tt | 44.7 | 79.64 | 12.09 and 23.51 | 1.378 | 16.84 | 17.67 / 17.31 / 16.84 | -11.66 | 1721 | 1.074 |
| slow | 66.2 | 53.57 | 8.44 and 16.58 | 1.395 | 16.30 | 17.10 / 16.77 / 16.30 | -13.10 | 1427 | 1.069 |
| slow_hot | 31.1 | 77.16 | 12.68 and 23.67 | 1.362 | 15.88 | 16.69 / 16.35 / 15.88 | -14.54 | 1272 | 1.067 |
| fast | 43.8 | 73.95 | 10.43 and 20.67 | 1.420 | 17.47 | 18.32 / 17.94 / 17.47 | -8.90 | 2195 | 1.083 |

At slow_hot the startup bench first stopped at 0.29 ms of the slow supply ramp with "Timestep too small" on one of the Q4 devices. It runs through with its step limited to 0.2 us (design note "Startup bench stopped on the extracted core at slow_hot").
