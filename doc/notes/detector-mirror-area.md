# Detector mirror area, settling and the collector bound

The ratio of the rectifier's emitter diode to its mirror sets each detector's responsivity, and the two detectors' responsivities must agree to a fraction of a percent. Sized first by Pelgrom's law for a weak-inversion spread of about 1 %, the diode was 168 um by 4.2 um and the mirror 336 um by 4.2 um, about 10 pF of gate on the emitter node. With the diode's and the rectifier's 1/gm of about 1.2 kohm, the node settled with a time constant of about 15 ns, and the rise to a 5 mV tap tone still grew by 1 % between 50 and 90 ns after the tone started (detector_law bench at tt, schematic). The testmode bench reads 75 to 95 ns after the tone starts.

At the diode's own gm/I, about a quarter of the rectifier's, the current spreads less than in weak inversion, so 80 um by 2 um and 160 um by 2 um gave 0.7 % with a quarter of the gate. The shorter gates then took the diode's drop down by about 25 mV, and the detector HBT's Vce at ff, 2.1 V and 85 C rose from 1.490 V with the earlier cell to 1.517 V, over the 1.5 V bound (detector_law bench, `--corner fast --at temp=-40,27,85`, schematic).

The diode is now 80 um by 3 um and the mirror 160 um by 3 um. The HBT holds 1.492 V at ff, 2.1 V and 85 C and 1.448 V at 27 C, the diode-mirror pair spreads the responsivity by about 0.55 %, and the emitter node's time constant is about 7 ns. law_gain at 10 mV fell from 11.13 to 10.22 at tt, because the longer diode sits further from weak inversion and takes more of the rise for itself.
