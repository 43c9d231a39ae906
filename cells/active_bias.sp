* Active bias, mirror into a choke

.subckt active_bias iref bias gnd nx=1

* reference at the RF device's current density
* Vce equals Vbe, so no junction stacks on another
xqref iref iref gnd gnd npn13G2 Nx={nx}

* base feed, 20 ohm; the choke outside blocks RF
xrb iref bias gnd rppd w=10u l=0.5u b=0
.ends active_bias
