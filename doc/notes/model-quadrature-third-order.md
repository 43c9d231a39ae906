# Third order at 90 degrees, unseen by a single tone

With c3 from the low-drive steps, the model's IIP3 at fast was 3.58 dBm against 2.16 dBm from the two-tone of the whole front end on transistors at -20 dBm a tone, 1.42 dB apart (model bench at fast, extracted core). A two-tone run by hand with B2 saved showed stage 1's products at B2 just as in its own fixture, and the extra products made in stage 2, referred to B2, as (-0.08 + 0.73 j) 3/4 A^2 against the tones, almost 90 degrees from them. The gain magnitude of a stepped single tone only sees the in-phase part, so the steps gave stage 2 a c3 near -0.1 /V^2 and nothing else.

Each stage now gets a two-tone in its fixture (benches/model_stage1_twotone.sp and benches/model_stage2_twotone.sp), which gives the in-phase term c3 and the quadrature term q3, and models/nisla_front.va adds q3/(2 pi f0) d/dt(x^3) to each stage, which is the cube's quadrature at 10 GHz. Stage 2's fixture drives it alone, so the products that stage 1's second-order terms would mix in stage 2 are missing there, and its q3 at fast comes out 0.31 /V^2 rather than the 0.73 /V^2 seen in place. The model then landed 0.54 dB from the transistors at fast, and 0.07 dB once stage 2 had its seventh-order term and both two-tones ran at -25 dBm (see the note on the fifth order's products).
