# Diode strap of mpb left off its drain

The Metal2 strap that ties mpb's drain to the gate bar stood 0.8 µm right of its first drain strip, where it lay on the Metal2 that joins the drains of a four-finger device. With mpb drawn as one finger, that Metal2 is only the one drain pad, so the strap touched nothing but the gate bar. LVS found the gate net of the five mirror pmos apart from pair_b, 22 nets in the layout against 21 in the schematic.

The strap now runs up from the drain pad itself. LVS matched in the next run.
