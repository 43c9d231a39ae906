# The density solver read 1 µm straps as 0.9 µm

The first density solver marked a 0.1 µm grid cell as metal when the drawn shape covered more than half of it. A 1 µm strap whose edges fall on the middle of a cell lost both edge cells and conducted as 0.9 µm, while its neighbour at the next emitter, 1.85 µm along, kept 1.0 µm. Half the stage 1 straps then read 10 % denser than drawn, and the strap currents alternated by 10 % along the row.

Every cell that a shape covers by more than 1 % is now metal, and it conducts by the share of it that the shape covers, so a strap conducts as its drawn width wherever its edges fall. A 0.21 µm space still leaves one empty cell between two shapes. On that drawing the solver's densest points on a 0.05 µm grid lay within 8 % of those on the 0.1 µm grid that `make density` uses; the layout guide gives the same comparison on the current drawing.
