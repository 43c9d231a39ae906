# Detector responsivity and the 1.5 V collector bound

The emitter-follower rectifier rose only Vt·ln(I0(A/Vt)), 0.94 mV at a -10 dBm tone over mismatch offsets of up to 12 mV (testmode bench, schematic, before this change). A grounded-emitter rectifier with a collector load gains about twenty times more, but its collector then sits below VCC, and the startup bench reads each detector HBT's Vce as VCC less its emitter. The rectifier therefore keeps its collector on VCC, stands its emitter on a diode-connected sg13_hv_nmos, and a mirror carries the emitter current's rise into a resistor.

The first diode, 100 um by 1 um, gave 7.1 mV for a 10.4 mV tap tone, but its emitter sat only 0.60 V up at ff, 2.1 V and 27 C, which left the HBT at 1.497 V. A 40 um diode raised the emitter by 40 mV and held the HBT at 1.45 V, and the rise fell to 5.9 mV (detector alone, plain ngspice deck run while designing, schematic).

A PMOS source from the detector's own reference now carries half of each mirror's standing current, so the load resistor doubles to 44 kohm for the same 0.8 V drop, and the rise is 10.0 mV at 10 mV (detector_law bench, tt, schematic).

As first wired, DET_P followed the rectifier's load, which falls as the tone rises, so DET_P - DET_N fell by the rise. DET_P now follows the replica and DET_N the rectifier.
