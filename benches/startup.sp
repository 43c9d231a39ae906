* Power-up from a VCC ramp, fast and slow
.include ../cells/nisla_front.sp

* two copies of the front end, each on its own supply
* The first sees a 10 ns ramp, the second a 1 ms ramp, which gives
* no capacitive kick to the bias core. The operating point takes the
* dc values, the transient the ramps.
vcc_f vcc_f 0 dc {vdd} pwl(0 0 10n {vdd})
vcc_s vcc_s 0 dc {vdd} pwl(0 0 1m {vdd})
vddl_f vddl_f 0 dc {vddl} pwl(0 0 10n {vddl})
vddl_s vddl_s 0 dc {vddl} pwl(0 0 1m {vddl})
ven en 0 0
ren en test_en 1k
x1 rfin_f rfout_f test_f test_en det_p_f det_n_f ref_p_f ref_n_f vcc_f vddl_f 0 nisla_front
x2 rfin_s rfout_s test_s test_en det_p_s det_n_s ref_p_s ref_n_s vcc_s vddl_s 0 nisla_front

* terminations
rin_f rfin_f 0 50
rout_f rfout_f 0 50
rtest_f test_f 0 50
rdp_f det_p_f 0 1meg
rdn_f det_n_f 0 1meg
rrp_f ref_p_f 0 1meg
rrn_f ref_n_f 0 1meg
rin_s rfin_s 0 50
rout_s rfout_s 0 50
rtest_s test_s 0 50
rdp_s det_p_s 0 1meg
rdn_s det_n_s 0 1meg
rrp_s ref_p_s 0 1meg
rrn_s ref_n_s 0 1meg

.control
save i(vcc_f) i(vcc_s) i(vddl_f) i(vddl_s)
* stage currents through the load inductors, outside the core
* Each misses the collector current that its shunt resistor carries, under
* 1 % at every corner, in the operating point and the transient alike.
save l.x1.xrx.xlc1.lcore#branch l.x1.xrx.xlout.lcore#branch l.x2.xrx.xlc1.lcore#branch l.x2.xrx.xlout.lcore#branch
save v(vcc_f) v(vcc_s) v(x1.xrx.xdet.emitter_p) v(x1.xrx.xdet.emitter_n) v(x2.xrx.xdet.emitter_p) v(x2.xrx.xdet.emitter_n) v(x1.xrx.c1) v(x1.xrx.c2) v(x1.xrx.e1) v(x1.xrx.e2) v(x1.xrx.xcore.iref1) v(x1.xrx.xcore.iref2) v(x1.xrx.xcore.pair_a) v(x1.xrx.xcore.pair_b) v(x1.xrx.xcore.pair_e) v(x1.xrx.xcore.mid1) v(x1.xrx.xcore.mid2) v(x2.xrx.c1) v(x2.xrx.c2) v(x2.xrx.e1) v(x2.xrx.e2) v(x2.xrx.xcore.iref1) v(x2.xrx.xcore.iref2) v(x2.xrx.xcore.pair_a) v(x2.xrx.xcore.pair_b) v(x2.xrx.xcore.pair_e) v(x2.xrx.xcore.mid1) v(x2.xrx.xcore.mid2)
save v(x1.xrx.xdet.bias) v(x1.xrx.xdet.bias_emitter) v(x1.xref.emitter_p) v(x1.xref.emitter_n) v(x1.xref.bias) v(x1.xref.bias_emitter) v(x2.xrx.xdet.bias) v(x2.xrx.xdet.bias_emitter) v(x2.xref.emitter_p) v(x2.xref.emitter_n) v(x2.xref.bias) v(x2.xref.bias_emitter)

* design currents at the operating point
* At 85 C and at -40 C the operating point's Newton steps sent an HBT's
* thermal node to NaN in some mismatch samples, and every stepping method
* failed. At -40 C ngspice then fell back to a transient operating point at
* the ramps' zero start and reported the bias core off. A gmin of 1e-10 S
* across each junction and 10 Gohm from each node to ground let it converge.
* They raise the stage currents by up to 1.9 uA (0.009 %), against the same
* bench without them, at tt and slow_hot with no mismatch.
option gmin=1e-10 rshunt=1e10
op
let stage1_1 = i(l.x1.xrx.xlc1.lcore)
let stage2_1 = i(l.x1.xrx.xlout.lcore)
let stage1_2 = i(l.x2.xrx.xlc1.lcore)
let stage2_2 = i(l.x2.xrx.xlout.lcore)
print stage1_1 stage2_1 stage1_2 stage2_2 > startup_op.txt

* power-up
tran 0.2n 1.002m 0 0.2u uic
let stage1_1 = i(l.x1.xrx.xlc1.lcore)
let stage2_1 = i(l.x1.xrx.xlout.lcore)
let stage1_2 = i(l.x2.xrx.xlc1.lcore)
let stage2_2 = i(l.x2.xrx.xlout.lcore)
* Vce of every HBT at the end of both runs
* One vector stands for each group of devices that share every node:
* vce_q1 for Q1a and Q1b, vce_q3 for Q3a to Q3c, vce_q4 for Q4a to Q4c,
* vce_qa and vce_qb for the eight of each side of the pair.
let vce_q1_1 = v(x1.xrx.xcore.mid1) - v(x1.xrx.e1)
let vce_q2_1 = v(x1.xrx.c1) - v(x1.xrx.xcore.mid1)
let vce_q3_1 = v(x1.xrx.xcore.mid2) - v(x1.xrx.e2)
let vce_q4_1 = v(x1.xrx.c2) - v(x1.xrx.xcore.mid2)
let vce_qref1_1 = v(x1.xrx.xcore.iref1) - 0
let vce_qref2_1 = v(x1.xrx.xcore.iref2) - 0
let vce_qa_1 = v(x1.xrx.xcore.pair_a) - 0
let vce_qb_1 = v(x1.xrx.xcore.pair_b) - v(x1.xrx.xcore.pair_e)
let vce_qdet_p_1 = v(vcc_f) - v(x1.xrx.xdet.emitter_p)
let vce_qdet_n_1 = v(vcc_f) - v(x1.xrx.xdet.emitter_n)
let vce_qdet_bias_1 = v(x1.xrx.xdet.bias) - v(x1.xrx.xdet.bias_emitter)
let vce_qreference_p_1 = v(vcc_f) - v(x1.xref.emitter_p)
let vce_qreference_n_1 = v(vcc_f) - v(x1.xref.emitter_n)
let vce_qreference_bias_1 = v(x1.xref.bias) - v(x1.xref.bias_emitter)
let vce_q1_2 = v(x2.xrx.xcore.mid1) - v(x2.xrx.e1)
let vce_q2_2 = v(x2.xrx.c1) - v(x2.xrx.xcore.mid1)
let vce_q3_2 = v(x2.xrx.xcore.mid2) - v(x2.xrx.e2)
let vce_q4_2 = v(x2.xrx.c2) - v(x2.xrx.xcore.mid2)
let vce_qref1_2 = v(x2.xrx.xcore.iref1) - 0
let vce_qref2_2 = v(x2.xrx.xcore.iref2) - 0
let vce_qa_2 = v(x2.xrx.xcore.pair_a) - 0
let vce_qb_2 = v(x2.xrx.xcore.pair_b) - v(x2.xrx.xcore.pair_e)
let vce_qdet_p_2 = v(vcc_s) - v(x2.xrx.xdet.emitter_p)
let vce_qdet_n_2 = v(vcc_s) - v(x2.xrx.xdet.emitter_n)
let vce_qdet_bias_2 = v(x2.xrx.xdet.bias) - v(x2.xrx.xdet.bias_emitter)
let vce_qreference_p_2 = v(vcc_s) - v(x2.xref.emitter_p)
let vce_qreference_n_2 = v(vcc_s) - v(x2.xref.emitter_n)
let vce_qreference_bias_2 = v(x2.xref.bias) - v(x2.xref.bias_emitter)
set wr_singlescale
set wr_vecnames
wrdata startup.dat i(vcc_f) i(vcc_s) i(vddl_f) i(vddl_s) stage1_1 stage2_1 stage1_2 stage2_2 vce_q1_1 vce_q2_1 vce_q3_1 vce_q4_1 vce_qref1_1 vce_qref2_1 vce_qa_1 vce_qb_1 vce_qdet_p_1 vce_qdet_n_1 vce_qdet_bias_1 vce_qreference_p_1 vce_qreference_n_1 vce_qreference_bias_1 vce_q1_2 vce_q2_2 vce_q3_2 vce_q4_2 vce_qref1_2 vce_qref2_2 vce_qa_2 vce_qb_2 vce_qdet_p_2 vce_qdet_n_2 vce_qdet_bias_2 vce_qreference_p_2 vce_qreference_n_2 vce_qreference_bias_2
.endc
.end
