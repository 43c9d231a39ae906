# Mismatch power on the extracted core

With the averaged bias drawn, the power_mismatch row passed on the schematic core and missed on the extracted one. At tt the ten fixed-seed samples of the startup bench reached 96.3 mW on the extracted core (sample 7, nominal 77.7 mW, sigma 8.0 mW) and 88.0 mW on the schematic (sigma 4.1 mW). The extracted netlist holds the eight qa of the PTAT pair as one device of nx=8, while the eight qb and the four mirror references come back one by one, so a mismatch run on the extracted core draws qa once. That alone raises the PTAT pair's share of each stage's spread from about 2.4 % to about 5 %, common to both stages. The extracted samples also fall differently from the schematic's, because the instances are drawn in another order, and ten samples fix the worst one only roughly.

The row is judged on the extracted core, so the core current was lowered instead: rdelta went from 4 to 4.45 um, 10 % less current in every branch. At tt the nominal power is now 71.0 mW and the worst extracted sample 88.0 mW. S21 at slow_hot keeps at least 15.53 dB in every sample, and input P1dB at slow is -7.05 dBm (`signoff sim signoff/nisla_front.toml startup --corner tt --samples 10`, `sp --corner slow_hot --samples 10` and `p1db --corner slow --samples 0`, extracted core).

Magic's own netlist lists the eight qa apart. signoff rebuilds each npn13G2 from Magic's single-emitter devices, and it writes parallel devices that share every net as one device whenever their count equals an Nx that the schematic uses. The eight qa share all their nets, and qb is Nx=8, so they come back as one nx=8 device. The chip draws eight qa, so the extracted runs spread the PTAT share more than the chip would.
