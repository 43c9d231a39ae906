* Test-mode ratio at small signal, against receive-mode S21
.include ../cells/nisla_front.sp
.param tone_hz=10e9
.csparam tone_hz={tone_hz}
.csparam vddl_level={vddl}

* supplies, receive mode first
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ven test_en 0 dc 0
x1 rfin rfout test test_en det_p det_n ref_p ref_n vcc vddl 0 nisla_front

* 50 ohm on both RF pads, the tester's 50 ohm on TEST
vin src 0 dc 0 ac 2
rsrc src rfin 50
rload rfout 0 50
vtest tsrc 0 dc 0 ac 0
rtsrc tsrc test 50
rdp det_p 0 1meg
rdn det_n 0 1meg
rrp ref_p 0 1meg
rrn ref_n 0 1meg

.control
* receive-mode S21 at the tone, 2 V behind 50 ohm
ac lin 1 $&tone_hz $&tone_hz
let s21_db = db(v(rfout))

* test mode, both RF pads open and 1 V behind 50 ohm on TEST
alter ven dc = $&vddl_level
alter rsrc = 1e12
alter rload = 1e12
alter vin acmag = 0
alter vtest acmag = 1
ac lin 1 $&tone_hz $&tone_hz

* both taps' amplitudes, and their ratio less S21
let test_pad = mag(v(test))
let output_tap = mag(v(x1.xrx.tap))
let reference_tap = mag(v(x1.reference_tap))
let tap_ratio_db = db(output_tap/reference_tap)
let ratio_less_s21_db = tap_ratio_db - ac1.s21_db
let s21 = ac1.s21_db
echo "s21_db = $&s21"
echo "test_pad_ratio = $&test_pad"
echo "output_tap_ratio = $&output_tap"
echo "reference_tap_ratio = $&reference_tap"
echo "tap_ratio_db = $&tap_ratio_db"
echo "ratio_less_s21_db = $&ratio_less_s21_db"
.endc
.end
