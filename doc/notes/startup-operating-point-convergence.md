# Startup bench lost its operating point with mismatch

With 10 fixed-seed mismatch samples on the schematic core, the startup bench's operating point failed in one sample at slow_hot (85 C). Dynamic and true gmin stepping, source stepping and the transient operating point all failed, and ngspice printed that the kit's temperature limiting function received NaN, so an HBT's thermal node had run away in the Newton steps. At fast (-40 C) five of ten samples went further wrong without an error: every stepping method failed, ngspice fell back to a transient operating point at the ramps' zero start, and the operating point reported both stages at zero current while the power-up runs ended at 9 to 11 mA. The startup post caught these through its floor on the operating point.

The bench now sets gmin to 1e-10 S and rshunt to 10 Gohm before its operating point. The operating point then converges in every sample at all four corners and agrees with the end of the power-up runs within 0.003 %, and self-heating stays on in every device. An rshunt of 1 Gohm had lost one sample at slow, so the convergence is not robust by margin, and a new sample or the extracted core can need it again. A nodeset of 5 K on every core HBT's thermal node also made the slow_hot sample converge, but it did not help at -40 C, and it names inner nodes that the extracted core does not have.

The figures are from the startup bench (`signoff sim signoff/nisla_front.toml startup --corner fast,tt,slow,slow_hot --samples 10 --schematic`) and from its decks rerun by hand with the operating point alone.
