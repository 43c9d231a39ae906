* Model check, two tones through the whole front end
.include ../cells/nisla_front.sp

* supplies and receive mode
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ven en 0 0
ren en test_en 1k
x1 rfin rfout test test_en det_p det_n ref_p ref_n vcc vddl 0 nisla_front
rtest test 0 50
rdp det_p 0 1meg
rdn det_n 0 1meg
rrp ref_p 0 1meg
rrn ref_n 0 1meg

* two tones at 9.95 and 10.05 GHz behind 50 ohm, -25 dBm available each
* From -25 to -20 dBm the products rise 2.9 to 3.1 dB per dB over the corners,
* and up to 3.25 dB per dB from -20 to -15 dBm, where the fifth order sets in.
vlow src tone sin(0 0.0355656 9.95e9)
vhigh tone 0 sin(0 0.0355656 10.05e9)
rsrc src rfin 50
rload rfout 0 50

.control
* 2 ns to settle, then 20 ns, whole periods of both tones and products
* The time points stay as solved, since linearize would take 0.04 dB off each
* tone by straight lines between them.
save v(src) v(rfout)
tran 4p 22n 0 4p
set wr_singlescale
set wr_vecnames
wrdata twotone_whole.dat v(src) v(rfout)
.endc
.end
