# Bias core mirror too small for its current

The bias core's PMOS mirror was first drawn at 8 um by 1 um a 100 uA unit. An sg13_hv_pmos of that size needs about 1.6 V of source-gate voltage for 100 uA, so the mirror gate sat at 0.43 V at tt and the 1:8 pair's large device was left with 0.37 V collector to emitter, at the edge of saturation (bias core alone, plain ngspice deck run while designing, schematic).

The unit is now 20 um by 0.5 um in four fingers. The mirror gate sits at 0.99 V at tt and 0.83 to 1.16 V over the corners, which leaves the large device of the pair at least 0.78 V (slow_hot).
