# Model compresses early at fast

Once each stage's c3 came from its two-tone, the model's front end reached its input P1dB at -6.28 dBm at fast, where the p1db bench gives -5.11 dBm and the earlier model, with c3 fitted through P1dB, gave -5.46 dBm (doc/model_records.md from `make model-records`, and `signoff sim signoff/nisla_front.toml p1db --corner fast --samples 0`, extracted core). At tt the model gives -6.06 dBm against -5.72 dBm.

Stage 1 at fast loses 0.27 dB of gain by 100 mV at its input and then only 0.17 dB more up to 200 mV, before it reaches -1.22 dB at 250 mV (stepped drive of the model bench at fast). The model's stage 1 keeps c3 = -5.6 /V^2 from its two-tone and sets its fifth-order term from P1dB, so it passes -0.95 dB at 200 mV where the transistors are at -0.44 dB. A fit that reached past P1dB followed that plateau better, but at the price of a c3 that was wrong for the products. The model keeps the small-signal terms, and its guide sends you to the p1db bench for the front end's P1dB.
