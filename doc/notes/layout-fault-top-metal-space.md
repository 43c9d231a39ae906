# The planted bypass fault also broke a DRC rule

With the 1 pF bypass cap of cascode base 1 moved over Q2, its stack first ended 1.52 µm from the cap's TopMetal1 top plate, bridged by a TopMetal1 box. The planted fault removes that bridge, and in a scratch copy with the fault applied lvs failed as it should, but the kit's DRC deck also reported one marker of TM1.b (1.64 µm TopMetal1 space) at (128.1, 39.45). The fault is meant to be a slip that only lvs sees.

The stack now ends 1.92 µm from the top plate. With the fault applied, drc is clean and lvs fails with the cap's top plate on a net of its own, and without it both pass.
