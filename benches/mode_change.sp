* Test-mode entry, no tone, both RF pads open
.include ../cells/nisla_front.sp

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* TEST_EN rises at 10 ns with a 1 ns edge
ven en 0 pwl(0 0 10n 0 11n {vddl})
ren en test_en 100
x1 rfin rfout test test_en det_p det_n ref_p ref_n vcc vddl 0 nisla_front

* tester: idle 50 ohm source on TEST, DC meters on both detectors
rtest test 0 50
rdp det_p 0 1meg
cdp det_p 0 10p
rdn det_n 0 1meg
cdn det_n 0 10p
rrp ref_p 0 1meg
crp ref_p 0 10p
rrn ref_n 0 1meg
crn ref_n 0 10p

.control
save v(det_p) v(det_n) v(ref_p) v(ref_n)
tran 0.1n 5u 0 2n
set wr_singlescale
set wr_vecnames
wrdata mode_change.dat v(det_p) v(det_n) v(ref_p) v(ref_n)
.endc
.end
