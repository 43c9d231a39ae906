* Input compression, stepped drive at 10 GHz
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

* drive: 10 GHz behind 50 ohm, EMF stepped from -30 to -4 dBm available
* Each step lasts 25 ns, five thermal time constants of the HBTs.
venv env 0 pwl(
+ 0 0.020000
+ 2.5000e-08 0.020000
+ 2.5100e-08 0.028251
+ 5.0000e-08 0.028251
+ 5.0100e-08 0.063246
+ 7.5000e-08 0.063246
+ 7.5100e-08 0.112468
+ 1.0000e-07 0.112468
+ 1.0010e-07 0.158866
+ 1.2500e-07 0.158866
+ 1.2510e-07 0.200000
+ 1.5000e-07 0.200000
+ 1.5010e-07 0.251785
+ 1.7500e-07 0.251785
+ 1.7510e-07 0.316979
+ 2.0000e-07 0.316979
+ 2.0010e-07 0.399052
+ 2.2500e-07 0.399052
+ )
bsrc src 0 v=v(env)*sin(2*3.14159265358979*10e9*time)
rsrc src rfin 50
rload rfout 0 50

.control
save v(src) v(rfout) v(x1.xrx.b1) v(x1.xrx.xcore.mid1) v(x1.xrx.c1) v(x1.xrx.xcore.cas1) v(x1.xrx.b2) v(x1.xrx.xcore.mid2) v(x1.xrx.c2) v(x1.xrx.xcore.cas2)
tran 5p 225n 0 5p
linearize
let vcb_q1 = v(x1.xrx.xcore.mid1) - v(x1.xrx.b1)
let vcb_q2 = v(x1.xrx.c1) - v(x1.xrx.xcore.cas1)
let vcb_q3 = v(x1.xrx.xcore.mid2) - v(x1.xrx.b2)
let vcb_q4 = v(x1.xrx.c2) - v(x1.xrx.xcore.cas2)
set wr_singlescale
set wr_vecnames
wrdata p1db.dat v(src) v(rfout) vcb_q1 vcb_q2 vcb_q3 vcb_q4
.endc
.end
