* Active bias, mirror into a choke

.subckt active_bias iref bias gnd reference_l=0.5u

* reference, two instances at the RF devices' current density
* Vce is Vbe plus a millivolt, so no junction stacks on another.
xqref_a iref base gnd gnd npn13G2 Nx=1
xqref_b iref base gnd gnd npn13G2 Nx=1

* base feed, 20 ohm; the choke outside blocks RF
* The feed stays this low on purpose. A feed that drops a few Vt would
* divide the RF devices' own mismatch, but it holds the stage's average
* current under drive as well, and input P1dB at slow then falls below
* -10 dBm.
xrfeed iref bias gnd rppd w=10u l=0.5u b=0

* base current compensation, ratio times the feed
* It drops what the feed drops, up to 2 mV at slow_hot.
xrreference iref base gnd rppd w=1u l={reference_l} b=0
.ends active_bias
