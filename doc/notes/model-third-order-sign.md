# Stage 2's third-order term fitted with the wrong sign

The model bench first took each stage's c3 from a least-squares fit of the stepped drive's gain to 1 + 3/4 c3 A^2 + 5/8 c5 A^4, over the steps up to the first one past P1dB. Stage 2 keeps its gain within 0.07 dB up to 250 mV at B2 and then loses 1 dB by 330 mV, a bend that no fifth-order polynomial follows. The fit answered with c3 = +0.26 /V^2 at tt, an expanding stage, where the low-drive steps give about -0.15 /V^2. The model's IIP3 came out 8.66 dBm at tt and 1.71 dBm at slow, while a two-tone of the whole front end on transistors gave 4.3 and 1.2 dBm (model bench at tt and slow, extracted core).

The bench now takes c3 where the third order rules, from a low-level two-tone of each stage in its fixture (see the note on the quadrature term), and never from steps near P1dB. The steps still give P1dB, and a second c3 from the steps within 0.1 dB of the first step's gain, which the bench prints as a check. A synthetic stage that clips hard past P1dB is in tests/test_model.py: the old fit gives it an expanding c3 and the new one its true -0.17 /V^2.
