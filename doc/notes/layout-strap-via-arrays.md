# Strap vias met the plate's vias and the emitter return

The first drawing of stage 1's Metal3 straps started each strap's Via2 array at the foot of the Q1 collector plate, whose own Via2 array covers the same area, and drew Metal3 over the whole plate, 0.23 µm above the e1 return sheet. The kit's DRC deck reported 162 markers of V2.a, 566 of V2.b and 162 of M3.c1, the first at (140.665, 23.207), and one of M3.f (0.6 µm from a Metal3 line wider than 5 µm), at (129.65, 20.885). A Via3 array over the right end of the c1 sheet, drawn in a box whose ends had crossed over, stacked on the end column's own Via3 and gave 9 markers each of V3.a and M4.c1.

Each strap's cuts now start above the plate, Metal3 and Metal4 of the plate start 1.4 µm above its foot, 0.63 µm from the e1 sheet, and an array whose box has crossed over is left out. Cut arrays over neighbouring boxes stand at least 0.3 µm apart. The next `signoff run signoff/lna_core.toml --only drc,lvs -j 2` was clean.
