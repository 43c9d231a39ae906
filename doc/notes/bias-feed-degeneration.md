# Degenerated bias feed lost input compression

The first redesign of the bias over mismatch degenerated both mirrors on the base side. Each active_bias fed its RF devices through a resistor that dropped about 3 Vt of their base current at tt (4.5 kohm for stage 1 and 2.2 kohm for stage 2), and each reference diode took its base current through a matched resistor of the mirror ratio times the feed. With the averaged references and PTAT pair, the stage currents at slow_hot spread by only 2.3 % and 3.6 % (one sigma over 10 samples, against about 11 to 14 % before). Input P1dB at slow then fell from -7.9 to -11.7 dBm, below the specification's -10 dBm.

The feed holds the stage's average current under drive as firmly as it holds it against a device's draw. A stiffly biased stage raises its average collector current as the drive grows, and that rise carries the input P1dB. The stage 1 feed alone cost 3.6 dB and the stage 2 feed alone about 1.7 dB. A feed of about 0.33 Vt at both stages still cost 1.0 dB. One of 0.5 Vt at stage 2 alone cost 0.5 dB and took the power's sigma at tt only from 4.16 to 3.69 mW. A loop that senses each stage's current holds the average current in the same way, so it was not built.

Each feed is now 20 ohm again, and the spread is cut only by averaging. Each reference is two instances at its RF devices' current density, the PTAT pair is eight instances a side, and the PMOS mirror is 2 um long. What remains of the spread is mostly the RF devices' own draws (Q1a and Q1b, Q3a to Q3c), which no stiff bias can remove, so the core current was lowered by 2.5 % to keep the worst sample at typical within 90 mW on the schematic. On the extracted core it was lowered by another 10 % (design note Mismatch power on the extracted core).

The figures are from the p1db bench at slow and the startup bench with 10 fixed-seed samples (`signoff sim signoff/nisla_front.toml startup --samples 10 --schematic`), both on the schematic core.
