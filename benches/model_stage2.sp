* Model fixture, stage 2 alone at 10 GHz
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

* Drive stage 1's collector node
* Stage 1 stays biased with no tone, so stage 2 is driven through the same
* Lc1, shunt resistor, interstage capacitor and stage 1 output as in place.
* The current is scaled by the AC transimpedance to B2, so the steps would
* give B2 20, 40, 60, 100, 150, 200, 250, 320, 380, 450 and 550 mV if nothing
* compressed. The dense low steps give c3, from those within 0.1 dB of the
* first step's gain.
vscale scale 0 dc 1
venv env 0 pwl(
+ 0 0.02 2.5n 0.02
+ 2.51n 0.04 5n 0.04
+ 5.01n 0.06 7.5n 0.06
+ 7.51n 0.1 10n 0.1
+ 10.01n 0.15 12.5n 0.15
+ 12.51n 0.2 15n 0.2
+ 15.01n 0.25 17.5n 0.25
+ 17.51n 0.32 20n 0.32
+ 20.01n 0.38 22.5n 0.38
+ 22.51n 0.45 25n 0.45
+ 25.01n 0.55 27.5n 0.55
+ )
bdrive 0 x1.xrx.c1 i=v(env)/v(scale)*sin(2*3.14159265358979*10e9*time)
iac 0 x1.xrx.c1 dc 0 ac 1

.control
* small-signal transimpedance to B2 and gain from B2 to RFOUT
ac lin 1 10e9 10e9
let transimpedance = mag(v(x1.xrx.b2))
let gain = mag(v(rfout)/v(x1.xrx.b2))
echo "stage2_gain = $&gain"
alter vscale dc = $&transimpedance

* stepped drive
* The time points stay as solved, since linearize would bend the low steps'
* gain, a few mdB, by its straight lines between them.
save v(x1.xrx.b2) v(rfout)
tran 4p 27.5n 0 4p
set wr_singlescale
set wr_vecnames
wrdata stage2.dat v(x1.xrx.b2) v(rfout)
.endc
.end
