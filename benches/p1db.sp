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

* drive: 10 GHz behind 50 ohm, EMF stepped through -30, -27, -20, -15, -12,
* -10, -8, -6 and -4 dBm available
* Each step lasts as long as the stage bias and the junction temperatures
* need to settle at that drive: 5 ns at low drive, 10 ns near P1dB and
* 25 ns for the top step, where the output detector's DC restore keeps
* moving the load for tens of ns at fast. The post script reads each
* step's last 40 %.
.param low_ns=5 near_ns=10 top_ns=25
.param t1={low_ns} t2={2*low_ns} t3={3*low_ns} t4={4*low_ns} t5={5*low_ns} t6={6*low_ns}
.param t7={t6+near_ns} t8={t7+near_ns} t9={t8+top_ns}
.csparam low_ns={low_ns}
.csparam near_ns={near_ns}
.csparam top_ns={top_ns}
.csparam stop_ns={t9}
venv env 0 pwl(
+ 0 0.020000
+ {t1*1e-9} 0.020000
+ {t1*1e-9+1e-11} 0.028251
+ {t2*1e-9} 0.028251
+ {t2*1e-9+1e-11} 0.063246
+ {t3*1e-9} 0.063246
+ {t3*1e-9+1e-11} 0.112468
+ {t4*1e-9} 0.112468
+ {t4*1e-9+1e-11} 0.158866
+ {t5*1e-9} 0.158866
+ {t5*1e-9+1e-11} 0.200000
+ {t6*1e-9} 0.200000
+ {t6*1e-9+1e-11} 0.251785
+ {t7*1e-9} 0.251785
+ {t7*1e-9+1e-11} 0.316979
+ {t8*1e-9} 0.316979
+ {t8*1e-9+1e-11} 0.399052
+ {t9*1e-9} 0.399052
+ )
bsrc src 0 v=v(env)*sin(2*3.14159265358979*10e9*time)
rsrc src rfin 50
rload rfout 0 50

.control
save v(src) v(rfout) v(x1.xrx.b1) v(x1.xrx.xcore.mid1) v(x1.xrx.c1) v(x1.xrx.xcore.cas1) v(x1.xrx.b2) v(x1.xrx.xcore.mid2) v(x1.xrx.c2) v(x1.xrx.xcore.cas2)
* Print the step lengths for the post script
echo "step_1_ns = $&low_ns" > p1db_steps.txt
echo "step_2_ns = $&low_ns" >> p1db_steps.txt
echo "step_3_ns = $&low_ns" >> p1db_steps.txt
echo "step_4_ns = $&low_ns" >> p1db_steps.txt
echo "step_5_ns = $&low_ns" >> p1db_steps.txt
echo "step_6_ns = $&low_ns" >> p1db_steps.txt
echo "step_7_ns = $&near_ns" >> p1db_steps.txt
echo "step_8_ns = $&near_ns" >> p1db_steps.txt
echo "step_9_ns = $&top_ns" >> p1db_steps.txt
let stop = stop_ns*1e-9
tran 5p $&stop 0 5p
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
