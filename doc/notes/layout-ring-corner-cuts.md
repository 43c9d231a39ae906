# The tap ring's corners broke the contact and via rules

The first drawing of the substrate tap ring was four overlapping sides, each with its own contact, Via1 and Via2 arrays. In the four corners two arrays overlapped, and the kit's DRC deck read the merged cuts as contact bars and oversized vias. It reported 36 to 224 markers each of CntB.a1, CntB.b, CntB.b2, V1.a, V1.b, V2.a, V2.b and the Metal1 to Metal3 endcap rules M1.c1, M2.c1 and M3.c1, all at the ring's corners.

The upright sides now keep their cuts 1 µm clear of the corners, and only the lower and upper sides carry cuts there. The metal and Activ of the sides still overlap, which the deck accepts. The next `signoff run signoff/lna_core.toml --only drc,lvs` found no ring marker.
