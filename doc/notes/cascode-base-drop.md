# Cascode base drop saturated the lower devices when hot

The cascode bases were first set by a PTAT current through a 2 kohm rppd from VCC, so that the drop below VCC grew with temperature. At slow_hot (ss/wcs, 1.9 V, 85 C) the drop reached about 0.7 V while Vbe fell, and the common-emitter devices Q1 and Q3 were left with 0.2 V collector to emitter (intrinsic), deep in saturation. Input P1dB fell to -12.5 dBm there.

Each cascode base is now a plain rppd divider at 0.76 VCC. The drop follows VCC and not temperature, so the top device holds VCC/4.2 plus its Vbe (1.42 V at fast, under the 1.5 V limit) and the lower device keeps about 0.45 V at slow. The divider draws 0.24 mA a stage, less than the PTAT sinks it replaced. Input P1dB at slow_hot became -7.1 dBm (p1db bench, schematic).
