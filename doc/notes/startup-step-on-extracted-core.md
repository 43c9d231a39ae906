# Startup bench stopped on the extracted core at slow_hot

Once the front end simulated the drawn core, the startup bench stopped at slow_hot with "timestep too small" at 0.29 ms of the 1 ms VCC ramp, on one of the stage 2 cascode devices (`signoff sim signoff/nisla_front.toml startup --corner slow_hot`, extracted). The schematic ran through at the same corner. Gear integration, a larger gmin and a shunt on every node did not help, while a largest step of 0.2 us or of 5 us both ran through, so the stop was an accident of the 1 us step limit and not a fault of the circuit.

The bench now limits the step to 0.2 us. The four corners then settle within 31 to 66 ns of the 10 ns ramp, and both stage currents end within 0.0001 % of the operating point after both ramps (same command at tt, slow, slow_hot and fast, extracted).
