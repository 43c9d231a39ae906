# The moved cascode base 1 divider broke the resistor spacing

The second row of the delta-Vbe pair took the place of the cascode base 1 divider, so the divider moved right of the pair, with its two rppd one above the other. The first draw left 0.44 µm between the upper contact of the 3.7 µm resistor and the lower contact of the 12.2 µm one. The kit's DRC deck reported one marker each of pSD.b (0.31 µm pSD space) and EXTB.b (0.31 µm EXTBlock space) at (105.5, 43.35), where the two resistors' implant and block layers came within 0.2 µm. lvs matched.

The 12.2 µm resistor now starts 1.3 µm higher, the spacing the divider had before, and its upper contact lands on the Metal1 of the start-up tie, which is gnd. The next `signoff run signoff/lna_core.toml --only drc,lvs -j 2` was clean.
