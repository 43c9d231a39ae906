* Test-mode ratio constant, the coupler and both taps at 10 GHz
.include ../cells/nisla_front.sp

* supplies, test mode
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ven test_en 0 {vddl}
x1 rfin rfout test test_en det_p det_n ref_p ref_n vcc vddl 0 nisla_front

* ideal sources on the pads, RFIN shorted and TEST driven
vrfin rfin 0 dc 0 ac 0
vtest test 0 dc 0 ac 1
vrfout rfout 0 dc 0 ac 0
rdp det_p 0 1meg
rdn det_n 0 1meg
rrp ref_p 0 1meg
rrn ref_n 0 1meg

.control
* coupler current into the shorted RFIN pad node, and the reference tap
ac lin 1 10e9 10e9
let coupler_s = mag(i(vrfin))
let reference_ratio = mag(v(x1.reference_tap))

* output tap from the RFOUT pad node
alter vtest acmag = 0
alter vrfout acmag = 1
ac lin 1 10e9 10e9
let output_ratio = mag(v(x1.xrx.tap))

* ratio constant, G = 20 log(A_out/A_ref) - ratio_db, with the coupler as a
* 50 ohm Norton source, so G = (V_rfout / (25 ohm * |Yc| * V_test))^2
let coupler_s = ac1.coupler_s
let reference_ratio = ac1.reference_ratio
let ratio_db = 20*log10(25*coupler_s*output_ratio/reference_ratio)
let coupler_ms = coupler_s*1e3
echo "coupler_ms = $&coupler_ms"
echo "reference_ratio = $&reference_ratio"
echo "output_ratio = $&output_ratio"
echo "ratio_db = $&ratio_db"
.endc
.end
