# Detector followers too slow for the meter's capacitance

With 18 uA NMOS followers, the DC meter's 10 pF on each output settled with a time constant of about 20 ns. Twenty to thirty nanoseconds after the tone started, DET_P - DET_N had reached only 82 % of its final rise, although the mirror loads had settled (detector alone, plain ngspice deck run while designing, schematic). That would have lengthened every test-mode transient beyond the CI time.

The followers now run at 72 uA, 100 um by 0.5 um. In the testmode bench at tt, each difference moves by less than 0.5 % between 55 and 95 ns after the tone starts, and both detectors move alike, so the bench reads the tone-on window 75 to 95 ns after the start. What is left is the DC blocks recharging through the base and tap resistors.
