* RF bondpad, 80 um on TopMetal2

* The kit's bondpad model is empty, so the pad's capacitance to ground is the
* project's estimate for an 80 um TopMetal2 pad over the substrate.
.subckt rf_pad pad gnd c=40f
xpad pad bondpad size=80u
cpad pad gnd {c}
.ends rf_pad
