* Bias core, PTAT reference

* a, b and eb are ports only so that a bench can probe them in the
* extracted core, where inner nets of a subcircuit lose their path
.subckt bias_core vcc iref1 iref2 a b eb gnd

* delta-Vbe pair, 1:8, 89 uA a branch
* The kit draws each instance's saturation current apart, whatever its
* Nx, so each side is eight instances. Vt*ln(8)/89u = 605 ohm at 27 C.
* The current is held this low for the power at tt: the nominal 71 mW
* lies about 3.5 sigma of the extracted core's mismatch spread (5.2 mW)
* below the 90 mW limit.
xqa1 a a gnd gnd npn13G2 Nx=1
xqa2 a a gnd gnd npn13G2 Nx=1
xqa3 a a gnd gnd npn13G2 Nx=1
xqa4 a a gnd gnd npn13G2 Nx=1
xqa5 a a gnd gnd npn13G2 Nx=1
xqa6 a a gnd gnd npn13G2 Nx=1
xqa7 a a gnd gnd npn13G2 Nx=1
xqa8 a a gnd gnd npn13G2 Nx=1
xqb1 b a eb gnd npn13G2 Nx=8
xqb2 b a eb gnd npn13G2 Nx=8
xqb3 b a eb gnd npn13G2 Nx=8
xqb4 b a eb gnd npn13G2 Nx=8
xqb5 b a eb gnd npn13G2 Nx=8
xqb6 b a eb gnd npn13G2 Nx=8
xqb7 b a eb gnd npn13G2 Nx=8
xqb8 b a eb gnd npn13G2 Nx=8
xrdelta eb gnd gnd rppd w=2u l=4.45u b=0

* pmos mirror, two 20/2 fingers a unit
* qb's collector sits at VCC less mpb's Vsg. Twice the width at the same
* current cuts the overdrive by the root of two, so qb keeps about 0.5 V
* at 1.9 V and 85 C, where one finger a unit left it 0.24 V. The mirror's
* share of each stage current's spread stays near 0.3 %; a 1 um gate
* would have given the same headroom at 0.8 %.
xmpb b b vcc vcc sg13_hv_pmos w=40u l=2u ng=2
xmpa a b vcc vcc sg13_hv_pmos w=40u l=2u ng=2

* reference outputs, 24 and 32 fingers
xmo1 iref1 b vcc vcc sg13_hv_pmos w=500u l=2u ng=24
xmo2 iref2 b vcc vcc sg13_hv_pmos w=676.4u l=2u ng=32

* copy of the core current for the start-up sense
xmon nd b vcc vcc sg13_hv_pmos w=10u l=2u ng=2
xmnd nd nd gnd gnd sg13_hv_nmos w=2u l=1u

* start-up: pulls the mirror gate down until the mirror carries current
xmst b st gnd gnd sg13_hv_nmos w=1u l=0.5u
xmsense st nd gnd gnd sg13_hv_nmos w=2u l=1u
xmpull st gnd vcc vcc sg13_hv_pmos w=0.3u l=10u
.ends bias_core
