# Via arrays fell off the 5 nm grid

The layout script centres each cut array in its box. The centre of a box whose width is no whole number of via pitches lands between grid points, and the first run of the kit's DRC deck reported 8280 markers of via2_drw_Offgrid, the first of them on the stage 2 emitter bus.

The array's origin is now rounded to the 5 nm grid. The enclosure margins of 0.06 µm leave room for the 2.5 nm that the rounding can move a cut, and the pads whose margin is exactly the rule's 0.05 µm are centred on grid points already. The grid markers were gone in the next DRC run.
