# Base bus vias overlapped the port stacks

The redrawn base buses of both stages are Metal1 and Metal2 with a Via1 array along their whole length. The first draw let those arrays start at the buses' left ends, inside the b1 and b2 port stacks, whose own Via1 arrays cover the same area. The kit's DRC deck reported 94 markers of V1.b (0.22 µm Via1 space), the first at (91.85, 15.0) in the b1 stack. lvs matched.

Each bus array now starts 0.5 µm right of its port stack and stops 1.3 µm short of the base plate, whose own array begins there. The next `signoff run signoff/lna_core.toml --only drc,lvs -j 2` was clean.
