# Wide plates stood too close to the emitter bars

The kit's rule M2.e to M5.e asks for 0.24 µm beside a Metal2 to Metal5 line wider than 0.39 µm over a parallel run of more than 1 µm. The drawing kept only the 0.21 µm of Mn.b in many places: the collector and base plates of both common-emitter rows stood 0.23 and 0.215 µm from the Metal2 emitter bar between them, the Q2 collector plate 0.21 µm below Q2's emitter bar, stage 1's output sheet 0.215 µm above the Metal3 and Metal4 bars, and each 0.43 µm collector column 0.21 µm from the 1 µm straps on either side. A check of the rule outside signoff found 65 places on Metal2 and 24 each on Metal3 and Metal4.

signoff's drc ran the kit's KLayout deck and passed. The deck checks the rule as a shielded separation between the metal and its own wide part, and where both lines are wide each one's wide edge lies on its own metal edge and shields the pair, so it reports none of these. The same check with shielding off finds all of them.

Each plate and sheet now ends 0.24 µm from its bar, and each column is 0.37 µm wide between the straps, which still holds one cut across. layout/spacing.py checks M1.e to M5.e and M1.f to M5.f with shielding off on both drawings, and `make spacing` in CI fails on any short space.

The extracted wiring capacitance fell from 1502 to 1482 fF, and s21_core at slow_hot from 15.94 to 15.93 dB (`signoff run signoff/lna_core.toml` before and after the change). The densest points of the stages moved by 3 % at most (Metal3 of the c1 sheet above the emitter bar, 0.217 to 0.223 mA/µm at 22 mA), and the stage currents at which each stage first reaches a limit, 24.9 and 56.0 mA, are unchanged (`python3 layout/density.py --table`). rb1 of the lead model rose by 0.1 mΩ.
