* Bias core, PTAT reference

* a, b and eb are ports only so that a bench can probe them in the
* extracted core, where inner nets of a subcircuit lose their path
.subckt bias_core vcc iref1 iref2 a b eb gnd

* delta-Vbe pair, 1:8, 100 uA a branch
* Vt*ln(8)/100u = 538 ohm at 27 C
xqa a a gnd gnd npn13G2 Nx=1
xqb b a eb gnd npn13G2 Nx=8
xrdelta eb gnd gnd rppd w=2u l=3.9u b=0

* pmos mirror, one 20/0.5 finger a 100 uA unit
xmpb b b vcc vcc sg13_hv_pmos w=20u l=0.5u ng=1
xmpa a b vcc vcc sg13_hv_pmos w=20u l=0.5u ng=1

* reference outputs, 12 and 8.3 units of 100 uA
xmo1 iref1 b vcc vcc sg13_hv_pmos w=240u l=0.5u ng=12
* 166.08u, 0.05 % over 166u, as 8 fingers of 20.76u
xmo2 iref2 b vcc vcc sg13_hv_pmos w=166.08u l=0.5u ng=8

* copy of the core current for the start-up sense
xmon nd b vcc vcc sg13_hv_pmos w=5u l=0.5u
xmnd nd nd gnd gnd sg13_hv_nmos w=2u l=1u

* start-up: pulls the mirror gate down until the mirror carries current
xmst b st gnd gnd sg13_hv_nmos w=1u l=0.5u
xmsense st nd gnd gnd sg13_hv_nmos w=2u l=1u
xmpull st gnd vcc vcc sg13_hv_pmos w=0.3u l=10u
.ends bias_core
