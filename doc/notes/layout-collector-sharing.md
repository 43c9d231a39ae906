# Collector current crowded the plates and the first strap

Each cascode device first had its collectors on a Metal1 plate 4.3 µm high, with a stack of 9 Via1 and 9 Via2 cuts between each pair of emitters and a stack of 72 of each at both device ends. The low-resistance end stacks drew the stage current sideways through the plate. The first stage 1 strap, over Q1b, took Q1a's current as it arrived from the left. The density check divided each path's current evenly over one emitter, so it passed both. Solved as a resistor network from the drawn GDS (`python3 layout/density.py --table` with stage networks for that drawing), the Q2 collector plate reached 1.64 mA/µm on Metal1 and the first strap 2.64 mA/µm on Metal2 at the 18 mA then drawn for stage 1, and the Q4 collector plate 1.38 mA/µm at 34 mA. The new design currents, 22 and 42 mA, took these to 2.00, 3.22 and 1.70 mA/µm.

Each step of the redraw below was judged by the same solver at 22 and 42 mA.

| Step | What the solver found | Fix |
|---|---|---|
| one column of 9 cuts beside every emitter in place of the end stacks | the column beside the c1 port stack took 3.0 mA against 1.9 mA in the others, because its Metal3 touched the port stack's | the port stack moved 1 µm right, so each column reaches the sheet through its own Via3 |
| Metal3 straps beside the Metal2 ones in stage 1, with the column's Metal3 joined to the sheet above the emitter bar | each 0.43 µm column carried its current up its own Metal3, 2.8 mA/µm | the columns' Metal3 ends at the plate |
| the same, with a Metal3 bar over Q2's emitter bar | Metal1 of the Q2 plate still reached 1.02 mA/µm on a 0.05 µm grid, because Metal1 carried the collector current down the plate to the lower cuts of every column | Metal2 joins the collector plate, so the straps move to Metal3 and Metal4 |
| Metal3 and Metal4 straps, landing through the Metal3 bar alone | Metal3 at the top of the strap left of Q2 carried the whole strap, 2.08 mA/µm | a Metal4 bar over the Metal3 bar, joined to it by Via3 |
| Metal1 of the Q2 plate as wide as the plate | Metal1 beyond the device's collector strips drew current sideways into their Via1 cuts, 1.02 mA/µm at the first emitter | Metal1 covers the device's width only, 1.5 µm high under its collector strips, and the end columns carry half the cuts |
| the c2 sheet of Metal3 to Metal5 | 2.58 mA/µm on Metal5 where the sheet met the c2 port stack, and 1.12 mA/µm on Metal1 of the Q4 plate, because the columns nearest the port took more current | TopMetal1 and TopMetal2 over the whole sheet |

With all of these, stage 1 reaches its first limit at 24.9 mA and stage 2 at 56.0 mA (layout guide, section Current density). The redrawn collectors raised the c1 lead from 0.21 to 0.51 Ω, through the columns' three levels of cuts, and S21 fell by 0.05 dB at tt, slow_hot and fast.
