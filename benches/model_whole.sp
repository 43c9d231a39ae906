* Model reference, whole front end at 10 GHz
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

* 50 ohm ports, source noiseless
vin src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50

.control
* S21 is twice the output over the source EMF
ac lin 1 10e9 10e9
let s21 = db(2*v(rfout))
echo "whole_s21_db = $&s21"
noise v(rfout) vin lin 1 10e9 10e9
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "whole_nf_db = $&nf"
.endc
.end
