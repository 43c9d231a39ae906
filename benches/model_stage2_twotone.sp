* Model fixture, stage 2 alone with two tones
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

* RFIN idle in its 50 ohm source
rsrc rfin 0 50

* Drive stage 1's collector node with two tones
* The current is scaled by the AC transimpedance to B2, so each tone would
* give B2 100 mV if nothing compressed, a little above its level in place.
vscale scale 0 dc 1
btones 0 x1.xrx.c1 i=0.1/v(scale)*(sin(2*3.14159265358979*9.95e9*time) + sin(2*3.14159265358979*10.05e9*time))
iac 0 x1.xrx.c1 dc 0 ac 1

.control
* small-signal transimpedance to B2
ac lin 1 10e9 10e9
let transimpedance = mag(v(x1.xrx.b2))
alter vscale dc = $&transimpedance

* 2 ns to settle, then 20 ns, whole periods of both tones and products
* The time points stay as solved, since linearize would bend the tones.
save v(x1.xrx.b2) v(rfout)
tran 4p 22n 0 4p
set wr_singlescale
set wr_vecnames
wrdata stage2_twotone.dat v(x1.xrx.b2) v(rfout)
.endc
.end
