# Bench probes lost in the extracted core

Once lna_core was simulated from its layout, the p1db and startup benches stopped with "no such vector" (`signoff sim signoff/nisla_front.toml p1db startup --corner tt`, extracted). They probed nets inside the core's sub-cells by their hierarchical names, such as x1.xrx.xcore.xs1.c1 for the node between Q1 and Q2. The extracted core is one flat subcircuit, where that net is named xs1_c1, so the schematic's path no longer exists.

The nets that the benches measure are now ports of their sub-cells and nets of lna_core itself: the cascode mid nodes mid1 and mid2 of noise_stage and power_stage, and the bias core's pair nodes pair_a, pair_b and pair_e. One name then serves the schematic and the extracted core. The stage currents are read through the load inductors outside the core, since the extracted core keeps no instance names for the parallel devices Q1a and Q1b, Q3a to Q3c and Q4a to Q4c. Both benches run on the extracted core at the four corners (CI run of `signoff run signoff/nisla_front.toml`).
