# Bias core mirror took the pair's headroom

The large side of the 1:8 delta-Vbe pair, qb, has its collector on the pmos mirror's diode, mpb, so it keeps VCC less mpb's source-gate voltage, less the drop across rdelta. The mirror's overdrive therefore sets qb's headroom.

The mirror was first drawn at 8 um by 1 um a 100 uA unit. It needed about 1.6 V of source-gate voltage, and qb kept 0.37 V at tt (bias core alone, plain ngspice deck run while designing, schematic). The unit then became 20 um by 0.5 um, and this note claimed at least 0.78 V at slow_hot for it. The mirror was later lengthened to 20 um by 2 um, to cut its share of the stage current spread, and the claim was not measured again. With four times the length at the same width the overdrive doubled. On the extracted core at slow_hot (ss, wcs, 1.9 V, 85 C) qb kept 0.240 V with no mismatch and 0.186 V in the worst of 10 fixed-seed samples, and at tt 0.439 V in the worst of 10.

Each unit is now two fingers of 20 um by 2 um, twice the width at the same length and current, so the overdrive falls by the root of two. The mirror ratios and the core current are unchanged. A 1 um gate at the old width gives the same overdrive, but it raises the mirror's share of each stage current's spread from 0.32 % to 0.81 % (sigma over mean of stage 1 over 20 samples at tt with mismatch on the pmos mirror alone, schematic), so the length stays 2 um. The row vce_min now holds every HBT that is not diode-connected at 0.3 V or more.

| Smallest Vce of qb, extracted core | Before, one finger a unit | After, two fingers a unit |
|---|---|---|
| slow_hot, no mismatch | 0.240 V | 0.527 V |
| slow_hot, worst of samples | 0.186 V (10 samples) | 0.480 V (10 samples) |
| tt, worst of 10 samples | 0.439 V | 0.686 V |

The wider mirror raised the stage currents at tt by 0.3 %, from 10.47 and 20.35 mA to 10.50 and 20.40 mA with no mismatch; the cause was not traced. The supply settles in 281 to 318 ns at tt over 30 samples, against 229 to 265 ns over 10, because the gates have twice the area. The row is drawn as 60 fingers of 20 um in place of 30, and it now runs on to the right, above the bypass caps of cascode base 2, with their gnd trunk across its foot. The extracted core then holds 63 sg13_hv_pmos devices in place of 32, and the testmode bench at tt took 218 s against 160 s on the commit before, both run side by side with `signoff sim signoff/nisla_front.toml testmode --corner tt --samples 0 -j 1`.

The figures come from the startup bench (`signoff sim signoff/nisla_front.toml startup --corner slow_hot --samples 10` and `--corner tt --samples 10`), extracted core with its lead model, on the commit before the change and on this tree.
