# Fill exclusion hid wiring capacitance from the extraction

The kit's nofill layers were first drawn into build/layout/lna_core.gds over the core's RF devices, nets and leads. Two things went wrong. With Activ.nofill (1/23) over the stages, lvs found only 2 of the 8 npn13G2 groups, because Magic reads that layer as a diffusion block and the devices under it vanish. With Activ.nofill left out, lvs matched, but the extracted wiring capacitance fell from 921 to 494 fF, with c2 to mid2 from 107.9 to 24.6 fF and b2 to gnd from 64.1 to 38.8 fF (`signoff extract signoff/lna_core.toml lna_core`, summing the Cw lines). Magic reads each metal's nofill layer as a fill obstruction on that metal's plane, and the obstruction shields the wires above and below it as if it were metal. Each metal's nofill layer alone moved the sum, Metal2's the most (to 739 fF). GatPoly.nofill alone left it at 920 fF. The markers carry no material, so the lower figure is wrong, and every extracted bench would have been optimistic.

layout/lna_core.py now writes the signed-off drawing without the markers, and then the same drawing with them as build/layout/lna_core_nofill.gds for chip assembly. That second GDS carries GatPoly.nofill and the nofill layers of Metal1 to TopMetal2, but no Activ.nofill. The extraction is back at 921 fF, and the second GDS passes the kit's DRC deck and lvs through a copy of signoff/lna_core.toml whose layout key names it.

The same comparison on later drawings gave 1221 against 783 fF with the redrawn bias, and 1275 against 780 fF with the redrawn collectors.
