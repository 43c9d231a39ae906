# The start-up nmos lost their substrate tie

The three start-up nmos (mnd, msense and mst) had no tie of their own. The pSD rings of the nine npn13G2 unit cells of the delta-Vbe pair, which reached x = 102 µm, served as their substrate tie. Drawn as two devices, qb and qa, the pair ends at x = 68 µm, and the next DRC run reported three markers of LU.b (at most 20 µm from N+ Activ in PWell to a pSD tie) on the three nmos.

A pSD tie 1 µm wide now runs under the nmos, 4 µm below their channels, on the gnd trunk. LU.b was clean in the next run.
