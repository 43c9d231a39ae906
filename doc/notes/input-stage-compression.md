# Matched input stage compressed far below -10 dBm

npn13G2 reaches an fT near 400 GHz at the stage currents (Nx=10, 7 to 24 mA, 1 V). An inductively degenerated stage matched to 50 ohm then has a transconductance from the source EMF of about fT/(2 f Rs), 0.4 S at 10 GHz, so 12 mA of collector current is used up by a source EMF of about 30 mV, near -26 dBm. The first trial, a schematic deck run while designing (not in the repository) with ideal bias sources and no padding, gave 24 dB of gain and an input P1dB of -14.6 dBm from 3 ns drive steps.

A 165 fF cap_cmim across base and emitter of Q1 lowers the fT that the input sees, and Le (0.107 nH) and Lb (0.79 nH) match the result to 50 ohm. The excess gain that is left is spent in resistive loads across Lc1 and Lout, which also keep the band flat. Q1 is two Nx=10 devices to halve rb, which keeps NF near 1.9 dB at tt despite the padding. Input P1dB at tt became -5.7 dBm (p1db bench, schematic).
