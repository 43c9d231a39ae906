# The model's own fifth order in its two-tone

With each stage's third-order terms from its two-tone, the model missed the transistors' IIP3 at slow_hot by 1.40 dB at -20 dBm a tone, 3.10 against 4.50 dBm (model bench at slow_hot, extracted core). Its P1dB term was fifth order for both stages, and stage 2, whose gain stays flat until it clips, needed a large fifth-order coefficient to compress 1 dB at its P1dB. At -20 dBm a tone that term already added products of its own, so the model's slope was above 3 dB per dB. The same compiled model with both P1dB terms moved out of reach gave 3.75 dBm, run by hand from the card of that run.

The model now takes an odd order for each stage's P1dB term, and stage 2 uses the seventh, which also follows its stepped gain closer at tt and slow_hot (0.04 and 0.03 dB rms against 0.07 dB) and a little less close at slow and fast (0.06 against 0.05 dB), compared by hand from those runs' steps. That gave 3.44 dBm, still 1.05 dB short, because stage 1 at slow_hot also needs a strong fifth order. The front end's products rise 2.87 to 3.08 dB per dB from -25 to -20 dBm over the corners and up to 3.25 dB per dB above that, so -20 dBm already sits at the edge of the third-order range. Both two-tones now run at -25 dBm, where the model gives 3.65 dBm against 4.19 dBm, 0.54 dB apart. The rest is stage 2's products in place (see the note on the quadrature term).
