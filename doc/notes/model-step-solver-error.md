# Low drive steps blurred by the solver

At slow, the first fit from the low-drive steps, all within 0.1 dB of the first step's gain, gave stage 1 a c3 of -7.24 /V^2 with reltol=1e-4 and -8.79 /V^2 with reltol=1e-5, and the model's IIP3 moved from 0.89 dB to 0.09 dB from the transistors' two-tone (model bench at slow, extracted core, and stage 1's fixture deck run by hand from that run's folder). The gain of those steps changes by a few mdB, and the transient solver at reltol=1e-4 leaves about 1e-4 of error on each step's fundamental. reltol=1e-5 on the steps made each stage's fixture about 70 s longer a corner.

The bench now takes c3 and q3 from each stage's two-tone, whose products stand 40 dB or more below the tones, so reltol=1e-4 is enough there, and the steps only give P1dB and a printed c3 for comparison. The fixtures and two-tone decks also write the solver's own time points, since linearize to a 4 ps grid took 0.04 dB off each tone by its straight lines between points and moved the whole front end's IIP3 by 0.05 dB.
