# Detector DC path and the test-mode switch-on transient

As first drawn, the detector's base sat directly on the tap, and the tap reaches the RFOUT pad through Lt. The 50 ohm next stage is DC coupled, so it pulled the base bias to 1.2 mV and left both detector HBTs off with 2.0 V across them. The rectifier and its replica now sit behind matched 1 pF DC blocks, and a 20 kohm rppd holds the tap at ground.

When TEST_EN rises, the RFOUT load's inner node falls from 0.8 VCC to ground, and its 4 pF DC block carries that step onto the RFOUT pad. The detector output then moves by up to 90 mV and takes about 200 ns to settle (testmode bench, tt). The first testmode bench asserted TEST_EN 1 ns into the transient and read V0 before the detector had settled, which gave a negative reading. The bench now asserts TEST_EN before the transient starts, as a tester that waits after the mode change does, and the README asks the tester to wait 1 us.
