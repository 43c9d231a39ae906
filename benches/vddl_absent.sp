* RFOUT load with VCC up and VDDL absent
.include ../cells/nisla_front.sp

* supplies, VCC up in 10 ns and VDDL held at 0 V
vcc vcc 0 pwl(0 0 10n {vdd})
vddl vddl 0 0
ven en 0 0
ren en test_en 1k
x1 rfin rfout test test_en det_p det_n ref_p ref_n vcc vddl 0 nisla_front

* terminations as in receive mode
rin rfin 0 50
rout rfout 0 50
rtest test 0 50
rdp det_p 0 1meg
rdn det_n 0 1meg
rrp ref_p 0 1meg
rrn ref_n 0 1meg

.control
save v(x1.xtest.load_gate) v(x1.xtest.shift) v(vcc)
tran 0.1n 500n 0 1n uic

* gate of the RFOUT load switch once VCC has settled
meas tran load_gate_v avg v(x1.xtest.load_gate) from=400n to=500n
meas tran shift_v avg v(x1.xtest.shift) from=400n to=500n
.endc
.end
