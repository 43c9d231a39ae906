* Model fixture, stage 1 alone with two tones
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
rload rfout 0 50

* Hold stage 2's collector at AC ground
cshort x1.xrx.c2 vcc 100p

* two tones at 9.95 and 10.05 GHz behind 50 ohm, -25 dBm available each
* The level of the whole front end's two-tone, in stage 1's third-order range.
vlow src tone sin(0 0.0355656 9.95e9)
vhigh tone 0 sin(0 0.0355656 10.05e9)
rsrc src rfin 50

.control
* 2 ns to settle, then 20 ns, whole periods of both tones and products
* The time points stay as solved, since linearize would bend the tones.
save v(src) v(x1.xrx.b2)
tran 4p 22n 0 4p
set wr_singlescale
set wr_vecnames
wrdata stage1_twotone.dat v(src) v(x1.xrx.b2)
.endc
.end
