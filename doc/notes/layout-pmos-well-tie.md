# The bias core's pmos row was too far from its well tie

The pmos mirror and its outputs (mpb, mpa, mo1, mo2 and mon) share one NWell, 107 µm long, which was first tied to VCC by a single ntap1 at its left end. The kit's latch-up rule LU.a allows at most 20 µm from any P+ Activ in an NWell to an nSD tie, and the first DRC run found four markers in the row, the first three in mpb, mpa and mo1.

An ntap1 1 µm wide now runs the length of the row above the gate straps, and a Metal1 to Metal5 stack ties it to the VCC trunk just above. Every pmos finger is then within 7 µm of a tie, and LU.a was clean in the next DRC run.
