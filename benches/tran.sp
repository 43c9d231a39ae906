* Whole front end in a transient, -30 dBm at 10 GHz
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

* tone behind 50 ohm, 200 ps ramp, -30 dBm available (EMF 20 mV)
venv env 0 pwl(0 0 200p 0.02)
bsrc src 0 v=v(env)*sin(2*3.14159265358979*10e9*time)
rsrc src rfin 50
rload rfout 0 50

.control
save v(src) v(rfout)
tran 2p 8n 0 2p

* fundamental over the last 3 ns, 30 whole periods
let w = 2*3.14159265358979*10e9
let out_c = v(rfout)*cos(w*time)
let out_s = v(rfout)*sin(w*time)
let src_c = v(src)*cos(w*time)
let src_s = v(src)*sin(w*time)
meas tran oc integ out_c from=5n to=8n
meas tran os integ out_s from=5n to=8n
meas tran sc integ src_c from=5n to=8n
meas tran ss integ src_s from=5n to=8n
let vout = 2/3n*sqrt(oc^2 + os^2)
let vsrc = 2/3n*sqrt(sc^2 + ss^2)

* available gain: Pout = Vout^2/100, Pavs = Vsrc^2/400
let gain = 20*log10(2*vout/vsrc)
echo "gain_db = $&gain"
.endc
.end
