# A ptap1 beside the npn PCell failed CntB.b2

To check the kit's npn13G2 PCell, a scratch cell held one PCell with 10 emitters and, 8 µm to its left, a ptap1 PCell of 1 µm by 1 µm as its substrate tie. The kit's DRC deck reported 5 markers of CntB.b2 (0.22 µm from a contact bar to a contact) and 2 of M1.b (0.18 µm Metal1 space) in that cell. The same npn PCell alone passed, and so did the same ptap1 alone in a cell of its own. The cause was not traced.

The scratch cell then used a drawn tie of Activ, pSD, contacts and Metal1, and passed DRC and LVS. The core uses no ptap1.
