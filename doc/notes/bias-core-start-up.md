# Bias core stuck at the fast corner

The first start-up circuit sensed the voltage on the 1:8 pair's diode node and released the start-up device once that node passed the sense transistor's threshold. At the fast corner (ff, 2.1 V, -40 C) the sense device turned on at 0.63 V, before the core had reached its operating point, and the core stayed in a state near zero current after a 10 ns VCC ramp (supply current 1.4 uA).

The sense now looks at current instead of voltage: a copy of the mirror current flows into a small NMOS diode, and the sense device on that node pulls the start-up gate low only when the core carries current. The core then starts at all four corners after both a 10 ns and a 1 ms VCC ramp (bias core alone, plain ngspice decks run while designing; the startup bench now checks both ramps on the whole front end).
