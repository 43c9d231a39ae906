* Test mode: tone into TEST, both RF pads open, detector read differentially
.include ../cells/nisla_front.sp
.param tone_dbm=-10
.param tone_emf={sqrt(8*50*10**((tone_dbm-30)/10))}
.csparam tone_dbm={tone_dbm}
.csparam Rbase=50

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* TEST_EN: low at the operating point, so the .sp is the receive mode;
* asserted 1 ns into the transient with a 100 ps edge
ven en 0 pwl(0 0 1n 0 1.1n {vddl})
ren en test_en 100
x1 rfin rfout test test_en det_p det_n vcc vddl 0 nisla_front

* RF pads: ports for the .sp, through links that the transient opens
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
rlink1 p1 rfin 1m
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
rlink2 p2 rfout 1m

* tester: 10 GHz behind 50 ohm, off until 60 ns, then a 2 ns ramp
venv env 0 pwl(0 0 60n 0 62n {tone_emf})
bsrc tsrc 0 v=v(env)*sin(2*3.14159265358979*10e9*time)
rtsrc tsrc test 50

* DC meters on the detector outputs
rdp det_p 0 1meg
cdp det_p 0 10p
rdn det_n 0 1meg
cdn det_n 0 10p

.control
* S21 of this sample in receive mode, 50 ohm on both pads
sp lin 201 9e9 11e9
wrs2p testmode.s2p

* tester conditions: both RF pads open
alter rlink1 = 1e12
alter rlink2 = 1e12
save v(det_p) v(det_n)
tran 5p 190n 0 5p
set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(det_p) v(det_n)
echo "$&tone_dbm" > tone_dbm.txt
.endc
.end
