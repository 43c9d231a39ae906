# The start-up tie's vias overlapped the source stacks

The first drawing of the substrate tie under the start-up nmos carried its own Via2 array along its whole length. Where it passed the nmos sources, whose Metal2 to Metal3 stacks already hold Via2 arrays, the cuts of the two arrays overlapped, and the kit's DRC deck reported 9 markers of V2.a and 6 of V2.b.

The tie now goes only to Metal2, which joins the source lines, and keeps Via2 to the gnd trunk on a 3 µm piece clear of the sources. V2.a and V2.b were clean in the next run.
