# Floating node in the reference tap

Cref was first built as one coupler unit cell in parallel with two in series, for 1.5 unit cells. The node between the two series cells had no DC path, and the operating point of the testmode bench failed gmin and source stepping with a singular matrix at that node (testmode bench, tt, schematic). The run went on from a transient start, and the reference detector read 12.8 mV against 10.3 mV once fixed.

A 100 kohm rppd now joins the series node to the reference tap, which the tap return holds at ground. At 10 GHz it lies across the lower cell's 1 kohm of reactance, so it moves the reference tap ratio by less than 0.01 %.
