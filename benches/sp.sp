* S-parameters at the pads, 0.1 to 40 GHz
.include ../cells/nisla_front.sp

* supplies and receive mode
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ven en 0 0
ren en test_en 1k
x1 rfin rfout test test_en det_p det_n ref_p ref_n vcc vddl 0 nisla_front

* loads: tester source idle on TEST, DC meters on the detector
rtest test 0 50
rdp det_p 0 1meg
cdp det_p 0 10p
rdn det_n 0 1meg
cdn det_n 0 10p
rrp ref_p 0 1meg
crp ref_p 0 10p
rrn ref_n 0 1meg
crn ref_n 0 10p

* ports
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

.control
sp lin 400 0.1e9 40e9
wrs2p sp.s2p
.endc
.end
