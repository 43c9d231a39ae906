* Test mode: tone into TEST through a needle, both RF pads open
.include ../cells/nisla_front.sp
.param tone_dbm=-10
.param rfin_board=0
.param tone_hz=10e9
.csparam tone_hz={tone_hz}
.csparam rfin_board={rfin_board}
.param tone_emf={sqrt(8*50*10**((tone_dbm-30)/10))}
.csparam vddl_level={vddl}
.csparam Rbase=50

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* TEST_EN: low for the .sp, so S21 is the receive mode's
ven en 0 dc 0
ren en test_en 100
x1 rfin rfout test test_en det_p det_n ref_p ref_n vcc vddl 0 nisla_front

* RF pads: ports for the .sp, through links that the transient opens
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
rlink1 p1 rfin 1m
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
rlink2 p2 rfout 1m

* tester: the tone behind 50 ohm and the needle, off until 25 ns, then a 1 ns ramp
venv env 0 pwl(0 0 25n 0 26n {tone_emf})
bsrc tsrc 0 v=v(env)*sin(2*3.14159265358979*{tone_hz}*time)
rtsrc tsrc needle 50
lneedle needle test 0

* DC meters on both detectors
rdp det_p 0 1meg
cdp det_p 0 10p
rdn det_n 0 1meg
cdn det_n 0 10p
rrp ref_p 0 1meg
crp ref_p 0 10p
rrn ref_n 0 1meg
crn ref_n 0 10p

.control
* S21 of this sample in receive mode, 50 ohm on both pads
sp lin 201 9e9 11e9
wrs2p testmode.s2p
print tone_hz > testmode_tone.txt

* tester conditions: both RF pads open, TEST_EN asserted long before
* the first reading, so each transient starts from the test mode's own
* DC point (a mode change upsets the output detector for up to 330 ns)
* With rfin_board set, RFIN keeps its 50 ohm port as a board termination.
if rfin_board = 0
  alter rlink1 = 1e12
end
alter rlink2 = 1e12
alter ven dc = $&vddl_level
save v(det_p) v(det_n) v(ref_p) v(ref_n)
set wr_singlescale
set wr_vecnames

* needle of 0 nH
tran 5p 120n 0 5p
wrdata testmode_0nh.dat v(det_p) v(det_n) v(ref_p) v(ref_n)

* needle of 1 nH, the same mismatch sample
alter lneedle = 1n
tran 5p 120n 0 5p
wrdata testmode_1nh.dat v(det_p) v(det_n) v(ref_p) v(ref_n)
.endc
.end
